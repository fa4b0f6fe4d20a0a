* lna_core: the LNA's drawn active core
.subckt lna_core rfin rfout vcc vss ib1 ib2 lb_in lb_base le1_e le1_g lc1_c le2_e le2_g lc2_c q2_c q4_c b2 q3_b vcc1 vcc2

* stage 1, 4 mA
XCIN rfin lb_in cap_cmim w=25.77u l=25.77u   ; 1 pF input DC block, its reactance taken up by Lb
XRB1 ib1 lb_in vss rppd w=0.5u l=3.62u       ; RB1 about 2 k: base feed at the 50 ohm side of Lb, high enough to add little noise
XQ1A m1 lb_base le1_e vss npn13G2 Nx=10      ; Q1 with XQ1B: 20 emitters at 0.2 mA; its input C with Le1 sets Re(Zin) near 50 ohm
XQ1B m1 lb_base le1_e vss npn13G2 Nx=10      ; two instances for two mismatch draws
XQ2 q2_c vcas1 m1 vss npn13G2 Nx=10          ; cascode, 0.4 mA an emitter
XRE1 le1_g vss vss rppd w=31u l=2.02u        ; RE1 about 19 ohm: 3 VT of DC degeneration for mirror accuracy
XCE1 le1_g vss cap_cmim w=51.59u l=77.53u    ; CE1 6 pF: 4 pF left the input negative near 3.5 GHz on the extracted core at slow_cold
XRC1 lc1_c vcc1 vss rppd w=4.5u l=2.5u        ; RC1 160 ohm: just under RCmax (161 ohm extracted), QL 1.95; 131 ohm left lna_gain at 11.3 dB with res bcs, HBT wcs, 70 C
XCD1 vcc1 vss cap_cmim w=44.67u l=44.67u     ; CD1 3 pF: stage-1 supply decoupling at the tank, onto the ground plane
XCK lc1_c b2 cap_cmim w=18.2u l=18.2u        ; 500 fF interstage coupling, small against the stage-2 input

* stage 2, 5 mA
XRB2 ib2 b2 vss rppd w=1u l=3.62u            ; RB2 about 1 k: its noise is divided by the stage-1 gain
XQ3A m2 q3_b le2_e vss npn13G2 Nx=5          ; Q3 as five equal units: 25 emitters at 0.2 mA
XQ3B m2 q3_b le2_e vss npn13G2 Nx=5          ; equal units, so that extraction gives the drawn devices
XQ3C m2 q3_b le2_e vss npn13G2 Nx=5
XQ3D m2 q3_b le2_e vss npn13G2 Nx=5
XQ3E m2 q3_b le2_e vss npn13G2 Nx=5
XQ4 col4 vcas2 m2 vss npn13G2 Nx=10          ; cascode, 0.5 mA an emitter
XRQ4 col4 q4_c vss rppd w=20u l=0.5u          ; about 10 ohm: damps Q4's output C with its collector lead (mu 0.97 at 77 to 88 GHz without it), costs 0.26 dB
XRE2 le2_g vss vss rppd w=39u l=2.0u         ; RE2 about 15 ohm: 3 VT at 5 mA
XCE2 le2_g vss cap_cmim w=44.67u l=44.67u    ; CE2 3 pF: RF ground for RE2
XRC2 lc2_c vcc2 vss rppd w=2.5u l=1.66u       ; RC2 200 ohm: QL 1.59 with XRQ4, over its RCmax of 184 ohm; the L-match takes the node to 50 ohm
XCD2 vcc2 vss cap_cmim w=44.67u l=44.67u     ; CD2 3 pF: stage-2 supply decoupling at the tank
XCOUT lc2_c rfout cap_cmim w=7.25u l=7.25u   ; 80 fF series arm of the L-match, LC2 the shunt arm
XRSH rfout vss vss rppd w=1.5u l=2.65u       ; 500 ohm: below 10 GHz XCOUT into LC2 leaves |S22| near 1; this keeps mu above 1

* stage-1 bias, N = 20
* Each reference runs at its RF device's density (0.2 mA an emitter), so the mirror ratio is the
* emitter count. It carries N*RB in its base, so the base-current drops cancel at every beta.
XQR1 ib1 br1 er1 vss npn13G2 Nx=1            ; reference beside Q1 in its row
XRBR1 ib1 br1 vss rppd w=0.5u l=77.55u       ; N*RB1 about 40 k, drawn as three segments
XRER1 er1 vss vss rppd w=15u l=24.62u        ; 20*(RE1 + Le1 series R) plus a trim for 4.0 mA at tt
XCVB1 ib1 vss cap_cmim w=25.77u l=25.77u     ; 1 pF: RF ground at the far end of RB1

* stage-2 bias, N = 25
XQR2 ib2 br2 er2 vss npn13G2 Nx=1            ; reference beside Q3 in its row
XRBR2 ib2 br2 vss rppd w=0.5u l=48.37u       ; N*RB2 about 25 k, two segments
XRER2 er2 vss vss rppd w=15u l=28.39u        ; 25*(RE2 + Le2 series R) plus a trim for 5.0 mA at tt
XCVB2 ib2 vss cap_cmim w=25.77u l=25.77u     ; 1 pF: RF ground at the far end of RB2

* cascode bases, VBE(XQS) + I*RCAS
* The shunt regulator is fed by a PMOS copy of ib1, so nothing here draws from vcc at EN low.
XQM2 pd bm2 em2 vss npn13G2 Nx=1             ; copy of XQR1: 0.2 mA into the PMOS diode
XRBM2 ib1 bm2 vss rppd w=0.5u l=77.55u       ; as XRBR1
XREM2 em2 vss vss rppd w=15u l=24.62u        ; as XRER1
XMP1 pd pd vcc vcc sg13_hv_pmos w=40u l=0.5u ng=8     ; PMOS diode at 0.2 mA
XMP2 vcas1 pd vcc vcc sg13_hv_pmos w=80u l=0.5u ng=16 ; 2x copy, still in saturation at slow_cold
XQM wcas bm em vss npn13G2 Nx=1              ; copy of XQR1: draws 0.2 mA through XRCAS
XRBM ib1 bm vss rppd w=0.5u l=77.55u         ; as XRBR1
XREM em vss vss rppd w=15u l=24.62u          ; as XRER1
XRCAS vcas1 wcas vss rppd w=0.5u l=5.13u     ; about 2.7 k: VCAS 0.55 V over VBE, headroom for Q1 and Q3 with Q2 and Q4 under 1.6 V
XQS vcas1 wcas vss vss npn13G2 Nx=1          ; shunt: takes what XQM and the bases leave of XMP2's current
XCB1 vcas1 vss cap_cmim w=36.46u l=36.46u    ; 2 pF base bypass over Q2 (strap 5.2 um), also the regulator's dominant pole
XRISO vcas1 vcas2 vss rppd w=0.5u l=0.5u     ; about 0.4 k, the shortest rppd: keeps stage-2 RF off the shared node; 2 k took 31 mV of Q3's VCE at slow_hot with Q4's base current
XCB2 vcas2 vss cap_cmim w=36.46u l=36.46u    ; 2 pF base bypass over Q4

.ends lna_core
