* bias: PTAT reference cell with start-up and enable
.subckt bias en vcc gnd ib1 ib2 imix ibuf
* Each output sources IREF x 3 (200 uA by design at 27 C) from VCC into a block's diode-connected
* reference HBT.  IREF = dVBE/R (PTAT, from the core) + VX/R2 (VX ~ VBE, CTAT), summed in XM5;
* every resistor is rppd, so both shares move with the one sheet resistance (design notes,
* "Bias cell").

* ---- enable buffer: two HV inverters; enb = not EN, enbuf = EN with clean levels from VCC;
* the second is weak (L = 2 um) to soften the edges that couple into su, pg and qb
XMI1P enb en vcc vcc sg13_hv_pmos w=2u l=0.4u
XMI1N enb en gnd gnd sg13_hv_nmos w=1u l=0.45u
XMI2P enbuf enb vcc vcc sg13_hv_pmos w=1u l=2u
XMI2N enbuf enb gnd gnd sg13_hv_nmos w=0.5u l=2u

* ---- PTAT core: Ic = dVBE/R1, 16 uA a branch by design at 27 C
* Q1: two single-emitter devices in parallel, diode-connected at qb, fed by XM1 (8 uA each)
* Q2: sixteen single-emitter devices (1 uA each), base qb, emitter qe: ratio 1:8 (2:16).
* Separate instances: the kit draws the HBT area mismatch per instance, so more instances
* average the dVBE error.
XQ1A qb qb gnd gnd npn13G2 Nx=1
XQ1B qb qb gnd gnd npn13G2 Nx=1
XQ2A pg qb qe gnd npn13G2 Nx=1
XQ2B pg qb qe gnd npn13G2 Nx=1
XQ2C pg qb qe gnd npn13G2 Nx=1
XQ2D pg qb qe gnd npn13G2 Nx=1
XQ2E pg qb qe gnd npn13G2 Nx=1
XQ2F pg qb qe gnd npn13G2 Nx=1
XQ2G pg qb qe gnd npn13G2 Nx=1
XQ2H pg qb qe gnd npn13G2 Nx=1
XQ2I pg qb qe gnd npn13G2 Nx=1
XQ2J pg qb qe gnd npn13G2 Nx=1
XQ2K pg qb qe gnd npn13G2 Nx=1
XQ2L pg qb qe gnd npn13G2 Nx=1
XQ2M pg qb qe gnd npn13G2 Nx=1
XQ2N pg qb qe gnd npn13G2 Nx=1
XQ2O pg qb qe gnd npn13G2 Nx=1
XQ2P pg qb qe gnd npn13G2 Nx=1
* R1: dVBE = VT ln 8 (54 mV at 27 C) over 16 uA; 2 um wide for matching
XR1 qe gnd gnd rppd w=2u l=26.4u
* core mirror, unit W/L = 21u/2u; L = 2 um for matching (the mirror error adds to dVBE)
XM2 pg pg vcc vcc sg13_hv_pmos w=21u l=2u ng=2
XM1 qb pg vcc vcc sg13_hv_pmos w=21u l=2u ng=2
* CPG: 0.15 pF MIM, a small filter of the core mirror gate to VCC
XCPG pg vcc cap_cmim w=10u l=10u
* CQB: 0.1 pF MIM on the core's base node; slows its start-up and shut-down edges (time-step
* failures at EN edges without it: design notes, "Bias cell")
XCQB qb gnd cap_cmim w=8u l=8u

* ---- summing node x: XM5 supplies IREF = the PTAT copy of Q4 plus VBE(Q3)/R2
* Q4A-H with R4 = 2 x R1: a half copy of Q2 (8 of its 16 emitters at the same 1 uA each, so the
* same dVBE), Ic4 = dVBE/(2 R1) = 8 uA, PTAT; it sinks the PTAT share (8 of 67 uA) from x.
XQ4A x qb e4 gnd npn13G2 Nx=1
XQ4B x qb e4 gnd npn13G2 Nx=1
XQ4C x qb e4 gnd npn13G2 Nx=1
XQ4D x qb e4 gnd npn13G2 Nx=1
XQ4E x qb e4 gnd npn13G2 Nx=1
XQ4F x qb e4 gnd npn13G2 Nx=1
XQ4G x qb e4 gnd npn13G2 Nx=1
XQ4H x qb e4 gnd npn13G2 Nx=1
XR4A e4 r4m gnd rppd w=2u l=26.4u
XR4B r4m gnd gnd rppd w=2u l=26.4u
* R2: VX / 59 uA, VX = VBE(Q3) + Ic3*RE; the CTAT share (59 of 67 uA) flattens the outputs'
* temperature slope
XR2 x gnd gnd rppd w=2u l=105.5u
* Q3 senses x through RE; XM7 feeds it a PTAT 12 uA, of which ~7 uA flow in Q3 and ~5 uA in the
* NMOS diode XM8, copied x3.3 by XM8B into the PMOS diode XM6 (gate node gc) that drives XM5 (5 x XM6)
* and the outputs. Loop: x up -> Q3 takes more -> XM8/XM8B less -> gc up -> XM5 less -> x down.
* Every node of the loop is diode-loaded; RE (12.5 kohm) divides Q3's transconductance by
* 1 + gm*RE ~ 4 and adds Ic3*RE, a PTAT current times an rppd, to VX.
XQ3 c3 x e3 gnd npn13G2 Nx=1
XRE e3 gnd gnd rppd w=2u l=96.8u
XM7 c3 pg vcc vcc sg13_hv_pmos w=16u l=2u
XM8 c3 c3 gnd gnd sg13_hv_nmos w=1.5u l=1u
XM8B gc c3 gnd gnd sg13_hv_nmos w=5u l=1u
XM6 gc gc vcc vcc sg13_hv_pmos w=5.6u l=1u
* XM5: IREF = 8 uA (PTAT, Q4) + 59 uA (R2) = 67 uA, W/L = 28u/1u
XM5 x gc vcc vcc sg13_hv_pmos w=28u l=1u ng=2
* CGC: 5.4 pF MIM, the loop's dominant pole on gc; to VCC like the gates, so that a supply step
* leaves VSG of the outputs in place
XCGC gc vcc cap_cmim w=60u l=60u

* ---- outputs: 3 x XM5 = 200 uA each; L = 1 um for output resistance at a port of 0.7 to
* 1.25 V from 1.71 V, with little gate capacitance on gc (fast start)
XMO1 ib1 gc vcc vcc sg13_hv_pmos w=84u l=1u ng=6
XMO2 ib2 gc vcc vcc sg13_hv_pmos w=84u l=1u ng=6
XMO3 imix gc vcc vcc sg13_hv_pmos w=84u l=1u ng=6
XMO4 ibuf gc vcc vcc sg13_hv_pmos w=84u l=1u ng=6

* ---- start-up: XMSU injects current into qb while the core is dead (node su low);
* XMSNS, a small copy of the core current, pulls su high once the core runs, and XMSU lets go.
* XMSPD: the weak pull-down of su (L = 20 um), the start-up's only current once running.
* Without XMSU the core stays at zero and the startup row fails (fault startup_device_removed).
XMSU qb su vcc vcc sg13_hv_pmos w=1u l=1u
XMSNS su pg vcc vcc sg13_hv_pmos w=4u l=2u
XMSPD su enbuf gnd gnd sg13_hv_nmos w=0.3u l=20u

* ---- shut-down (EN low): pg and gc to VCC (every PMOS off), qb to ground (core off), su to VCC (XMSU off)
XMOFFP pg enbuf vcc vcc sg13_hv_pmos w=2u l=0.4u
XMOFFC gc enbuf vcc vcc sg13_hv_pmos w=2u l=0.4u
XMOFFN qb enb gnd gnd sg13_hv_nmos w=1u l=1u
XMSPU su enbuf vcc vcc sg13_hv_pmos w=1u l=0.4u
.ends bias
