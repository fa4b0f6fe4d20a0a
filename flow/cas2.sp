cas2: composite device of LNA stage 2, S-parameters 20-32 GHz
* The coils and leads are copies of ip/lna.spice, which cdflow.flow checks, except the two that
* the ports replace.

* supply and ideal 200 uA references
Vcc vcc 0 {vdd}
Iib1 vcc ib1 200u
Iib2 vcc ib2 200u

* core and coils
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
XRV2 vcc nv2 0 rppd w=32u l=0.5u
XLV2 nv2 vcc2 coil l=237p f0=26e9
Rl rfout 0 50                           ; the mixer's 50 ohm input

* port 1 at lc1_c, LC1 replaced by an ideal feed
* It drives stage 2 through XCK as the stage-1 tank does, so Y21 is stage 2's gm seen through
* XCK's -12 ohm.
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
Cb1 p1 lc1_c 1m

* port 2 at the tank node, LC2 replaced by an ideal feed
* Y22 is everything on the node but its coil: Q4's output through its lead, RC2, the wiring and
* the output network.
V2 p2 0 dc 0 ac 0 portnum 2 z0 50
Cb2 p2 lc2_c 1m

* port 3, a copy of XRC2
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
