* lna: the drawn core with its coils
* Each coil is a lumped model (Q = 15 at 26 GHz). In series with each, a lead inductor (XL*L) for the
* drawn run from the core's devices to the coil's pins, which C-only extraction does not see (review
* R13): about 0.6 pH per um of run (out and back), modelled as a coil too (Q = 15: conservative for a
* wide top-metal run). Each coil is re-sized so that coil plus lead keeps the value the sizing asked for.
.subckt lna rfin rfout vcc gnd ib1 ib2
XCORE rfin rfout vcc gnd ib1 ib2 lb_in lb_base le1_e le1_g lc1_c le2_e le2_g lc2_c lna_core
XLB lb_in nlb coil l=338p f0=26e9       ; Lb 370 pH with its lead: with Le1 and XCIN resonates the 54 fF stage-1 input (make flow, schematic) in the band
XLBL nlb lb_base coil l=32p f0=26e9     ; lead 53 um: XCIN plate to the lb_in pin 22 um, lb_base pin along the base bus to mid-row 31 um
XLE1 le1_e nle1 coil l=118p f0=26e9     ; Le1 140 pH with its lead: Re(Zin) = wT*(Le1 + lead) near 50 ohm
XLE1L nle1 le1_g coil l=22p f0=26e9     ; lead 37 um: emitters to the le1_e pin 22 um (along the row and down), le1_g pin to CE1 and CE1's own plates 15 um
XLC1 lc1_c nlc1 coil l=211p f0=26e9     ; LC1 265 pH with its lead: stage-1 tank at 28.4 GHz on the extracted node (make flow: cdflow tank on the cas1 deck)
XLC1L nlc1 vcc coil l=54p f0=26e9       ; lead 90 um: Q2 collector east on TopMetal2 over CE1 and down to the lc1_c pin
XLE2 le2_e nle2 coil l=336p f0=26e9     ; Le2 360 pH with its lead: sets stage-2 gain and the input that stage 1 sees
XLE2L nle2 le2_g coil l=24p f0=26e9     ; lead 40 um: emitters to the le2_e pin 25 um, le2_g pin to CE2 and its plates 15 um
XLC2 lc2_c nlc2 coil l=380p f0=26e9     ; LC2 410 pH with its lead: stage-2 tank and shunt element of the output L-match
XLC2L nlc2 vcc coil l=30p f0=26e9       ; lead 50 um: Q4 collector west on TopMetal2 and down to the lc2_c pin
.ends lna
