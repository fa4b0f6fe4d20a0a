* lna: the drawn core with its coils
.subckt lna rfin rfout vcc vss ib1 ib2
* Each run that C-only extraction cannot see has its own lead here (XL*L, XLQ*, XLV*), at about
* 0.6 pH per um out and back, modelled as a coil. Each coil is shortened so that coil and lead
* keep the sized value.
XCORE rfin rfout vcc vss ib1 ib2 lb_in lb_base le1_e le1_g lc1_c le2_e le2_g lc2_c q2_c q4_c b2 q3_b vcc1 vcc2 lna_core

* stage 1
XLB lb_in nlb coil l=338p f0=26e9       ; Lb 370 pH with its lead: with Le1 and XCIN resonates the 54 fF input in the band
XLBL nlb lb_base coil l=32p f0=26e9     ; lead 53 um: XCIN plate to lb_in 22 um, lb_base along the base bus 31 um
XLE1 le1_e nle1 coil l=118p f0=26e9     ; Le1 140 pH with its lead: wT*(Le1 + lead) near 50 ohm
XLE1L nle1 le1_g coil l=22p f0=26e9     ; lead 37 um: emitters to le1_e 22 um, le1_g to CE1's plates 15 um
XLQ2 q2_c lc1_c coil l=82p f0=26e9      ; lead 137 um of 2 um TopMetal2
XLC1 lc1_c vcc1 coil l=245p f0=26e9     ; LC1: tank at 28.3 GHz on the extracted node (make flow, cas1)

* stage 2
XLQ3 b2 q3_b coil l=20p f0=26e9        ; lead 33 um: XCK plate 6 um, then the Q3 base bus weighted by current 27 um
XLE2 le2_e nle2 coil l=294p f0=26e9     ; Le2 320 pH with its lead: 40 pH under the sizing to hold lna_gain at res and cap bcs, HBT wcs, 70 C and to make up XRQ4's 0.3 dB
XLE2L nle2 le2_g coil l=26p f0=26e9     ; lead 43 um: emitters to le2_e 28 um, le2_g to CE2's plates 15 um
XLQ4 q4_c lc2_c coil l=85p f0=26e9      ; lead 141 um: through XRQ4, then 2 um TopMetal2
XLC2 lc2_c vcc2 coil l=338p f0=26e9     ; LC2: tank at 24.3 GHz (make flow, cas2) and the output L-match's shunt arm; 307 pH took flatness from 0.85 to 1.24 dB

* supply straps
XLV1 vcc vcc1 coil l=110p f0=26e9       ; lead 183 um of 5 um TopMetal2 to XCD1
XRV2 vcc nv2 vss rppd w=32u l=0.5u       ; about 6 ohm: damps the supply wire's resonance that stage 2's current drives into stage 1
XLV2 nv2 vcc2 coil l=237p f0=26e9       ; lead 395 um of 5 um TopMetal2 to XCD2, with its 20 um TopMetal1 landing
.ends lna
