Design review
=============

The plan of ikamix (its design document today is ikamix architecture) was reviewed before any circuit existed, and again after the first, third and
fourth steps were planned or built, and on the redrawn core. Each finding below gives the case that fails, its severity, the
fix (or the reason for none), the test or run that covers it, and its status. A row whose status is
open stands in signoff/pending or names the step that closes it. The findings are numbered as in the
review (R1 to R43; R31 to R43 are the fifth round, on the redrawn core); S1 is a case of the second review of the plan, and X1 to X4 are the crossed
corners that no signoff corner reaches.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 22 20 21

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - A 5 mA device fed through a 3 kΩ choke from a diode reference runs at 3.2 mA at tt and 2.6 mA at slow_hot, because β runs from 400 to 1500.
     - high
     - The reference HBT carries the matched base resistor N·RB in every mirror (N ≥ 10).
     - Own rows ``lna_ic*``, ``rx_ic*``, ``dc_ic*``, ``startup_ic*`` hold each block current within ±25 % of design at every corner.
     - Met. Stage 1 3.52–4.44 mA, stage 2 4.45–5.60 mA, mixer 4.39–5.56 mA, buffer 6.97–9.19 mA (``bash .ci/run`` on clean clones at 5c278ec and 34c08fe, the same figures, redrawn extracted core).
   * - R2
     - A start-up figure taken against its own final value passes a core that never starts.
     - high
     - The final value must lie within ±20 % of design or t_start_us reads 99; EN is toggled twice and the later edge counts.
     - pytest ``test_startup_post_fails_a_dead_core_with_99``; fault startup_device_removed must fail spec:startup.
     - Met. t_start_us ≤ 0.404 µs at every corner at 0 and 70 °C, ≤ 0.367 µs on 60 samples; the fault is caught (``bash .ci/run`` on clean clones at 5c278ec and 34c08fe, the same figures, redrawn extracted core).
   * - R3
     - In a 10 µs supply ramp the reference taken at 5 µs is mid-ramp, so the ramp case fails for any design.
     - medium
     - The ramp is its own figure t_ramp_us, timed from the supply reaching its value, final value 5 µs later.
     - Own row ramp_startup (≤ 1 µs, every corner, 0 and 70 °C).
     - Met. t_ramp_us = 0 at every corner, timed on the supply source behind the bond wire (``bash .ci/run`` on clean clones at 5c278ec and 34c08fe, the same figures, redrawn extracted core).
   * - R4
     - Without FFTW, ngspice's fft pads and windows a record and reads tones 4–6 dB low.
     - high
     - A numpy DFT over whole common periods of a uniformly resampled record, no window, integer bins asserted (cdflow.twotone).
     - pytest test_twotone (a 3001-point record with a known IM3; short and off-grid records refused).
     - Met (``make pytest``).
   * - R5
     - At 70 °C the 50 Ω source is noisier than T0, so a true 5.0 dB NF reads 4.5 dB.
     - high
     - Source resistor at 290 K (``temp=-10.15`` in this ngspice), noiseless termination.
     - nfcheck bench, own row nf_method (3.39 ± 0.05 dB for a 3.01 dB pad at 70 °C).
     - Met. nf_pad_db = 3.391 dB (``bash .ci/run`` on clean clones at 5c278ec and 34c08fe, the same figures, redrawn extracted core).
   * - R6
     - RF 24 and 28 GHz land on IF 2 and 6 GHz, where a QL ≈ 1 IF load droops 3 dB: CG ≈ 5 dB at slow_hot.
     - high
     - IF load of QL ≈ 0.4 with a third-order ladder.
     - rxband bench, own rows cg_band_low and cg_band_high (≥ 10 dB, every corner).
     - Met. cg_24_db ≥ 15.43 dB, cg_28_db ≥ 14.01 dB, worst slow_hot (``bash .ci/run`` on clean clones at 5c278ec and 34c08fe, the same figures, redrawn extracted core).
   * - R7
     - On ideal bias currents the LNA rows never see the PTAT current's −17 % at slow_cold nor its mismatch.
     - medium
     - The lna bench instantiates the bias cell with EN high and a .nodeset on its core.
     - Own rows lna_ic1 and lna_ic2, every corner.
     - Met. 3.52–4.44 mA and 4.45–5.60 mA over the corners (``bash .ci/run`` on clean clones at 5c278ec and 34c08fe, the same figures, redrawn extracted core).
   * - R8
     - A failed .op leaves the PTAT core at zero and the dc bench reads 0 mW and passes.
     - medium
     - dc starts with EN low and reads 5 µs after EN rises; RF benches print block currents and i_q_ma.
     - Own rows ``dc_ic*``, ``rx_ic*``, rx_supply_current, shutdown_current.
     - Met. Shut-down current ≤ 1.4 nA, rx supply current 20.98–26.89 mA (``bash .ci/run`` on clean clones at 5c278ec and 34c08fe, the same figures, redrawn extracted core).
   * - R9
     - Two synchronous tanks of QL ≈ 3 use 1.8 dB of the 3 dB flatness before the corners move f0 by ±5 %.
     - medium
     - Per-tank QL ≤ 2; the coil's parallel loss counted in QUN by cdflow.
     - Locked lna_flatness and its twin; pytest ``test_coil_loss_is_counted_in_qun``, ``test_lossy_tank_hits_f0_and_bw``.
     - Met. Flatness ≤ 1.21 dB at every corner, ≤ 0.93 dB on 30 samples (``bash .ci/run`` on clean clones at 5c278ec and 34c08fe, the same figures, redrawn extracted core).
   * - R10
     - µs bias settling at ps steps over about 100 runs costs about 28 CPU-hours.
     - medium
     - RF benches start from .op with a .nodeset and fixed windows at ≤ 1 ps; only dc and startup run µs, at coarse steps.
     - ``.ci/run`` prints both sign-offs' wall times.
     - Met. Both sign-offs took 834 s of wall time on 8 cores and 89.6 CPU-min on an otherwise idle machine (``bash .ci/run`` on a clean clone at 34c08fe); 1038 s and 112.4 CPU-min with other runs beside it (5c278ec).
   * - R11
     - Block gains taken at 50 Ω and multiplied ignore the LNA-to-mixer mismatch: ±0.9 dB at −10 dB each side.
     - medium
     - Each model block carries its port impedances at 26 GHz from the block S-parameters; LNA S22 and mixer S11 printed.
     - Locked row model_agreement; the model bench's lna_s22_26_db and mix_s11_26_db.
     - Met as built, but see R21: the row compares a gain the model was fitted to. model_agreement 0.036–0.111 dB (``bash .ci/run`` on clean clones at 5c278ec and 34c08fe, the same figures, redrawn extracted core).
   * - R12
     - With the core drawn, a schematic-only fault leaves the GDS unmatched and the bench cannot run; a fresh clone has no GDS.
     - high
     - Every fault on the core patches the schematic and the layout script with ``build = "make layout"``; ``make test`` draws the core first.
     - The faults checks of both configurations in CI.
     - Met. stage2_cascode_bypass_open patches ip/lna_core.spice and layout/lna_core.py with ``build = "make layout"`` and fails lna_gain; layout_re1_via_missing fails LVS; both faults checks pass (``bash .ci/run`` on clean clones at 5c278ec and 34c08fe, the same figures, redrawn extracted core).
   * - R13
     - C-only extraction hides about 30 pH of emitter lead: Re(Zin) 61 Ω and lna_gain 11.6 dB at slow_hot.
     - medium
     - A lumped lead in series with each coil in ip/lna.spice from the drawn run lengths; Le1 re-sized.
     - The lna and rx rows on the extracted core with the leads.
     - Met. Every coil and every run over 20 µm carries a lead from the redrawn lengths (design notes, "LNA core redrawn"); Le1 with its lead stays 140 pH. S11 max ≤ −9.77 dB (fast_cold), NF max ≤ 4.05 dB, lna_gain ≥ 13.08 dB at every corner (``bash .ci/run`` on clean clones at 5c278ec and 34c08fe, the same figures, redrawn extracted core).
   * - R14
     - The model's .noise gives no RF-to-IF gain, and the image adds at least 1.66 to F at slow_hot.
     - medium
     - nf_db by formula with the image term, F_mix estimated from .noise, each term printed.
     - The model bench prints nf_db and its terms at every corner (stretch row); two pytests of the estimate.
     - Met as a test. nf_db 4.46 (tt) to 6.44 dB (slow_hot); the stretch row stands in signoff/pending (``bash .ci/run`` on clean clones at 5c278ec and 34c08fe, the same figures, redrawn extracted core). Its formula is mended under R20.
   * - R15
     - The first step's lines summed to 69 CPU-min but the run took 105; the model and the drawn core add more.
     - medium
     - Budget re-based on measured CPU a bench; the largest shortened first, never by fewer samples.
     - Every deck prints its CPU seconds; ``.ci/run`` prints them a bench with the wall times of the three sign-offs.
     - Met. 615 s of wall time for the three sign-offs and 65.3 CPU-min of analyses: rx 26.5, rx2t 10.5, rxband 8.9, startup 9.0, model 6.2, dc 3.5, the rest under 1 CPU-min (``bash .ci/run`` on a clean clone at 466ef9b, otherwise idle). The rx mismatch samples stay the largest and unshortened.
   * - R16
     - Rows with samples were judged on the tt samples alone: an LNA at 5.5 dB NF at slow_hot would pass.
     - high
     - Each such row holds at every corner without samples, and a twin NAME_mismatch carries the samples at tt. signoff did what it documents (samples at the typical corner), so the fault lay in the lock.
     - The locked rows themselves.
     - Met. Worst corner and worst sample: CG 14.85 / 18.04 dB, NF 4.05 / 2.95 dB, S11 −9.77 / −12.83 dB, flatness 1.21 / 0.93 dB, μ 1.167 / 1.174, start-up 0.404 / 0.367 µs (``bash .ci/run`` on clean clones at 5c278ec and 34c08fe, the same figures, redrawn extracted core).
   * - S1
     - The largest VCE sits at fast process, 1.89 V and 70 °C, which no corner runs.
     - medium
     - VCAS and VBLO made as VBE + I·R from the reference current, so the upper emitters track.
     - Own row vce_hot (dc bench at fast process, 1.89 V, 70 °C, ≤ 1.6 V).
     - Met. vce_hot 1.355 V at fast process, 1.89 V and 70 °C; vce ≤ 1.374 V at fast_cold (``bash .ci/run`` on clean clones at 5c278ec and 34c08fe, the same figures, redrawn extracted core).
   * - R17
     - XCB1 and XCB2 sat in the bias band, 80 and 200 µm of narrow metal from the cascode bases (about 70 and 150 pH): at tt LNA gain 13.2 → 15.4 dB with peaking at 30 GHz, S22 −9.4 dB.
     - high
     - Each bypass MIM beside its cascode HBT, strap ≤ 10 µm.
     - The locked LNA rows on the redrawn core; the RF-run table of the design notes.
     - Met. XCB1 and XCB2 sit over Q2 and Q4 with a 5.2 µm strap. lna_gain 13.08–14.63 dB, flatness ≤ 1.21 dB, μ ≥ 1.167 from 1 to 60 GHz and ≥ 1.10 from 1 to 150 GHz at every corner (``bash .ci/run`` on clean clones at 5c278ec and 34c08fe, the same figures, redrawn extracted core).
   * - R18
     - CE1 returned to one gnd pin along 100 µm of Metal5: 50 pH there dropped S11 from −16.6 to −11.4 dB; the 135 µm rfout run was not counted.
     - high
     - A ground plane under the RF band, every return on it within 10 µm, gnd pins beside the coils' ground pins, a lead for rfout.
     - As R17.
     - Met. A Metal5 ground mesh under the RF band holds the bottom plates of CE1, CE2, XCB1, XCB2, XCD1 and XCD2, RE1, RE2 and RSH land within 3 µm, gnd pins sit beside le1_g and le2_g, rfout runs 8 µm, and every run over 20 µm has a lead (the run table of the design notes). S11 max −14.29 dB at tt, −9.77 dB at fast_cold (``bash .ci/run`` on clean clones at 5c278ec and 34c08fe, the same figures, redrawn extracted core).
   * - R19
     - Each follower's input resistance is −11 to −16 Ω from 5–9 GHz to beyond 60 GHz; 100–400 pH of wiring made the receiver oscillate at 50–100 GHz.
     - high
     - A series rppd base stopper on each follower.
     - Locked row ifbuf_stability (ifz bench, Re(Zin) ≥ 0 from 0.1 to 100 GHz, both modes, every corner).
     - Met. 130 Ω stoppers and a filtered collector supply (10 Ω, 5 pF) for the followers. re_min_ohm 103.7 Ω (fast_cold) to 127.4 Ω (``bash .ci/run`` on clean clones at 5c278ec and 34c08fe, the same figures, redrawn extracted core).
   * - R20
     - r18 = (Gm18/Gm26)², in magnitude, is 1.7 at tt, which F_mix counts but the cascade formula does not: nf_db reads about 0.4 dB optimistic.
     - medium
     - The image term carries r18 and the mixer term subtracts 1 + r18.
     - pytest with r18 ≠ 1; nf_db printed with r18 at every corner.
     - Closed. The estimate carries r18 in its image term and subtracts 1 + r18 in its mixer term; r18 is printed at every corner (1.69–1.72), and ``test_noise_estimate_carries_the_mixer_gain_at_the_image`` checks the formula against a case worked by hand (r18 = 2.25). nf_db reads 4.69 dB at tt, 4.98 slow_cold, 6.69 slow_hot, 3.75 fast_cold, 0.21–0.25 dB above the old formula (``bash .ci/run`` on a clean clone at 466ef9b). The stretch row misses at slow_hot and stands in signoff/pending with its terms.
   * - R21
     - The mixer's gain is fitted so that the model's mixer with buffer equals the transistors', so model_agreement is true by construction.
     - medium
     - No parameter fitted on the compared figure: the mixer's gain from the block runs by its equation; clo and rlo from the netlist at the corner.
     - The locked row, and a pytest in which a wrong mixer parameter moves cg_err_db.
     - Closed. No parameter is fitted on a conversion gain: the mixer's gain is am = |gm|·|Zt_dd|/2 from the composite-device deck's Y21 and the collectors' transimpedance to the IF port, and clo and rlo are the netlist's XCLOP and XRLOP measured at the corner (296–326 fF, 64–75 Ω). model_agreement reads 0.39 dB at tt, 0.77 slow_cold, 0.75 slow_hot, 0.14 fast_cold (``bash .ci/run`` on a clean clone at 466ef9b), and a pytest doubles the mixer's gain and sees cg_err_db move by 6.02 dB (``make pytest``).
   * - R22
     - The bias cell's loop and the cascode-base regulator had no bench.
     - medium
     - The loops bench: each loop broken by a probe in a copy of the sign-off's netlists, double injection.
     - Locked rows bias_loop_stability and cascode_bias_stability; own rows on the gain margins.
     - Met. Bias loop: phase margin 84.3–86.8°, gain margin ≥ 26.8 dB. Cascode regulator: 84.6–89.6°, ≥ 65.9 dB. The fault bias_q3_emitter_grounded is caught (``bash .ci/run`` on clean clones at 5c278ec and 34c08fe, the same figures, redrawn extracted core).
   * - R23
     - The transistors' input P1dB at tt is −21.7 dBm against the model's −20.7 dBm.
     - low
     - The buffer model carries its class-A limit.
     - A record of the transistors' P1dB against the model's at tt, within 0.5 dB: not made.
     - Closed with its fix, its record not made. The buffer model holds its class-A limit (model P1dB −20.81 dBm, ``make records`` at 35347f1). The transistors' P1dB is not given: the rx bench's 1 ps step reads their compression too deep.
   * - R24
     - CG at 26 GHz less that at 18 GHz is 4.4 dB at tt and 2.5 dB at slow_hot: the receiver converts its image at nearly full gain.
     - medium
     - An image trap in the LNA, beyond the specification.
     - A printed image-rejection figure at every corner (lna.image_rej_db today), an own row once the trap exists.
     - Open: the trap is not built.
   * - R25
     - Q3 was drawn as Nx 10 + 10 + 5 and extracted as five devices of Nx 5, so mismatch drew five devices against three.
     - low
     - Q3 as equal units in the schematic and the layout.
     - LVS with the names kept.
     - Met. Q3 is XQ3A–XQ3E of Nx=5 in the schematic and the drawing, and LVS matches (``signoff run signoff/lna_core.toml`` in ``bash .ci/run`` on clean clones at 5c278ec and 34c08fe, the same figures, redrawn extracted core).
   * - R26
     - No capacitor from vcc to gnd and every bench on an ideal source: 50 pH in the LNA's supply feed at slow_hot gives μ 0.81 and flatness 4.03 dB.
     - high
     - Supply decoupling at each tank's supply end on the plane, separate straps a stage, decoupling in the mixer and the buffer, a bond-wire supply model in every bench.
     - Every locked row with the supply model in place.
     - Met. XCD1 and XCD2 (3 pF) at the tanks' supply ends, each stage's strap carried as a lead (XLV1, XLV2), a 2 pF MIM and a damped 20 pF branch in the mixer, a filtered collector supply in the buffer, and every bench behind benches/supply.inc. Every locked row holds; the vcc pin peaks at ≤ 6.0 Ω (≤ 7.2 Ω with the floating load) (``bash .ci/run`` on clean clones at 5c278ec and 34c08fe, the same figures, redrawn extracted core). Conversion gain moves by at most 0.10 dB against an ideal supply at tt (``make supply-check`` at 949c66f on the extracted core: +0.06, −0.06 and −0.10 dB at 24, 26 and 28 GHz).
   * - R27
     - The two faults on the core carried context lines that the redrawing removes, so they stop applying.
     - medium
     - Both re-cut against the redrawn script in the same commit; the missing via opens a net.
     - The faults checks of both configurations.
     - Met. Both faults were re-cut in the redrawing's commits; the missing via opens RE1's end of le1_g (LVS: "port le1_g lacks 1 rppd end"); both faults checks pass (``bash .ci/run`` on clean clones at 5c278ec and 34c08fe, the same figures, redrawn extracted core).
   * - R28
     - With "rc" extraction XQS's base lands on a piece such as wcas__2 and a finder by net name matches nothing.
     - medium
     - The device is found by model and terminal roles with net stems; its own terminal is split.
     - pytest on a C-style and an rc-style netlist; no match and two matches refused.
     - Met. cdflow.loops finds each device by model, terminal roles and net stems; tests/test_loops.py splits a C-style and an rc-style netlist and refuses no match, two matches and a garbled netlist (``make pytest``). An rc extraction of the first drawing read both loops at tt (design notes, "Stability").
   * - R29
     - Fitting the mixer on one LO level leaves R21 standing.
     - medium
     - The equation route only.
     - The pytest of R21; the equation route recorded at the four corners.
     - Closed. The equation route was first recorded at the four corners beside the fitted gain: the equation reads am 0.2–0.7 dB above the fit, all but 0.03–0.10 dB of it the steered collector's current against the balance Y21 (design notes, "The Verilog-A model"). The bench then took the equation route only; model_agreement holds at every corner (``bash .ci/run`` on a clean clone at 466ef9b).
   * - R30
     - With 100 Ω floating between the AC-coupled outputs nothing terminates the common mode: about −60 Ω at 60 GHz by hand.
     - medium
     - ifz runs both load readings; common-mode damping at the outputs where it costs no row, else the datasheet states the load.
     - Locked row ifbuf_stability on the datasheet's load; own row on the floating load.
     - Met. re_min_float_ohm 13.8 Ω (fast_cold) to 35.5 Ω with 100 Ω floating (``bash .ci/run`` on clean clones at 5c278ec and 34c08fe, the same figures, redrawn extracted core), once the followers' collectors had their own filtered supply. Three attempts at damping at the outputs failed (design notes, "Stability").
   * - R31
     - With wire resistance extracted, the lna bench reads Re(Zin) −9.6 Ω at 2.8 GHz and μ −1.22 at every corner: the ground pin beside le1_g reaches the Metal5 plane through a 3.2 µm neck, 1.16 Ω common to every RF return.
     - high
     - Every vss pin joined to the plane at its full width (the neck removed), GSG pins at rfin, lower-metal sheets and bridges; the effective resistances solved from the rc network (``make ground``); XRV2 (about 6 Ω) in stage 2's supply feed.
     - signoff/lna_core.toml on ``parasitics = "rc"`` at every corner, own rows core_stability, core_stability_150, core_input_resistance, core_input_match, core_gain and core_stability_ground, with the locked core_noise_figure.
     - Met on the sign-off's netlist: μ ≥ 1.194, min Re(Zin) ≥ 4.21 Ω (slow_cold), S11 ≤ −9.36 dB, gain ≥ 12.66 dB (slow_hot), NF ≤ 4.34 dB (``bash .ci/run`` on a clean clone at 25d77d6). Full-width bars on the emitter resistors' le_g heads took 5 to 6 Ω out of each stage's degeneration. The common part with CE1's return is 0.043 Ω at most with every pin grounded; XCB1 and XCB2 lie 0.105 and 0.135 Ω from their nearest pin (signoff/pending, core_ground_pin_to_pin).
   * - R32
     - ngspice ties a node named gnd to node 0 inside every subcircuit, so no bench can put an impedance in the IP's ground; renamed, 30 pH of common ground inductance takes μ to 0.47 at fast_cold.
     - high
     - The IP's ground port named vss everywhere; an own row on μ with 20 pH of common ground; a 0–50 pH record for the datasheet.
     - That row (core_stability_ground) and the record (``make ground-record``, doc/records/ground.csv).
     - Met. The ground is vss in every subcircuit, model, layout label and testbench; the lna, rx and dc benches gave the previous figures (the rx and dc benches in the fifth digit, by the netlist's element order alone, design notes "The IP's ground named vss"). core_stability_ground holds μ ≥ 1.173 with 20 pH at every corner (``bash .ci/run`` on a clean clone at 25d77d6). The record (``make ground-record`` at 2a02765), with every pin grounded, gives μ ≥ 1 to 150 GHz up to 5 pH and from 1 to 60 GHz up to 30 pH; the datasheet states 5 pH.
   * - R33
     - No HBT has a contacted substrate tie: the nearest contacted ptap lies 13.8–55 µm from the devices.
     - medium
     - Contacted ptap rows within 5 µm of every HBT row, on a lower-metal grid stitched to the plane.
     - DRC, LVS, and each HBT's distance to its tie printed and asserted by the layout script.
     - Met. Every HBT lies 2.22–2.97 µm from a contacted ptap row (layout script at a614fb5); DRC clean and LVS match (``signoff run signoff/lna_core.toml --only drc,lvs``, a614fb5).
   * - R34
     - Five Metal5 islands float in the plane and couple 0.3–1.4 fF to RF nodes.
     - medium
     - The script keeps only plane shapes that touch vss and asserts one piece.
     - The assertion; no floating net in the extracted netlist.
     - Met. The plane is one piece (asserted by the layout script at a614fb5), and none of the five floating Metal5 nets is left in the extracted netlist.
   * - R35
     - At slow_hot Q3 sits at 0.346 V of VCE, 31 mV of it Q4's base current through XRISO; the dc bench prints only the largest VCE.
     - medium
     - XRISO 2 kΩ → 0.4 kΩ (the shortest rppd), which leaves 5.9 mV of drop; the dc bench prints vce_min_v over Q1, the Q3 units and the Gm, naming the device.
     - Own row ``vce_min`` ≥ 0.35 V at every corner; pytest on the dc post (known answer, both orders, a missing device); lna and loops benches before and after at every corner.
     - Met: vce_min ≥ 0.371 V at slow_hot (Q3) (``bash .ci/run`` on a clean clone at 25d77d6). LNA rows move in the third decimal; cascode regulator 94.7–96.0°.
   * - R36
     - The IF buffer's 2 × 130 Ω stoppers add 1.2–1.8 times the IF load's own noise at 4–6 GHz, and nothing counts it.
     - medium
     - Stoppers 130 → 126 Ω, the least that keeps 10 Ω on both ifz rows at every corner; the floating load's common mode near 1.8 GHz at fast_cold sets them. Their noise is in the NF estimate through the buffer's ``.noise``.
     - The ifz rows at every corner (and ff at 70 °C); the model bench's nf_db at tt and slow_hot with 130, 126, 50 and 5 Ω; rx at tt and slow_hot.
     - Met: re_min_float_ohm ≥ 10.3 Ω at fast_cold (``bash .ci/run`` on a clean clone at 25d77d6), 4.8 Ω at ff and 70 °C (bench run). The stoppers cost 0.23 dB of the NF estimate at tt and about 0.39 dB at slow_hot (scaled); 126 Ω gains 0.007 and 0.012 dB. Smaller stoppers need common-mode damping elsewhere (a second 5 pF on vcf, not built).
   * - R37
     - Below 10 GHz μ reads ±1/|S22| because |S12·S21| is near 1e-5, so it flips sign with no warning.
     - low
     - The lna post prints min Re(Zin) from 1 to 10 GHz with its frequency.
     - An own row on it (with R31): core_input_resistance; pytest on a series R-C and a negative input.
     - Met. core_input_resistance ≥ 4.21 Ω at slow_cold (``bash .ci/run`` on a clean clone at 25d77d6), 5.58 Ω with every vss pin grounded (``make ground-record`` at 2a02765).
   * - R38
     - The planted slip of Le2 (8 dB more LNA gain) is caught by iip3 alone, by 0.62 dB: lna_gain has no ceiling.
     - low
     - lna_gain at most 21 dB: with the mixer's term 0.8 of 1/IIP3, the IIP3 measured at each corner reaches −18 dBm at 21.16 dB (slow_hot) to 22.82 dB of LNA gain.
     - Fault ``lna_le2_value_slip_gain`` (the same patch) aimed at lna_gain.
     - Met: the product reads 13.07 to 14.61 dB against the 21 dB ceiling; the fault lna_le2_value_slip_gain is caught by lna_gain (``bash .ci/run`` on a clean clone at 25d77d6). On a patched copy the slip reads 22.16 dB at tt and 24.52 dB at fast_cold, and also μ 0.892 at 6.9 GHz at tt (bench runs at 0c55f23).
   * - R39
     - Once the bias cell is drawn, XM5 is extracted as two fingers; splitting one leaves the loop closed through the other and the loops bench refuses.
     - high
     - Find the group of fingers by gate and either diffusion, check their summed width within 1 %, split every finger's gate.
     - pytest with two swapped fingers, one finger alone refused, the schematic form.
     - Open: the bias cell is not drawn.
   * - R40
     - Magic gives the vss net one port at one pin, so rc rows judge the ground against whichever pin it picks (the dip moved from 2.8 to 6.4 GHz with the port).
     - high
     - A known-answer extraction shows where the port lands; any two vss pins within 0.05 Ω of each other.
     - The solved pin-to-pin table in the design notes (``make ground``); the rc rows.
     - Open. The strip case shows the port on the vss label written first and no other pin grounded; the core's label order puts it between CE1 and XCD1. The pins lie 0.054 to 0.73 Ω apart against 0.05 Ω; with the port on either of rfin's GSG pins slow_cold's input goes negative, on any other pin every rc row holds, and with every pin grounded every rc row holds with more margin (design notes, "The port's place"). Three attempts are recorded; signoff/pending, core_ground_pin_to_pin.
   * - R41
     - ip/ikamix.spice joins the blocks' vcc and ground at one ideal node, though tens of pH there move μ below 1.
     - medium
     - A floorplan script with a vss plane and vcc straps; a vcc and a vss lead a block in ip/ikamix.spice from those lengths.
     - The rx, vccz and ifz rows with the leads.
     - Open: no floorplan yet.
   * - R42
     - The sixth step's table could not be built as written: no plain mixer bench, no locked file for the three blocks, a bias pair drawn as a 3 × 3 array would fail LVS.
     - medium
     - Three locked files (corners and one row each); the pair drawn as the netlist's units.
     - The three configurations' lock and spec checks.
     - Open: the three locked files are copied (``signoff lock`` passes); the blocks are not drawn and stand in signoff/pending.
   * - R43
     - Renaming gnd to vss breaks four of the five fault patches, whose context carries gnd.
     - low
     - Re-cut every patch in the commit that renames.
     - The faults checks.
     - Met. All five patches were re-cut in the renaming commit (bbcf6ce) and again on the redrawn core; the faults checks catch all six faults (``bash .ci/run`` on a clean clone at 25d77d6).
   * - X1
     - Crossed corner: fast process at 1.71 V and 70 °C.
     - medium
     - None needed.
     - ``make crossed``, case fast_1v71_70c (outside CI).
     - Met on the redrawn core (``make crossed`` in a clean clone at 5c278ec): LNA gain 13.76 dB, S11 max −12.2 dB, CG 18.08 dB.
   * - X2
     - Crossed corner: slow process at 1.89 V and 0 °C.
     - medium
     - None needed.
     - ``make crossed``, case slow_1v89_0c.
     - Met on the redrawn core (5c278ec): NF max 2.97 dB, VCE 1.369 V, CG 17.70 dB.
   * - X3
     - Crossed corners: res and cap bcs, HBT wcs, at 1.71 and 1.89 V, 0 and 70 °C (lna_gain 11.28 dB on the first drawing).
     - medium
     - RC1 131 → 171 Ω on the first drawing; Le2 with its lead 360 → 320 pH on the redrawn core.
     - ``make crossed``, cases ``rcbcs_hwcs_*``; the hot case at 1.71 V is a CI row of its own configuration, signoff/crossed.toml (own row lna_gain ≥ 12 dB).
     - Met at 538421e after the fix (12.44 dB). On the redrawn core lna_gain read 11.95 dB until Le2 came down to 320 pH with its lead; then 12.12 and 12.13 dB at 70 °C (5c278ec). signoff/crossed.toml: SIGNOFF PASS, lna_gain 12.12 dB (``bash .ci/run`` on a clean clone at 466ef9b).
   * - X4
     - Crossed corners: res and cap wcs, HBT bcs, at 1.71 and 1.89 V, 0 and 70 °C.
     - medium
     - None needed.
     - ``make crossed``, cases ``rcwcs_hbcs_*``.
     - Met on the redrawn core (5c278ec): S11 max −10.9 dB, the least margin.
