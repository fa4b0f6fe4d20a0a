cas2: composite device of LNA stage 2 (Q3 with Le2, Q4 cascode), S-parameters 20-32 GHz
* The composite-device flow (the plan of record, "Blocks and budgets" and "LNA core layout"):
* the single-frequency model of the stage-2 degenerated cascode, read by
* `python3 -m cdflow.post.composite` at 26 GHz.  The deck instantiates lna_core; its coils, each
* with its lead inductor where it has one, are the deck's elements, copied from ip/lna.spice (cdflow.flow checks
* the copies), except the two that the ports replace.
* Port 1 at lc1_c: LC1 is replaced by an ideal DC feed, and the port drives stage 2 through XCK
*   as the stage-1 tank does (Y11 is therefore the whole stage-1 node, as cas1's Y22; Y21 is
*   stage 2's transconductance seen from lc1_c, through XCK's -12 ohm).
* Port 2 at lc2_c (the tank node): LC2 is replaced by an ideal DC feed from vcc2, so Y22 is
*   everything on the stage-2 tank node but its coil: Q4's output through its lead, RC2, the wire,
*   and the output network (XCOUT into rfout, XRSH and the mixer's 50 ohm).  That is the node LC2
*   resonates, as the tank was sized (node C = Q4's Cout + wiring + the output network).
* Port 3 holds a copy of XRC2 (its geometry as in ip/lna_core.spice; cdflow.flow checks that):
*   its S33 gives RC2 at f0, which splits the node's conductance into RC2 and the rest.
* Stage 1 runs as in the LNA (Lb from a 50 ohm source, Le1); the references are ideal 200 uA
* sinks from vcc, as the bias cell sources them.
Vcc vcc 0 {vdd}
Iib1 vcc ib1 200u
Iib2 vcc ib2 200u
Xcore rfin rfout vcc 0 ib1 ib2 lb_in lb_base le1_e le1_g lc1_c le2_e le2_g lc2_c q2_c q4_c b2 q3_b vcc1 vcc2 lna_core
Rsrc rfin 0 50                          ; the 50 ohm source at the LNA input
XLB lb_in nlb coil l=338p f0=26e9       ; Lb and its lead, as ip/lna.spice
XLBL nlb lb_base coil l=32p f0=26e9
XLE1 le1_e nle1 coil l=118p f0=26e9     ; Le1 and its lead, as ip/lna.spice
XLE1L nle1 le1_g coil l=22p f0=26e9
XLQ2 q2_c lc1_c coil l=82p f0=26e9      ; Q2's collector lead, as ip/lna.spice
Lf1 vcc1 lc1_c 1m                       ; ideal DC feed in place of LC1
XLQ3 b2 q3_b coil l=20p f0=26e9        ; the Q3 base bus lead, as ip/lna.spice
XLE2 le2_e nle2 coil l=294p f0=26e9     ; Le2 and its lead, as ip/lna.spice
XLE2L nle2 le2_g coil l=26p f0=26e9
XLQ4 q4_c lc2_c coil l=85p f0=26e9      ; Q4's collector lead, as ip/lna.spice
Lf2 vcc2 lc2_c 1m                       ; ideal DC feed in place of LC2
XLV1 vcc vcc1 coil l=110p f0=26e9       ; the supply leads, as ip/lna.spice
XLV2 vcc vcc2 coil l=237p f0=26e9
Rl rfout 0 50                           ; the mixer's 50 ohm input
* 50 ohm ports behind ideal DC blocks
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
Cb1 p1 lc1_c 1m
V2 p2 0 dc 0 ac 0 portnum 2 z0 50
Cb2 p2 lc2_c 1m
* RC2's copy (ip/lna_core.spice XRC2: rppd w=2.5u l=1.66u), its far end at AC ground as in the core
V3 p3 0 dc 0 ac 0 portnum 3 z0 50
XRC2c p3 0 0 rppd w=2.5u l=1.66u
.control
set num_threads=1
op
let ic1 = i(l.xle1.l1)*1e3
let ic2 = i(l.xle2.l1)*1e3
echo "ic_lna1_ma = $&ic1"
echo "ic_lna2_ma = $&ic2"
sp lin 25 20e9 32e9
wrdata cas2.txt S_1_1 S_2_1 S_1_2 S_2_2
wrdata rc2.txt S_3_3
.endc
.end
