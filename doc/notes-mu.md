# LNA stability above 60 GHz

The lna bench now sweeps its S-parameters from 1 to 150 GHz on the same 0.1 GHz grid. The locked
figure mu_min is still taken from 1 to 60 GHz, and the post prints mu_min_150 (the least μ from 1
to 150 GHz) and mu_min_150_ghz beside it. The own row lna_stability_150 holds mu_min_150 at 1 or
more at the four corners.

## μ fell under 1 from 77 to 88 GHz

**What failed.** With the sweep taken to 150 GHz on the redrawn core (commit 2d44075, extracted
core, `signoff sim signoff/ikamix.toml lna --corner C --samples 0`), μ read 0.980 at 82.8 GHz at tt,
0.990 at 79.0 GHz at slow_cold, 1.004 at 76.5 GHz at slow_hot and 0.974 at 88.2 GHz at fast_cold.
The locked row lna_stability held (1.10 to 1.19, worst at 60 GHz).

**Cause.** Q4's collector lead (XLQ4, 85 pH for the 141 µm TopMetal2 run to the q4_c pin) is in
series resonance with Q4's output capacitance near 80 GHz. With XLQ4 at 1 pH the tt minimum is
1.069.

**Fix.** XRQ4, a 10 Ω rppd (w 20 µm, l 0.5 µm) between Q4's collector and the start of its run,
drawn beside Q4 under the run's first stack. It damps the resonance and costs 0.26 dB of gain at
tt and 0.40 dB at slow_hot, so Le2 with its lead goes from 340 to 320 pH (XLE2 294p), which gives
the gain back. The tank coils are unchanged.

### Attempts

Each attempt was first run on the lna bench's netlist of commit 2d44075 (extracted core) with the
change put in by hand, at the corners shown. Gain in dB at 26 GHz.

| change | tt gain | tt μ 1-150 GHz | fast_cold gain | fast_cold μ 1-150 GHz |
|---|---|---|---|---|
| none | 14.43 | 0.980 | 14.35 | 0.974 |
| ideal 5 Ω at Q4's collector | 14.37 | 1.013 | 14.30 | 1.004 |
| ideal 10 Ω at Q4's collector | 14.30 | 1.046 | 14.25 | 1.033 |
| ideal 20 Ω at Q4's collector | 14.16 | 1.108 | 14.14 | 1.088 |
| rppd w 10 µm (20 Ω) at Q4's collector | 14.16 | 1.113 | 14.18 | 1.090 |
| rppd w 20 µm (10 Ω) at Q4's collector | 14.31 | 1.055 | 14.31 | 1.044 |
| rppd w 30 µm (6.7 Ω) at Q4's collector | 14.36 | 1.038 | 14.37 | 1.032 |
| rppd w 20 µm at the far end of the lead (lc2_c) | 13.84 | 1.216 | 13.88 | 1.230 |
| 3 Ω in series with XCB2 | 14.54 | 0.965 | 14.46 | 0.948 |
| 6 Ω in series with XCB2 | 14.64 | 0.960 | 14.57 | 0.936 |

A resistor at the tank end of the lead costs 0.6 dB, because the run's own capacitance then
loads the collector ahead of it. A resistor in the cascode base makes μ worse.

The drawn resistor costs more than the device alone. The first drawing kept the cascode's collector
stack and added a 14 µm wide TopMetal2 stack after the resistor: 14.06 dB at tt. Dropping the
collector stack and narrowing the new one to 5 µm gave 14.17 dB. The drawn core's extraction puts
about 6 fF more on Q4's collector and run than before (col4 and q4_c together), and `make flow` reads
the stage-2 tank at 24.3 GHz with LC2 338 pH, against 25.4 GHz before. Retuning LC2 to 307 pH
(25.5 GHz) gained 0.02 dB at tt and raised flatness from 0.85 to 1.24 dB, so LC2 was kept.

Without the Le2 step, lna_gain read 11.87 dB at rcbcs_hwcs_1v71_70c and 11.88 dB at
rcbcs_hwcs_1v89_70c (`signoff sim crossed/crossed.toml lna --corner C --samples 0 --at temp=70`),
against 12.19 dB before. With XLE2 294p they read 12.12 and 12.13 dB.

### Figures with the fix

`signoff sim signoff/ikamix.toml lna --corner C --samples 0`, extracted core, with XRQ4 and XLE2
294p (the commit that adds this note). Before: commit 2d44075.

| figure | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| gain dB (before) | 14.47 (14.43) | 14.63 (14.75) | 13.08 (13.27) | 14.60 (14.35) |
| S11 max dB (before) | −14.30 (−14.29) | −17.38 (−17.36) | −17.17 (−17.13) | −9.77 (−9.77) |
| NF max dB | 2.79 | 2.97 | 4.05 | 2.07 |
| flatness dB | 0.80 | 0.47 | 0.64 | 1.21 |
| μ min 1-60 GHz | 1.176 | 1.171 | 1.167 | 1.197 |
| μ min 1-150 GHz (where) | 1.111 (75.1 GHz) | 1.129 (71.8 GHz) | 1.134 (70.1 GHz) | 1.102 (79.1 GHz) |
| S22 at 26 GHz dB | −18.3 | −17.1 | −16.7 | −15.4 |
| IC1, IC2 mA | 3.99, 5.05 | 3.63, 4.63 | 3.52, 4.45 | 4.44, 5.60 |

The receiver at tt (`signoff sim signoff/ikamix.toml rx --corner tt --samples 0`, commit 64ccf61)
reads a conversion gain of 18.41 dB, LO leakage −23.8 dBm and 24.06 mA of supply current.

`signoff run signoff/lna_core.toml` passes with XRQ4 drawn (DRC, LVS, extraction, the lna bench
and the fault layout_re1_via_missing). The fault stage2_cascode_bypass_open, re-cut against the
new drawing, still fails lna_gain (8.33 dB at tt). The fault lna_le2_value_slip is re-cut to
enter XLE2 as 29.4p. It still fails iip3: −18.62 dBm at tt, with the LNA's gain at 22.13 dB
(`signoff sim signoff/ikamix.toml model --corner tt --samples 0` on a patched copy, with the
model bench's blocks run two at a time instead of four). The flow decks' copies of XLE2 follow.

`make flow` with the fix reads the stage-2 tank node at 127.1 fF (Cout of the cas2 deck's port 2).
LC2 338 pH puts it at 24.29 GHz with QL 1.59. RC2 (200 Ω) is now over that node's RCmax of 184 Ω,
and QL stays inside 2.
