* lna_core: the LNA's drawn active core
* Two CE-CB cascode stages; the coils are outside, in the level above (ip/lna.spice), and so are the
* inductances of the long drawn runs: each cascode collector's run to its tank (q2_c, q4_c), the Q3
* base bus (q3_b) and each stage's supply strap (vcc1, vcc2) end on ports of their own, joined there
* through a lead. Each mirror reference sinks its 200 uA into a diode-connected Nx=1 HBT at the RF
* device's emitter density (0.2 mA per emitter), so the mirror ratio is the emitter count; it
* carries N*RB in its base (base-current drops cancel, review R1) and N*(RE + coil R) in its
* emitter. Drawn by layout/lna_core.py.

.subckt lna_core rfin rfout vcc gnd ib1 ib2 lb_in lb_base le1_e le1_g lc1_c le2_e le2_g lc2_c q2_c q4_c b2 q3_b vcc1 vcc2

*** stage 1: CE-CB cascode, 4 mA
XCIN rfin lb_in cap_cmim w=25.77u l=25.77u   ; 1 pF input DC block, its reactance taken up by Lb
XRB1 ib1 lb_in gnd rppd w=0.5u l=3.62u       ; RB1 about 2 k: base feed at the 50 ohm side of Lb, high enough to add little noise
XQ1A m1 lb_base le1_e gnd npn13G2 Nx=10      ; Q1 (with XQ1B): 20 emitters for 4 mA at 0.2 mA each; its input C with Le1 sets Re(Zin) near 50 ohm
XQ1B m1 lb_base le1_e gnd npn13G2 Nx=10      ; second half of Q1 (two instances: two mismatch draws)
XQ2 q2_c vcas1 m1 gnd npn13G2 Nx=10          ; cascode, 0.4 mA per emitter; its collector run to the tank is the lead XLQ2 of ip/lna.spice
XRE1 le1_g gnd gnd rppd w=31u l=2.02u        ; RE1 about 19 ohm: 3 VT of DC degeneration at 4 mA (mirror accuracy), bypassed by XCE1
XCE1 le1_g gnd cap_cmim w=51.59u l=77.53u    ; CE1 6 pF: RF ground for RE1; 4 pF left the input with a negative resistance near 3.5 GHz on the extracted core at slow_cold (design notes, "LNA core layout")
XRC1 lc1_c vcc1 gnd rppd w=4.5u l=2.5u        ; RC1 160 ohm: at RCmax (161 ohm on the extracted node, make flow), stage-1 QL 1.95 (<= 2, review R9); 131 ohm left lna_gain at 11.3 dB with res bcs, HBT wcs, 70 C (design notes, "Crossed corners")
XCD1 vcc1 gnd cap_cmim w=44.67u l=44.67u     ; CD1 3 pF: stage-1 supply decoupling at RC1 and LC1's supply pin, onto the ground plane
XCK lc1_c b2 cap_cmim w=18.2u l=18.2u        ; 500 fF interstage coupling, small against the stage-2 input impedance

*** stage 2: CE-CB cascode, 5 mA
XRB2 ib2 b2 gnd rppd w=1u l=3.62u            ; RB2 about 1 k: base feed of stage 2, whose noise the stage-1 gain divides
XQ3A m2 q3_b le2_e gnd npn13G2 Nx=5          ; Q3 as five equal units (XQ3A-XQ3E): 25 emitters for 5 mA at 0.2 mA each; their base bus is the lead XLQ3
XQ3B m2 q3_b le2_e gnd npn13G2 Nx=5          ; equal units, so that the extracted devices are the drawn ones (review R25)
XQ3C m2 q3_b le2_e gnd npn13G2 Nx=5
XQ3D m2 q3_b le2_e gnd npn13G2 Nx=5
XQ3E m2 q3_b le2_e gnd npn13G2 Nx=5
XQ4 col4 vcas2 m2 gnd npn13G2 Nx=10          ; cascode, 0.5 mA per emitter; collector run: XLQ4 of ip/lna.spice
XRQ4 col4 q4_c gnd rppd w=20u l=0.5u          ; about 10 ohm: damps the series resonance of Q4's output capacitance with its collector lead, which took mu to 0.97 at 77 to 88 GHz; costs 0.26 dB of gain
XRE2 le2_g gnd gnd rppd w=39u l=2.0u         ; RE2 about 15 ohm: 3 VT at 5 mA, bypassed by XCE2
XCE2 le2_g gnd cap_cmim w=44.67u l=44.67u    ; CE2 3 pF: RF ground for RE2
XRC2 lc2_c vcc2 gnd rppd w=2.5u l=1.66u       ; RC2 200 ohm: stage-2 QL 1.59 on the extracted node with XRQ4 (make flow; at most 2), over its RCmax of 184 ohm there; the output L-match takes the node to 50 ohm
XCD2 vcc2 gnd cap_cmim w=44.67u l=44.67u     ; CD2 3 pF: stage-2 supply decoupling at RC2 and LC2's supply pin
XCOUT lc2_c rfout cap_cmim w=7.25u l=7.25u   ; 80 fF series MIM: with LC2 as shunt element, the L-match to 50 ohm
XRSH rfout gnd gnd rppd w=1.5u l=2.65u       ; 500 ohm output shunt: below 10 GHz rfout would see only XCOUT into LC2 (|S22| near 1); this keeps mu above 1 there

*** stage-1 bias: ib1 (200 uA) -> N = 20
XQR1 ib1 br1 er1 gnd npn13G2 Nx=1            ; reference: 0.2 mA in one emitter, the RF device's density; beside Q1 in its row
XRBR1 ib1 br1 gnd rppd w=0.5u l=77.55u       ; N*RB1 about 40 k: the base-current drop of RB1 (drawn as three segments in series)
XRER1 er1 gnd gnd rppd w=15u l=24.62u        ; 20*(RE1 + Le1 series R) plus a trim that brings Q1 to 4.0 mA at tt
XCVB1 ib1 gnd cap_cmim w=25.77u l=25.77u     ; 1 pF: RF ground at the far end of RB1 and XRBM

*** stage-2 bias: ib2 (200 uA) -> N = 25
XQR2 ib2 br2 er2 gnd npn13G2 Nx=1            ; reference for Q3, 0.2 mA per emitter; beside Q3 in its row
XRBR2 ib2 br2 gnd rppd w=0.5u l=48.37u       ; N*RB2 about 25 k (two segments in series)
XRER2 er2 gnd gnd rppd w=15u l=28.39u        ; 25*(RE2 + Le2 series R) plus a trim for Q3 at 5.0 mA at tt
XCVB2 ib2 gnd cap_cmim w=25.77u l=25.77u     ; 1 pF: RF ground at the far end of RB2

*** VCAS = VBE(XQS) + I*R(XRCAS), I = a copy of ib1: a shunt regulator fed by a PMOS copy of ib1,
*** so that everything here is off when the references are off (no path from vcc at EN low)
XQM2 pd bm2 em2 gnd npn13G2 Nx=1             ; copy of XQR1 (same base and emitter resistors): 0.2 mA into the PMOS diode
XRBM2 ib1 bm2 gnd rppd w=0.5u l=77.55u       ; as XRBR1
XREM2 em2 gnd gnd rppd w=15u l=24.62u        ; as XRER1
XMP1 pd pd vcc vcc sg13_hv_pmos w=40u l=0.5u ng=8     ; PMOS diode at 0.2 mA
XMP2 vcas1 pd vcc vcc sg13_hv_pmos w=80u l=0.5u ng=16 ; 2x copy into vcas1, still in saturation at slow_cold
XQM wcas bm em gnd npn13G2 Nx=1              ; copy of XQR1: draws 0.2 mA through XRCAS
XRBM ib1 bm gnd rppd w=0.5u l=77.55u         ; as XRBR1
XREM em gnd gnd rppd w=15u l=24.62u          ; as XRER1
XRCAS vcas1 wcas gnd rppd w=0.5u l=5.13u     ; about 2.7 k: VCAS 0.55 V above VBE, for VCE headroom of Q1/Q3 and below 1.6 V on Q2/Q4 (the 1.6 V rule); tracks as VBE + PTAT*R
XQS vcas1 wcas gnd gnd npn13G2 Nx=1          ; shunt: takes what XQM and the cascode bases leave of the XMP2 current and holds wcas at its VBE
XCB1 vcas1 gnd cap_cmim w=36.46u l=36.46u    ; stage-1 cascode base bypass, 2 pF, drawn over Q2 (base strap 5.2 um); also the regulator's dominant pole
XRISO vcas1 vcas2 gnd rppd w=0.5u l=3.62u    ; about 2 k: keeps stage-2 RF off the shared VCAS node
XCB2 vcas2 gnd cap_cmim w=36.46u l=36.46u    ; stage-2 cascode base bypass, 2 pF, drawn over Q4; without it stage 2 loses its cascode (the fault stage2_cascode_bypass_open)

.ends lna_core
