* lna: the drawn core with its coils
* Each coil is a lumped model (Q = 15 at 26 GHz). In series with Lb, Le1 and Le2, a lead inductor
* (XL*L) for the drawn run from the core's devices to the coil's pins, which C-only extraction does not
* see (review R13): about 0.6 pH per um of run (out and back), modelled as a coil too (Q = 15:
* conservative for a wide top-metal run). Each coil is re-sized so that coil plus lead keeps the value
* the sizing asked for. The tank coils' pins sit on their own nodes (XCK, XCOUT) and supply MIMs
* (XCD1, XCD2), so they have no lead; every run is listed in the design notes.
.subckt lna rfin rfout vcc gnd ib1 ib2
XCORE rfin rfout vcc gnd ib1 ib2 lb_in lb_base le1_e le1_g lc1_c le2_e le2_g lc2_c lna_core
XLB lb_in nlb coil l=338p f0=26e9       ; Lb 370 pH with its lead: with Le1 and XCIN resonates the 54 fF stage-1 input (make flow, schematic) in the band
XLBL nlb lb_base coil l=32p f0=26e9     ; lead 53 um: XCIN plate to the lb_in pin 22 um, lb_base pin along the base bus to mid-row 31 um
XLE1 le1_e nle1 coil l=118p f0=26e9     ; Le1 140 pH with its lead: Re(Zin) = wT*(Le1 + lead) near 50 ohm
XLE1L nle1 le1_g coil l=22p f0=26e9     ; lead 37 um: emitters to the le1_e pin 22 um (along the row and down), le1_g pin to CE1 and CE1's own plates 15 um
XLC1 lc1_c vcc coil l=257p f0=26e9      ; LC1 257 pH: stage-1 tank at 28.4 GHz on the extracted node (make flow: cdflow tank on the cas1 deck)
XLE2 le2_e nle2 coil l=334p f0=26e9     ; Le2 360 pH with its lead: sets stage-2 gain and the input that stage 1 sees
XLE2L nle2 le2_g coil l=26p f0=26e9     ; lead 43 um: emitters to the le2_e pin 28 um (along the five-unit row and down), le2_g pin to CE2 and its plates 15 um
XLC2 lc2_c vcc coil l=354p f0=26e9      ; LC2 354 pH: stage-2 tank at 25.4 GHz on the extracted node (make flow, cas2 deck), shunt element of the output L-match
.ends lna
