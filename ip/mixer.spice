* mixer: single-balanced down-converter, emitter-degenerated Gm, R-L-C IF load
.subckt mixer rf lop lon ifp ifn vcc gnd imix
* Gm: single-ended, 25 emitter units at 5 mA, coil degeneration LE and a linear B-E MIM; a
* differential switching pair; per side an R||L||C load to VCC followed by an L-C low-pass
* section to the IF port (a third-order ladder).  Composite model of the Gm with its switching
* pair at 26 GHz (`make flow`, tt): Zin = 47.9 - j2.1 ohm at rf, gm = 17.9 mS per switch collector.

*** Gm bias: reference mirror, ratio N = 25 (QREF 1 unit, Gm 5 x Nx=5 = 25 units)
* QREF: diode-connected through the matched N*RB (RBR = 25 x RB), so that its base-current drop
* equals the Gm's (5 mA/beta through RB) at every beta (review R1).
XQREF imix vbr qre gnd npn13G2 Nx=1
* REREF: 25 x (REG + the 2.4 ohm series loss of LE), plus a trim that restores the share of the
* reference that the Gm and QM2 base currents take; the DC degeneration (REG) cuts the Gm
* current's mismatch from the one-instance QREF (design notes, "Receiver").
XREREF qre gnd gnd rppd w=4u l=4.86u
XRBR  imix vbr gnd rppd w=0.5u l=19u
* CVBM: 1 pF MIM, quiets the mirror node; the RF choke is RB.
XCVBM imix gnd cap_cmim w=25u l=25u
* RB: 0.4 kohm RF choke from the mirror node to the Gm base.
XRB   imix b gnd rppd w=1u l=1.3u

*** Gm: 25 units at 5 mA (0.2 mA a unit, the density of peak fT: `python3 -m cdflow ft`)
XQG1 e b ge gnd npn13G2 Nx=5
XQG2 e b ge gnd npn13G2 Nx=5
XQG3 e b ge gnd npn13G2 Nx=5
XQG4 e b ge gnd npn13G2 Nx=5
XQG5 e b ge gnd npn13G2 Nx=5
* CEX: 0.3 pF linear MIM across B-E: with the input matched, the B-E swing is Vs/(2 Rs w Ctot)
* with Ctot = Cpi + CEX, so CEX lowers it and raises the Gm's IIP3; Re(Zin) = gm LE/Ctot.
XCEX b ge cap_cmim w=14u l=14u
* LE: 220 pH emitter coil (Q 15 at 26 GHz: 2.4 ohm): Re(Zin) = 50 ohm.
XLE  ge gre coil l=220p f0=26e9
* REG: 10 ohm DC emitter degeneration under LE (50 mV at 5 mA), matched by REREF in the
* reference: it cuts the Gm current's mismatch.  Bypassed by CEG (4 pF, -j1.5 ohm at 26 GHz), so
* RF sees LE alone; RBL carries the same 50 mV more, to keep the Gm's VCE.
XREG gre gnd gnd rppd w=40u l=1.3u
XCEG gre gnd cap_cmim w=51.59u l=51.59u
* CIN: 1 pF MIM DC block (-j6 ohm at 26 GHz).
XCIN rf bin cap_cmim w=25.8u l=25.8u
* LB: 120 pH series coil: tunes out the capacitive part that the base node's shunt C (Gm Cbc,
* the RB path) leaves at the input.
XLB  bin b coil l=120p f0=26e9

*** Switching pair: 2 units each (1.25 mA a unit at balance, 2.5 mA fully on: near peak fT)
XQS1 cp bp e gnd npn13G2 Nx=2
XQS2 cn bn e gnd npn13G2 Nx=2
* CLOP/CLON: 0.3 pF LO coupling MIMs (-j24 ohm at 22 GHz against the 69 ohm termination).
XCLOP lop bp cap_cmim w=14u l=14u
XCLON lon bn cap_cmim w=14u l=14u
* RLOP/RLON: 69 ohm from VBLO: the switches' base bias and the LO termination (with 1 kohm the
* bases swung above their collectors: design notes, "Mixer and IF buffer").  The antiphase LO
* currents cancel at VBLO.
XRLOP vblo bp gnd rppd w=4u l=0.8u
XRLON vblo bn gnd rppd w=4u l=0.8u

*** VBLO generator: VBE + I*R from the imix current (the imix port itself must stay <= 1.25 V)
* QM2A-D copy the reference into the PMOS diode MP1: four separate 1-unit instances average the
* kit's per-instance area error; REM2 takes up VT ln 4 plus QREF's emitter drop: about 0.19 mA.
* MP2 (the size of MP1) sources it into RBL and the diode QD; HV PMOS W = 120 um, L = 0.5 um for
* a small VSG, which leaves MP2 its VSD at 1.71 V.
XQM2A np vbq qm2e gnd npn13G2 Nx=1
XQM2B np vbq qm2e gnd npn13G2 Nx=1
XQM2C np vbq qm2e gnd npn13G2 Nx=1
XQM2D np vbq qm2e gnd npn13G2 Nx=1
XREM2 qm2e gnd gnd rppd w=1u l=1.74u
XRBQ imix vbq gnd rppd w=0.5u l=19u
XMP1 np np vcc vcc sg13_hv_pmos w=120u l=0.5u ng=12
XMP2 vblo np vcc vcc sg13_hv_pmos w=120u l=0.5u ng=12
* RBL: 3.1 kohm, 0.59 V at 0.19 mA; QD: 1 unit at 0.19 mA against the switches at 1.25 mA a unit,
* so that VBLO holds the switching emitters at 0.35 to 0.65 V (the plan of record, "DC stack and
* the 1.6 V rule") and tracks VBE + I*R.
XRBL vblo nd gnd rppd w=0.5u l=5.82u
XQD  nd nd gnd gnd npn13G2 Nx=1
* CVBLO: 1 pF MIM, AC ground for the LO bias resistors.
XCVBLO vblo gnd cap_cmim w=25u l=25u

*** IF load per side: R || L || C1 to VCC at the switch collector (cp/cn), then a series coil L2 and
* a shunt C3 at the port (ifp/ifn): a third-order low-pass ladder, which keeps the upper sideband
* and the LO harmonics off the buffer (a plain R||L||C let the followers mix them back into the
* IF band: design notes, "Mixer and IF buffer").  Single tank first: f0 = sqrt(2*6) = 3.46 GHz and
* at most 1 dB droop at 2 and 6 GHz give QL = f0/BW <= 0.44 (BW 7.9 GHz); `python3 -m cdflow tank
* --f0 3.46e9 --bw 7.9e9 --rout 1e9 --cout 34.5 --cc 193 --qcoil 15` (Cout: an estimate of the
* switch collectors and the ifbuf input, which the cell's ports do not reach; a collector's Rout,
* hundreds of kohm, taken as open; CC = C1): LC 9.3 nH, RCmax 188 ohm, RC 179 ohm.  R is taken below RCmax, at 126 ohm, to hold IIP3.  The ladder was
* then sized for a transimpedance that rises from 2 to 6 GHz and undoes the Gm's fall from 24 to
* 28 GHz, and for rejection at 22 and 44 GHz.
* RLP/RLN: 126 ohm; with the coil's 30 ohm in parallel it carries 0.5 mA of the 2.5 mA.
XRLP vcc cp gnd rppd w=2u l=0.7u
XRLN vcc cn gnd rppd w=2u l=0.7u
* LLP/LLN: 18.2 nH coil (Q 15 at 4 GHz, 30 ohm series): carries 2.0 mA (61 mV drop).
XLLP vcc cp coil l=18.2n f0=4e9
XLLN vcc cn coil l=18.2n f0=4e9
* C1P/C1N: 187 fF MIM; with the switch output, the tank's CC.
XC1P cp vcc cap_cmim w=11.1u l=11.1u
XC1N cn vcc cap_cmim w=11.1u l=11.1u
* L2P/L2N: 4.2 nH series coil (Q 15 at 4 GHz), no DC but the buffer's base current.
XL2P cp ifp coil l=4.2n f0=4e9
XL2N cn ifn coil l=4.2n f0=4e9
* C3P/C3N: 70 fF MIM, the ladder's shunt C at the port, with the ifbuf input.
XC3P ifp vcc cap_cmim w=6.8u l=6.8u
XC3N ifn vcc cap_cmim w=6.8u l=6.8u

*** supply decoupling
* CDM: 2 pF MIM (-j3 ohm at 26 GHz, a tenth of C1's reactance), so the loads' common-mode RF
* and LO currents return to gnd here rather than through the supply wiring.
XCDM vcc gnd cap_cmim w=36.46u l=36.46u
* RDMP with CDMP1-4: damps the bond wire's resonance with the on-chip decoupling (0.5 nH against
* about 10 pF: 2.2 GHz, in the IF band).  CDMP is 20 pF, twice the rest, in four 5 pF cells (the
* kit's cell stops at 8 pF); RDMP is 5 ohm, under sqrt(L/C) = 7 ohm of the rest.  The resonance
* moves to 1.4 GHz and its peak falls from 15 to 6 ohm (design notes, "Supply, decoupling and damping").
XRDMP vcc dmp gnd rppd w=40u l=0.5u
XCDMP1 dmp gnd cap_cmim w=57.6u l=57.6u
XCDMP2 dmp gnd cap_cmim w=57.6u l=57.6u
XCDMP3 dmp gnd cap_cmim w=57.6u l=57.6u
XCDMP4 dmp gnd cap_cmim w=57.6u l=57.6u
.ends mixer
