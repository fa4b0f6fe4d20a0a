* lna: the ikamix LNA, a level above its drawn core: lna_core plus the five coils (lumped, Q = 15 at f0).
* Every coil is rated at f0 = 26 GHz (series R = 2*pi*f0*L/15). Coil values come from the sizing in
* ip/lna_core.spice; figures from the development harness build/dev/lna/ (not committed; ideal 200 uA
* references), tt; the sign-off's figures with the bias cell are in docs/results.md:
* S11 <= -16.4 dB and NF <= 2.85 dB over 24-28 GHz, gain 14.1 dB at 26 GHz, flatness 0.70 dB, mu >= 1.22
* (1-60 GHz), S22 -27.7 dB at 26 GHz, IIP3 -4.9 dBm (two tones 26.0/26.2 GHz).
* Stage currents flow through the emitter coils: XLE1 (stage 1, 4 mA) and XLE2 (stage 2, 5 mA).
.subckt lna rfin rfout vcc gnd ib1 ib2
XCORE rfin rfout vcc gnd ib1 ib2 lb_in lb_base le1_e le1_g lc1_c le2_e le2_g lc2_c lna_core
XLB lb_in lb_base coil l=370p f0=26e9   ; Lb: with Le1 and XCIN resonates the 54 fF stage-1 input in the band; 370 pH (S11 -16 dB) rather than 440 pH (-21 dB in an earlier sizing) for about 0.15 dB less NF
XLE1 le1_e le1_g coil l=140p f0=26e9    ; Le1: Re(Zin) = wT*Le1 near 50 ohm; 100 pH gave IIP3 -7.5 dBm, 140 pH -6.2 dBm at equal load
XLC1 lc1_c vcc coil l=328p f0=26e9      ; LC1: stage-1 tank, f0 28.7 GHz with 93.5 fF, QL 1.29
XLE2 le2_e le2_g coil l=360p f0=26e9    ; Le2: sets stage-2 gain (|Y21| 25 mS) and its input (241 ohm || 52 fF) seen by stage 1
XLC2 lc2_c vcc coil l=410p f0=26e9      ; LC2: stage-2 tank (f0 25.5 GHz with 94.9 fF, QL 1.45) and shunt element of the output L-match
.ends lna
