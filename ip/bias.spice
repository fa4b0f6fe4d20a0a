* bias: PTAT reference cell of ikamix with start-up and enable.
* Ports: en vcc gnd ib1 ib2 imix ibuf. EN is a 1.8 V CMOS input. Outputs source 200 uA each (tt, 27 C)
* from VCC into the blocks' diode-connected reference HBTs (port at 0.7 ... 1.25 V).
*
* The reference current is IREF = dVBE/R (PTAT, from the core) + VX/R2 (VX ~ VBE, CTAT), summed in XM5.
* A plain dVBE/R1 in rppd ran -17 % (slow_cold) to +26 % (fast at 70 C); R1 in rsil (+3100 ppm/K)
* ran -13 % to +18 % (rsil is +-14 %). With the CTAT share the outputs ran -9.6 % (slow, 70 C) to
* +11.3 % (fast, 0 C) and the rppd spread (+-10 %) is what is left; all resistors are rppd, so
* every share moves with the one sheet resistance. Supply 0.93 mA at tt (0.80 mA in the outputs).
.subckt bias en vcc gnd ib1 ib2 imix ibuf

* ---- enable buffer: two HV inverters; enb = not EN, enbuf = EN with clean levels from VCC;
* the second is weak (L = 2 um) to soften the edges that couple into su, pg and qb
XMI1P enb en vcc vcc sg13_hv_pmos w=2u l=0.4u
XMI1N enb en gnd gnd sg13_hv_nmos w=1u l=0.45u
XMI2P enbuf enb vcc vcc sg13_hv_pmos w=1u l=2u
XMI2N enbuf enb gnd gnd sg13_hv_nmos w=0.5u l=2u

* ---- PTAT core: Ic = dVBE/R1 = 16 uA per branch (tt, 27 C)
* Q1: two single-emitter devices in parallel, diode-connected at qb, fed by XM1 (8 uA each)
* Q2: sixteen single-emitter devices (1 uA each), base qb, emitter qe: ratio 1:8 (2:16).
* Separate instances: the kit draws the HBT area mismatch (10 % sigma) per instance, so Q1 as two
* devices cuts the dVBE mismatch by ~30 % (dVBE sigma ~4.3 mV with Q1 as one device, 30 samples).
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
* R1: dVBE (~55 mV at tt) / 16 uA; 2 um wide for matching
XR1 qe gnd gnd rppd w=2u l=26.4u
* core mirror, unit W/L = 21u/2u: Vov ~0.28 V at 16 uA; L = 2 um for matching (dVBE error)
XM2 pg pg vcc vcc sg13_hv_pmos w=21u l=2u ng=2
XM1 qb pg vcc vcc sg13_hv_pmos w=21u l=2u ng=2
* CPG: small filter of the core mirror gate to VCC (~0.15 pF)
XCPG pg vcc cap_cmim w=10u l=10u
* CQB: ~0.1 pF on the core's base node; slows the start-up and shut-down edges there
* (without it, and with a stronger XMSU, 1 of 40 mismatch runs stopped on 'timestep too small' in Q1
* at an EN edge; with it, 0 of 96)
XCQB qb gnd cap_cmim w=8u l=8u

* ---- summing node x: XM5 supplies IREF = the PTAT copy of Q4 plus VBE(Q3)/R2
* Q4A-H with R4 = 2 x R1: a half copy of Q2 (8 of its 16 emitters at the same 1 uA each, so the
* same dVBE), Ic4 = dVBE/(2 R1) = 8 uA, PTAT; it sinks the PTAT share (12 % of IREF) from x.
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
* R2: VX / 59 uA, VX = VBE(Q3) + Ic3*RE ~ 0.81 V; the CTAT share (~88 % of IREF) makes the
* temperature slope of the outputs small (worst corners: slow at 0 C, fast at 70 C)
XR2 x gnd gnd rppd w=2u l=105.5u
* Q3 senses x through RE; XM7 feeds it a PTAT 12 uA, of which ~7 uA flow in Q3 and ~5 uA in the
* NMOS diode XM8, copied x3.3 by XM8B into the PMOS diode XM6 (gate node gc) that drives XM5 (5 x XM6)
* and the outputs. Loop: x up -> Q3 takes more -> XM8/XM8B less -> gc up -> XM5 less -> x down.
* All its nodes are diode-loaded; RE (12.5 kOhm) cuts Q3's transconductance ~4x (estimated loop
* gain ~14) and adds Ic3*RE ~ 0.09 V to VX, a PTAT current times an rppd (no sheet-resistance shift).
* Start-up and a 50 mV supply step settle without overshoot (tt, fast_cold).
XQ3 c3 x e3 gnd npn13G2 Nx=1
XRE e3 gnd gnd rppd w=2u l=96.8u
XM7 c3 pg vcc vcc sg13_hv_pmos w=16u l=2u
XM8 c3 c3 gnd gnd sg13_hv_nmos w=1.5u l=1u
XM8B gc c3 gnd gnd sg13_hv_nmos w=5u l=1u
XM6 gc gc vcc vcc sg13_hv_pmos w=5.6u l=1u
* XM5: IREF = 8 uA (PTAT, Q4) + 59 uA (R2) = 67 uA, W/L = 28u/1u, Vov ~0.36 V
XM5 x gc vcc vcc sg13_hv_pmos w=28u l=1u ng=2
* CGC: 5.4 pF, dominant pole of the loop on gc (with ~2 pF of PMOS gates, estimated), to VCC like
* the gates, so a supply step leaves VSG of the outputs in place (+50 mV VCC: +0.3 % peak)
XCGC gc vcc cap_cmim w=60u l=60u

* ---- outputs: 3 x XM5 = 200 uA each; L = 1 um keeps the current within 1.4 % for a port
* at 0.7 ... 1.25 V with VCC = 1.71 V, and keeps the gate capacitance on gc small (fast start)
XMO1 ib1 gc vcc vcc sg13_hv_pmos w=84u l=1u ng=6
XMO2 ib2 gc vcc vcc sg13_hv_pmos w=84u l=1u ng=6
XMO3 imix gc vcc vcc sg13_hv_pmos w=84u l=1u ng=6
XMO4 ibuf gc vcc vcc sg13_hv_pmos w=84u l=1u ng=6

* ---- start-up: XMSU injects current into qb while the core is dead (node su low);
* XMSNS, a small copy of the core current, pulls su high once the core runs, and XMSU lets go.
* XMSPD is the weak pull-down of su (0.7 ... 1.4 uA over the corners, the start-up's only current
* once running). Without XMSU the core stays at zero (outputs < 0.1 uA, t_start_us = 99).
XMSU qb su vcc vcc sg13_hv_pmos w=1u l=1u
XMSNS su pg vcc vcc sg13_hv_pmos w=4u l=2u
XMSPD su enbuf gnd gnd sg13_hv_nmos w=0.3u l=20u

* ---- shut-down (EN low): pg and gc to VCC (every PMOS off), qb to ground (core off), su to VCC (XMSU off)
XMOFFP pg enbuf vcc vcc sg13_hv_pmos w=2u l=0.4u
XMOFFC gc enbuf vcc vcc sg13_hv_pmos w=2u l=0.4u
XMOFFN qb enb gnd gnd sg13_hv_nmos w=1u l=1u
XMSPU su enbuf vcc vcc sg13_hv_pmos w=1u l=0.4u
.ends bias
