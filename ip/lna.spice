* lna: the drawn core with its coils
* Each coil is a lumped model (Q = 15 at 26 GHz). In series with Lb, Le1 and Le2, a lead inductor
* (XL*L) for the drawn run from the core's devices to the coil's pins, which C-only extraction does not
* see (review R13): about 0.6 pH per um of run (out and back), modelled as a coil too (Q = 15:
* conservative for a wide top-metal run). Each coil is re-sized so that coil plus lead keeps the value
* the sizing asked for. The tank coils' pins sit on their own nodes (XCK, XCOUT) and supply MIMs
* (XCD1, XCD2), so they have no lead. The two long runs of each stage inside the core end on ports
* of their own, so that their leads stand here too: the cascode collector's run to the tank (XLQ2,
* XLQ4), the interstage run along the Q3 base bus (XLQ3) and the supply strap from the vcc pin to
* the decoupling MIM (XLV1, XLV2). Every run is listed in the design notes.
.subckt lna rfin rfout vcc gnd ib1 ib2
XCORE rfin rfout vcc gnd ib1 ib2 lb_in lb_base le1_e le1_g lc1_c le2_e le2_g lc2_c q2_c q4_c b2 q3_b vcc1 vcc2 lna_core
XLB lb_in nlb coil l=338p f0=26e9       ; Lb 370 pH with its lead: with Le1 and XCIN resonates the 54 fF stage-1 input (make flow, schematic) in the band
XLBL nlb lb_base coil l=32p f0=26e9     ; lead 53 um: XCIN plate to the lb_in pin 22 um, lb_base pin along the base bus to mid-row 31 um
XLE1 le1_e nle1 coil l=118p f0=26e9     ; Le1 140 pH with its lead: Re(Zin) = wT*(Le1 + lead) near 50 ohm
XLE1L nle1 le1_g coil l=22p f0=26e9     ; lead 37 um: emitters to the le1_e pin 22 um (along the row and down), le1_g pin to CE1 and CE1's own plates 15 um
XLQ2 q2_c lc1_c coil l=82p f0=26e9      ; lead 137 um: Q2's collector along 2 um TopMetal2 to the q2_c pin over lc1_c
XLC1 lc1_c vcc1 coil l=245p f0=26e9     ; LC1 245 pH: stage-1 tank at 28.3 GHz on the extracted node with Q2's lead (make flow: cdflow tank on the cas1 deck)
XLQ3 b2 q3_b coil l=20p f0=26e9        ; lead 33 um: XCK's plate to the Q3 base bus 6 um, then the bus to five taps, 27 um as its energy weights them
XLE2 le2_e nle2 coil l=294p f0=26e9     ; Le2 320 pH with its lead: sets stage-2 gain and the input that stage 1 sees; 40 pH under the sizing, for lna_gain at res and cap bcs, HBT wcs, 70 C (design notes, "Crossed corners") and to make up the 0.3 dB that XRQ4 costs
XLE2L nle2 le2_g coil l=26p f0=26e9     ; lead 43 um: emitters to the le2_e pin 28 um (along the five-unit row and down), le2_g pin to CE2 and its plates 15 um
XLQ4 q4_c lc2_c coil l=85p f0=26e9      ; lead 141 um: Q4's collector through XRQ4, then along 2 um TopMetal2 to the q4_c pin over lc2_c
XLC2 lc2_c vcc2 coil l=338p f0=26e9     ; LC2 338 pH: stage-2 tank at 24.3 GHz on the extracted node with Q4's lead and XRQ4 (make flow, cas2 deck), shunt element of the output L-match; 307 pH (25.5 GHz) gained 0.02 dB and took flatness from 0.85 to 1.24 dB
XLV1 vcc vcc1 coil l=110p f0=26e9       ; lead 183 um: stage-1 supply strap, 5 um TopMetal2 from the vcc1 pin to XCD1
XLV2 vcc vcc2 coil l=237p f0=26e9       ; lead 395 um: stage-2 supply strap, 5 um TopMetal2 to XCD2 and down its 20 um TopMetal1 landing
.ends lna
