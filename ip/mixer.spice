* mixer: single-balanced down-converter of ikamix: RF 24-28 GHz, LO 22 GHz (low side), IF 2-6 GHz.
* Ports: rf lop lon ifp ifn vcc gnd imix
*   rf      RF input, 50 ohm at 26 GHz (S11 -32 dB tt, -19 dB fast_cold), AC-coupled inside;
*           driven by the LNA's 50 ohm output
*   lop/lon LO inputs (two 50 ohm sources in antiphase, -3 dBm each), AC-coupled, 69 ohm terminated
*   ifp/ifn IF outputs, DC at VCC less 61 mV (load drop), DC-coupled to ifbuf
*   imix    200 uA reference current sunk here (bias cell sources it from VCC); port at ~0.83 V
* Topology: single-ended Gm (25 emitter units, 5 mA) with coil degeneration LE and a linear B-E MIM,
* a differential switching pair, and per side an R||L||C load to VCC followed by an L-C low-pass
* section (third-order ladder) to the IF port.
* Composite device (Gm + switching pair held at DC balance, 3-port S in a dev bench, tt; `python3 -m
* cdflow composite --f0 26e9` on its two-port agrees): at 26 GHz Zin = 49.7 - j0.8 ohm (Rin 50 ohm
* || Cin 2 fF seen at rf), gm = 17.4 mS per switch collector, Rout 40.6 kohm || Cout 6.3 fF per
* collector; at 4 GHz Rout 302 kohm || Cout 6.5 fF. The IF load is sized on Cout plus the ifbuf
* input (28 fF).
* DC (tt, ideal 200 uA reference, dc bench): Gm 4.96 mA; VBLO 1.355 V; switching emitters 0.47 V;
* Gm VCE 0.46 V (0.43 V at slow_cold and fast_cold); largest VCE 1.385 V (switches, fast_cold).
* Mismatch (20 samples, tt): Gm 4.62-5.66 mA (sigma 6.7 %, set by the one-instance QREF: the kit
* draws a 10 % area error per HBT instance), VBLO sigma 22 mV.
.subckt mixer rf lop lon ifp ifn vcc gnd imix

*** Gm bias: reference mirror, ratio N = 25 (QREF 1 unit, Gm 5 x Nx=5 = 25 units)
* QREF: diode-connected through the matched N*RB (RBR ~9.8 kohm = 25 x RB), so its base-current drop
* equals the Gm's (5 mA/beta through RB) at every beta (review R1).
XQREF imix vbr qre gnd npn13G2 Nx=1
* REREF: 25 x (REG + the 2.4 ohm series loss of LE), about 0.31 kohm (by .op), plus a trim that
* restores the few % the Gm and QM2 base currents take from the reference at tt. With the 61 mV of
* DC degeneration (REG) the kit's 10 % area draw of the one-instance QREF moves the Gm current
* about a third as much as it did with LE's 12 mV alone (sigma 6.7 % then: the startup bench's
* sample 6 at tt, 0 C, ran the Gm at 6.07 mA, +21 %).
XREREF qre gnd gnd rppd w=4u l=4.86u
XRBR  imix vbr gnd rppd w=0.5u l=19u
* CVBM: 1 pF MIM, quiets the mirror node; the RF choke is RB.
XCVBM imix gnd cap_cmim w=25u l=25u
* RB: 404 ohm (w=1u l=1.3u, by .op) RF choke from the mirror node to the Gm base.
XRB   imix b gnd rppd w=1u l=1.3u

*** Gm: 25 units at 5 mA (0.2 mA/unit: fT ~ 145 GHz, Cpi ~ 155 fF, char bench)
XQG1 e b ge gnd npn13G2 Nx=5
XQG2 e b ge gnd npn13G2 Nx=5
XQG3 e b ge gnd npn13G2 Nx=5
XQG4 e b ge gnd npn13G2 Nx=5
XQG5 e b ge gnd npn13G2 Nx=5
* CEX: ~300 fF linear MIM across B-E: with the input matched, the B-E swing is Vs/(2*Rs*w*Ctot), so
* Ctot = Cpi + CEX ~ 455 fF keeps it at 3.7 mV for a -25 dBm tone (gm2t bench): the Gm alone has
* IIP3 +10.4 dBm; Re(Zin) = gm*LE/Ctot.
XCEX b ge cap_cmim w=14u l=14u
* LE: 220 pH emitter coil (Q 15 at 26 GHz, 2.4 ohm): Re(Zin) = 50 ohm.
XLE  ge gre coil l=220p f0=26e9
* REG: ~10 ohm DC emitter degeneration under LE (50 mV at 5 mA, 61 mV with LE's loss), matched by
* REREF in the reference: it cuts the Gm current's mismatch. Bypassed by CEG (4 pF, -j1.5 ohm at
* 26 GHz), so RF sees LE alone. The Gm emitter sits at ~63 mV, its VCE 0.44 V at tt and 0.40 V at
* slow_cold (an operating point of ikamix with the bias cell, development run, not committed); RBL was raised by the same 50 mV to keep that headroom.
XREG gre gnd gnd rppd w=40u l=1.3u
XCEG gre gnd cap_cmim w=51.59u l=51.59u
* CIN: 1 pF MIM DC block (-j6 ohm at 26 GHz).
XCIN rf bin cap_cmim w=25.8u l=25.8u
* LB: 120 pH series coil: tunes out the -j20 ohm left by the base node's shunt C (Gm Cbc, RB path).
XLB  bin b coil l=120p f0=26e9

*** Switching pair: 2 units each (1.25 mA/unit at balance, 2.5 mA/unit fully on: near peak fT)
XQS1 cp bp e gnd npn13G2 Nx=2
XQS2 cn bn e gnd npn13G2 Nx=2
* CLOP/CLON: ~300 fF LO coupling MIMs (-j24 ohm at 22 GHz against the 69 ohm termination).
XCLOP lop bp cap_cmim w=14u l=14u
XCLON lon bn cap_cmim w=14u l=14u
* RLOP/RLON: 69 ohm (by .op) from VBLO: bias (base current ~3 uA) and LO termination; the bases
* swing 0.25 V at 22 GHz. With 1 kohm the bases swung 0.41 V (above their collectors at the
* peaks) and the emitter node rippled 137 mV at 2*LO (dev run). The antiphase LO currents
* cancel at VBLO.
XRLOP vblo bp gnd rppd w=4u l=0.8u
XRLON vblo bn gnd rppd w=4u l=0.8u

*** VBLO generator: VBE + I*R from the imix current (the imix port itself must stay <= 1.25 V)
* QM2A-D copy the reference into the PMOS diode MP1: four separate 1-unit instances (they average
* the kit's 10 % per-instance area error: VBLO sigma 22 mV, 66 mV with one instance) on REM2,
* about 0.52 kohm, which takes up VT*ln(4) plus QREF's 65 mV emitter drop: ~0.19 mA. MP2 (same size as MP1) sources it into
* RBL and the diode QD. HV PMOS W = 120 um, L = 0.5 um: VSG ~ 0.85 V; MP2 keeps 0.34 V VSD at
* slow_cold (dc bench).
XQM2A np vbq qm2e gnd npn13G2 Nx=1
XQM2B np vbq qm2e gnd npn13G2 Nx=1
XQM2C np vbq qm2e gnd npn13G2 Nx=1
XQM2D np vbq qm2e gnd npn13G2 Nx=1
XREM2 qm2e gnd gnd rppd w=1u l=1.74u
XRBQ imix vbq gnd rppd w=0.5u l=19u
XMP1 np np vcc vcc sg13_hv_pmos w=120u l=0.5u ng=12
XMP2 vblo np vcc vcc sg13_hv_pmos w=120u l=0.5u ng=12
* RBL: about 3.1 kohm: 0.59 V at 0.19 mA; QD: 1 unit at 0.19 mA, the switches at 1.25 mA/unit
* (VBE ~50 mV higher), so the switching emitters sit at ~0.50 V (0.46 V slow_cold, 0.52 V
* fast_cold) and track I*R (VBE + I*R).
XRBL vblo nd gnd rppd w=0.5u l=5.82u
XQD  nd nd gnd gnd npn13G2 Nx=1
* CVBLO: 1 pF MIM, AC ground for the LO bias resistors.
XCVBLO vblo gnd cap_cmim w=25u l=25u

*** IF load per side: R || L || C1 to VCC at the switch collector (cp/cn), then a series coil L2 and
* a shunt C3 at the port (ifp/ifn): a third-order low-pass ladder. A plain R||L||C (QL 0.4) left
* the upper sideband (48 GHz, 55 mV), 3*LO (66 GHz, 93 mV DM) and 2*LO (44 GHz, 85 mV CM) on the
* buffer input, which mixed them back into the IF band: IM3 -44 dBc at the output against -57 dBc
* at the IF node (dev run). Tuned-load relations, single tank first: f0 = sqrt(2*6) = 3.46 GHz and
* <= 1 dB droop at 2 and 6 GHz give QL = f0/BW <= 0.44 (BW 7.9 GHz); `python3 -m cdflow tank --f0
* 3.46e9 --bw 7.9e9 --rout 302262 --cout 34.5 --cc 193 --qcoil 15` (Cout 6.5 fF + ifbuf 28 fF, CC =
* C1): LC 9.3 nH, RCmax 188 ohm, RC 179 ohm; the coil's loss (3 kohm parallel) is far from setting QL.
* R is taken at 126 ohm, below RCmax, to hold IIP3 (gain +4.0 dB is enough). The ladder was then
* sized numerically for a transimpedance of 135 ohm rising 0.8 dB from 2 to 6 GHz, which undoes the
* Gm's fall from 24 to 28 GHz (within 0.4 dB of that tilt, 0.6 dB with all C +-12 %), 28 dB
* rejection at 22 GHz and 47 dB at 44 GHz; C3 trimmed on the ifresp bench (-0.5 dB at 2 GHz, +0.5
* dB at 6 GHz against 4 GHz).
* RLP/RLN: 126 ohm (by .op); with the coil's 30 ohm in parallel it carries 0.5 mA of the 2.5 mA.
XRLP vcc cp gnd rppd w=2u l=0.7u
XRLN vcc cn gnd rppd w=2u l=0.7u
* LLP/LLN: 18.2 nH coil (Q 15 at 4 GHz, 30 ohm series): carries 2.0 mA (61 mV drop, tt).
XLLP vcc cp coil l=18.2n f0=4e9
XLLN vcc cn coil l=18.2n f0=4e9
* C1P/C1N: 187 fF MIM (+ switch Cout 6 fF = 193 fF).
XC1P cp vcc cap_cmim w=11.1u l=11.1u
XC1N cn vcc cap_cmim w=11.1u l=11.1u
* L2P/L2N: 4.2 nH series coil (Q 15 at 4 GHz), no DC but the buffer's base current.
XL2P cp ifp coil l=4.2n f0=4e9
XL2N cn ifn coil l=4.2n f0=4e9
* C3P/C3N: 70 fF MIM; with the ifbuf input this met the target shape on the ifresp bench.
XC3P ifp vcc cap_cmim w=6.8u l=6.8u
XC3N ifn vcc cap_cmim w=6.8u l=6.8u
.ends mixer
