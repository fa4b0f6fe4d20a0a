# ikamix — design notes

Each design failure met while building ikamix: what failed, its cause, its fix. Figures name
the run that made them (`signoff sim signoff/ikamix.toml BENCH --corner C`, at the commit
that added the note unless another is named). Runs named `build/dev/...` are the development
harness used while sizing the blocks: configurations and decks under build/, which is not
committed, so those figures cannot be re-run from the repository; the sign-off's own figures
are in doc/results.md.

## Measurement and benches

**The noise figure read 0.19 dB high at 27 C and 0.18 dB high at 70 C with
`temp=16.85` on the source resistor.**
Cause: ngspice 45 takes a resistor's `temp` instance parameter as an offset over TNOM (27 C),
not as the resistor's temperature: `temp=16.85` put the source at 43.85 C (317 K) at any circuit
temperature (a 50 ohm series resistor between 50 ohm ports read 3.28 dB instead of 3.09 dB at
27 C; `temp=100` read as 127 C at both 27 and 70 C). That first fix for review R5 therefore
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

**The receiver's two-tone IIP3 read 2.9 dB apart at -35 and -30 dBm a tone (row
iip3_levels_agree).** Attempts, each `signoff sim signoff/ikamix.toml rx2t --corner tt` (or a copy
of the deck under build/dev), tt:
1. 1 ps steps, gear, reltol 1e-4: -15.0 and -12.1 dBm (IM3 -40.0 and -35.8 dBc): a 5 dB step in
   level moved IM3 by only 4.2 dB relative.
2. reltol 1e-5: -11.8 and -11.0 dBm, spread 0.82 dB, but 8.4 min a level.
3. reltol 1e-5 with trtol 70 (the step control of reltol 1e-4, Newton at 1e-5): -15.0 and -12.1 dBm
   again, so the error is the integration step, not the Newton tolerance.
4. method=trap at 1 ps: -12.1 and -10.7 dBm, spread 1.36 dB.
5. gear at 0.5 ps: -11.2 and -10.5 dBm, spread 0.71 dB, about 3.5 min a level; in the whole
   sign-off at commit a95d24c the spread was still 1.19 dB at slow_hot (0.69–1.19 dB over the corners).
6. method=trap at 0.5 ps: tt -10.05 and -10.37 dBm (spread 0.32 dB, IM3 -49.9 and -39.3 dBc),
   slow_hot -9.35 and -9.44 dBm (0.09 dB) (`build/dev/expa.toml`, `expb.toml`, copies of the deck).
Cause: the local truncation error of the LO (22 GHz, 0.3 V a base) and RF swings leaves a product
in the IM3 bins; at 1 ps with gear it is about -46 dBc, as large as the true IM3 at -35 dBm a tone.
Halving the step with gear left about 1 dB; the trapezoidal rule at the same step left 0.1–0.3 dB
(the runs above; why the two rules differ this much here was not analysed).
Fix: rx2t integrates by the trapezoidal rule at 0.5 ps (finer than the 1 ps of the other RF benches); the
other benches keep gear, which the SG13G2 MOS needs at their EN edges.

**Block currents read on the rx2t bench differed from the rx bench by up to 16 %.**
Cause: the deck printed the last sample of each probe, and the emitter coils and follower
collectors carry the RF as well as the DC. Fix: the rx posts take each block current as its mean
over the same whole common periods as the spectrum (pytest `test_rx_post_gives_the_known_conversion_gain`).

**Opening the stage-2 cascode base bypass (XCB2) did not lower μ.**
Cause: with XCB2 gone, the stage-2 cascode base is fed through XRISO (1.98 kΩ) from the bypassed
stage-1 VCAS node: a lossy common-base stage, not an unstable one. The LNA gain fell from 14.1 to
3.2–6.2 dB at every corner and S22 at 26 GHz to -7 dB; of the locked rows only the NF at slow_hot
moved past its limit, by 0.07 dB. Fix: the project's row lna_gain (LNA gain at 26 GHz ≥ 12 dB, the
budget of ikamix architecture, section "Budgets") guards the stage, and the fault stage2_cascode_bypass_open is aimed at it.
With XRISO at 0.4 kΩ (see "Headroom of the bottom devices") the patch was re-cut, and the stage
is less lossy but still far under the row: 9.06, 8.43, 6.53 and 10.60 dB at tt, slow_cold, slow_hot
and fast_cold (`signoff sim signoff/ikamix.toml lna --corner C --samples 0` on a patched copy at
0c55f23).

## LNA (ip/lna_core.spice, ip/lna.spice)

Runs: `signoff sim build/dev/lna.toml BENCH --corner C` (development harness, ideal 200 µA references).

- **Mirror current swung -14 % to +16 % over the corners.** Cause: a density-ratio mirror (RF device
  Nx=8 against an Nx=1 reference, the ratio set by a 200 Ω emitter resistor). Fix: each reference runs
  at the RF device's density (0.2 mA a unit), so the ratio is the emitter count (20 and 25): now ±3 %.
- **Mirror current varied 11 % (1σ) under mismatch.** Cause: the kit draws a 10 % area mismatch for
  each HBT instance, whatever its Nx, and the Nx=1 reference dominates. Fix: 76 mV of DC emitter
  degeneration on the RF devices (RE bypassed at RF by a MIM) and N·RE on the references: 3.3 %.
- **Gain peaked at 21 GHz and image rejection was 0 dB.** Cause: the degenerated stages' Gm falls as
  1/f and both tanks were centred at 26 GHz with a low Q. Fix: stage-1 tank at 28.7 GHz (QL 1.3),
  stage 2 stagger-tuned to 25.5 GHz.
- **μ was 1.001 at 1 GHz.** Cause: at low frequency the series output MIM into the shunt coil is
  lossless, so |S22| → 1. Fix: a 502 Ω shunt at rfout (XRSH): μ ≥ 1.2, for about 0.4 dB of gain.
- **LNA IIP3 was -9.9 dBm at 17.4 dB of gain.** Cause: the stage-1 swing into a 100 Ω stage-2
  collector load held the OIP3 near +8 dBm. Fix: RC2 raised to the conjugate match (196 Ω with its
  coil), Le1 100 → 140 pH, RC1 lowered: -4.9 dBm at 14.1 dB.
- **The LNA drew 1 mA from VCC with the references off.** Cause: the VCAS regulator hung from VCC on a
  1 kΩ pull-up. Fix: it is fed by a PMOS copy of ib1, so EN low leaves it off.
- **NF read 91 dB.** Cause: `inoise_spectrum` is a density in V/√Hz; it was taken as V²/Hz. Fix:
  squared in the NF formula (cdflow.post.lna).

## Bias cell (ip/bias.spice)

Runs: `signoff sim build/dev/bias.toml BENCH --corner C --at temp=T` (dev load: 5 pF and a diode HBT
under 1.5 kΩ on each port).

- **A plain ΔVBE/R1 in rppd spanned -16.9 % (slow_cold) to +26.3 % (fast, 70 °C).** Cause: the PTAT
  slope (+3300 ppm/K) on top of rppd's ±10 %; the locked start-up row needs every block within ±20 %
  of design at 0 and 70 °C at every corner. Fix: a VBE/R2 (CTAT) share, 88 % of the reference, summed
  with the ΔVBE/R1 share; every resistor rppd, so both move with one sheet resistance: -9.6 % to +11.3 %.
- **R1 in rsil (+3100 ppm/K) made the current flat in temperature but spanned -13.0 % to +17.7 %.**
  Cause: rsil's ±14 % corner spread. Fix: dropped, as above.
- **The first CTAT loop oscillated (c3 swinging 0.01 ↔ 1.6 V).** Cause: three high-impedance gain
  stages with a Miller capacitor. Fix: a loop loaded by diodes at every node, RE on Q3, and XCGC.
- **At 0 °C the output fell instead of rising.** Cause: Q3's current was the small difference of two
  near-equal currents and collapsed as its PTAT feed fell. Fix: Q3 carries about 2/3 of XM7's current.
- **'Timestep too small' at EN edges (fast 70 °C, tt 70 °C, 1 of 40 mismatch runs).** Cause: sharp
  internal enable edges and a hard start-up injection into a small node, with the self-heating HBT
  model. Fix: a weak second inverter (L = 2 µm), XCPG, XCQB, a weaker XMSU and XMOFFN: 0 of 96 failed.
- **Mismatch σ 2.4 % with Q1 as one device.** Cause: one area draw per HBT instance. Fix: Q1 as 2
  devices, Q2 as 16, Q4 as 8: σ 1.7 %.

## Mixer and IF buffer (ip/mixer.spice, ip/ifbuf.spice)

Runs: `signoff sim build/dev/mix.toml BENCH --corner C` (ideal 200 µA references).

- **The transconductor ran 26 % low.** Cause: the 12 mV drop across the degeneration coil's series
  resistance was not in the reference. Fix: the matched emitter resistor XREREF.
- **The VBLO branch ran at 1.5–1.7 times its current.** Cause: its copy HBT lacked the reference's
  emitter resistor. Fix: added, and the copy split into four instances (VBLO mismatch σ 66 → 22 mV).
- **Buffer gain -4.8 dB.** Cause: the sinks' Cbc, through RB and multiplied by gm·RB, put about
  2.8 pF on the output. Fix: 2 pF at each sink base.
- **Buffer gain -3 dB.** Cause: the kit's RE (28.5 Ω a unit) and IKF made a 3-unit follower too
  resistive. Fix: 10 units a side.
- **The LO bases swung 0.41 V, above their collectors, and the emitter node rippled 137 mV at 2·LO.**
  Cause: 1 kΩ bias resistors left the LO inputs unterminated. Fix: 69 Ω terminations.
- **The LO leak (0.43 V differential) clipped the 4 mA followers: buffer gain -7.6 dB.** Cause: a
  follower sinking 4 mA into 50 Ω swings only 0.2 V down. Fix: filtering at the IF node (next).
- **Output IM3 -44 dBc against -57 dBc at the IF node.** Cause: the upper sideband (48 GHz) and LO
  harmonics (44, 66 GHz) reached the followers, which mixed them back into the IF band. Fix: the plain
  R‖L‖C load became R‖L‖C1 with a series L2 and shunt C3, a third-order low-pass (28 dB at 22 GHz).
- **Conversion gain 1.8 dB higher at 24 than at 26 GHz.** Cause: rppd's head resistance (w 2 µm,
  l 0.72 µm measured 128 Ω, not 111 Ω) peaked the IF load. Fix: fitted and a tilted ladder: flat within
  0.25 dB over the band at tt.
- **Buffer current mismatch σ 13 %.** Cause: one area draw for the one-instance reference. Fix: 0.15 V
  of emitter degeneration in the sinks: σ 2 %.
- **`v(ge)` failed in a control expression.** Cause: `ge` is an ngspice comparison operator. Fix: other
  node names in expressions.

## Receiver (all blocks with the bias cell)

**The locked start-up row failed on one mismatch sample (tt, 0 °C, sample 6): the mixer's
transconductor settled at 6.07 mA, 21 % over its 5 mA design.** Run: `signoff run
signoff/ikamix.toml` at commit a95d24c. Cause: the Gm mirror's one-instance reference (the kit
draws a 10 % area mismatch for every HBT instance) with only the degeneration coil's 12 mV under
the Gm gave a current σ of 6.7 %. Fix: 50 mV of DC emitter degeneration under the coil (REG, 10 Ω,
bypassed at RF by 4 pF) and the matching 25·REG in the reference; the LO bias branch (REM2, RBL)
follows so the Gm keeps 0.40 V of VCE at slow_cold. Then 60 of 60 samples at tt, 0 and 70 °C,
started within 0.37 µs, the Gm current at 4.56–5.57 mA, σ 3.8 % (`signoff sim signoff/ikamix.toml
startup --corner tt --samples 30`).

**The first whole sign-off took 26.5 min of wall time on 8 cores, over the 20 min of review R10.**
Run: `signoff run signoff/ikamix.toml` at commit a95d24c (182 CPU-min; the rx bench's 24 runs alone
90 CPU-min, each run 2.6 times slower with eight in parallel than alone). Cause: 20 ns of settling
before every RF record. Fix: 10 ns, after the rx bench read 18.169 dB against 18.167 dB with 20 ns at
tt (`build/dev/expc.toml`, benches rx10 and rx20, copies of benches/rx.sp); rxband and rx2t follow.

**On the extracted core, one start-up mismatch run stopped on 'timestep too small' (tt, 70 °C,
sample 25; the mixer's reference HBT XQREF, 0.2 µs after EN rose).** Run: `signoff run
signoff/ikamix.toml` at commit 538421e (startup_mismatch: 1 of 60 runs gave no value, so the row
could not be judged); `signoff sim signoff/ikamix.toml startup --corner tt --samples 30 --at
temp=70` repeats it. Cause: the integration step at the start-up, not the circuit: the same run
goes through with the first transient's largest step at 5 ns or 2 ns instead of 10 ns, or with
gmin 1e-14 (copies of the run's deck, not committed), and the start-up itself (0.23–0.27 µs at 70
°C) is as before. The extracted core changed the waveforms enough to move one sample's steps
onto the failure. Fix: run 1 of the startup bench steps at most 5 ns; then all 68 runs (the four
corners and 30 samples at tt, at 0 and 70 °C) went through: t_start 0.20–0.37 µs (`signoff sim
signoff/ikamix.toml startup --samples 30`).

## LNA core layout (layout/lna_core.py)

This section covers the first drawing of the core (commits cccf0a5 to 5e04b2a). Its RF paths and supply were drawn again later, as "LNA core redrawn" describes.

The core is drawn from the kit's PCells with every wire at explicit coordinates: stage 1 on the left
(rfin, XCIN, the Lb pins, Q1A and Q1B in one row with their reference XQR1 beside them, Q2 over
them), stage 2 and rfout on the right; the coil pins on TopMetal2 at the bottom edge; a channel of
Metal4 tracks with a Metal5 ground track between the RF band and the bias band; one ptap1 ties gnd
to the substrate. Long bias resistors are drawn as equal segments in series (LVS merges them).

- **DRC: LU.a, a PMOS source farther than 20 µm from an n-well tie.** Cause: one ntap1 for both
  PMOS (XMP2 is 14 µm wide). Fix: a second ntap1 at XMP2's far end.
- **On the first extracted core (commit cccf0a5), the input had |S11| above 1 near 3.5 GHz at
  slow_cold (mu_min −1.20, lna_stability fails), and lna_gain read 11.67 dB at slow_hot (row ≥ 12).**
  Runs: `signoff sim signoff/lna_core.toml lna --corner slow_cold` and `--corner slow_hot`.
  Cause of the first: below the Le1–CE1 resonance the emitter load RE1‖CE1 is capacitive, and β(ω)
  turns it into a negative input resistance; the schematic already sat at |S11| = 0.999 there (3.6
  GHz), and the extracted base–emitter capacitance (7 fF lb_base–le1_e, most of it the PCell's emitter
  bar beside its base bar) tipped it over (an uncommitted run of the same deck with that one capacitor
  dropped from the extracted netlist gave 0.9993). Cause of the second: the tank and interstage nodes carried more wire than the
  estimates (lc1_c 44 fF, b2 37 fF, lc2_c 25 fF against 15, 10 and 15 fF), from TopMetal2 runs of
  about 100 µm to coil pins at the top edge and from the emitter legs crossing the base buses on
  Metal3. Fix: the emitter plates go up to TopMetal1 over the rows and down to the Le pins on
  TopMetal1; the LC1 and LC2 pins moved to the bottom edge (lc1_c 32 fF, lc2_c 17 fF); CE1 from
  4 pF to 6 pF (51.6 × 77.5 µm), which lowers the emitter reactance near 3.5 GHz: max |S11| below
  12 GHz 0.9954 at slow_cold, lna_gain 12.18 dB at slow_hot (commit 7256afb, same runs).
- **Emitter-lead and coil-lead inductance (review R13).** Extraction gives no inductance, so
  ip/lna.spice puts a lead (the coil model, Q = 15) in series with each coil, from the drawn runs at
  about 0.6 pH per µm: Lb 32 pH (53 µm), Le1 22 pH (37 µm, CE1's plates counted), LC1 54 pH (90 µm),
  Le2 24 pH (40 µm), LC2 30 pH (50 µm); each coil is re-sized so that coil plus lead keeps the
  sized value (Le1 118 + 22 = 140 pH, so ωT·(Le1 + lead) is unchanged). Retuning LC1 and LC2 for the
  extracted node capacitance moved lna_gain at slow_hot by at most 0.07 dB (LC1 230–274 pH, LC2
  340–380 pH; uncommitted runs of the lna deck at slow_hot with the coil values edited), so the
  sized values stayed here; the flow then retuned LC1, since its f0 had moved 10 % ("The flow on
  the extracted core", below).

- **With bias and coil listed as cells of signoff/lna_core.toml without a layout, the row
  core_noise_figure was reported "met on the schematic", which is not a pass in a configuration of
  kind analog.** Run: `signoff run signoff/lna_core.toml` while drawing, on a configuration that was not committed (not re-run since).
  Cause: signoff holds an analog row to every listed cell's layout, and the bias cell and the coil
  model are not drawn (the specification draws the LNA's active core only). Fix: lna_core is the
  configuration's one cell; the bias cell and the coil model are the lna bench's fixtures, given by
  `[spice] include`, as the specification's "coils are lumped models" and the kit notes ("give one in
  spice.include") allow. The row's cell is lna_core, which is extracted. In signoff/ikamix.toml
  both stay cells (kind models), simulated from their schematics.

## The flow on the extracted core

Run: `make flow` (`python3 -m cdflow.flow`), corner tt only: each deck of flow/flow.toml through
`signoff sim flow/flow.toml BENCH --corner tt --samples 0`, with `--schematic` for the schematic;
the extracted core is build/gds/lna_core.gds from `make layout` (layout/lna_core.py as of commit
ff06254, with the coils' lead inductors of ip/lna.spice), C only. "Sized" is the schematic with
its estimated wire loads, on which the tanks were sized (the same decks at commit eb2aa1a); the
drawn core's schematic no longer carries those estimates. "Quoted" is what ip/lna_core.spice
quoted from development runs until commit ff06254 removed it.

The decks (flow/). cas1 and cas2 instantiate lna_core with the coils and their leads as the deck's
elements (copies of ip/lna.spice; `make flow` warns where a copy drifts). Port 1 of cas1 is at the
Q1 bases (Lb an ideal feed); port 1 of cas2 at lc1_c, so stage 2's gm is seen through XCK. Port 2
is the tank node with its coil replaced by an ideal feed: Rout ‖ Cout there is everything on the
node but the coil (the cascode's output, RC, the wiring, and stage 2's input or the output
network), as the tanks were sized; a copy of RC on port 3 splits RC off, and the rest is the
tank's load. The cell's ports cannot split the cascode's own Rout (8–10 kΩ quoted) from that load,
so `cdflow tank` takes Rout as open (RCmax 2–3 % low). gmsw: the mixer cell at LO DC balance,
port 2 at its supply pin (its IF loads are inside the cell: Y21/2 is each collector's current,
passed on by its load).

| 26 GHz model | quoted | sized | schematic | extracted |
|---|---|---|---|---|
| stage 1 gm (mS) | 47.7 | 46.3 | 46.9 | 45.8 |
| stage 1 Rin ‖ Cin (Ω, fF) | 123 ‖ 54.3 | 124 ‖ 63.5 | 123 ‖ 53.9 | 122 ‖ 68.5 |
| stage-1 node R ‖ C at port 2 (Ω, fF) | C 93.5 | 84.4 ‖ 95.7 | 81.8 ‖ 73.3 | 85.0 ‖ 118.7 |
| its load, the node less RC1 (Ω) | 246 ‖ 8 k | 238 | 218 | 243 |
| stage 2 gm from lc1_c (mS) | 25.3 at the Q3 bases | 21.1 | 22.9 | 20.7 |
| stage-2 node R ‖ C at port 2 (Ω, fF) | C 94.9 | 105.6 ‖ 95.6 | 101.5 ‖ 81.5 | 111.3 ‖ 92.8 |
| its load, the node less RC2 (Ω) | 186 ‖ 9.6 k | 182 | 170 | 200 |

The sized column ran before the core's CE1 went from 4 to 6 pF (stage 1's gm and Rin moved by
about 1 %). Tanks, with the netlist's coils (XLC1 with its lead 328 pH, XLC2 410 pH) and RC1
130.8 Ω, RC2 251.6 Ω (the copies at 26 GHz), coil Q 15:

| | sized | schematic | extracted | retuned for the extracted node |
|---|---|---|---|---|
| stage 1: f0, QL | 28.41 GHz, 1.32 | 32.45 GHz, 1.13 | 25.51 GHz (−10.2 %), 1.46 | LC1 265 pH with its lead (XLC1 211p), RC1 95 Ω |
| stage 1: `cdflow tank` at 28.7 GHz, QL 1.5 | LC 321 pH, RCmax 217 Ω | 419 pH, 284 Ω | 259 pH, 175 Ω | |
| stage 2: f0, QL | 25.42 GHz, 1.46 | 27.53 GHz, 1.31 | 25.81 GHz (+1.5 %), 1.51 | LC2 422 pH with its lead (XLC2 392p), RC2 239 Ω |
| stage 2: `cdflow tank` at 25.5 GHz, QL 1.5 | LC 408 pH, RCmax 245 Ω | 478 pH, 287 Ω | 420 pH, 252 Ω | |

The retuned coil scales with the node's capacitance (the sized f0); the retuned RC makes up the
sized QL (w0·C/QL less the load and the coil's loss). Stage 1's f0 moved by more than 2 %, stage
2's did not.

**On the extracted core the stage-1 tank sat 10.2 % low in frequency (28.41 → 25.51 GHz) and the
LNA's flatness rose from 0.34 to 1.05 dB.** Runs: the tanks above; the lna bench with the bias cell
(`signoff sim` of a copy of benches/lna.sp under build/, not committed), tt: schematic gain
13.88 dB, flatness 0.34 dB, image rejection 4.6 dB; extracted 14.00 dB, 1.05 dB, 3.6 dB.
Cause: the wiring of the stage-1 tank: summed over the extracted capacitors on each net
(build/signoff/flow.sim.cas1/netlists/lna_core.spice), lc1_c carries 32 fF and b2 (behind XCK,
−12 Ω) 35 fF, against the 15 and 10 fF estimated; lb_base 22 fF against 10 fF (stage-1 Cin 53.9 →
68.5 fF). Fix (applied: the next note but one): XLC1 211 pH
(265 pH with its lead); with RC1 as drawn, the same lna run on a copy of ip/lna.spice with that
coil reads gain 13.55 dB, flatness 0.46 dB, image rejection 5.3 dB, S11 ≤ −14.9 dB, NF ≤ 2.96 dB;
adding XLC2 392 pH gave 0.51 dB of flatness, so LC2 stays. RC1 95 Ω would also give back the
sized QL (a redrawn resistor), at the cost of gain. An earlier cut of the layout (commit cccf0a5,
no lead inductors) had put 44 fF on lc1_c and 37 fF on b2: f0 −14.6 %.

**Holding Q1 off to split the cascode's own Rout from stage 2's input gave a negative Rout.** Run:
cas1 with a second `sp` after Q1's base was pulled 0.6 V down (development copy, not committed),
tt, sized schematic: Re(Y22) at lc1_c rose by 0.04 mS when the stage was off. Cause: the off HBTs
still load lc1_c with junction capacitance behind their base resistance, which conducts more than
the running cascode's output (about 0.13 mS quoted). Fix: the split was dropped; the tank relations
take the cascode's Rout as open (above).

**Stage-1 tank retuned on the extracted core (LC1 with its lead 328 → 265 pH, XLC1 274p → 211p).**
Run: `make flow` (tt). Extraction added 23 fF to the stage-1 tank node (118.7 fF against 95.7 fF
sized), which moved its f0 by −10.2 % (28.41 → 25.51 GHz with the sized coil), over the 2 % at
which a tank is retuned; stage 2 moved +1.5 % and keeps LC2. With XLC1 211p the node is back at
28.38 GHz. RC1 stays at 131 Ω rather than the 95 Ω that would also give back the sized QL: QL
rises from 1.32 to 1.61, inside QL ≤ 2 a tank (ikamix architecture, section "Budgets"; review R9), and 95 Ω would cost stage-1
gain where lna_gain has the least margin. The lna bench on the extracted core, `signoff sim
signoff/ikamix.toml lna --corner C --samples 0` with XLC1 211p (before → after, at 274p and
211p): tt gain 14.00 → 13.55 dB, flatness 1.05 → 0.46 dB, image rejection 3.6 → 5.3 dB, NF max
2.91 → 2.96 dB, S11 max −15.2 → −14.9 dB; slow_hot gain 12.22 → 12.12 dB (lna_gain ≥ 12), NF max
4.22 → 4.29 dB, image rejection 2.1 → 4.1 dB; slow_cold gain 13.62 dB, fast_cold S11 max
−10.05 dB; rx at slow_hot 14.27 dB. (RC1 was raised to 171 Ω afterwards for a crossed corner: "Crossed
corners", below.) `make flow` reported the shift against the current netlist
coil rather than the sized one; it now takes the sized coil (cdflow/flow.py, SIZED lc_h), so the
shift reads the same after the retune and the netlist's own f0 on the extracted node is printed.

## Crossed corners

The locked corners pair slow devices with the low supply and fast devices with the high supply.
The specification's ranges (1.8 V ± 5 %, 0 to 70 °C) also allow the crossings, which no locked
corner runs: fast process at 1.71 V and 70 °C, slow process at 1.89 V and 0 °C, and the passives
(res and cap) at one end of the kit's spread with the HBT at the other, each at both supply ends and
both temperatures. They run outside CI, on the schematic of the LNA core with its estimated wire
loads (the drawn core comes in the same step, and these cases are to run again on it).

Command: `make crossed` (crossed/run.sh: for each case and bench, `signoff sim crossed/crossed.toml
BENCH --corner CASE --samples 0 --at temp=T`, one run at a time; about 17 min), at commit c2f3bd1.
crossed/crossed.toml includes the project's configuration whole, and through it the locked
limits, unaltered: the same cells, benches and rows (locked and own), judged at its own corners;
it adds corners only, so no row is repeated. `--corner` puts every row at the case, also the
power row, which the specification sets at typical only: power is printed, not required, there.
Startup runs at the case's temperature (`--at temp=T`), not at both ends as its rows ask.

| case | MOS | res, cap | HBT | VCC | temp |
|---|---|---|---|---|---|
| fast_1v71_70c | ff | bcs | bcs | 1.71 V | 70 °C |
| slow_1v89_0c | ss | wcs | wcs | 1.89 V | 0 °C |
| rcbcs_hwcs_{1v71,1v89}_{0c,70c} | ss | bcs | wcs | 1.71, 1.89 V | 0, 70 °C |
| rcwcs_hbcs_{1v71,1v89}_{0c,70c} | ff | wcs | bcs | 1.71, 1.89 V | 0, 70 °C |

The MOS process follows the HBT in the split cases: the MOS devices are the bias cell's mirrors,
start-up and enable and the mixer's VBLO source, whose currents HBTs and resistors set, so each
split case crosses the passives alone against a locked corner, and a miss names its cause.
Rows judged: lna 7 (the four locked LNA rows, lna_ic1, lna_ic2, lna_gain), startup 6 (startup,
four block currents, ramp_startup), dc 8 (vce, vce_hot, four block currents, shut-down current,
power), rx 6 (conversion_gain, four block currents, rx_supply_current).

Bench lna:

| case | S11 max dB | NF max dB | flatness dB | μ min | gain dB | IC1 mA | IC2 mA | rows |
|---|---|---|---|---|---|---|---|---|
| fast_1v71_70c | -13.5 | 2.84 | 0.49 | 1.244 | 13.64 | 4.37 | 5.41 | met (7 rows) |
| slow_1v89_0c | -21.2 | 3.05 | 0.90 | 1.201 | 14.02 | 3.64 | 4.57 | met (7 rows) |
| rcbcs_hwcs_1v71_0c | -18.3 | 3.07 | 0.78 | 1.245 | 13.02 | 4.35 | 5.37 | met (7 rows) |
| rcbcs_hwcs_1v71_70c | -19.4 | 4.13 | 0.89 | 1.244 | 11.67 | 4.22 | 5.21 | **missed**: lna_gain |
| rcbcs_hwcs_1v89_0c | -18.2 | 3.06 | 0.76 | 1.245 | 13.03 | 4.36 | 5.39 | met (7 rows) |
| rcbcs_hwcs_1v89_70c | -19.6 | 4.12 | 0.87 | 1.244 | 11.69 | 4.23 | 5.22 | **missed**: lna_gain |
| rcwcs_hbcs_1v71_0c | -11.8 | 2.07 | 0.49 | 1.201 | 15.73 | 3.71 | 4.68 | met (7 rows) |
| rcwcs_hbcs_1v71_70c | -15.2 | 2.83 | 0.62 | 1.200 | 14.62 | 3.64 | 4.58 | met (7 rows) |
| rcwcs_hbcs_1v89_0c | -11.8 | 2.07 | 0.48 | 1.201 | 15.73 | 3.72 | 4.69 | met (7 rows) |
| rcwcs_hbcs_1v89_70c | -15.2 | 2.82 | 0.60 | 1.200 | 14.62 | 3.65 | 4.59 | met (7 rows) |

Bench startup:

| case | t_start µs | t_ramp µs | IC1 mA | IC2 mA | Gm mA | buffer mA | rows |
|---|---|---|---|---|---|---|---|
| fast_1v71_70c | 0.207 | 0.00 | 4.37 | 5.41 | 5.44 | 9.00 | met (6 rows) |
| slow_1v89_0c | 0.389 | 0.00 | 3.64 | 4.57 | 4.58 | 7.36 | met (6 rows) |
| rcbcs_hwcs_1v71_0c | 0.309 | 0.00 | 4.35 | 5.37 | 5.39 | 8.75 | met (6 rows) |
| rcbcs_hwcs_1v71_70c | 0.243 | 0.00 | 4.22 | 5.21 | 5.22 | 8.36 | met (6 rows) |
| rcbcs_hwcs_1v89_0c | 0.294 | 0.00 | 4.36 | 5.39 | 5.41 | 8.80 | met (6 rows) |
| rcbcs_hwcs_1v89_70c | 0.229 | 0.00 | 4.23 | 5.22 | 5.23 | 8.40 | met (6 rows) |
| rcwcs_hbcs_1v71_0c | 0.352 | 0.00 | 3.71 | 4.68 | 4.68 | 7.66 | met (6 rows) |
| rcwcs_hbcs_1v71_70c | 0.269 | 0.00 | 3.64 | 4.58 | 4.59 | 7.50 | met (6 rows) |
| rcwcs_hbcs_1v89_0c | 0.339 | 0.00 | 3.72 | 4.69 | 4.70 | 7.70 | met (6 rows) |
| rcwcs_hbcs_1v89_70c | 0.257 | 0.00 | 3.65 | 4.59 | 4.60 | 7.54 | met (6 rows) |

Bench dc:

| case | VCE max V | IC1 mA | IC2 mA | Gm mA | buffer mA | shut-down nA | power mW | rows |
|---|---|---|---|---|---|---|---|---|
| fast_1v71_70c | 1.296 | 4.37 | 5.41 | 5.44 | 9.00 | 5.48 | 45.0 | met (8 rows) |
| slow_1v89_0c | 1.395 | 3.64 | 4.57 | 4.58 | 7.36 | 0.49 | 41.3 | met (8 rows) |
| rcbcs_hwcs_1v71_0c | 1.373 | 4.35 | 5.37 | 5.39 | 8.75 | 0.37 | 44.3 | met (8 rows) |
| rcbcs_hwcs_1v71_70c | 1.293 | 4.22 | 5.21 | 5.22 | 8.36 | 1.37 | 42.8 | met (8 rows) |
| rcbcs_hwcs_1v89_0c | 1.385 | 4.36 | 5.39 | 5.41 | 8.80 | 0.49 | 49.2 | met (8 rows) |
| rcbcs_hwcs_1v89_70c | 1.419 | 4.23 | 5.22 | 5.30 | 8.38 | 1.73 | 47.5 | met (8 rows) |
| rcwcs_hbcs_1v71_0c | 1.357 | 3.71 | 4.68 | 4.68 | 7.66 | 0.44 | 38.4 | met (8 rows) |
| rcwcs_hbcs_1v71_70c | 1.282 | 3.64 | 4.58 | 4.59 | 7.50 | 5.48 | 37.7 | met (8 rows) |
| rcwcs_hbcs_1v89_0c | 1.365 | 3.72 | 4.69 | 4.70 | 7.70 | 0.60 | 42.5 | met (8 rows) |
| rcwcs_hbcs_1v89_70c | 1.383 | 3.65 | 4.59 | 4.60 | 7.54 | 6.64 | 41.8 | met (8 rows) |

Bench rx:

| case | CG dB | IC1 mA | IC2 mA | Gm mA | buffer mA | supply mA | rows |
|---|---|---|---|---|---|---|---|
| fast_1v71_70c | 18.03 | 4.37 | 5.41 | 5.46 | 9.00 | 26.3 | met (6 rows) |
| slow_1v89_0c | 17.28 | 3.64 | 4.57 | 4.60 | 7.36 | 21.9 | met (6 rows) |
| rcbcs_hwcs_1v71_0c | 16.69 | 4.35 | 5.37 | 5.41 | 8.76 | 25.9 | met (6 rows) |
| rcbcs_hwcs_1v71_70c | 14.36 | 4.22 | 5.21 | 5.23 | 8.37 | 25.0 | met (6 rows) |
| rcbcs_hwcs_1v89_0c | 16.71 | 4.36 | 5.39 | 5.43 | 8.80 | 26.0 | met (6 rows) |
| rcbcs_hwcs_1v89_70c | 14.39 | 4.24 | 5.22 | 5.25 | 8.40 | 25.1 | met (6 rows) |
| rcwcs_hbcs_1v71_0c | 20.67 | 3.71 | 4.68 | 4.71 | 7.66 | 22.4 | met (6 rows) |
| rcwcs_hbcs_1v71_70c | 18.39 | 3.64 | 4.59 | 4.62 | 7.51 | 22.0 | met (6 rows) |
| rcwcs_hbcs_1v89_0c | 20.68 | 3.72 | 4.69 | 4.72 | 7.70 | 22.5 | met (6 rows) |
| rcwcs_hbcs_1v89_70c | 18.39 | 3.65 | 4.60 | 4.63 | 7.54 | 22.1 | met (6 rows) |

Of the 40 runs (10 cases, 4 benches), 38 meet every row. Block currents stay within 3.64–4.37 (LNA stage 1), 4.57–5.41
(stage 2), 4.58–5.46 (mixer) and 7.36–9.00 mA (buffer), inside ±25 % of design: the bias cell,
the mixer and the buffer needed no mend. The largest VCE, 1.419 V, is in the LNA core (XQ4 at
rcbcs_hwcs_1v89_70c; the dc post names the device). Supply power reads 49.2 mW at
rcbcs_hwcs_1v89_0c (and 50.7 mW at the locked fast_cold, `signoff sim signoff/ikamix.toml dc
--corner tt,fast_cold --samples 0`); the row holds at typical only, where it reads 43.1 mW.

**LNA gain 11.67 dB at rcbcs_hwcs_1v71_70c and 11.69 dB at rcbcs_hwcs_1v89_70c, under the own row
lna_gain (≥ 12 dB).** Runs: the table above. Cause: the LNA's tank resistors (RC1, RC2) and
output shunt are rppd; at res bcs they are low while the HBT at wcs and 70 °C has its least gain
per stage, and the bias cell's higher current at res bcs (+20 % against slow_hot) does not make
it up. The two diagnosis corners of crossed/crossed.toml tell the passives apart (`signoff sim
crossed/crossed.toml lna --corner C --samples 0`): res bcs with cap wcs gives 11.73 dB; res wcs
with cap bcs gives 12.45 dB, as slow_hot (12.41 dB). Not mended here: the LNA core and its level
are being redrawn and resized in this step, and its files are not touched by this work; the case
stands open for the LNA (a tank resistor that does not follow the sheet, or more gain margin at
slow_hot). Conversion gain there is 14.36 dB (row ≥ 10 dB) and every locked LNA row holds.

**Mend: RC1 131 → 171 Ω (XRC1 l 2.0 → 2.7 µm, schematic and layout).** On the drawn core with
the stage-1 tank retuned (XLC1 211p), the case read lower still: 11.28 dB at
rcbcs_hwcs_1v71_70c and 11.29 dB at rcbcs_hwcs_1v89_70c (`signoff sim crossed/crossed.toml lna
--corner C --samples 0`, extracted core). Stage 1's tank resistor had been set well below RCmax
to trade gain for IIP3; the extracted node's RCmax is 175 Ω (`make flow`), so RC1 goes to 171 Ω,
just below it (stage-1 QL 1.86, inside the limit of 2 a tank). Three steps, each the same runs on the
extracted core: l = 2.5 µm (about 159 Ω): 12.16 dB at the case; 2.8 µm (177 Ω, over RCmax):
12.58 dB; 2.7 µm (171 Ω): 12.44 and 12.45 dB, kept. At the locked corners with 2.7 µm
(`signoff sim signoff/ikamix.toml lna --corner C --samples 0`): LNA gain tt 14.71, slow_cold 14.73,
slow_hot 13.18, fast_cold 15.04 dB; NF max 2.81, 3.01, 4.11, 2.08 dB; flatness ≤ 0.84 dB; S11 max
≤ −10.04 dB (fast_cold); μ ≥ 1.198. The LNA is now 0.7 dB over its 14 dB budget at tt, which costs
receiver IIP3 (about 0.8 dB a dB of LNA gain: ikamix architecture, section "Budgets"); the
transistors' two-tone IIP3 at tt is in the whole sign-off's results. The case cannot be a row of
signoff/ikamix.toml: a row's `at` sets supply, temperature and the deck's parameters, not the
kit's res, cap and hbt corners (signoff refuses `at = {res = ...}` on a deck that does not use
{res}), so it is held by `make crossed`, outside CI. `make crossed` was run again on the drawn
core after the mend (below).

**Run again on the drawn core, after the mend.** Command: `make crossed` (crossed/run.sh), at
commit 538421e (the drawn core extracted, C only, with the coils' lead inductors; XLC1 211p; RC1
171 Ω); the startup bench then still stepped at 10 ns in its first run. All 40 runs met every
row they judge (lna 7, startup 6, dc 8, rx 6); power, held at typical only, is printed.

| case | LNA gain dB | NF max dB | S11 max dB | μ min | t_start µs | VCE max V | power mW | CG dB | rows |
|---|---|---|---|---|---|---|---|---|---|
| fast_1v71_70c | 14.17 | 2.80 | -12.6 | 1.241 | 0.210 | 1.296 | 45.0 | 18.57 | met (27 rows) |
| slow_1v89_0c | 14.73 | 3.01 | -18.3 | 1.200 | 0.391 | 1.395 | 41.3 | 18.11 | met (27 rows) |
| rcbcs_hwcs_1v71_0c | 13.73 | 3.01 | -16.1 | 1.242 | 0.309 | 1.373 | 44.3 | 17.46 | met (27 rows) |
| rcbcs_hwcs_1v71_70c | 12.44 | 4.05 | -20.6 | 1.241 | 0.240 | 1.292 | 42.8 | 15.23 | met (27 rows) |
| rcbcs_hwcs_1v89_0c | 13.74 | 3.00 | -16.1 | 1.242 | 0.293 | 1.385 | 49.2 | 17.49 | met (27 rows) |
| rcbcs_hwcs_1v89_70c | 12.45 | 4.04 | -20.6 | 1.241 | 0.225 | 1.419 | 47.5 | 15.25 | met (27 rows) |
| rcwcs_hbcs_1v71_0c | 16.22 | 2.06 | -11.2 | 1.200 | 0.350 | 1.357 | 38.3 | 21.16 | met (27 rows) |
| rcwcs_hbcs_1v71_70c | 15.16 | 2.81 | -14.2 | 1.198 | 0.263 | 1.282 | 37.7 | 18.97 | met (27 rows) |
| rcwcs_hbcs_1v89_0c | 16.21 | 2.06 | -11.2 | 1.200 | 0.337 | 1.365 | 42.6 | 21.16 | met (27 rows) |
| rcwcs_hbcs_1v89_70c | 15.14 | 2.81 | -14.2 | 1.198 | 0.253 | 1.383 | 41.8 | 18.97 | met (27 rows) |

Block currents stayed within ±25 % of design in every case, t_ramp was 0 and the shut-down
current at most 6.6 nA. The least margins: lna_gain 12.44 dB at rcbcs_hwcs_1v71_70c (row ≥ 12),
S11 max −11.2 dB at rcwcs_hbcs_*_0c (row ≤ −8), NF max 4.05 dB (row ≤ 5), VCE 1.419 V (row ≤ 1.6).
The split process cases (res and cap at one end, the HBT at the other) are not corners that a
row of signoff/ikamix.toml can reach (see the mend above), so they are held by this command
outside CI; the fast and slow crossings (fast_1v71_70c, slow_1v89_0c) are likewise kept here
rather than as rows, since each bench there meets every row with margin.

**Run again on the redrawn core.** Command: `make crossed` (crossed/run.sh) in a clean clone at
5c278ec (the redrawn core with its run leads and XRQ4, Le2 320 pH with its lead, every bench
behind the bond wire). All 40 runs met every row they judge.

| case | LNA gain dB | NF max dB | S11 max dB | μ min (1–60 / 1–150 GHz) | t_start µs | VCE max V | power mW | CG dB | rows |
|---|---|---|---|---|---|---|---|---|---|
| fast_1v71_70c | 13.76 | 2.79 | -12.2 | 1.189 / 1.101 | 0.206 | 1.296 | 45.2 | 18.08 | met (28 rows) |
| slow_1v89_0c | 14.63 | 2.97 | -17.3 | 1.170 / 1.127 | 0.385 | 1.369 | 41.5 | 17.70 | met (28 rows) |
| rcbcs_hwcs_1v71_0c | 13.39 | 2.98 | -15.4 | 1.184 / 1.125 | 0.308 | 1.373 | 44.5 | 16.78 | met (28 rows) |
| rcbcs_hwcs_1v71_70c | 12.12 | 4.01 | -19.4 | 1.179 / 1.130 | 0.243 | 1.292 | 43.0 | 14.43 | met (28 rows) |
| rcbcs_hwcs_1v89_0c | 13.39 | 2.98 | -15.4 | 1.184 / 1.123 | 0.290 | 1.378 | 49.4 | 16.80 | met (28 rows) |
| rcbcs_hwcs_1v89_70c | 12.13 | 4.00 | -19.4 | 1.179 / 1.128 | 0.226 | 1.380 | 47.7 | 14.46 | met (28 rows) |
| rcwcs_hbcs_1v71_0c | 16.03 | 2.05 | -10.9 | 1.178 / 1.104 | 0.347 | 1.357 | 38.5 | 20.92 | met (28 rows) |
| rcwcs_hbcs_1v71_70c | 14.99 | 2.79 | -13.7 | 1.171 / 1.103 | 0.266 | 1.282 | 37.8 | 18.76 | met (28 rows) |
| rcwcs_hbcs_1v89_0c | 16.02 | 2.05 | -10.9 | 1.179 / 1.103 | 0.337 | 1.361 | 42.8 | 20.91 | met (28 rows) |
| rcwcs_hbcs_1v89_70c | 14.98 | 2.79 | -13.7 | 1.171 / 1.101 | 0.257 | 1.367 | 42.0 | 18.75 | met (28 rows) |

The least margins: lna_gain 12.12 dB at rcbcs_hwcs_1v71_70c (row ≥ 12; 11.95 dB before Le2 came
down, as "LNA core redrawn" describes), S11 max −10.9 dB at rcwcs_hbcs_1v89_0c, NF max 4.01 dB,
VCE 1.380 V and μ 1.101 up to 150 GHz. Power reached 49.4 mW at res and cap bcs, HBT wcs, 1.89 V
and 0 °C, under 50 mW, though the specification holds power at typical only.

**The case of least LNA gain in CI.** signoff/crossed.toml runs rcbcs_hwcs_1v71_70c (MOS ss, res
and cap bcs, HBT wcs, 1.71 V, 70 °C) as its only corner, with the cells of signoff/ikamix.toml, the
LNA core extracted (C only) and the lna bench, and holds three own rows there: lna_gain (≥ 12 dB),
lna_ic1 and lna_ic2. A corner added to signoff/ikamix.toml would run every bench and locked row
at it, so the case has a configuration of its own, which includes no locked file. `make test`
runs it after the other two, so CI judges the case on every landing. `signoff run
signoff/crossed.toml` at commit 0af08a8 gave SIGNOFF PASS with lna_gain 12.12 dB, IC1 4.23 mA and
IC2 5.28 mA (lna_gain as `make crossed` read it above); its spec check took 4 s. Its table says "met
on the schematic" because the bias cell and the coil model on the bench are schematic leaves; the
run's cells.spice holds the core as extracted by Magic. The other nine cases stay with `make
crossed`.

## LNA core redrawn (RF paths and supply)

The core is drawn again around its RF currents. Each cascode HBT (Q2, Q4) is placed flipped, with
its base above the emitter, and its base bypass MIM (XCB1, XCB2) sits directly over it. A TopMetal1
strap as wide as the device (17.6 µm) joins the base stack to the top plate, 5.2 µm from the base
bar. A Metal5 ground mesh covers the RF band and the channel, and the bottom plates of CE1, CE2,
XCB1, XCB2, XCD1 and XCD2 are part of it. Each tank sits at its coil's pins: lc1_c and LC1's supply
pin (vcc1) lie beside each other, RC1 sits between them, XCK sits on the lc1_c pin, and XCD1 sits on
the supply pin. Stage 2 repeats this with RC2, XCOUT and XCD2, and rfout leaves at the right edge
next to XCOUT. Each decoupling MIM is fed by its own 5 µm TopMetal2 strap from a pin at the left
edge (vcc1, vcc2), beside the vcc pin of the bias band. A gnd pin (TopMetal2 down to the mesh) is
placed beside le1_g and le2_g. Q3 is drawn as five equal Nx=5 units, XQ3A to XQ3E in the schematic
(R25). The cell is 421 × 122 µm.

The runs that must stay long inside the core end on port pairs, and the level above (ip/lna.spice)
joins each pair through a lead valued from the drawn run:

| port pair | run | lead |
|---|---|---|
| q2_c, lc1_c | Q2's collector to the stage-1 tank; q2_c is a TopMetal2 pin 2.5 µm above the lc1_c pad | XLQ2 |
| q4_c, lc2_c | Q4's collector to the stage-2 tank, laid out as stage 1 | XLQ4 |
| b2, q3_b | XCK's bottom plate (b2, Metal5) over the start of the Q3 base bus (q3_b, Metal1) | XLQ3 |
| vcc, vcc1 | the stage-1 supply strap, from the left edge to XCD1 | XLV1 |
| vcc, vcc2 | the stage-2 supply strap, from the left edge to XCD2 | XLV2 |

The run itself stays drawn, so extraction still gives its capacitance, on the net of the pin at its
far end. The lead stands where the level above joins the two pins. You must keep every deck that
instantiates lna_core on this port list (ip/lna.spice, flow/cas1.sp, flow/cas2.sp). The flow's
decks carry copies of the leads, and `cdflow.flow` checks the copies against ip/lna.spice.

The mesh is built at the end of layout/lna_core.py from regions. It keeps 2 µm from every Metal5
of another net and from the upper metal of the RF signal nets (lb_in, lb_base, le1_e, q2_c, lc1_c,
b2, le2_e, q4_c, lc2_c, rfout, rfin). It has 3 µm holes on a 20 µm grid, so that no piece is wider
than the 30 µm at which the kit's deck asks for slits (Slt.c). Ground Metal5 that is drawn in a
`ground()` block is merged back over it. Ptap rows (ptap1, 1 µm high) under CE1, CE2, XCD1, XCD2,
XCB1 and XCB2 are tied to the mesh by a via stack every 8 µm. The ground plane is Metal5 only. The
lower metals carry the devices' wiring under it, and only the ptap rows' Metal1 lies below.

### RF runs

Every run that carries RF current is listed here with its drawn length, taken from the script's
coordinates at commit 37af5d0. A lead is at about 0.6 pH per µm (the convention of ip/lna.spice),
and it is modelled as a coil (Q = 15 at 26 GHz).

| run | nets | length | width, metal | lead in ip/lna.spice |
|---|---|---|---|---|
| Lb, input side | lb_in: XCIN's bottom plate to the lb_in pin | 22 µm | 4 µm Metal5 | XLBL 32 pH (with the next row, 53 µm) |
| Lb, base side | lb_base: pin along the base bus to mid-row | 31 µm | 3.5 µm Metal1 | in XLBL |
| Le1, emitter side | le1_e: emitter plate to the leg, down to the pin | 22 µm | Metal3-5 plate, 14 µm TopMetal1 leg | XLE1L 22 pH (with the next row, 37 µm) |
| Le1, ground side | le1_g: pin to CE1, and CE1's own plates | 15 µm | 11 µm TopMetal1 | in XLE1L |
| Le2, emitter side | le2_e: along the five-unit plate, down the leg | 28 µm | Metal3-5 plate, 14 µm TopMetal1 leg | XLE2L 26 pH (with the next row, 43 µm) |
| Le2, ground side | le2_g: pin to CE2, and CE2's own plates | 15 µm | 17 µm TopMetal1 | in XLE2L |
| stage-1 collector | q2_c: Q2's collector stack along the row, down to the q2_c pin | 137 µm | 2 µm TopMetal2 | XLQ2 82 pH |
| LC1 | lc1_c pin to XCK's top plate and RC1 | 4 µm | 8 µm TopMetal1 | none: under 20 µm |
| LC1, supply end | vcc1: LC1's pin to XCD1, RC1 to XCD1 | 2 µm, 4 µm | 8 µm TopMetal1 | none: under 20 µm |
| stage-1 supply | vcc1: pin at the left edge to XCD1 | 183 µm | 5 µm TopMetal2 | XLV1 110 pH |
| interstage | b2: XCK's bottom plate to the b2 pin | 6 µm | Metal5 | in XLQ3 |
| Q3 base bus | q3_b: pin along the bus to the five units | 74 µm (27 µm weighted, below) | 3.5 µm Metal1 | XLQ3 20 pH (with the previous row, 33 µm) |
| stage-2 collector | q4_c: Q4's collector stack along the row, down to the q4_c pin | 141 µm | 2 µm TopMetal2 | XLQ4 85 pH |
| LC2 | lc2_c pin to XCOUT's top plate and RC2 | 4 µm | 8 µm TopMetal1 | none: under 20 µm |
| LC2, supply end | vcc2: LC2's pin to XCD2, RC2 to XCD2 | 2 µm, 4 µm | 8 µm TopMetal1 | none: under 20 µm |
| stage-2 supply | vcc2: pin at the left edge to XCD2, down its landing | 382 µm, 13 µm | 5 µm TopMetal2, 20 µm TopMetal1 | XLV2 237 pH (395 µm) |
| rfout | XCOUT's bottom plate to the rfout pin | 8 µm | Metal5, TopMetal2 | none: under 20 µm |
| output shunt | RSH from rfout to the mesh | 3 µm | Metal1 | none: under 20 µm |
| cascode bases | vcas1, vcas2: base bar to the XCB plate | 5.2 µm | 17.6 µm TopMetal1 | none: under 20 µm |
| cascode emitters | m1, m2: Q2, Q4 emitters to the gain row's collector bus | 7 µm | 18.6 µm Metal2 | none: under 20 µm |
| RF returns | CE1, CE2, XCB1, XCB2, XCD1, XCD2 | 0 µm | their bottom plates are the mesh | none |
| RF returns | RE1, RSH stacks on the mesh; RE2 at the end of its 39 µm terminal | 0 to 3 µm | Metal1 to Metal5 stacks | none |

The bias band carries DC and the bias currents only, and each of its RF-grounded nodes (ib1, ib2,
vcas1, vcas2) has its MIM at the node, so it has no run here.

#### The Q3 base bus

A bus that feeds several devices in parallel carries less current along its far end, so its
effective inductance is a fraction of the whole run's. Each stretch of the bus carries the current
of the units beyond it, and its stored energy weights the stretch by the square of that fraction:
L_eff = L' · Σ len_i · (n_i / 5)². The five Q3 units sit 8.7, 23.8, 38.9, 54.0 and 69.1 µm from
the feed, which gives 26.8 µm of bus, about 40 % of the run to the last unit. With the 6 µm from
XCK's plate, the interstage run is 33 µm, over the 20 µm at which a run takes a lead, so it takes
one (XLQ3, 20 pH). Its effect is small. In a schematic run with 20 pH and 0.2 Ω put in series with
the Q3 bases (not committed), lna_gain rose by 0.2 dB at tt, slow_hot and fast_cold, flatness by at
most 0.03 dB, and S11, NF and μ moved by less than 0.02. By the same weighting the Q1 base bus (two
units, fed from one end) comes to 19 µm, so the 31 µm that XLBL counts to mid-row is on the safe
side.

### Failures met while drawing

- **The first mesh, cleared by 0.6 µm, loaded the RF nodes.** Extraction gave le1_e 40 fF (23.6 fF
  on the previous drawing), lb_in 29 fF (18 fF), lc1_c 52 fF (32 fF) and lc2_c 49 fF (17 fF), and
  the lna bench read S11 −8.6 dB at fast_cold and lna_gain 10.9 dB at slow_hot. The cause was
  TopMetal1 legs and pins less than 1 µm above the Metal5 mesh, and Metal5 of those nets 0.6 µm from
  it. The fix keeps the mesh 2 µm from every other net's Metal5 and from the RF nets' upper metal.
  The collector runs were also narrowed to 2 µm, and the collector strap under each flipped cascode
  was cut to 1.8 µm (lc1_c 39 fF, lc2_c 36 fF, le1_e 26 fF).
- **The tanks moved on the redrawn node.** The flow measured each tank node with the sized coil at
  −11.6 % (stage 1) and −7.1 % (stage 2) in f0 at commit 76d83d4, so LC1 and LC2 were retuned.
- **lna_gain at slow_hot was 11.6 dB on the schematic** with the supply model and XCD1 and XCD2, at
  commit 4e72ef1, and 12.25 dB on the extracted core at 76d83d4, with RC2 held at 252 Ω, 19 % over
  the flow's RCmax, for that reason.
- **Five long runs inside the core had no lead.** At 76d83d4 the two cascode collector runs (143
  and 146 µm), the two supply straps (190 and 390 µm) and the interstage run along the Q3 base bus
  were drawn inside the core with both ends inside it, so their inductance was counted nowhere, and
  the signed-off gain was about 1 dB under what the drawing would give. The cause was that a lead
  can stand only between two ports, and each of these runs had only inner nodes at its ends. The
  fix ends each run on a port of its own (the table at the top), so that its lead stands in
  ip/lna.spice. With the collector leads, the extracted LNA at tt read 15.41 dB of gain and 0.91 dB
  of flatness before the tanks were retuned (13.72 dB and 0.39 dB without them).
- **The tanks moved again with the collector leads.** Q2's and Q4's output capacitance seen through
  the lead rises at 26 GHz, so the flow gave f0 −2.4 % (stage 1) and −2.3 % (stage 2) from the
  sized f0 with the coils of 76d83d4. LC1 was retuned from 257 to 245 pH and LC2 from 354 to
  338 pH. The gain that the leads brought lets RC1 and RC2 sit at the flow's RCmax now (160 Ω and
  200 Ω, against 161 Ω and 201 Ω), and RC2 is no longer above it.
- **μ falls just under 1 near 80 to 90 GHz.** The stage-2 collector lead resonates with Q4's output
  capacitance. With the sweep of the lna bench taken to 150 GHz in a scratch copy of its deck, μ
  reads 0.980 at 82.8 GHz at tt, 0.974 at 88.2 GHz at fast_cold and 1.004 at 76.5 GHz at slow_hot.
  With XLQ4 set to 1 pH, the tt minimum is 1.069 at 150 GHz, and the netlist of commit f9d572e (no
  collector leads) gives 1.067 at 150 GHz at fast_cold. This lies outside the 1 to 60 GHz over which
  the specification asks for μ above 1, and the lna_stability row holds (1.10 at 60 GHz, its worst
  point). A shorter stage-2 collector run, with the stage-2 tank beside Q4, would remove it. It is
  left open.

- **lna_gain missed at two crossed corners.** `make crossed BENCHES=lna` (crossed/run.sh) at commit
  5a6cf65 read 11.95 dB at rcbcs_hwcs_1v71_70c and 11.94 dB at rcbcs_hwcs_1v89_70c (11.44 and
  11.45 dB at 394b582, before the split). The other eight cases met all seven rows. RC1 and RC2
  sit at the flow's RCmax and stage 1's QL at 1.95, so neither resistor can rise. Fix: Le2 with its
  lead from 360 to 340 pH (XLE2 314p), which gives 0.23 dB more gain: 12.19 dB at
  rcbcs_hwcs_1v71_70c (`signoff sim crossed/crossed.toml lna --corner rcbcs_hwcs_1v71_70c --at
  temp=70 --samples 0`, at 36b3b39), while S11, NF, flatness and μ at tt and
  fast_cold moved by less than 0.05 dB and 0.01. The whole crossed run on this design is in
  "Crossed corners".

### The flow on the split core

`make flow` at commit 37af5d0 (tt, 26 GHz) gives the composite models below. The stage-1 port 2 and
the stage-2 port 2 are the tank nodes (lc1_c, lc2_c), so each cascode's output is seen through its
lead.

| stage | view | gm | Rin ‖ Cin | Rout ‖ Cout |
|---|---|---|---|---|
| 1 | schematic | 49.3 mS | 124 Ω ‖ 54.2 fF | 90.7 Ω ‖ 76.3 fF |
| 1 | extracted | 50.5 mS | 124 Ω ‖ 69.4 fF | 97.8 Ω ‖ 129.2 fF |
| 2 | schematic | 24.8 mS | 90 Ω ‖ 76.4 fF | 91.8 Ω ‖ 83.1 fF |
| 2 | extracted | 22.9 mS | 98 Ω ‖ 129.8 fF | 95.0 Ω ‖ 116.2 fF |

| tank | node against sized | f0 with the sized coil | coil now | f0, QL now | RCmax on the node |
|---|---|---|---|---|---|
| LC1 | +33.5 fF | 28.41 → 24.45 GHz (−13.9 %) | XLC1 245p | 28.29 GHz, 1.95 | 161 Ω (RC1 160 Ω) |
| LC2 | +20.6 fF | 25.42 → 23.06 GHz (−9.3 %) | XLC2 338p | 25.39 GHz, 1.58 | 201 Ω (RC2 200 Ω) |

Note that the schematic, which has no wiring, runs with coils tuned for the extracted nodes. It
reads lna_gain 10.72 dB at tt, so a schematic-only table shows that row missed.

### Figures

lna bench on the extracted core, commit 37af5d0,
`signoff sim signoff/ikamix.toml lna --corner C --samples 0`.

| corner | gain (dB) | S11 max (dB) | flatness (dB) | μ min (1-60 GHz) | NF max (dB) | S22 at 26 GHz (dB) | image rej. (dB) | ic1, ic2 (mA) |
|---|---|---|---|---|---|---|---|---|
| tt | 14.15 | −14.28 | 1.20 | 1.140 | 2.80 | −23.2 | 9.58 | 3.99, 4.98 |
| slow_cold | 14.51 | −17.34 | 0.87 | 1.108 | 2.98 | −30.3 | 8.83 | 3.63, 4.56 |
| slow_hot | 13.06 | −17.10 | 0.62 | 1.100 | 4.06 | −28.4 | 8.39 | 3.52, 4.40 |
| fast_cold | 14.01 | −9.77 | 1.58 | 1.190 | 2.09 | −14.8 | 10.23 | 4.44, 5.50 |

μ min lies at 60 GHz, the end of the sweep, at every corner.

Other benches at tt on the extracted core, `signoff sim signoff/ikamix.toml BENCH --corner tt
--samples 0`, run at commit 8fdd942 (the netlists and drawing of b0db91c, as at 37af5d0, which changed comments), against
the merged tree before the split (commit 394b582):

| bench | figure | split core | before |
|---|---|---|---|
| rx | conversion gain | 18.18 dB | 18.23 dB |
| rx | LO leak, i_q | −23.8 dBm, 23.98 mA | −23.7 dBm, 23.98 mA |
| loops | bias loop: phase margin, gain margin | 84.9°, 26.8 dB | 84.9°, 26.8 dB |
| loops | cascode regulator (XQS found): phase margin, gain margin | 86.4°, 69.5 dB | 86.3°, 71.2 dB |
| vccz | impedance peak at the vcc pin | 5.79 Ω at 1.29 GHz | 5.97 Ω at 1.32 GHz |
| vccz | largest impedance in the RF band | 2.44 Ω | 0.74 Ω |

The rx bench took 108 s of wall time. The RF-band impedance at the vcc pin rose because the LNA's
decoupling MIMs now sit behind their strap leads.

`signoff run signoff/lna_core.toml` at commit 37af5d0 gives SIGNOFF PASS: DRC clean, LVS match,
core_noise_figure 4.06 dB at slow_hot, and the fault layout_re1_via_missing caught by LVS ("port
le1_g lacks 1 rppd end"). The run took 18 s of wall time.

### Faults re-cut

| fault | what the patch does | check | result |
|---|---|---|---|
| layout_re1_via_missing | drops the stack from RE1's upper Metal1 to the le1_g TopMetal1, so RE1 is open at le1_g | faults check of signoff/lna_core.toml | caught by LVS |
| stage2_cascode_bypass_open | drops XCB2 from the schematic and the script (`base_bypass(q4, YC)`) | a scratch worktree at 3c2f496 (the design of 37af5d0) with the patch, `make layout`, the lna bench at four corners | lna_gain 8.88, 8.50, 6.64, 10.07 dB at tt, slow_cold, slow_hot, fast_cold: fails |
| lna_le2_value_slip | XLE2 entered with a dropped digit (334p as 33.4p; since the fixes of "Crossed corners" and "Stability above 60 GHz", 294p as 29.4p) | lna bench at tt with the patch at 37af5d0 | gain 22.22 dB against 14.15 dB (8 dB, as the patch says); its iip3 row runs in the sign-off's faults check |

### Wire resistance

With `parasitics = "rc"`, Magic extracted the core in 8 s (1.7 s for "c"). The rx bench at tt
took 237 s of wall time against 113 s for "c" (228 s and 109 s of analysis), so the receiver's
configuration keeps "c" with the reason beside the key. The core's own configuration extracts "rc"
(below). The rc netlist also changed the bench: at tt, lna
read ic_lna2 4.25 mA (4.98 mA with "c"), gain 12.24 dB, NF 3.44 dB and μ min −1.22 at 3 GHz. In that
netlist the gnd port lands on the node of the devices' substrate terminals. The metal ground reaches
it through resistor networks, and those show 4.1 Ω from RE2's ground end and about 10 Ω from the
bias references' emitter resistors. How much of this is the port's placement rather than the drawn
metal was not resolved.

The same trial on the split core with XRQ4 (c04df10, `parasitics = "rc"` in a scratch copy of
signoff/ikamix.toml, lna bench at tt) reads μ −1.22 at 3.1 GHz, where |S11| is 1.006, with
ic_lna2 4.27 mA and NF max 3.29 dB. Magic puts the gnd port on the emitter of XQS, in the bias
band, and the resistor network of the mesh then lies between every RF return and that one node:
1.2–2.1 Ω from the MIMs' bottom plates, 2.4 Ω from RE1, 4.1 Ω from RE2, 6.4 Ω from RSH and about
10 Ω from the mirror references' emitter resistors (the network's effective resistance, solved
from the extracted netlist). The real core returns its RF current through the gnd pins beside
le1_g and le2_g, not through the bias band, so this netlist overstates the drop. On the schematic,
2 or 5 Ω in series with CE1's return alone left μ at 1.215 (S11 max −15.5 and −14.2 dB), so the
input's negative resistance comes from another return or from their sum. It was not resolved, and
it stands in signoff/pending.

The core's own configuration now extracts "rc" with the ground redrawn and its rows met; the ground network, where Magic puts the port and the rc rows are in "Ground and substrate".

### Stability above 60 GHz

The lna bench now sweeps its S-parameters from 1 to 150 GHz on the same 0.1 GHz grid. The locked
figure mu_min is still taken from 1 to 60 GHz, and the post prints mu_min_150 (the least μ from 1
to 150 GHz) and mu_min_150_ghz beside it. The own row lna_stability_150 holds mu_min_150 at 1 or
more at the four corners.

#### μ fell under 1 from 77 to 88 GHz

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

#### Attempts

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

#### Figures with the fix

`signoff sim signoff/ikamix.toml lna --corner C --samples 0`, extracted core, with XRQ4 and XLE2
294p (commit 64ccf61). Before: commit 2d44075.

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

## Supply, decoupling and damping

Every bench in benches/ and model/bench/ feeds vcc from its ideal source (node vsup) through
benches/supply.inc, a bond wire of 0.5 nH and 0.1 Ω set by the deck parameters `lwire` and
`rwire`. An ideal supply for a comparison is `--at lwire=0 --at rwire=1e-3` (a zero resistor is
raised to 1e-12 Ω by ngspice and spoils the source's current). The flow decks of flow/ keep ideal
feeds, because they characterise composite devices, not the IP.

| block | element | value | reason |
|---|---|---|---|
| lna_core | XCD1, XCD2 | 3 pF each | each tank's supply end, onto the ground plane within 10 µm |
| mixer | XCDM | 2 pF | −j3 Ω at 26 GHz, so that the loads' RF and LO common-mode currents return inside the block |
| mixer | XRDMP + XCDMP1-4 | 5 Ω in series with 4 × 5 pF | damps the wire's resonance (below); four cells because the kit's MIM stops at 8 pF |
| ifbuf | XRCF + XCDB | 10 Ω from vcc, 5 pF to vss | a filtered collector supply for the followers ("Stability") |

### The wire's resonance

The vccz bench drives a 1 A AC current into the IP's vcc pin (the receiver's fixture, no signal,
the switching pair at LO balance) from 10 MHz to 100 GHz, once with the datasheet's IF load and
once with 100 Ω floating between the outputs. Without damping, 0.5 nH against about 10 pF of
decoupling resonates in the IF band. Its Q is already low because the IP loads its own supply (at
2.7 GHz and tt the LNA draws 42 mS from vcc, the IF buffer 13 mS through the IF load and the
mixer 10 mS), and the floating load takes the buffer's share away.

| design | commit | corner | peak | at | peak, floating load |
|---|---|---|---|---|---|
| XCD1, XCD2 only | 4e72ef1 | tt | 15.0 Ω | 2.72 GHz | 18.4 Ω |
| with XCDM and a 2 pF XCDB, no damping | 86abc14 | tt | 14.8 Ω | 2.21 GHz | 19.9 Ω |
| | | fast_cold | 13.8 Ω | 2.34 GHz | 18.6 Ω |
| with XRDMP and XCDMP | 0e6b9fd | tt | 6.1 Ω | 1.36 GHz | 7.4 Ω |
| | | fast_cold | 6.3 Ω | 1.40 GHz | 7.8 Ω |
| | | slow_cold / slow_hot | 5.8 / 6.0 Ω | 1.36 GHz | 7.0 / 7.2 Ω |
| the merged design, extracted core | 394b582 | tt | 5.97 Ω | 1.32 GHz | 7.09 Ω |

(`signoff sim signoff/ikamix.toml vccz --corner C --samples 0`, with `--schematic` but for the
last line.) XCDMP is twice the rest of the decoupling and XRDMP lies under sqrt(L/C) ≈ 7 Ω of the
rest, the usual R-C damping leg of an L-C filter. The resonance moves below the IF band and its
peak falls to 6–8 Ω. A plain 20 pF MIM without XRDMP left 13.0 Ω (21.1 Ω floating), and XRDMP
from 4 to 8 Ω gave 6.1–6.4 Ω, so its spread over the corners does not matter. At 26 GHz the pin
reads 0.6–0.7 Ω, set by the plain MIMs. The own rows supply_damping and supply_damping_float hold
both peaks at 10 Ω at every corner.

The lna bench carries no mixer, so its vcc pin still resonates near 2.7 GHz: S21 at 3 GHz reads
−16 dB there against −36 dB on an ideal supply at slow_hot. No row looks there but μ, which holds.

### Conversion gain against an ideal supply

`make supply-check` (tools/supply_check.py) runs rx and rxband at tt behind the wire and on an
ideal supply and fails when a conversion gain moves by more than 0.5 dB.

| RF | wire | ideal supply | difference |
|---|---|---|---|
| 24 GHz | 16.617 dB | 16.758 dB | −0.141 dB |
| 26 GHz | 17.345 dB | 17.449 dB | −0.104 dB |
| 28 GHz | 17.672 dB | 17.743 dB | −0.071 dB |

(`make supply-check SCHEMATIC=1` at 336f49f, tt, the LNA core's schematic.) On the redrawn
extracted core with XRQ4 (`make supply-check` at 949c66f, whose uncommitted files were the model
cards and the review table only), the wire moves conversion gain by +0.060 dB at 24 GHz, −0.061 dB
at 26 GHz and −0.098 dB at 28 GHz (17.795, 18.410 and 18.227 dB behind the wire).

### Failures met

**The wire's resonance sat in the IF band.** vccz read 14–20 Ω at 2.1–2.9 GHz (table above).
Cause: 0.5 nH against about 10 pF, damped only by what the blocks draw. Fix: XRDMP with XCDMP in
the mixer.

**Without decoupling the LNA collapsed behind the wire.** With the supply model and no capacitor
from vcc to gnd, the lna bench read gain −6.7 dB, μ 0.66 and NF 11.6 dB at tt (schematic, 4e72ef1
without XCD1 and XCD2). Cause: every tuned load returns its RF current through vcc. Fix: XCD1 and
XCD2 at the tanks' supply ends, which gave 12.8 dB, μ 1.218 and NF 2.86 dB.

**The LNA lost 0.35–0.45 dB behind the wire.** Ideal supply against wire on the schematic: tt
13.22 → 12.82 dB, slow_hot 12.10 → 11.65 dB (own row lna_gain missed). Cause: XCD1 ∥ XCD2
(−j1 Ω at 26 GHz) sits in series with LC2's shunt arm of the output match. Fix: the tanks were
retuned on the redrawn core ("LNA core redrawn"), which holds the row on the extracted core.

**Behind the wire, v(vcc) never reached the ramp's threshold.** The startup post times the ramp
from the supply within 0.1 % (1.8 mV) of its corner value, and v(vcc) sits 2.4 mV under the
source at 24 mA. Fix: the bench writes v(vsup), the source, and the post reads it as such;
t_ramp_us reads 0 at 0 and 70 °C, as on the ideal feed.

**An ideal supply set as rwire=0 spoiled the dc bench's source current** (i_shdn_ua −469 µA,
p_mw 43.83 mW at tt). Fix: `rwire=1e-3`, which reads 43.189 mW against 43.187 mW behind the wire.
The dc bench's power is the source's, so it includes the wire's I²R (60 µW).

The gmsw flow deck puts its port 2 on the mixer's vcc pin, which now carries XCDM and XCDMP. Y21
and Y11 are taken with port 2 shorted, so they did not move (gm 17.9 mS a collector, Rin 48.0 Ω
at tt, `signoff sim flow/flow.toml gmsw --corner tt --schematic` at 44630d4).

## Stability

Every feedback loop and every port that can show a negative resistance has a row at every corner:
μ of the LNA (lna bench), the two bias loops (loops bench) and the IF buffer's inputs (ifz bench).

### The IF buffer's inputs (ifz bench)

The ifz deck runs the bias cell with EN high and the IF buffer, vcc through the supply model, and
drives each buffer input with an AC current through its own 0 V probe. The inputs are held 61 mV
under the vcc pin through 1 mH chokes, where the mixer's IF load holds them. cdflow.post.ifz forms
the per-side impedance of each mode (half the differential impedance, twice the common-mode one)
and prints the least real part from 0.1 to 100 GHz for each mode and load, the worse of the two
modes, and the mode and frequency of that minimum. re_min_ohm is taken with the datasheet's load
(50 Ω from each side to ground, AC-coupled) and re_min_float_ohm with 100 Ω floating between the
AC-coupled outputs.

Each follower base has a stopper (XRSP, XRSN), 130 Ω as first sized here and 126 Ω since it was
re-sized on the damped collector node (the end of this section). Without it, the input on a stiff
supply is negative at every corner:

| corner | differential mode | common mode, floating load |
|---|---|---|
| tt | −14.4 Ω at 24.5 GHz | −75.8 Ω at 4.3 GHz |
| slow_cold | −13.5 Ω at 24.0 GHz | −79.8 Ω at 4.4 GHz |
| slow_hot | −10.8 Ω at 25.1 GHz | −90.8 Ω at 4.7 GHz |
| fast_cold | −16.5 Ω at 22.9 GHz | −64.6 Ω at 3.2 GHz |

About 30 Ω covers the differential mode. The floating load leaves the common mode unterminated,
and 130 Ω keeps it above +49 Ω at every corner on a stiff supply. The stopper sees the input's
−j1.4 kΩ at 4 GHz, so the receiver's conversion gain at tt went from 17.284 to 17.147 dB (rx,
schematic core, 4e72ef1 and 8a62c51).

With the stoppers alone and vcc behind the wire, both rows failed in common mode only:
re_min_ohm −152 to −365 Ω at 4–6 GHz and re_min_float_ohm −377 to −522 Ω near 13 GHz (f2e3506,
schematic core). In common mode the four followers' collector currents add up in the supply, and
behind the wire the collector swing, fed back through each Cbc, drives the inputs negative. With
an ideal supply the same stoppers read +102 Ω or more on the datasheet's load and +49 Ω or more
floating. A damped decoupling at vcc alone did not fix it (20 pF with 5 Ω read −252 Ω at
fast_cold). The followers' collectors therefore have their own node, 10 Ω (XRCF) from vcc and
5 pF (XCDB) to vss, about 80 mV below vcc. The differential collector currents cancel there, so
the buffer's gain does not move (−1.72 dB at 4 GHz at tt with and without it).

| corner | re_min_ohm (mode, GHz) | re_min_float_ohm (mode, GHz) |
|---|---|---|
| tt | 114.8 (DM, 24.0) | 22.6 (CM, 1.78) |
| slow_cold | 125.7 (DM, 23.4) | 35.5 (CM, 1.70) |
| slow_hot | 127.4 (DM, 25.1) | 30.3 (CM, 1.91) |
| fast_cold | 103.7 (DM, 22.9) | 13.8 (CM, 1.78) |

(`signoff sim signoff/ikamix.toml ifz --corner C --schematic --samples 0` at c6e6634; the bench
holds no LNA core.)

Three attempts at common-mode damping at the outputs were made before the collector supply was
found, each at tt, slow_hot and fast_cold with the stoppers and the supply model:

1. Stoppers raised from 30 to 130 Ω: passive on a stiff supply, −377 to −522 Ω behind the wire.
2. A series snubber (20 Ω, 0.5 pF) from each output to gnd: the snubber is itself a capacitive
   emitter load, and the differential mode turned negative (−8 Ω at tt, −60 Ω at fast_cold).
3. Two 200 Ω resistors to a midpoint held by 10 pF: the buffer lost 0.31–0.46 dB at 4 GHz and
   the floating common mode still read −174 to −280 Ω behind the wire.

A symmetric network at the outputs loads the differential mode at least as much as the common
mode, so the cure lies in the collectors' supply, not at the outputs.

#### The stoppers re-sized

The stoppers were sized at 130 Ω before the collectors had their own node. They sit in series with
the input, so every reading of the ifz bench is the stopper plus the real part seen at the follower
base, and the rows move one for one with the stopper's resistance. Two lengths at every corner give
that line, and the table gives the rows for three lengths of the rppd (w 2 µm). The differential
mode keeps more than 76 Ω at every length. The common mode with the floating load, near 1.8 GHz,
sets the size: there the base reads −106 Ω at fast_cold.

| corner | l 0.74 µm, 130 Ω: re_min_ohm / re_min_float_ohm | l 0.50 µm, 99 Ω | l 0.71 µm, 126 Ω |
|---|---|---|---|
| tt | 114.8 / 22.6 | 84.4 / −8.0 | 111.0 / 18.8 (CM, 1.78 GHz) |
| slow_cold | 125.7 / 35.5 | 92.4 / 2.0 | 121.6 / 31.3 (CM, 1.70 GHz) |
| slow_hot | 127.4 / 30.3 | 93.6 / −3.6 | 123.2 / 26.1 (CM, 1.91 GHz) |
| fast_cold | 103.7 / 13.8 | 76.6 / −13.7 | 100.3 / 10.3 (CM, 1.78 GHz) |
| ff, 1.89 V, 70 °C | 104.0 / 8.2 | 76.5 / −19.6 | 100.6 / 4.8 (CM, 1.95 GHz) |

(`signoff sim signoff/ikamix.toml ifz --corner C --samples 0`, the last line with `--corner
fast_cold --at temp=70`. The 126 Ω column is the run at fb8a58b, the others copies of the tree with
only the stoppers' length changed. The bench holds no LNA core.)

The stoppers are now 126 Ω (l 0.71 µm), the least length that keeps 10 Ω on both rows at the
four corners. The margin is set to 10 Ω because the fast process at 70 °C, which no corner of the
lock reaches, reads 5.5 to 5.9 Ω under fast_cold, and the drawn buffer will add wiring
capacitance that no schematic run holds. That point still reads +4.8 Ω.

Their noise is counted in the receiver's NF estimate, because the buffer's input-referred noise in
F_mix comes from the buffer's `.noise`, which holds the stoppers. That part grows in proportion to
the stoppers' resistance. The LNA and image terms do not move (1.839 and 0.434 at tt, 2.412 and
0.728 at slow_hot).

| stoppers | corner | F_mix parts: load / buffer / switching pair | F_mix (dB) | mixer term | nf_db | iip3_dbm |
|---|---|---|---|---|---|---|
| 130 Ω | tt | 2.96 / 5.24 / 3.73 | 13.34 | 0.678 | 4.699 | −11.25 |
| 126 Ω | tt | 2.96 / 5.11 / 3.73 | 13.31 | 0.673 | 4.691 | −11.26 |
| 50 Ω | tt | 2.96 / 2.46 / 3.73 | 12.74 | 0.578 | 4.549 | −11.25 |
| 5 Ω | tt | 2.96 / 0.94 / 3.73 | 12.38 | 0.523 | 4.465 | −11.23 |
| 130 Ω | slow_hot | 4.53 / 9.52 / 5.05 | 15.27 | 1.531 | 6.695 | −10.71 |
| 126 Ω | slow_hot | 4.53 / 9.27 / 5.05 | 15.24 | 1.519 | 6.683 | −10.70 |

(`signoff sim signoff/ikamix.toml model --corner C --samples 0`: 126 Ω at fb8a58b, 130 Ω on a copy
at 6a44726, 50 Ω (w 4 µm, l 0.5 µm) and 5 Ω (w 40 µm, l 0.5 µm) on copies at fb8a58b with only the
stoppers changed.)

At tt the stoppers are 82 % of the buffer's part and cost 0.23 dB of the NF estimate. At slow_hot
the buffer's block run stopped on a singular matrix in the bias cell with 50 Ω and with 5 Ω, so
there the cost is scaled from the 130 and 126 Ω runs: 0.059 of F_mix an ohm, about 8.1 of the
buffer's 9.27 for the stoppers' 137 Ω at wcs and 70 °C, and about 0.39 dB of the estimate. The
step from 130 to 126 Ω gains 0.007 dB at tt and 0.012 dB at slow_hot, where the estimate still
misses its 6 dB stretch row by 0.68 dB. The receiver's conversion gain with 126 Ω is 18.403 dB at
tt and 14.845 dB at slow_hot (row ≥ 10 dB; `signoff sim signoff/ikamix.toml rx --corner C
--samples 0` at fb8a58b), against 18.410 and 14.851 dB at 74cb4e3 (130 Ω, XRISO 2 kΩ).

Smaller stoppers need the common mode damped elsewhere. The collector node does it: with a
second 5 pF cell on vcf (10 pF in all), 99 Ω stoppers read +28.8 Ω (tt) and +19.5 Ω (fast_cold)
on the floating load, at 1.41 and 1.15 GHz (`signoff sim signoff/ikamix.toml ifz --corner C
--samples 0` on a copy with XCDB doubled). That costs about 3300 µm² of MIM and was not built here.

### The bias loops (loops bench)

`python3 -m cdflow.loops` reads the netlist that `$SIGNOFF_NETLIST` names and writes a copy in
`$SIGNOFF_DIR` with two device terminals moved onto nets of their own: the gate of XM5 in the bias
cell (the sg13_hv_pmos with drain on x and gate on gc) and the base of XQS in the LNA core (the
npn13G2 with collector on vcas1 and base on wcas). Each device is found by its model and the net
stems of its terminals, with any `__N` suffix of "rc" extraction removed, and exactly one match is
accepted. benches/loops.sp joins each split pair by a 0 V probe and injects a voltage, then a
current, from 1 kHz to 100 GHz; T = (Tv·Ti − 1)/(Tv + Ti + 2). The run is refused when the
probe's sides differ at DC, when the injected volt does not appear across the probe, or when at
1 kHz the driving side moves less than the load side (the probe would then sit outside the loop).

| corner | bias PM | bias GM | bias unity gain | cascode PM | cascode GM | cascode unity gain |
|---|---|---|---|---|---|---|
| tt | 84.88° | 26.85 dB | 16.9 MHz | 79.74° | 72.38 dB | 269 MHz |
| slow_cold | 86.80° | 28.15 dB | 13.9 MHz | 80.91° | 75.61 dB | 219 MHz |
| slow_hot | 84.27° | 26.80 dB | 14.3 MHz | 84.75° | 76.98 dB | 181 MHz |
| fast_cold | 85.36° | 26.81 dB | 19.8 MHz | 77.42° | 67.66 dB | 374 MHz |

(`signoff sim signoff/ikamix.toml loops --corner C --schematic --samples 0` at f2e3506.) On the
redrawn extracted core at tt (394b582) the bench reads 84.88° and 26.84 dB for the bias loop and
86.33° and 71.19 dB for the cascode regulator. The regulator's phase stays short of 180° up to
100 GHz, so its gain margin is the loop's attenuation at 100 GHz, and the bench says so in its log.

An "rc" extraction of the first drawing of the core (b6359be) read 84.91° and 20.33 dB, 88.12° and
56.16 dB at tt, and the finder met the split nets as planned.

Failures met while building the bench:

- The first probe check asked the driving side to move by more than the injected 1 V. Under
  voltage injection it moves by T/(1 + T), so the check refused a sound loop. It now compares the
  driving side with the load side.
- The first phase margin was read from the wrapped phase, so a unity crossing at −200° read as
  +20°. The phase is now followed from 1 kHz, and a loop whose feedback is positive there is
  refused (a pytest with three poles, −52.7° by hand, covers it).
- The regulator never reaches 180° within the sweep, and the first version refused to print a
  gain margin. The bench now takes the attenuation at the sweep's end and says so.

### The planted fault on the bias loop

bias_q3_emitter_grounded puts Q3's emitter on gnd, so RE no longer degenerates it: the loop gain
at 1 kHz rises from 21.3 to 36.4 dB, and the phase margin falls to 49.4° (tt), 57.2° (slow_cold),
46.4° (slow_hot) and 52.1° (fast_cold), applied to a copy at f2e3506. A tenfold smaller XCGC left
64–67°, and a tenfold smaller RE failed at two corners only, so neither was planted.

## The Verilog-A model (model/, cdflow/model.py)

The model bench (`model` in signoff/ikamix.toml) runs once a corner. Its block runs on the
transistors (model/bench/lna.sp, mixer.sp, gmsw.sp, ifbuf.sp, mixbuf.sp, rx.sp, each with the
bias cell and, for the LNA, the extracted core) give that corner's parameters. No parameter is
fitted on a conversion gain, so model_agreement compares two independent figures:

- LNA (lna.sp): Zin and Zout at 24, 26 and 28 GHz from S11 and S22; the open-circuit voltage gain
  av = |S21|·|Zin + 50|·|Zout + 50| / (2·50·|Zin|), which gives back S21 between 50 Ω ports; the
  cubic term a3 = −(4/3)·(IM3/tone)/A² from a two-tone at 26.0/26.2 GHz, −25 dBm a tone, A the
  tone at the input port, taken as compressive; noise from `.noise` (the source at 290 K).
- Mixer (mixer.sp, gmsw.sp, lo_parts.sp): Zin at the rf port at LO balance; the IF port
  impedance of one side at 2, 4 and 6 GHz; the transimpedance Zt_dd from a differential current
  at the switch collectors to the open IF port; `.noise` at balance and at full steering (below).
  The gain am = |gm|·|Zt_dd|/2 at each frequency, gm being Y21 of the composite-device deck at
  the RF frequency (derived under "The mixer's gain by its equation, against the fit" below). The LO coupling capacitor clo
  and base resistor rlo are the netlist's own XCLOP and XRLOP (their lines are found in the mixer
  of `$SIGNOFF_NETLIST`, and the bench stops if either is not there exactly once), measured at
  22 GHz with the corner's header: 296 fF and 69.3 Ω at tt, 326 fF and 74.7 Ω at slow_cold, 267
  fF and 64.4 Ω at fast_cold.
- IF buffer (ifbuf.sp): input admittance of one side, gain and output resistance into the
  receiver's load, at 2, 4 and 6 GHz; each sink's current (4.08 mA at tt, 3.49 mA at slow_hot);
  the input-referred noise from `.noise`. The module's output resistance is the follower's
  junction, biased at the sink current (vt/isink, 6.3 Ω at tt), in series with the rest of rout.
  The junction's current isink·(exp(V/vt) − 1) never falls below −isink, so a follower pulls its
  side down by at most its sink current, which is the buffer's class-A limit. The junction also
  makes most of the buffer's IM3, so the cubic term is set by secant steps until the module's IM3
  in the block run's two-tone (m_ifbuf.sp, 0.15 V differential a tone at 4.0/4.2 GHz) is within
  0.02 dB of the transistors' (a3 −0.018 /V² at tt, where the cubic alone read −0.159).
- Mixer with buffer (mixbuf.sp), at the rx bench's LO drive: conversion gain at 24, 26 and 28 GHz
  (three tones at −40 dBm each), printed beside the model's in the same fixture (m_mixbuf.sp), and
  a two-tone at 26.0/26.2 GHz, −20 dBm a tone. The mixer's cubic term is set by secant steps until
  the model's IM3 in m_mixbuf.sp is within 0.02 dB of the transistors'.
- The transistors' own short run (rx.sp): the whole receiver with three tones at once, −50 dBm each,
  in 1 ps steps, which read its gain high. At tt and 26 GHz a 0.25 ps step reads 18.20 dB against
  18.44 dB, and cg_err_db 0.63 against 0.39 dB (the model bench at tt, `signoff sim
  signoff/ikamix.toml model --corner tt --samples 0`, at 3f07332 on a scratch copy with that one
  line changed). The tables below, and model_agreement, take the 1 ps run.

The model cascade (m_rx.sp, the rx bench's fixture) then gives the conversion gain at each
frequency with that frequency's parameters, and the two-tone IIP3 at 26.0/26.2 GHz at −35 and −30
dBm a tone (the lower is model.iip3_dbm). Each module carries its port impedances (review R11): at
tt the LNA's S22 is −18.3 dB and the mixer's S11 −30.5 dB at 26 GHz, at fast_cold −15.4 and −17.8 dB.

**The receiver noise figure is an estimate by formula (review R14).** `.noise` of a small-signal
analysis never moves RF noise to the IF, so model.nf_db = 10·log10(F_LNA(26) + r18·(G18/G26)·F_LNA(18) +
(F_mix − 1 − r18)/G26), with no image filter; the F and G of the LNA from its `.noise` and S21 at
26 and 18 GHz. The mixer converts the image with r18 = |Gm(18)/Gm(26)|² of its signal gain (1.69
to 1.72 at the four corners, printed as r18), so the LNA's image noise counts r18 times, and the
mixer's own added noise is F_mix less the source's noise at both sidebands (1 + r18). F_mix, the mixer's SSB noise factor with a 50 Ω source (with its IF load and the IF
buffer's input noise), comes from `.noise` of the mixer at two static LO states and from the IF
port's impedance. At full steering (2 mA taken from one switch base into the other: 0.28 V apart)
the on collector carries the transconductor's and the source's noise, F_st(f) at 26 and 18 GHz,
and Gm(f) is its current per volt of EMF (its transfer over the node's impedance). At the IF, the
differential noise at the collectors is referred through the square-wave conversion (1/π) and the
collectors' differential impedance Zdd at the IF, and has three parts: the IF load's own (its
resistors and coil losses), N_load = 4kT·Re(Zdd) by Nyquist at the circuit's temperature, at every
LO phase; the IF buffer's input-referred noise en² (its `.noise`), at every phase (the ladder
between the collectors and the buffer passes the IF, so it is taken at the collectors); and the
switching pair's, N_bal − N_load, with N_bal the collectors' differential noise at LO balance,
for a window δ = 4·VT/(π·V_LO) of the LO period (V_LO the pair's differential swing in the
mixer-with-buffer run, 0.50 V at tt: δ = 0.066):
F_mix = F_st(26) + |Gm(18)/Gm(26)|²·F_st(18) + (N_load + en² + δ·(N_bal − N_load)) / ((1/π)²·|Gm(26)|²·|Zdd|²·4kT0·50).
A noiseless mixer with a flat Gm gives F_mix = 2 (the source at the signal and the image; tested),
one with r18 = 2.25 gives the value worked by hand in the test, and balance noise that is the
load's own gives no switching term (tested). Assumed and not checked
by a periodic noise analysis (ngspice has none): hard switching; the transconductor's white noise
at the LO's higher harmonic sidebands left out (the input match filters the source's, not the
collector's shot noise); the pair's excess noise at balance held for the whole window.

Failures met while building the bench:

**The steered mixer's transfer read 7.5 µA per volt where about 15 mA was due, and F_mix 66 dB.**
Run: the bench's mixer.sp at tt, before its first commit (a development copy in build/, on 8793f01). Cause:
the steering current (4 mA out of the switch base bn to ground) came through RLON out of VBLO,
whose source gives about 0.2 mA: VBLO fell and both switches went off, though the bases still read
0.28 V apart. Fix: the steering source between the two bases (2 mA out of bn, into bp), which takes
nothing from VBLO; F_st(26) then reads 4.7 (6.7 dB) at tt.

**The model cascade stopped on a singular matrix at the mixer's input.** Cause: at tt the LNA's
output (Zout = 46.4 − j1.2 Ω: a series R and C) met the mixer's input (47.9 − j2.2 Ω: a series R
and C to ground): a node between two capacitors, undefined at DC. Fix: a 1 TΩ leak at each port of the
modules (1e-12 S; nothing at RF). An earlier form, a 1 F capacitor for the reactance not used,
stopped with 'timestep too small' under the tight tolerances of the two-tone; each reactance is now
an inductor or a capacitor chosen by the sign of X (a switch branch, which OpenVAF compiles).

**The cubic term read 1.3 dB of IM3 short at −62 dBc.** Run: tests/test_model.py's IIP3 case at −35
dBm a tone. Cause: the record's resampling and DFT floor near −70 dBc, with ngspice's default
reltol of 1e-3 first. Fix: the model's decks run with reltol 1e-6 and 0.25 ps steps, and every
two-tone is read with its IM3 at −40 to −56 dBc (the case at −25 dBm: within 0.1 dB, the rest being
the tones' own 0.2 dB of compression).

**The mixer with buffer read IIP3 +8.0 dBm at −25 dBm a tone and +4.5 dBm at −20 dBm.** Run:
mixbuf.sp at tt (development copy, on 8793f01). Cause: at −25 dBm its IM3 lay at −66 dBc, under the transient's
floor. Fix: −20 dBm a tone (IM3 −49 dBc); the model cascade with that fit reads the receiver's IIP3
within 0.35 dB of the rx2t bench's transistors at every corner (the table after these notes).

**The transistors' three-tone run read 0.12–0.16 dB under the rx bench.** Run: rx.sp at −40 dBm a
tone, the four corners, commit 5df0255 (`signoff sim signoff/ikamix.toml model --samples 0`): 18.74
against 18.86 dB at tt. Cause: not the 5 ns of settling (10 ns read 18.735 dB) but the three tones
compressing one another (each tone sees the others' power). Fix: −50 dBm a tone, which reads 18.46,
18.87 and 18.58 dB at 24, 26 and 28 GHz against the rx and rxband benches' 18.45, 18.86 and
18.56 dB at tt (`signoff run` at 8793f01).

**The first two planted model faults moved the model's IIP3 by 1.4 and 0.6 dB only.** Runs:
`signoff sim signoff/ikamix.toml model --corner tt` on copies with each patch. An IF load resistor
entered ten times too large (RLP/RLN 945 Ω) raised the mixer-with-buffer's gain at 26 GHz by 4.3 dB
but left the receiver's IIP3 at −12.9 dBm; the transconductor's five devices entered as one unit
each (Nx=1 for Nx=5) halved its current and left −12.4 dBm. Neither fails a model row, so neither is
planted. Kept: the LNA's stage-2 emitter coil entered as 33.6 pH for 336 pH (fault
lna_le2_value_slip): the LNA's gain rose by 7.3 dB and the model's IIP3 read −18.32 dBm at tt.

**The first noise estimate weighted the IF load's noise by the switching window.** Found when the
bench was read again at review (commit 4539a9b). The collectors' noise at LO balance, N_bal, holds
the IF load's own noise with the switching pair's, and all of it was counted for the window δ
(0.066 at tt) only; the load's noise is there at every LO phase, and the IF buffer's input noise
was left out. At tt the load alone is 2.96 and the buffer 0.77 in F_mix's units, against 3.93 for
all of N_bal in its window: F_mix was 11.33 dB and the receiver estimate 4.23 dB at tt (6.006 dB at
slow_hot), where the mended formula above gives 12.34 and 4.43 dB at tt, 6.30 dB at slow_hot
(`bash .ci/run` on a clean clone at e2bf836; the table below has every corner). Fix: N_load = 4kT·Re(Zdd) and en²
at every phase, N_bal − N_load in the window. Also at that review: the model's two-tone IIP3 took
the mean of the two IF tones where the rx2t bench takes the weaker; both now read through one
function (cdflow.twotone.two_tone_iip3), which moved the model's IIP3 by 0.02 dB at most.

### The mixer's gain by its equation, against the fit

Before the bench dropped its fit, the mixer module's gain was formed by its equation beside the
fitted one at the four corners. Command: `signoff sim signoff/ikamix.toml model --corner CORNER
--samples 0` for tt, slow_cold, slow_hot and fast_cold at commit bc6eaf4, which adds the
composite-device deck (model/bench/gmsw.sp: flow/gmsw.sp with the corner's header and netlist and
the bias cell feeding imix) and the IF port's transimpedance to the mixer block run.

The equation follows from hard switching. The transconductance gm is Y21 of the composite deck at
the RF frequency with the LO at DC balance (both collectors' current per volt at the rf port). The
switching pair commutates it, so the differential collector current at the IF is gm·V·(2/π) for
an RF amplitude V, which is a differential test current of gm·V/π (into one collector, out of the
other). Through the transimpedance Zt_dd from that test current to the open IF port (mixer.sp,
v(ifp, ifn)), the open IF voltage is |gm|·|Zt_dd|·V/π. The module gives am·V·(2/π) with a square
LO, so am = |gm|·|Zt_dd|/2. The IF port impedance of each side (Zif) and the IF buffer's measured
gain complete the chain, as before.

| figure | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| gm (Y21) at 24 / 26 / 28 GHz, mS | 37.76 / 35.80 / 34.16 | 37.40 / 35.30 / 33.52 | 36.00 / 33.58 / 31.51 | 38.23 / 36.51 / 35.12 |
| on collector at full steering, mS | 36.36 / 34.36 / 32.66 | 35.17 / 33.02 / 31.19 | 33.94 / 31.47 / 29.36 | 37.49 / 35.73 / 34.30 |
| \|Zt_dd\| at 2 / 4 / 6 GHz, Ω | 243.4 / 255.0 / 255.7 | 262.3 / 261.9 / 256.8 | 260.4 / 260.7 / 256.4 | 226.2 / 245.4 / 252.2 |
| am fitted / by equation, 26 GHz | 4.347 / 4.565 | 4.288 / 4.622 | 4.056 / 4.377 | 4.367 / 4.481 |
| am by equation over fitted, 24 / 26 / 28 GHz (dB) | +0.51 / +0.42 / +0.44 | +0.73 / +0.65 / +0.69 | +0.72 / +0.66 / +0.70 | +0.32 / +0.22 / +0.20 |
| mixer with buffer at 26 GHz: transistors / model by equation (dB) | 4.00 / 4.43 | 3.24 / 3.90 | 2.00 / 2.67 | 5.28 / 5.50 |
| receiver CG at 26 GHz: transistors / fitted model / model by equation (dB) | 18.46 / 18.43 / 18.85 | 17.68 / 17.79 / 18.44 | 14.88 / 14.96 / 15.62 | 19.84 / 19.75 / 19.98 |
| cg_err_db fitted / by equation, 24 GHz | 0.20 / 0.31 | 0.04 / 0.69 | 0.01 / 0.71 | 0.19 / 0.13 |
| cg_err_db fitted / by equation, 26 GHz | 0.04 / 0.39 | 0.11 / 0.76 | 0.08 / 0.74 | 0.08 / 0.14 |
| cg_err_db fitted / by equation, 28 GHz | 0.05 / 0.39 | 0.10 / 0.78 | 0.03 / 0.73 | 0.05 / 0.26 |

The "on collector at full steering" line is the steered run of mixer.sp (v(cp) over the node's
impedance, per volt of EMF), referred to the port voltage with the input impedance at balance.
The model reads 0.14–0.78 dB of conversion gain above the transistors' 1 ps short run, most at the
slow corners, and the equation route holds model_agreement (1 dB at 26 GHz) at every corner. The equation
takes the transconductance at LO balance and leaves out what changes while the pair is steered.
The on collector's current at full steering is 0.19–0.58 dB under the balance Y21 (0.35 dB at
tt, 0.58 and 0.56 dB at the slow corners, 0.19 dB at fast_cold), which accounts for all but
0.03–0.10 dB of that difference at 26 GHz. It is largest at the slow corners, where the HBTs are
wcs and the mixer runs at 4.4–4.6 mA against 5.0 mA at tt. Why the steered transfer is lower was
not run down (the referral to the port voltage assumes the balance input impedance). Soft
switching is not the cause. The module's tanh at the transistors' base swing (0.48–0.51 V, 9.2–9.9
vk) converts 0.04 dB under the square wave's 2/π. The bench keeps Y21 as its route, because it is
the flow's own composite-device figure, and prints the steered figure beside it
(mix_gm_steer_F_ms).

### The model against the transistors at the four corners

Model bench: `signoff sim signoff/ikamix.toml model --corner CORNER --samples 0` at commit
dc2b969, with the mixer's gain by its equation, clo and rlo from the netlist, the buffer's
class-A limit and the NF estimate with r18. The transistors' IIP3 is the rx2t bench (`signoff sim
signoff/ikamix.toml rx2t --corner CORNER --samples 0` at the same commit, the lower of its
readings at −35 and −30 dBm a tone). CG in dB, IIP3 in dBm.

| figure | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| CG 24 GHz: model / transistors' short run | 18.12 / 17.81 | 18.68 / 17.99 | 16.19 / 15.47 | 18.26 / 18.13 |
| CG 26 GHz: model / transistors' short run | 18.85 / 18.46 | 18.44 / 17.68 | 15.63 / 14.88 | 19.97 / 19.84 |
| CG 28 GHz: model / transistors' short run | 18.71 / 18.32 | 17.80 / 17.01 | 14.80 / 14.06 | 20.60 / 20.35 |
| cg_err_db at 24 / 26 / 28 GHz (model_agreement: 26 GHz) | 0.31 / 0.39 / 0.39 | 0.69 / 0.77 / 0.79 | 0.71 / 0.75 / 0.74 | 0.13 / 0.14 / 0.25 |
| mixer with buffer at 26 GHz: transistors / model | 4.00 / 4.43 | 3.24 / 3.90 | 2.00 / 2.67 | 5.28 / 5.50 |
| IIP3: model (iip3 row) / rx2t transistors | −11.27 / −11.39 | −12.12 / −12.17 | −10.73 / −10.65 | −10.59 / −10.61 |
| LO parts: clo (fF) / rlo (Ω) | 296 / 69.3 | 326 / 74.7 | 326 / 74.3 | 267 / 64.4 |
| buffer: sink current (mA) / a3 (/V²) | 4.08 / −0.018 | 3.67 / −0.023 | 3.49 / −0.027 | 4.60 / −0.012 |
| LNA S22 / mixer S11 at 26 GHz (dB) | −18.3 / −30.5 | −17.1 / −23.4 | −16.6 / −17.1 | −15.4 / −17.8 |
| r18 | 1.705 | 1.705 | 1.693 | 1.720 |
| NF terms: F_LNA(26) / image / mixer | 1.839 / 0.433 / 0.675 | 1.909 / 0.533 / 0.709 | 2.413 / 0.731 / 1.524 | 1.582 / 0.323 / 0.465 |
| F_mix parts at the IF: load / buffer / switching pair | 2.96 / 5.24 / 3.73 | 2.97 / 6.18 / 3.14 | 4.53 / 9.52 / 5.05 | 2.22 / 3.41 / 3.31 |
| F_mix (SSB, dB) | 13.34 | 13.67 | 15.27 | 12.07 |
| nf_db (stretch ≤ 6 dB) | 4.69 | 4.98 | **6.69** | 3.75 |
| nf_db with the formula before r18 (commit bc6eaf4) | 4.46 | 4.70 | 6.44 | 3.54 |
| sfdr_db (stretch ≥ 38 dB) | 43.35 | 42.59 | 42.38 | 44.44 |
| the bench's CPU (cpu_s, s) | 73 | 73 | 78 | 72 |

The sign-off's own model bench (`bash .ci/run` on a clean clone at 466ef9b) gave its figures of
this table again to their printed digits, but for its CPU seconds (90 to 97 s).
model_agreement (26 GHz) holds at every corner. Against the 1 ps short run the model reads high at
every corner and frequency, by the steered-transfer difference of the section above. The IIP3
agrees within 0.12 dB at every corner. The buffer's cubic term fitted with
its junction reproduces the buffer's IM3 within 0.012 dB. r18 adds 0.21–0.25 dB to the NF
estimate. At slow_hot the estimate misses its 6 dB stretch row by 0.69 dB. The LNA's own noise
(the term 2.41) is the largest part, and the mixer's added noise (1.52, in which the IF buffer's
input noise is the largest share of F_mix) and the image (0.73) each exceed the miss alone
(signoff/pending). A trap at the 18 GHz image in the LNA would take most of the image term; not
built.

## The IP's ground named vss

ngspice ties a node named gnd to node 0 at every level, a subcircuit's port included, so an IP
whose ground port was gnd could not be given any impedance by a testbench. The ground port of
every subcircuit, the Verilog-A modules, the layout's labels and pins and the test netlists are now
named vss, and every testbench ties vss to node 0 on the instance line. All five fault patches
were re-cut on the renamed files. The GDS is unchanged but for the two label texts (a KLayout XOR
of every layer is empty).

The lna, rx and dc benches were run at tt before and after the rename (`signoff sim
signoff/ikamix.toml BENCH --corner tt`, 7e9b3a0 and the renaming commit). The lna bench prints the
same figures to every digit, mismatch samples included. The rx and dc benches move in the fifth or
sixth digit (conversion gain 18.4102 to 18.4105 dB, power 43.3265 to 43.3264 mW). Magic writes the
wire capacitors sorted by net name, so the 71 capacitors to the ground net take other places in
the list, and ngspice sums in another order. The extracted netlists hold the same elements and values.
With the old deck and its netlist reordered as the new one (names still gnd), ngspice gives the
new figures exactly (18.4105 dB, 43.3264 mW), so the order alone moves them.

## Ground and substrate

The core's ground is drawn again so that every RF return reaches a vss pin through metal of its
own width. Seven vss pins are placed on TopMetal2, each stacked down to the Metal5 plane over its
whole area:

| pin (µm, x0 y0 x1 y1) | place | returns beside it |
|---|---|---|
| 0 20 6 26, 0 42 6 48 | left edge, on each side of rfin (ground of a GSG pad) | none; joined under rfin on Metal4 and Metal5 |
| 73.5 0 88 9 | bottom edge, between the le1_e and le1_g pins | RE1, CE1's corner |
| 158 0 186 8 | bottom edge, between CE1 and XCD1 (the net's port) | CE1, XCD1 |
| 272.5 0 292 9 | bottom edge, between the le2_e and le2_g pins | RE2, CE2's corner |
| 360 0 388 8 | bottom edge, under XCD2 | XCD2 |
| 415 32 421 40 | right edge, above rfout (ground of a GSG pad) | RSH |

RE1 and RE2 are turned over. Their le1_g and le2_g ends face the cell edge and climb to TopMetal1
in one narrow stack at the right end, so that no Metal5 of another net lies beside the vss pin.
Their ground ends run on Metal1 and Metal2 along the whole head, and a sheet of Metal2 to Metal5
joins the head, the pin and the corner of CE1 (CE2), stopping short of the Le1 (Le2) leg and of
the base bus. Further Metal4 bridges under the plane join the plates of XCB1, CE1, XCD1, XCB2, CE2
and XCD2 across the strips between them, and a Metal2 to Metal5 sheet joins the left-edge pins to
XCB1 above XCIN.

Contacted ptap1 rows run under the Q1 and Q3 rows (joined to the RE heads' Metal1), over each
cascode's base strap (stacked into the MIM plate above) and over the three bias-band HBTs (down
XQS's emitter column to the ground track). The layout script measures each HBT's npn13G2 cell box
to the nearest tie's active area, prints it, and stops above 5 µm. Worst per group, at a614fb5:

| HBTs | distance to tie |
|---|---|
| XQ1A, XQ1B, XQR1 | 2.67 µm |
| XQ3A to XQ3E, XQR2 | 2.67 µm |
| XQ2, XQ4 | 2.97 µm |
| XQM2, XQM, XQS | 2.22 µm |

The script keeps only the plane pieces that touch drawn vss Metal5 or a vss MIM plate (four
floating pieces are dropped), and stops unless the plane with the plates is one piece. The
extracted netlist has none of the five floating Metal5 nets of the review (net_0_0_m5,
net_0_19_m5, net_45_0_m5, net_212_0_m5, net_414_0_m5); the 25 floating nets left are the rppd
bodies. The script also writes
build/gds/lna_core_ground.json: the vss pin rectangles, the plates of XCE1, XCE2, XCB1, XCB2, XCD1,
XCD2 and RSH's ground head, and each HBT's box with its tie distance, in µm.

DRC is clean and LVS matches (`signoff run signoff/lna_core.toml --only drc,lvs` at a614fb5).

### Where Magic puts the port

Magic gives a net with several pins one port, at the pin whose label is written first in the GDS,
and the sign-off's netlist keeps no other pin: every testbench grounds vss at that pin alone. A
known-answer case shows it. A Metal5 strip, 100 µm long and 2 µm wide (50 squares, 4.40 Ω at
Magic's 88 mΩ a square), joins two 8 µm vss pads, and a 10 µm MIM hangs from the right pad by a
4 µm neck (tests/cases/ground_strip.py, extracted with the scratch configuration
tests/cases/ground_strip.toml at 3fe36e9 and solved with `python3 -m cdflow.ground`).

| first label | port | sign-off netlist | pin to pin | plate to port | plate to the other pad |
|---|---|---|---|---|---|
| left pad | left pad | 5 resistors | 4.4215 Ω | 4.6965 Ω | 0.1193 Ω |
| right pad, beside the MIM | right pad | 1 resistor | no node in the left pad | 0.2333 Ω | no node |

The strip solves to 0.5 % over its 50 squares. A pad that only the strip reaches has no node in
Magic's network at all. The layout script therefore writes the label of the pin between CE1 and
XCD1 first, beside the returns of stage 1, and the port lands there.

### Solved resistances

`make ground` extracts the core and solves its vss network (cdflow/ground.py). Each return's
plate is found by its device and nets (the cap_cmim between vss and le1_g, le2_g, vcas1, vcas2,
vcc1 or vcc2, and the rppd between rfout and vss). Two networks are solved. The sign-off's netlist
gives each return's resistance to the port, as the benches see it. Magic's whole network, whose
nodes carry coordinates, gives each return's resistance to its nearest vss pin, the part common
with CE1's return and the resistance between pins, with every pin of
build/gds/lna_core_ground.json grounded. The sign-off's netlist is a reduction of Magic's (517
against 30,147 resistors) and reads 1 to 8 % high, so the two must agree within 10 % or the solve
stops on a wrong node. Figures from `make ground` at 2a02765, in Ω:

| return | to the port, as simulated | common with CE1, as simulated | nearest pin (µm) | to it | common with CE1, every pin grounded |
|---|---|---|---|---|---|
| CE1 | 0.1064 | 0.1064 | 172, 4 | 0.0589 | 0.0431 |
| CE2 | 0.2930 | 0.0888 | 374, 4 | 0.0236 | 0.0019 |
| XCB1 | 0.1537 | 0.1015 | 172, 4 | **0.1052** | 0.0326 |
| XCB2 | 0.1794 | 0.0888 | 172, 4 | **0.1349** | 0.0174 |
| XCD1 | 0.0873 | 0.0856 | 172, 4 | 0.0433 | 0.0289 |
| XCD2 | 0.3430 | 0.0888 | 374, 4 | 0.0006 | 0.0000 |
| RSH | 4.9784 | 0.0888 | 418, 36 | **4.5853** | 0.0000 |

With every pin grounded the common part stays within 0.05 Ω. XCB1 and XCB2, over the cascodes in
the middle of the band, miss the 0.1 Ω return bound by 5 and 35 mΩ. RSH's 4.6 Ω was not traced
and lies in series with its 500 Ω. Neighbouring pins lie 0.054 Ω (under XCD2 and above rfout) to
0.135 Ω (rfin's two GSG pins) apart, and pins across the cell up to 0.73 Ω (rfin's lower pin to
rfout's), against the 0.05 Ω bound. Before the redraw (bbcf6ce) the port's pad reached the plane
through the review's neck, 1.16 Ω common to every return. On the first redraw (8811da6) the port
fell on rfin's lower GSG pin, 0.88 Ω from CE1's plate.

Three attempts were made on the pin-to-pin bound. Full-width pins with GSG pins at rfin and rfout
(8811da6) left the pins 0.03 to 1.12 Ω apart. Lower-metal sheets from each bottom pin into its
MIM's plate and Metal4 bridges between the plates (a614fb5) brought them to 0.054 to 0.73 Ω. More
Metal4 under CE1 and CE2 changed nothing in Magic's network, because Magic ties a MIM's plate to
the mesh at a few points only, and was taken out. Across 200 µm the bound would take a TopMetal2
strap about 50 µm wide, in an RF band 62 µm high, so it stands in signoff/pending
(core_ground_pin_to_pin) with the figures above.

### The rc rows

signoff/lna_core.toml extracts the core with `parasitics = "rc"` and runs the lna bench at every
corner, with and without 20 pH of common ground inductance (`at = {lgnd = "20p"}`). Its own rows
hold μ from 1 to 60 GHz and from 1 to 150 GHz at 1 or more, min Re(Zin) from 1 to 10 GHz at 0 Ω or
more, S11 at −8 dB or less, LNA gain at 12 dB or more, and μ from 1 to 60 GHz with 20 pH at 1 or
more. The locked core_noise_figure holds NF on the same netlist. Below 10 GHz μ reads ±1/|S22|,
because |S12·S21| is near 1e-5, so the lna post prints min Re(Zin) with port 2 in 50 Ω. Figures
from `signoff sim signoff/lna_core.toml lna` at 2a02765, the same in `bash .ci/run` on a clean
clone at 25d77d6:

| figure | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| μ min, 1–60 GHz | 1.194 | 1.198 | 1.199 | 1.200 |
| μ min, 1–150 GHz | 1.171 | 1.198 | 1.199 | 1.138 |
| min Re(Zin), 1–10 GHz | 7.99 Ω | 4.21 Ω | 10.61 Ω | 11.11 Ω |
| S11 max | −13.58 dB | −16.31 dB | −16.90 dB | −9.36 dB |
| gain at 26 GHz | 14.35 dB | 14.33 dB | 12.66 dB | 14.64 dB |
| NF max | 3.03 dB | 3.21 dB | 4.34 dB | 2.28 dB |
| μ min, 1–60 GHz, 20 pH | 1.191 | 1.191 | 1.195 | 1.173 |
| stage currents | 3.97, 5.00 mA | 3.62, 4.58 mA | 3.50, 4.41 mA | 4.42, 5.53 mA |

The stage currents on rc now agree with the C-only netlist's within 1 % at tt (3.99 and 5.05 mA).
The gain reads 0.1 to 0.4 dB under the C-only figure, the wires' resistance in the RF paths.

### Stage 2's supply feed (XRV2)

**What failed.** With the port on the pin between CE1 and XCD1, the row on μ with 20 pH failed at
slow_cold: μ −1.18 and Re(Zin) −1.49 Ω at 2.9 GHz. **Cause.** The supply wire (0.5 nH) resonates
with the tanks' decoupling near 2.9 GHz, and stage 2's supply current, returning through the
common inductance, drives it into stage 1 and the input. With an ideal supply the same run reads
+9.41 Ω. Scratch runs on copies of that run's deck isolated it: stage 1's supply strap on an ideal
source alone gave +1.26 Ω and stage 2's alone −39.4 Ω, both together +9.51 Ω. **Fix.** XRV2, about
6 Ω (rppd 32 × 0.5 µm), in series with stage 2's strap at the level above the core. Trials at
slow_cold, Re(Zin) in Ω:

| in the stage-2 feed | 0 pH | 20 pH |
|---|---|---|
| nothing | 2.40 | −1.49 |
| 4 Ω | 1.80 | 0.85 |
| 6 Ω | 1.56 | 1.81 |
| 8 Ω | 1.35 | 2.68 |
| 10 Ω | 1.16 | 3.50 |
| 20 Ω | 0.48 | 6.15 |
| 5 Ω and 20 pF across vcc instead | 2.32 | 0.73 |
| 5 to 20 Ω in stage 1's feed instead | | −1.02 to +0.21 |

These trials were run before the emitter resistors' heads were put on full-width bars (below,
"Failures met"), on the netlist whose stage currents read 10 to 16 % low. On the corrected heads
(2a02765) XRV2 still lifts slow_cold's Re(Zin) with 20 pH from 1.28 to 4.60 Ω and costs 0.9 Ω at
0 pH (5.13 to 4.21 Ω), copies of that run's decks with XRV2 shorted. 6 Ω balances the two cases. It drops about 31 mV of stage 2's collector voltage (5.0 mA × 6.25 Ω, by hand), which only helps the
1.6 V rule, and moves S11, gain and μ by at most 0.01 dB and 0.002. XRV2 is not drawn yet
(signoff/pending), like the join of vcc and the strap it sits in.

### The port's place

Because the pins are not within 0.05 Ω, the rc rows follow the pin that carries the port. Each
pin was given the port in a scratch tree (PORT_PIN edited, `signoff sim signoff/lna_core.toml lna
--corner C` at 2a02765). The last row repeats the runs with every vss pin grounded (`make
ground-record`, below). min Re(Zin) in Ω from 1 to 10 GHz, gain in dB:

| port at pin (µm) | tt min Re(Zin) | slow_cold min Re(Zin) | slow_cold, 20 pH | slow_hot gain |
|---|---|---|---|---|
| 0, 20 (rfin, lower GSG) | 1.62 | −3.29 | −1.68 | 12.02 |
| 0, 42 (rfin, upper GSG) | 3.78 | −0.86 | 0.42 | 12.23 |
| 73.5, 0 (beside le1_g) | 7.05 | 2.97 | 3.63 | 12.53 |
| 158, 0 (between CE1 and XCD1, signed off) | 7.99 | 4.21 | 4.60 | 12.66 |
| 272.5, 0 (beside le2_g) | 6.34 | 2.31 | 2.64 | 12.58 |
| 360, 0 (under XCD2) | 7.09 | 3.31 | 3.36 | 12.72 |
| 415, 32 (rfout, GSG) | 5.20 | 0.88 | 1.44 | 12.51 |
| every pin grounded | 9.11 | 5.58 | 5.59 | 12.87 |

Every rc row holds with the port on any pin but rfin's two GSG pins, and with every pin grounded,
as the chip is used, with more margin than on the sign-off's netlist. With the ground at one of
rfin's GSG pins alone the input goes negative at slow_cold, so every vss pin must be grounded. An
earlier sweep at 11ad008, before the emitter resistors' heads were corrected, failed with the
port on five of the seven pins.

### Common ground inductance

The lna bench takes `lgnd`, an inductance between the RF ports' reference (node 0) and vss, the
ground of the bias cell, the reference sinks and the LNA. ngspice refuses a 0 H inductor, so with
`lgnd` at 0 (the default) an `.if` keeps the deck's own instance lines on node 0, and the default
run writes the same S-parameter and noise files byte for byte as the deck before. `make
ground-record` runs the bench at the four corners with 0, 5, 10, 20, 30 and 50 pH and writes
doc/records/ground.csv. It then runs each case again with every vss pin grounded
(doc/records/ground_every_pin.csv): the netlist's vss network is replaced by Magic's whole one,
and every node inside a vss pin is put on vss (cdflow.ground.every_pin_netlist). Worst over the
four corners with every pin grounded (record at 2a02765):

| lgnd | μ min, 1–60 GHz | μ min, 1–150 GHz | min Re(Zin) | gain at slow_hot |
|---|---|---|---|---|
| 0 pH | 1.194 (tt) | 1.137 (fast_cold, 73.6 GHz) | 5.58 Ω (slow_cold) | 12.87 dB |
| 5 pH | 1.199 | 1.148 (fast_cold, 75.7 GHz) | 5.70 Ω | 12.67 dB |
| 10 pH | 1.196 | 0.915 (fast_cold, 98.8 GHz) | 5.72 Ω | 12.45 dB |
| 20 pH | 1.172 | 0.641 (fast_cold, 98.2 GHz) | 5.59 Ω | 12.02 dB |
| 30 pH | 1.092 (fast_cold) | 0.564 (fast_cold, 97.6 GHz) | 5.26 Ω | 11.58 dB |
| 50 pH | 0.530 (fast_cold, 22.7 GHz) | 0.530 | 4.32 Ω | 10.73 dB |

The LNA is unconditionally stable to 150 GHz with up to 5 pH of common ground inductance. From 10
pH a mode near 95 to 99 GHz takes μ below 1 at fast_cold (at 20 pH at tt), and at 50 pH μ falls
below 1 near 22 GHz. μ from 1 to 60 GHz holds to 30 pH, and the 12 dB gain floor at slow_hot to
20 pH. The netlist as signed off (doc/records/ground.csv) gives the same limits with 0.1 to 1.4 Ω
less Re(Zin) and 0.2 dB less gain. The datasheet states 5 pH as the condition of use.

### Figures

lna bench on the C-only extraction, `signoff sim signoff/lna_core.toml lna --corner C`, before
(bbcf6ce) and after (a614fb5):

| corner | commit | gain (dB) | S11 max (dB) | NF max (dB) | μ min (1–60 GHz) | flatness (dB) |
|---|---|---|---|---|---|---|
| tt | bbcf6ce | 14.47 | −14.30 | 2.79 | 1.176 | 0.80 |
| tt | a614fb5 | 14.48 | −13.71 | 2.78 | 1.176 | 0.80 |
| fast_cold | bbcf6ce | 14.60 | −9.77 | 2.07 | 1.197 | 1.21 |
| fast_cold | a614fb5 | 14.59 | −9.45 | 2.07 | 1.198 | 1.21 |

The same bench on the rc extraction (scratch configuration, not committed):

| corner | commit | gain (dB) | S11 max (dB) | NF max (dB) | μ min (1–60 GHz) | ic1, ic2 (mA) |
|---|---|---|---|---|---|---|
| tt | bbcf6ce | 12.68 | −16.33 | 3.29 | −1.220 at 3.1 GHz | 3.81, 4.30 |
| tt | a614fb5 | 13.83 | −14.39 | 3.12 | 1.197 at 60 GHz | 3.58, 4.22 |
| fast_cold | bbcf6ce | 13.12 | −11.21 | 2.50 | −1.238 at 3.3 GHz | 4.21, 4.66 |
| fast_cold | a614fb5 | 14.20 | −9.99 | 2.35 | 1.201 at 60 GHz | 3.92, 4.55 |

Note that on rc stage 1 runs at 3.58 mA at tt (3.99 mA on C only, 3.81 mA on rc before). The
cause was not traced.

`make flow` at a614fb5 against bbcf6ce moves the stage-1 tank from 28.28 to 28.14 GHz (−0.5 %)
and leaves the stage-2 tank at 24.29 GHz, so neither tank was retuned.

### Faults re-cut

Both faults that touch the core were re-cut on a614fb5 and checked in scratch copies of the tree
(`git apply`, `make layout`, `signoff extract signoff/lna_core.toml lna_core`).
layout_re1_via_missing now drops the stack from RE1's le1_g end to the le1_g TopMetal1 and fails
LVS ("port le1_g lacks 1 rppd end"). stage2_cascode_bypass_open drops XCB2 from the schematic and
the script, and the core still builds (one plane, every tie within 5 µm, since the cascode's tie
row now belongs to the cascode, not to its MIM) and matches. Its lna_gain row was not run here.

XRISO's change (section "Headroom of the bottom devices") moved the context of
stage2_cascode_bypass_open again. It was re-cut on the shorter XRISO (2c46b2d), and the two cuts
merged at 83cdc84. All five patches apply to the merged tree, and both core faults still build
(`git apply`, `make layout`, `signoff extract`); the faults checks of `make test` at 83cdc84
caught all six.

### Failures met

- **Overlapping via arrays.** The first GSG strip and the first sheets put a second via array over
  the pins' and heads' own (DRC V4.a, V2.b, M5.c1 and others, 240 and 2,130 markers). Two arrays
  of one net on different grids make merged cuts of illegal size. Each spot now has one array for
  each pair of metals: the heads stop at Metal2, and the sheet above carries the rest.
- **The pin beside le1_g stayed 0.59 Ω from the pin between CE1 and XCD1 once its neck was
  removed.** In Magic's rc network, Metal5 under a MIM is no part of the mesh (a plate is one node,
  tied to a few points of its rim and of the stacks under it), so current from the pin ran up a
  10 µm strip beside CE1 to the one junction at 44.7 µm. The sheets from each pin into its MIM's
  corner and the Metal4 bridges brought it to 0.100 Ω.
- **S11 at tt read −13.63 dB with the first sheets** (−14.30 dB at bbcf6ce). The sheets under
  the Le1 leg and beside the Q1 base bus added 1.8 fF to le1_e and 1.7 fF to lb_base. Trimmed to
  stop short of them (le1_e −0.2 fF, lb_base +0.4 fF against bbcf6ce), S11 reads −13.71 dB. Most
  of the rest is the GSG strip under rfin's pad (rfin +2.6 fF, about 0.2 dB for its Metal5), kept
  because the plane must be one piece.
- **μ −1.22 on the rc extraction with the redrawn plane.** Magic put the port on rfin's lower GSG
  pin, the first vss label the script wrote, 0.47 to 0.56 Ω from stage 1's bottom-edge pins. The label
  order now puts the port on the pin between CE1 and XCD1 ("Where Magic puts the port").
- **A mismatch sample of the startup bench stopped on 'timestep too small'** (tt, 0 °C, sample 13,
  in a Q3 unit at 1 ns, `make test` at 83cdc84). Run 1 raised the supply in 1 ns, and the ramp's
  corner met the new core's waveforms. The supply now rises in 10 ns, long before EN at 100 ns,
  and every run of the bench goes through (`signoff sim signoff/ikamix.toml startup`, 68 runs).
- **The stage currents read 10 to 16 % low on rc** (3.58 and 4.22 mA at tt against 3.99 and
  5.05 mA on C only, and the gains 0.6 dB low). Grounding every vss pin moved them by 1 %, so the
  port was not the cause. The operating points showed it: the emitter return through le2_g and RE2
  read 21.6 Ω on rc against 15.1 Ω on C only, and 24.0 against 19.2 Ω in stage 1. The le_g heads of
  RE1 and RE2 reached TopMetal1 through a Metal1 piece over 13 µm of their 31 and 39 µm and one
  narrow stack, so the rest of each head's current ran along its 0.3 µm Metal1. Each head now has a
  Metal1 to Metal4 bar over 25 of its 31 µm (RE2: 36 of 39 µm), clear of the Le leg, that climbs to
  TopMetal1 beside the vss pin (2a02765). The currents then read 3.97 and 5.00 mA at tt, and slow_cold's min Re(Zin) rose
  from 1.44 to 4.21 Ω.

## Headroom of the bottom devices

The cascode bases are VBE stacks, so the bottom devices have the least VCE at low supply and high
temperature. The dc bench prints vce_min_v, the least VCE of the bottom devices at the quiescent
reading (5.1 µs, EN high, no LO): the two Q1 units, the five Q3 units and the mixer's five Gm
units. cdflow.post.dc takes each group as every npn13G2 whose collector is on the net that
`--bottom LABEL=NET` names (xdut.xlna.xcore.m1, xdut.xlna.xcore.m2, xdut.xmix.e, any `__N` piece
suffix of "rc" extraction removed), and it stops when a group finds no device. It prints each
group's least (vce_q1_v, vce_q3_v, vce_gm_v), and the log names the device with the least VCE
(vce_min_at). Extraction renumbers Q1 and Q3 (x67 and x60 in the C-only core), so the log gives
the group's label as well. The own row vce_min holds vce_min_v at 0.35 V or more at every corner.

**Q3 sat at 0.346 V of VCE at slow_hot.** Cause: Q4's base current (about 14 µA) through XRISO
(about 2.2 kΩ at wcs and 70 °C) held vcas2 30.9 mV under vcas1. Fix: XRISO shortened
from l 3.62 to 0.5 µm, about 0.4 kΩ and the shortest rppd that rule Rppd.e allows. The drop is now
5.9 mV at slow_hot and Q3 gains 24.8 mV. Q3 is still the least of the three groups at every corner.

| corner | Q1 | Q3, XRISO 2 kΩ | Q3, XRISO 0.4 kΩ | Gm |
|---|---|---|---|---|
| tt | 0.424 V | 0.390 V | 0.401 V | 0.441 V |
| slow_cold | 0.416 V | 0.376 V | 0.392 V | 0.403 V |
| slow_hot | 0.397 V | 0.346 V | **0.371 V** | 0.406 V |
| fast_cold | 0.440 V | 0.414 V | 0.418 V | 0.457 V |
| ff, 1.89 V, 70 °C | 0.429 V | 0.398 V | 0.406 V | 0.481 V |

(`signoff sim signoff/ikamix.toml dc --corner C --samples 0`, at 74cb4e3 for XRISO 2 kΩ and at
fb8a58b for 0.4 kΩ. The last line is the run that vce_hot makes at fast_cold with `--at temp=70`.
Q1 and the Gm do not move.) vce_min therefore holds with 21 mV to spare at slow_hot.

XRISO must still keep stage 2's RF off the node that biases both cascodes. Against the 3 Ω of XCB2
at 26 GHz it still divides that RF by about 130, and the lna bench moves in the third decimal:

| figure | tt: 2 kΩ / 0.4 kΩ | fast_cold: 2 kΩ / 0.4 kΩ |
|---|---|---|
| gain at 26 GHz | 14.466 / 14.449 dB | 14.596 / 14.591 dB |
| S11, worst from 24 to 28 GHz | −14.295 / −14.297 dB | −9.773 / −9.776 dB |
| flatness | 0.802 / 0.804 dB | 1.209 / 1.208 dB |
| μ, 1 to 60 GHz | 1.1763 / 1.1763 | 1.1974 / 1.1973 |
| μ, 1 to 150 GHz | 1.1114 / 1.1115 | 1.1016 / 1.1016 |
| least Re(Zin), 1 to 10 GHz | 10.48 / 10.40 Ω at 3.5 GHz | 13.61 / 13.55 Ω at 4.0 GHz |

(`signoff sim signoff/ikamix.toml lna --corner C --samples 0` at 74cb4e3 and 6a44726; Re(Zin) is
formed from the bench's S11, with the output terminated.) At slow_cold and slow_hot the gain is
14.61 and 13.06 dB, S11 −17.38 and −17.15 dB, μ 1.171 and 1.167.
At the crossed corner of least gain (ss, res and cap bcs, HBT wcs, 1.71 V, 70 °C) the gain went
from 12.121 to 12.093 dB, so lna_gain holds there by 0.09 dB (`signoff sim signoff/crossed.toml lna
--samples 0` at 74cb4e3 and bee78b6).

The shorter XRISO puts XCB2 beside XCB1 below about 200 MHz, so the cascode regulator's unity-gain
frequency falls and its phase margin rises. The bias cell's loop does not move.

| corner | cascode PM, 2 kΩ / 0.4 kΩ | cascode GM | cascode unity gain |
|---|---|---|---|
| tt | 86.4° / 95.7° | 69.5 / 69.5 dB | 257 / 174 MHz |
| slow_cold | 87.4° / 96.0° | 71.6 / 71.6 dB | 208 / 139 MHz |
| slow_hot | 89.6° / 94.7° | 74.0 / 74.0 dB | 168 / 108 MHz |
| fast_cold | 84.6° / 96.0° | 65.9 / 65.9 dB | 367 / 261 MHz |

(`signoff sim signoff/ikamix.toml loops --corner C --samples 0` at 74cb4e3 and 6a44726.) The core
was redrawn with only XRISO's length changed (`make layout`); `signoff extract
signoff/lna_core.toml` matches it, and `signoff run signoff/lna_core.toml --only drc,lvs` passes
both checks.

**A node's voltage could be read from a branch current.** Found while writing the post's tests.
The post's vector lookup tried `i(NAME)` after `NAME` and `v(NAME)`, so a collector on a net
without a saved voltage, beside a source of the same name (vcc and `i(vcc)`), would have read the
source's current as a voltage. No run met it, because no HBT collector is on the top-level vcc.
Fix: voltages are looked up as `NAME` or `v(NAME)` only, and a missing one stops the post (pytest
`test_dc_post_never_reads_a_voltage_from_a_current`).

## The LNA's gain ceiling

The row lna_gain has a floor of 12 dB from the gain budget and a ceiling of 21 dB from the IIP3
budget. With the floor alone, the planted slip of Le2 (7 to 10 dB too much gain) passed it. The
mixer's term dominates the receiver's cascade, 1/IIP3 = 1/IIP3_LNA + G_LNA/IIP3_mixer, and its share
of 1/IIP3 is what each dB of LNA gain costs in receiver IIP3 (0.8 dB a dB, ikamix architecture, section "Budgets"). With that share at
0.8 at the measured point of each corner, the receiver IIP3 reaches the −18 dBm limit at an LNA gain
of G + 10·log10((10^(M/10) − 0.2)/0.8), M being the corner's IIP3 margin in dB. The rule in its
linear form (M/0.8 dB of gain) reads 0.7 to 1.1 dB higher, because the mixer's share grows with the
LNA's gain.

| corner | LNA gain at 26 GHz | receiver IIP3 (model) | gain at which IIP3 reaches −18 dBm | product under the ceiling | Le2 slip |
|---|---|---|---|---|---|
| tt | 14.45 dB | −11.26 dBm | 21.98 dB | 6.55 dB | 22.16 dB, fails by 1.16 dB |
| slow_cold | 14.61 dB | −12.08 dBm | 21.27 dB | **6.39 dB** | 20.98 dB, passes |
| slow_hot | 13.06 dB | −10.70 dBm | **21.16 dB** | 7.94 dB | 18.17 dB, passes |
| fast_cold | 14.59 dB | −10.58 dBm | 22.82 dB | 6.41 dB | 24.52 dB, fails by 3.52 dB |

(Gain: `signoff sim signoff/ikamix.toml lna --corner C --samples 0` at 0c55f23; IIP3: `signoff sim
signoff/ikamix.toml model --corner C --samples 0` at fb8a58b; the slip on a patched copy at
0c55f23.) The least of the four, 21.16 dB at slow_hot, is rounded down to 21 dB. The worst-corner
margin of the product is 6.39 dB, at slow_cold. The model's own split of the cascade (LNA IIP3
−4.07 to −6.43 dBm, mixer with buffer +3.83 to +5.06 dBm at its input) gives the mixer a share of
0.67 to 0.78 and would allow 21.5 to 22.9 dB, so the 0.8 of the budget is the stricter reading.
The fault lna_le2_value_slip_gain plants the same patch as lna_le2_value_slip and fails lna_gain at
tt and fast_cold. The slip's own receiver IIP3 is −18.91 dBm at tt and −20.82 dBm at fast_cold
(`signoff sim signoff/ikamix.toml model --corner C --samples 0` on the patched copy), 0.7 and 1.2 dB
under what the cascade predicts from its gain alone, because less degeneration also lowers the
LNA's own IIP3.

With the slip the lna bench also reads μ 0.892 at 6.9 GHz at tt (0.881 with XRISO at 2 kΩ, on a
patched copy at 74cb4e3), where the output's real part is −13 Ω. The slip therefore also fails the
locked lna_stability row at tt, whichever XRISO is drawn.

## Records outside CI

Three records that are too long for CI run on the transistors (the LNA core extracted, C only, the
other blocks from their schematics) by their own make targets, outside CI and `make test`; each
writes a generated table to build/records/ and prints it. None eases or replaces a row: they run
the project's benches and rows (`make lo-range`), one more bench judged by no row (`make
iip3-wide`), or one bench at RF levels that no row uses (`make p1db`).

**The LO level is a deck parameter.** `lo_emf`, the EMF amplitude of each of the two 50 Ω LO
sources, is a `.param` of the receiver's fixture (benches/rxfix.inc: rx, rxband, rx2t) and of the
dc bench; its default 0.44721 V is the benches' own level, -3 dBm available each, 0 dBm in total.
For P dBm in total, lo_emf = sqrt(0.2 · 10^(P/10)) V: -6 dBm 0.22414 V, -3 dBm 0.31660 V, +3 dBm
0.63171 V. signoff sets it from outside with `--at lo_emf=V` (it appends the `.param` after the
deck's own, and ngspice takes the last definition, also across the `alterparam`/`reset` of rxband
and rx2t). It moves the LO: on the rx bench at tt, lo_leak_dbm reads -24.48, -23.73, -23.22 and
-22.81 dBm and the mixer current 4.997 to 5.024 mA from -6 to +3 dBm (table below).

**With the default, the rx bench did not give bit-identical figures before and after.** Runs:
`signoff sim signoff/ikamix.toml rx --corner tt --samples 0` at commit 8793f01 (before) and at
dfcc44e (after). Every figure agreed to its printed digits (currents 3.98825, 4.9756, 8.1413 mA,
lo_leak_dbm -23.2242, i_q_ma 23.9832) but conversion gain, 18.8635 dB before and 18.8620 dB after,
and the mixer current, 5.01161 against 5.01158 mA; the record held 3975 and 3979 time points. The dc
bench (`signoff sim signoff/ikamix.toml dc --corner tt --samples 0`, same commits) gave the same
figures to every digit at 27 °C (values.csv identical); its second run at 70 °C, for vce_hot, read
p_mw 42.4854 and 42.4856 mW (not a row there; its cause was not run down separately). Cause of the rx difference: ngspice reads the
literal `0.44721` as 44721 × 1e-5 = 0.44721000000000005 V, one unit in the last place above the
correctly rounded double, while the parameter reaches the source as `4.472100000000000e-01`, read
as 0.44720999999999999641 V (a test deck printing `@v[sin]` of both forms); the 1.2e-16 change
of the LO amplitude moves the integrator's step sequence. The "before" deck with its literal
written `4.472100000000000e-01` (a copy of its run netlist, run by ngspice directly) gives the
"after" figures to every digit (18.8620 dB, 3979 points), so the parameter changes nothing else.
Not mended: no parameter form reproduces the old literal's rounding, and 0.0015 dB is the rx
bench's step-control floor, not a circuit change; the CI figures move by that much at the next run.

**The dc bench's power "with the LO applied" sees no LO.** Found by `make lo-range`: every dc figure,
p_mw included, is the same at -6, -3, 0 and +3 dBm, at tt and slow_hot. Cause: the deck's transient
steps at up to 5 ns to 5.103 µs and the LO starts at 5.1 µs; the record steps from 5.0987 µs
straight to its end at 5.103 µs, where the 22 GHz sine is at zero after exactly 66 periods,
and the post's mean over 22 LO periods interpolates between two LO-free points: p_mw is VCC times
the quiescent current (43.131 mW at tt = 1.8 V × 23.962 mA, the dc bench's i_q_ma). The supply
power with the LO on, from the rx bench (LO at 0 dBm, RF at -40 dBm; VCC × i_q_ma), is 43.169 mW at
tt and 43.191 mW at +3 dBm, 0.04–0.06 mW above it, so the locked power row (≤ 50 mW, at tt) is
not at risk. Not mended here (the dc bench feeds the locked power row and this work leaves the CI
benches as they are): the deck needs a resolved LO window, for example a second transient from
5.1 µs at ≤ 1 ps steps over whole LO periods, or a step limit that the LO start sets.
Mended at the merge of this record: benches/dc.sp has a step clock (a pulse source into its own
resistor, edges every 0.5 ps from 5.1 µs), which holds the transient's steps at 0.5 ps over the LO
window, and cdflow.post.dc refuses a window whose steps are coarser than 1/20 of the LO period
(pytest `test_dc_power_refuses_a_record_that_does_not_resolve_the_lo`). Then p_mw reads 43.194 mW at
tt (with the LO; 43.131 mW before), beside the rx bench's 43.169 mW, whose record starts 10 ns
after the LO where this one starts 2 ns after it; the quiescent figures are unchanged to every digit
(`signoff sim signoff/ikamix.toml dc --corner tt --samples 0`, before the commit that adds it). The
dc run's analysis time rose from about 8 to 65 s.

### The LO drive range (`make lo-range`)

Command: `make lo-range` (tools/lo_range.py: for each bench, corner and level, `signoff sim
signoff/ikamix.toml BENCH --corner C --samples 0 --at temp=T --at lo_emf=V`, T the corner's own
temperature, at most three runs at a time), run as two invocations of the script beside the
iip3-wide run (`--benches rx2t,rxband --jobs 2` at commit 57a0042, `--benches rx,dc --jobs 1` at
22a2805, whose decks and posts are the same), then `--report-only` for the table. 32 runs, all
went through, in about 45 min of wall time. `make lo-range LO_LEVELS=0 LO_CORNERS=tt` at commit
4b1de4c ran the target itself and gave the four tt 0 dBm cases again, identical to every digit. Every row that signoff judged on each run, with signoff's verdict; the limits are
those of the locked limits file and signoff/ikamix.toml. LO levels are dBm available in total.

| bench | row | limit | tt -6 | tt -3 | tt 0 | tt +3 | slow_hot -6 | slow_hot -3 | slow_hot 0 | slow_hot +3 |
|---|---|---|---|---|---|---|---|---|---|---|
| rx | conversion_gain | ≥ 10 dB | 17.16 | 18.53 | 18.86 | 18.85 | 13.29 | 14.93 | 15.32 | 15.28 |
| rx | rx_ic_lna1 | 3 to 5 mA | 3.988 | 3.988 | 3.988 | 3.988 | 3.516 | 3.516 | 3.516 | 3.516 |
| rx | rx_ic_lna2 | 3.75 to 6.25 mA | 4.976 | 4.976 | 4.976 | 4.976 | 4.397 | 4.397 | 4.397 | 4.397 |
| rx | rx_ic_mix | 3.75 to 6.25 mA | 4.997 | 5.002 | 5.012 | 5.024 | 4.395 | 4.400 | 4.409 | 4.423 |
| rx | rx_ic_buf | 6 to 10 mA | 8.140 | 8.141 | 8.141 | 8.142 | 6.968 | 6.968 | 6.969 | 6.970 |
| rx | rx_supply_current | 18 to 30 mA | 23.97 | 23.97 | 23.98 | 24.00 | 20.92 | 20.92 | 20.93 | 20.95 |
| rxband | cg_band_low | ≥ 10 dB | 16.83 | 18.14 | 18.45 | 18.47 | 14.16 | 15.74 | 16.15 | 16.16 |
| rxband | cg_band_high | ≥ 10 dB | 16.79 | 18.22 | 18.56 | 18.54 | 12.32 | 14.02 | 14.41 | 14.34 |
| rx2t | iip3_transistors | ≥ -18 dBm | -13.01 | -11.93 | -11.76 | -12.27 | -12.03 | -11.05 | -10.83 | -11.28 |
| rx2t | iip3_levels_agree | ≤ 1 dB | 0.013 | 0.23 | 0.35 | 0.31 | 0.10 | 0.075 | 0.12 | 0.15 |
| dc | power | ≤ 50 mW (tt only) | 43.13 | 43.13 | 43.13 | 43.13 | 35.77 (n/r) | 35.77 (n/r) | 35.77 (n/r) | 35.77 (n/r) |
| dc | vce | ≤ 1.6 V | 1.340 | 1.340 | 1.340 | 1.340 | 1.278 | 1.278 | 1.278 | 1.278 |
| dc | dc_ic_lna1 | 3 to 5 mA | 3.988 | 3.988 | 3.988 | 3.988 | 3.516 | 3.516 | 3.516 | 3.516 |
| dc | dc_ic_lna2 | 3.75 to 6.25 mA | 4.975 | 4.975 | 4.975 | 4.975 | 4.397 | 4.397 | 4.397 | 4.397 |
| dc | dc_ic_mix | 3.75 to 6.25 mA | 4.991 | 4.991 | 4.991 | 4.991 | 4.392 | 4.392 | 4.392 | 4.392 |
| dc | dc_ic_buf | 6 to 10 mA | 8.140 | 8.140 | 8.140 | 8.140 | 6.967 | 6.967 | 6.967 | 6.967 |
| dc | shutdown_current | ≤ 10 µA | 0.00064 | 0.00064 | 0.00064 | 0.00064 | 0.0014 | 0.0014 | 0.0014 | 0.0014 |
| rx | lo_leak_dbm (no row) | – | -24.48 | -23.73 | -23.22 | -22.81 | -28.12 | -27.24 | -26.65 | -26.16 |
| rx | VCC × i_q_ma, mW (no row) | – | 43.14 | 43.15 | 43.17 | 43.19 | 35.77 | 35.78 | 35.80 | 35.82 |
| rx2t | IIP3 at -35 dBm a tone (no row) | – | -13.01 | -11.70 | -11.42 | -11.97 | -12.03 | -10.98 | -10.71 | -11.14 |
| rx2t | IM3 at -35 dBm a tone, dBc (no row) | – | -43.99 | -46.59 | -47.17 | -46.06 | -45.95 | -48.04 | -48.58 | -47.73 |

Every row was met by signoff on all 32 runs; n/r marks the power row at slow_hot, which the
configuration holds at tt only (printed, met, not required). vce_hot, which the configuration holds
at fast_cold and 70 °C, also ran on the dc cases and read the vce figure (met, not required).
**Every row holds over the whole range run, -6 to +3 dBm available in total, at tt and at
slow_hot.** The ends of that range are the ends of the run, not where a row fails: lower LO levels
and the other corners (slow_cold, fast_cold) were not run. The least margin is cg_band_high at
slow_hot and -6 dBm, 12.32 dB against ≥ 10 dB; conversion gain falls 1.7 dB (tt) and 2.0 dB
(slow_hot) from 0 to -6 dBm and is flat from 0 to +3 dBm (within 0.07 dB), so 0 dBm sits at the
knee of the switching pair. IIP3 on the transistors is best at 0 dBm (-11.76 dBm at tt, -10.83
dBm at slow_hot) and 1.2 dB lower at -6 dBm, 0.5 dB lower at +3 dBm. The block currents barely
move with the LO (the mixer's transconductor 4.997 to 5.024 mA at tt); the dc bench's figures do
not move at all, because that bench sees no LO (the failure above): its power row is the quiescent
power at every level, and the power with the LO on is the rx bench's VCC × i_q_ma.

**Run again on the redrawn core** (`make lo-range` at 4db9c84, every bench behind the bond wire;
the dc bench's step clock now lets its power see the LO). Every required row holds from −6 to
+3 dBm at tt and at slow_hot, on all 32 runs. The least margin is cg_band_high at slow_hot and
−6 dBm, 11.95 dB against ≥ 10 dB.

| figure | tt −6 | tt −3 | tt 0 | tt +3 | slow_hot −6 | slow_hot −3 | slow_hot 0 | slow_hot +3 |
|---|---|---|---|---|---|---|---|---|
| conversion_gain, dB | 16.59 | 17.98 | 18.41 | 18.45 | 12.80 | 14.22 | 14.85 | 14.84 |
| cg_band_low, dB | 16.03 | 17.38 | 17.80 | 17.83 | 13.41 | 14.83 | 15.43 | 15.46 |
| cg_band_high, dB | 16.31 | 17.77 | 18.23 | 18.23 | 11.95 | 13.35 | 14.01 | 13.96 |
| iip3_transistors, dBm | −12.49 | −11.52 | −11.39 | −11.89 | −11.71 | −10.80 | −10.65 | −11.21 |
| power (dc), mW | 43.28 | 43.30 | 43.33 | 43.37 | 35.87 | 35.89 | 35.91 | 35.95 |
| lo_leak_dbm | −24.99 | −24.29 | −23.82 | −23.44 | −28.85 | −28.02 | −27.46 | −26.98 |

Block currents, VCE and the shut-down current do not move with the LO level.

### The rx bench against input power (`make p1db`)

tools/p1db.py runs the rx bench at tt at eleven RF levels from −45 to −12.5 dBm available, two
runs at a time, each as `signoff sim signoff/ikamix.toml rx --corner tt --samples 0 --at arf=V`
with V = sqrt(8 · 50 Ω · P) the EMF amplitude of the 50 Ω source. signoff appends the `.param
arf` after the deck's own, and the script refuses a run whose deck ends with another value. The
rx post prints its gain against the −40 dBm of its `--case`, so the script reads each run's
rx_tran.txt itself and takes the IF tone against that run's own level, and compares the gain over
the two halves of the record. Input P1dB is where the gain falls 1 dB below its value at −45 dBm,
interpolated between levels, as cdflow.records takes it for the model.

The rx bench steps at 1 ps, which reads the transistors' compression too deep, so the sweep gives
no figure of the transistors and none is stated. At tt, the gain at −45 and −20 dBm reads 18.43
and 16.95 dB at 1 ps (1.48 dB of compression) and 18.20 and 17.06 dB at 0.25 ps (1.15 dB): `signoff
sim signoff/ikamix.toml rx --corner tt --samples 0 --at arf=V` at 3f07332, the 0.25 ps runs on a
scratch copy with the bench's `tran` line changed. The transistors' P1dB needs a step at which
halving it moves the gain at −45 and −20 dBm by under 0.05 dB; that run was not made.

### The two-tone IIP3 at 1 GHz spacing (`make iip3-wide`)

benches/rx2t_wide.sp is the rx2t bench with tones 26.0 and 27.0 GHz (IF 4.0 and 5.0 GHz, IM3 at
3.0 and 6.0 GHz, common period 1 ns), the same steps (0.5 ps, trapezoidal), settling (10 ns) and
record (10 ns, ten common periods), at -35 and -30 dBm a tone; cdflow.post.rx2t reads it with
`--f1 26.0e9 --f2 27.0e9` (its defaults stay 26.0 and 26.2 GHz). It is judged by no row and runs
through records/records.toml, which includes signoff/ikamix.toml whole and adds the bench.
Command: `signoff sim records/records.toml rx2t_wide --corner tt --samples 0 --out
build/records/iip3_wide` (what `make iip3-wide` runs, tools/iip3_wide.py), at commit dfcc44e, tt,
LO at 0 dBm in total; 384 CPU-s of analysis for the two levels. `make iip3-wide` at commit 84f0097
gave the same figures to every digit.

| tones | IIP3 at -35 dBm a tone | IM3 at -35 dBm | IIP3 at -30 dBm a tone | IM3 at -30 dBm | spread | run |
|---|---|---|---|---|---|---|
| 26.0, 27.0 GHz (rx2t_wide) | -11.43 dBm | -47.14 dBc | -11.70 dBm | -36.59 dBc | 0.28 dB | the command above |
| 26.0, 26.2 GHz (rx2t) | -11.42 dBm | -47.17 dBc | -11.76 dBm | -36.47 dBc | 0.35 dB | `make lo-range`, rx2t at tt, 0 dBm, commit 57a0042 |

The lower reading at 1 GHz spacing, -11.70 dBm, is within 0.06 dB of the 0.2 GHz spacing's
-11.76 dBm, and the -35 dBm readings agree within 0.02 dB: the transistors' IIP3 shows no
dependence on the tone spacing between 0.2 and 1 GHz. These are the transistors'
figures for the model's IIP3 at the same spacing; the comparison with the model is not made here.

### On the Verilog-A model (`make records`)

Command: `make records` at commit a4707a8 (the same figures at 4539a9b, whose cards held the mixer's noise of the first estimate): the model bench at tt (`signoff sim signoff/ikamix.toml
model --corner tt --samples 0`), then `python3 -m cdflow.records` on its params.json, every run on
the model cascade (model/bench/m_rx.sp) with the tt parameters of 26 GHz. It also wrote
model/ikamix_tt.lib, the tt cards that model/example.sp uses.

Input-power sweep at 26 GHz, one tone for the conversion gain and two tones (26.0/26.2 GHz, the
level a tone) for the IM3 lines, from −45 to −7.5 dBm in 2.5 dB steps (build/records/model_pin.csv,
the datasheet's plot): small-signal conversion gain 18.85 dB, 18.73 dB at −30 dBm, 17.71 dB at −20
dBm; **input P1dB −20.7 dBm**; IIP3 −11.44 dBm read at −35 dBm a tone, the same within 0.15 dB
from −42.5 to −27.5 dBm (the third-order regime), −11.33 dBm at −45 dBm (the IM3 at −67 dBc, near
the record's floor) and rising above −25 dBm as the tones compress. P1dB lies 9.3 dB under IIP3, as a
cubic that saturates gives (9.6 dB for a pure cubic); the transistors' P1dB was not run.

IIP3 at a wider tone spacing, 26.0 and 27.0 GHz, on the model with the parameters of 26 GHz (a
single-frequency model), against the transistors' `make iip3-wide` above:

| tones | model, −35 dBm | model, −30 dBm | transistors, −35 dBm | transistors, −30 dBm |
|---|---|---|---|---|
| 26.0, 27.0 GHz | −11.56 dBm | −11.49 dBm | −11.43 dBm | −11.70 dBm |
| 26.0, 26.2 GHz | −11.44 dBm | −11.38 dBm | −11.42 dBm | −11.76 dBm |

The model's figures agree with the transistors' within 0.15 dB at −35 dBm and 0.4 dB at −30 dBm at
both spacings: the receiver's IM3 has no memory that 1 GHz of spacing shows, so the memoryless
model holds there. The model's readings at the two levels stay within 0.07 dB of each other, the
transistors' within 0.35 dB; the model bench reads model.iip3_dbm as the lower of its two.

The same record on the redrawn core with the supply model (`make records` at 949c66f, the cards
now in model/ikamix_tt.lib): small-signal conversion gain 18.43 dB, input P1dB −20.51 dBm, IIP3
−11.25 dBm, flat within 0.14 dB from −42.5 to −27.5 dBm, and −11.36 / −11.29 dBm with tones at
26.0 and 27.0 GHz at −35 / −30 dBm. The transistors' `make iip3-wide` was not run again.
model/example.sp with these cards prints a conversion gain of 18.33 dB and an IIP3 of −11.23 dBm.

With the mixer's gain by its equation and the buffer's class-A limit (`make records` at dc2b969,
the cards now in model/ikamix_tt.lib): small-signal conversion gain 18.86 dB, **input P1dB −20.81
dBm**, IIP3 −11.24 dBm at −35 dBm a tone, −11.36 / −11.37 dBm with tones at 26.0 and 27.0 GHz at
−35 / −30 dBm. The output now saturates near +1.2 dBm, where it reached +1.6 dBm without the
limit, and P1dB moved 0.30 dB earlier. model/example.sp with these cards prints 18.75 dB and
−11.22 dBm, and `make records` writes the same figures from its own sweep (18.75 dB, −11.24 dBm)
into the cards file, which the example's pytest reads.
