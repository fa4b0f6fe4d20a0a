# ikamix — design notes

Each design failure met while building ikamix: what failed, its cause, its fix. Figures name
the run that made them (`signoff sim signoff/ikamix.toml BENCH --corner C`, at the commit
that added the note unless another is named).

## Measurement and benches

**The noise figure read 0.19 dB high at 27 C and 0.18 dB high at 70 C with the plan's
`temp=16.85` on the source resistor.**
Cause: ngspice 45 takes a resistor's `temp` instance parameter as an offset over TNOM (27 C),
not as the resistor's temperature: `temp=16.85` put the source at 43.85 C (317 K) at any circuit
temperature (a 50 ohm series resistor between 50 ohm ports read 3.28 dB instead of 3.09 dB at
27 C; `temp=100` read as 127 C at both 27 and 70 C). The plan's fix for review R5 therefore
still misread NF, in the other direction.
Fix: the source resistor carries `temp=-10.15` (27 - 10.15 = 16.85 C = 290 K at every circuit
temperature). The nfcheck bench proves it on a matched 3.01 dB pad at 70 C: 3.3911 dB against
the expected 10 log10(1 + 343.15/290) = 3.3911 dB (`signoff sim signoff/ikamix.toml nfcheck
--corner tt --at temp=70`); the own row nf_method holds it to 3.39 +- 0.05 dB.

**The lna bench found no noise spectrum (`setplot noise1`).**
Cause: with an operating point and two AC runs before it, ngspice named the spectrum plot
`noise2` and the integrated plot `noise3`. Fix: `setplot previous` after `noise`, which is the
spectrum whatever the numbering.

**A leaf could not use the coil model from `[spice] include`.**
Cause: signoff requires every subcircuit a listed leaf uses (the mixer's IF and degeneration
coils) to come from a cell's files or the kit. Fix: the coil model is listed as a library cell
(`coil`, ip/coil.spice), which every level and leaf then shares.
