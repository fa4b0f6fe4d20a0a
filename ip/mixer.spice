* mixer: single-balanced down-converter, emitter-degenerated Gm, R-L-C IF load
.subckt mixer rf lop lon ifp ifn vcc vss imix

* Gm bias, N = 25
XQREF imix vbr qre vss npn13G2 Nx=1
* REREF: 25 x (REG + LE's 2.4 ohm), plus a trim for the share of the reference that the Gm and
* QM2 base currents take
XREREF qre vss vss rppd w=4u l=4.86u
* RBR: 25 x RB, so the base-current drops cancel at every beta
XRBR  imix vbr vss rppd w=0.5u l=19u
XCVBM imix vss cap_cmim w=25u l=25u
* RB: 0.4 kohm RF choke to the Gm base
XRB   imix b vss rppd w=1u l=1.3u

* Gm, 25 units at 0.2 mA, the density of peak fT
XQG1 e b ge vss npn13G2 Nx=5
XQG2 e b ge vss npn13G2 Nx=5
XQG3 e b ge vss npn13G2 Nx=5
XQG4 e b ge vss npn13G2 Nx=5
XQG5 e b ge vss npn13G2 Nx=5
* With the switching pair at 26 GHz (make flow, tt) Zin = 47.9 - j2.1 ohm at rf and
* gm = 17.9 mS per switch collector.
* CEX: 0.3 pF linear MIM across B-E. With the input matched, the B-E swing is Vs/(2 Rs w Ctot),
* so CEX lowers it and raises the Gm's IIP3. Re(Zin) = gm LE/Ctot.
XCEX b ge cap_cmim w=14u l=14u
* LE: 220 pH (2.4 ohm series) for Re(Zin) = 50 ohm
XLE  ge gre coil l=220p f0=26e9
* REG: 10 ohm DC degeneration (50 mV) against the one-instance QREF's mismatch. CEG (4 pF,
* -j1.5 ohm at 26 GHz) bypasses it, so RF sees LE alone.
XREG gre vss vss rppd w=40u l=1.3u
XCEG gre vss cap_cmim w=51.59u l=51.59u
* CIN: 1 pF DC block
XCIN rf bin cap_cmim w=25.8u l=25.8u
* LB: 120 pH, tunes out what the base node's shunt C leaves at the input
XLB  bin b coil l=120p f0=26e9

* switching pair, 1.25 mA a unit at balance
XQS1 cp bp e vss npn13G2 Nx=2
XQS2 cn bn e vss npn13G2 Nx=2
* CLOP/CLON: 0.3 pF LO coupling, -j24 ohm at 22 GHz against the termination
XCLOP lop bp cap_cmim w=14u l=14u
XCLON lon bn cap_cmim w=14u l=14u
* RLOP/RLON: 69 ohm bias from VBLO and LO termination. With 1 kohm the bases swung above their
* collectors.
XRLOP vblo bp vss rppd w=4u l=0.8u
XRLON vblo bn vss rppd w=4u l=0.8u

* VBLO generator, VBE + I*R
* QM2A-D copy the reference into MP1 as four instances, which average the per-instance area error.
* REM2 takes up VT ln 4 plus QREF's emitter drop, about 0.19 mA. MP2 sources it into RBL and QD.
XQM2A np vbq qm2e vss npn13G2 Nx=1
XQM2B np vbq qm2e vss npn13G2 Nx=1
XQM2C np vbq qm2e vss npn13G2 Nx=1
XQM2D np vbq qm2e vss npn13G2 Nx=1
XREM2 qm2e vss vss rppd w=1u l=1.74u
XRBQ imix vbq vss rppd w=0.5u l=19u
* MP1/MP2: W = 120 um, L = 0.5 um for a small VSG, which leaves MP2 its VSD at 1.71 V
XMP1 np np vcc vcc sg13_hv_pmos w=120u l=0.5u ng=12
XMP2 vblo np vcc vcc sg13_hv_pmos w=120u l=0.5u ng=12
* RBL: 3.1 kohm, 0.59 V at 0.19 mA. QD: 1 unit at 0.19 mA against 1.25 mA a switch unit, which
* puts the switching emitters at 0.35 to 0.65 V.
XRBL vblo nd vss rppd w=0.5u l=5.82u
XQD  nd nd vss vss npn13G2 Nx=1
* CVBLO: 1 pF, AC ground for RLOP/RLON
XCVBLO vblo vss cap_cmim w=25u l=25u

* IF load, a third-order ladder a side
* R || L || C1 to vcc at the switch collector, series L2, shunt C3 at the port. A plain R || L || C
* let the followers mix the upper sideband and the LO harmonics back into the IF band. The tank was
* sized first at f0 = 3.46 GHz with QL <= 0.44 (BW 7.9 GHz) for 1 dB droop at 2 and 6 GHz:
* python3 -m cdflow tank --f0 3.46e9 --bw 7.9e9 --rout 1e9 --cout 34.5 --cc 193 --qcoil 15
* gave LC 9.3 nH, RCmax 188 ohm, RC 179 ohm (Cout estimated, Rout taken as open). The ladder was
* then sized for a transimpedance rising from 2 to 6 GHz, against the Gm's fall from 24 to 28 GHz,
* and for rejection at 22 and 44 GHz.
* RLP/RLN: 126 ohm, under RCmax to hold IIP3; 0.5 mA of the 2.5 mA
XRLP vcc cp vss rppd w=2u l=0.7u
XRLN vcc cn vss rppd w=2u l=0.7u
* LLP/LLN: 18.2 nH (30 ohm series at Q 15), 2.0 mA, 61 mV drop
XLLP vcc cp coil l=18.2n f0=4e9
XLLN vcc cn coil l=18.2n f0=4e9
* C1P/C1N: 187 fF, the tank's CC with the switch output
XC1P cp vcc cap_cmim w=11.1u l=11.1u
XC1N cn vcc cap_cmim w=11.1u l=11.1u
* L2P/L2N: 4.2 nH series arm
XL2P cp ifp coil l=4.2n f0=4e9
XL2N cn ifn coil l=4.2n f0=4e9
* C3P/C3N: 70 fF shunt arm, with the buffer's input
XC3P ifp vcc cap_cmim w=6.8u l=6.8u
XC3N ifn vcc cap_cmim w=6.8u l=6.8u

* supply decoupling
* CDM: 2 pF (-j3 ohm at 26 GHz), so the loads' common-mode RF and LO currents return here
XCDM vcc vss cap_cmim w=36.46u l=36.46u
* RDMP with CDMP1-4 damps the bond wire's resonance with the on-chip decoupling (0.5 nH against
* about 10 pF, 2.2 GHz, in the IF band). CDMP is 20 pF, twice the rest, in four 5 pF cells because
* the kit's cell stops at 8 pF. RDMP is 5 ohm, under sqrt(L/C) = 7 ohm. The peak moves to 1.4 GHz
* and falls from 15 to 6 ohm.
XRDMP vcc dmp vss rppd w=40u l=0.5u
XCDMP1 dmp vss cap_cmim w=57.6u l=57.6u
XCDMP2 dmp vss cap_cmim w=57.6u l=57.6u
XCDMP3 dmp vss cap_cmim w=57.6u l=57.6u
XCDMP4 dmp vss cap_cmim w=57.6u l=57.6u
.ends mixer
