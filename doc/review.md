# ikamix — review table

One row for each finding of the design review of the plan (R1–R16, "ikamix — design review of
the plan", both rounds), and for each case of the second review of the plan (S1…), with the test or run that
covers it and its status. A row's status names what was run; "open" means the test or run does
not exist yet, and the item stands in signoff/pending.

| finding | what it guards | test or run | status |
|---|---|---|---|
| R1 | block currents following β through the mirror's base resistor | every block mirrors with the matched N·RB on its reference HBT; own rows lna_ic1, lna_ic2, rx_ic_*, dc_ic_*, startup_ic_* hold each block current within ±25 % of design at every corner (`signoff run signoff/ikamix.toml`) | met: block currents 3.52–4.44 (stage 1), 4.40–5.50 (stage 2), 4.39–5.56 (mixer), 6.97–9.19 mA (buffer) over the corners, 0 and 70 °C (`signoff run signoff/ikamix.toml` in `bash .ci/run` on a clean clone at 0743e57, extracted core) |
| R2 | a start-up figure that passes a dead core | cdflow.post.startup: final value within ±20 % of design or t_start_us = 99, EN toggled twice and the later edge counts; pytest `test_startup_post_fails_a_dead_core_with_99`; fault `startup_device_removed` (tests/faults/) must fail `spec:startup` | met: t_start_us ≤ 0.40 µs at every corner at 0 and 70 °C and ≤ 0.37 µs on the 60 tt samples; the fault startup_device_removed is caught (`signoff run signoff/ikamix.toml` in `bash .ci/run` on a clean clone at 0743e57, extracted core) |
| R3 | the supply-ramp case failing by construction | t_ramp_us timed from VCC reaching its value, final value 5 µs later; own row ramp_startup (≤ 1 µs, every corner at 0 and 70 °C) | met: t_ramp_us = 0 at every corner at 0 and 70 °C (`signoff run signoff/ikamix.toml` in `bash .ci/run` on a clean clone at 0743e57, extracted core) |
| R4 | ngspice's fft reading tones low | cdflow.twotone: numpy DFT over whole common periods, no window, integer bins asserted; pytest test_twotone (a 3001-point record, no power of two, IIP3 within 0.1 dB; short and off-grid records refused) | met: pytest passes (`make pytest`) |
| R5 | .noise at the corner temperature misreading NF | source resistor at 290 K, noiseless termination; nfcheck bench and own row nf_method (3.39 ± 0.05 dB at 70 °C). The plan's `temp=16.85` was itself wrong in this ngspice (design notes, "The noise figure read 0.19 dB high") | met: nf_pad_db = 3.391 dB at 70 °C (`signoff run signoff/ikamix.toml` in `bash .ci/run` on a clean clone at 0743e57, extracted core) |
| R6 | conversion gain collapsing at the band edges | IF load of QL ≈ 0.4; rxband bench, own rows cg_band_low and cg_band_high (≥ 10 dB at every corner) | met: cg_24_db ≥ 16.1 dB and cg_28_db ≥ 14.4 dB at every corner, worst slow_hot (`signoff run signoff/ikamix.toml` in `bash .ci/run` on a clean clone at 0743e57, extracted core) |
| R7 | the LNA bench on ideal bias currents | the lna deck instantiates the bias cell with EN high; own rows lna_ic1, lna_ic2 (every corner and 30 samples) | met: the lna bench runs with the bias cell; stage currents 3.52–4.44 and 4.40–5.50 mA over the corners (`signoff run signoff/ikamix.toml` in `bash .ci/run` on a clean clone at 0743e57, extracted core) |
| R8 | a zero operating point not caught | dc starts with EN low and reads 5 µs after EN rises; own rows dc_ic_*, shutdown_current; rx prints the block currents at the end of its record (rows rx_ic_*) and i_q_ma | met: shut-down current ≤ 1.4 nA; quiescent block currents within ±25 % at every corner; rx supply current 20.9–26.8 mA (`signoff run signoff/ikamix.toml` in `bash .ci/run` on a clean clone at 0743e57, extracted core) |
| R9 | the flatness budget leaving nothing for the corners | the locked lna_flatness row at every corner and its twin lna_flatness_mismatch on 30 samples; the tuned-load sizing counts the coil's parallel loss in QUN (pytest `test_coil_loss_is_counted_in_qun`, `test_lossy_tank_hits_f0_and_bw`) | met: flatness ≤ 0.84 dB at every corner (slow_hot worst) and ≤ 0.58 dB over 30 tt samples (`signoff run signoff/ikamix.toml` in `bash .ci/run` on a clean clone at 0743e57, extracted core); stage-1 QL 1.86 on the extracted node (`make flow`) |
| R10 | transients without a time budget | RF benches start from .op with fixed windows at 1 ps; `.ci/run` prints the sign-off's wall time | met: 1456 s of wall time for the receiver's sign-off and 22 s for the core's, on 8 cores (`bash .ci/run` on a clean clone at e2bf836, extracted core, the model bench included); earlier: 26.5 min for the first run (design notes) |
| R11 | the model's 1 dB agreement without a port budget | the model bench (`model` in signoff/ikamix.toml, cdflow.model): the LNA and mixer modules carry Zin and Zout at 24, 26 and 28 GHz from the block S-parameters; the bench prints lna_s22_26_db and mix_s11_26_db; the locked row model_agreement | met: LNA S22 −28.1 to −16.8 dB and mixer S11 −30.4 to −17.1 dB at 26 GHz over the corners; |model − transistors| of the conversion gain 0.005–0.044 dB at 26 GHz, ≤ 0.127 dB at 24 and ≤ 0.072 dB at 28 GHz (`bash .ci/run` on a clean clone at e2bf836, extracted core; the same at 0777db1 by `signoff sim signoff/ikamix.toml model --samples 0`) |
| S1 | the worst VCE at high supply and hot, which no corner runs | VCAS and VBLO are made as VBE + I·R from the reference current, so the upper emitter tracks; own row vce_hot runs the dc bench at fast process, 1.89 V and 70 °C and holds the largest VCE to 1.6 V | met: largest VCE 1.371 V at fast process, 1.89 V, 70 °C (vce_hot) and 1.374 V at fast_cold (`signoff run signoff/ikamix.toml` at d71d48e) |
| R12 | faults and benches losing the core once it is drawn | every fault that touches the core patches both ip/lna_core.spice and layout/lna_core.py with `build = "make layout"`; the layout fault patches the script alone; `make test` runs `make layout` before both sign-offs | met: stage2_cascode_bypass_open patches ip/lna_core.spice and layout/lna_core.py with `build = "make layout"` and is caught (lna_gain); layout_re1_via_missing (layout script alone) is refused by lvs in signoff/lna_core.toml; `make test` draws the core before both sign-offs; both faults checks pass (`signoff run signoff/ikamix.toml` in `bash .ci/run` on a clean clone at 0743e57, extracted core and `signoff run signoff/lna_core.toml` there: SIGNOFF PASS); with the model bench the receiver's faults are 3 of 3 caught, lna_le2_value_slip (the stage-2 emitter coil entered as 33.6 pH in ip/lna.spice, outside the drawn core) failing spec:iip3 (`bash .ci/run` on a clean clone at e2bf836) |
| R13 | C-only extraction hiding the emitter-lead inductance | lumped lead inductors in series with each coil in ip/lna.spice, valued from the drawn run lengths; Le1 re-sized; the lna and rx rows on the extracted core | met: lead inductors Lb 32, Le1 22, LC1 54, Le2 24, LC2 30 pH from the drawn runs; Le1 140 → 118 pH so Le1 + lead stays 140 pH; on the extracted core S11 max ≤ −10.04 dB, lna_gain ≥ 13.18 dB, NF max ≤ 4.11 dB at every corner (`signoff run signoff/ikamix.toml` in `bash .ci/run` on a clean clone at 0743e57, extracted core) |
| R14 | the receiver NF estimate without mixer noise and breaking on the image | the model bench prints nf_db by the plan's formula with the image term and each term (term_lna, term_image, term_mixer), with F_mix from `.noise` of the mixer at LO balance and full steering, the IF load's Nyquist noise and the IF buffer's input noise, each part printed (method and assumptions: design notes, "The Verilog-A model"); pytest `test_noise_estimate_of_a_noiseless_flat_mixer_is_two_sidebands`, `test_noise_estimate_counts_the_if_load_at_every_phase_and_the_pair_in_its_window` | met as a test (the figure is printed at every corner): nf_db 4.43 (tt), 4.73 (slow_cold), 6.30 (slow_hot), 3.51 dB (fast_cold); at slow_hot the stretch row rx_noise_figure misses its 6 dB by 0.30 dB (terms: the LNA 2.416, the mixer 1.145, the image 0.706) and stands in signoff/pending, as the review foresaw (about 6.3 dB) (`bash .ci/run` on a clean clone at e2bf836, extracted core) |
| R15 | the compute budget no longer closing | every deck prints its analyses' CPU seconds (`rusage time`) and the model bench its child processes' CPU (cpu_s); `make test` sums them a bench (tools/bench_cpu.py) and `.ci/run` prints them with both sign-offs' wall times; the model bench runs its four block runs in parallel, one ngspice thread each | met: 1478 s of wall time for both sign-offs on 8 cores, under the 30 min aim, the faults 194 s of it; 160.7 CPU-min over the receiver's benches (rx 62, rx2t 27, startup 23, rxband 21, model 18 (4.4–4.6 CPU-min a corner, under its 5), dc 9.5, lna 0.5 CPU-min) (`bash .ci/run` on a clean clone at e2bf836, extracted core). Other clean-clone runs of the same benches: 1098 s and 117.7 CPU-min at 32dba3d on an otherwise idle machine, 1378 s and 151.6 CPU-min at a7bd85a: the CPU seconds of a run depend on the load beside it. With the model bench's block runs one after another (e4586eb) it took 1961 s, its faults 508 s. The rx mismatch samples stay the largest and unshortened |
| R16 | locked rows with samples judged at the typical corner alone | the mended lock: each such row at every corner without samples, and a twin NAME_mismatch with the samples at tt; the project's stand-in rows *_corners are gone | met: the locked rows hold at every corner and their NAME_mismatch twins on the tt samples (conversion gain worst 15.32 dB at slow_hot, 18.41 dB over 20 samples; NF 4.11 / 3.05 dB; S11 −10.04 / −13.0 dB; flatness 0.84 / 0.58 dB; μ 1.198 / 1.212; start-up 0.40 / 0.37 µs) (`signoff run signoff/ikamix.toml` in `bash .ci/run` on a clean clone at 0743e57, extracted core) |
| X1 | crossed corner: fast process at 1.71 V and 70 °C | `make crossed`, case fast_1v71_70c (lna, startup, dc, rx once each; outside CI) | met: every row (LNA gain 14.17 dB, S11 max −12.6 dB, t_start 0.21 µs, CG 18.57 dB) at commit 538421e, on the drawn core |
| X2 | crossed corner: slow process at 1.89 V and 0 °C | `make crossed`, case slow_1v89_0c | met: every row (NF max 3.01 dB, VCE 1.395 V, CG 18.11 dB) at commit 538421e |
| X3 | crossed corners: res and cap bcs, HBT wcs (MOS ss), at 1.71 and 1.89 V, 0 and 70 °C | `make crossed`, cases rcbcs_hwcs_*; no row in signoff/ikamix.toml can reach these corners (signoff/pending, crossed_split_passives_hot) | met after a mend: lna_gain read 11.67/11.69 dB at 70 °C on the schematic and 11.28 dB on the drawn core; RC1 131 → 171 Ω (design notes, "Crossed corners"); then 12.44 and 12.45 dB, every other row met (commit 538421e) |
| X4 | crossed corners: res and cap wcs, HBT bcs (MOS ff), at 1.71 and 1.89 V, 0 and 70 °C | `make crossed`, cases rcwcs_hbcs_* | met: every row (S11 max −11.2 dB at 0 °C, the least margin; CG up to 21.16 dB) at commit 538421e |

What was wrong before R16: the project judged the lock's sampled rows as signoff runs them, on
the typical corner's samples only, and listed that in signoff/pending as a fault of the tool
(`corner_coverage`, a 'tool:' row), with stand-in rows *_corners at every corner in the project's
own configuration. signoff documents the behaviour (`signoff help spec`: "samples = 30: mismatch
with fixed seeds, at the typical corner or its corners"), so the tool did what it says: the fault
lay in the lock, which asked for samples where the specification asks for every corner. The stand-in
rows did hold the figures at every corner, but as project rows that the lock did not bind. The lock
now holds each row at every corner and a twin NAME_mismatch on the samples; the stand-ins and the
pending row are removed.
