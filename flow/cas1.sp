cas1: composite device of LNA stage 1 (Q1 with Le1, Q2 cascode), S-parameters 20-32 GHz
* The composite-device flow (the plan of record, "Blocks and budgets" and "LNA core
* layout"): the single-frequency model of the stage-1 degenerated cascode, read by
* `python3 -m cdflow.post.composite` at 26 GHz.  The deck instantiates lna_core; its coils, each
* with its lead inductor where it has one, are the deck's elements, copied from ip/lna.spice (cdflow.flow checks
* the copies), except the two that the ports replace.
* Port 1 at lb_base (the Q1 bases): Lb is replaced by an ideal DC feed, so the port sees the
*   device input (with the lb_base wire load of the schematic, or what extraction gives there).
* Port 2 at lc1_c (the tank node): LC1 is replaced by an ideal DC feed from vcc1, so Y22 is
*   everything on the stage-1 tank node but its coil: Q2's output through its lead, RC1, the wire,
*   and stage 2's input through XCK.  That is the node LC1 resonates and RC1 loads, as the tank
*   was sized (node C = Q2's Cout + wiring + stage 2 through XCK).
* Port 3 holds a copy of XRC1 (its geometry as in ip/lna_core.spice; cdflow.flow checks that):
*   its S33 gives RC1 at f0, which splits the node's conductance into RC1 and the rest (Q2's
*   output and stage 2's input, which the cell's ports cannot separate).
* Stage 2 runs as in the LNA (LC2 to vcc, rfout into the mixer's 50 ohm); the references are
* ideal 200 uA sinks from vcc, as the bias cell sources them.
Vcc vcc 0 {vdd}
Iib1 vcc ib1 200u
Iib2 vcc ib2 200u
Xcore rfin rfout vcc 0 ib1 ib2 lb_in lb_base le1_e le1_g lc1_c le2_e le2_g lc2_c q2_c q4_c b2 q3_b vcc1 vcc2 lna_core
Rsrc rfin 0 50
Lfb lb_in lb_base 1m                    ; ideal DC feed in place of Lb and its lead (RB1's base current)
XLE1 le1_e nle1 coil l=118p f0=26e9     ; Le1 and its lead, as ip/lna.spice
XLE1L nle1 le1_g coil l=22p f0=26e9
XLQ2 q2_c lc1_c coil l=82p f0=26e9      ; Q2's collector lead, as ip/lna.spice
Lf1 vcc1 lc1_c 1m                       ; ideal DC feed in place of LC1
XLQ3 b2 q3_b coil l=20p f0=26e9        ; the Q3 base bus lead, as ip/lna.spice
XLE2 le2_e nle2 coil l=294p f0=26e9     ; Le2 and its lead, as ip/lna.spice
XLE2L nle2 le2_g coil l=26p f0=26e9
XLQ4 q4_c lc2_c coil l=85p f0=26e9      ; Q4's collector lead, LC2 and the supply leads, as ip/lna.spice
XLC2 lc2_c vcc2 coil l=338p f0=26e9
XLV1 vcc vcc1 coil l=110p f0=26e9
XLV2 vcc vcc2 coil l=237p f0=26e9
Rl rfout 0 50                           ; the mixer's 50 ohm input
* 50 ohm ports behind ideal DC blocks
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
Cb1 p1 lb_base 1m
V2 p2 0 dc 0 ac 0 portnum 2 z0 50
Cb2 p2 lc1_c 1m
* RC1's copy (ip/lna_core.spice XRC1: rppd w=4.5u l=2.5u), its far end at AC ground as in the core
V3 p3 0 dc 0 ac 0 portnum 3 z0 50
XRC1c p3 0 0 rppd w=4.5u l=2.5u
.control
set num_threads=1
op
let ic1 = i(l.xle1.l1)*1e3
let ic2 = i(l.xle2.l1)*1e3
echo "ic_lna1_ma = $&ic1"
echo "ic_lna2_ma = $&ic2"
sp lin 25 20e9 32e9
wrdata cas1.txt S_1_1 S_2_1 S_1_2 S_2_2
wrdata rc1.txt S_3_3
.endc
.end
