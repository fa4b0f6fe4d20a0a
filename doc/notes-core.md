# LNA core: RF paths and supply (redrawn)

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

## RF runs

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

### The Q3 base bus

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

## Failures met while drawing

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

- **lna_gain misses at two crossed corners.** `make crossed BENCHES=lna` (crossed/run.sh) at commit
  5a6cf65 reads 11.95 dB at rcbcs_hwcs_1v71_70c and 11.94 dB at rcbcs_hwcs_1v89_70c, where the
  merged tree before the split (commit 394b582) read 11.44 and 11.45 dB. The other eight cases meet
  all seven rows. The crossed corners lie outside the sign-off, and the four signed corners hold
  with 1.06 dB to spare at slow_hot. RC1 and RC2 at RCmax are the cause of the last 0.06 dB, and
  they are kept there because the sized QL asks for it. It is left open.

## The flow on the split core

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

## Figures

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

## Faults re-cut

| fault | what the patch does | check | result |
|---|---|---|---|
| layout_re1_via_missing | drops the stack from RE1's upper Metal1 to the le1_g TopMetal1, so RE1 is open at le1_g | faults check of signoff/lna_core.toml | caught by LVS |
| stage2_cascode_bypass_open | drops XCB2 from the schematic and the script (`base_bypass(q4, YC)`) | a scratch worktree at 3c2f496 (the design of 37af5d0) with the patch, `make layout`, the lna bench at four corners | lna_gain 8.88, 8.50, 6.64, 10.07 dB at tt, slow_cold, slow_hot, fast_cold: fails |
| lna_le2_value_slip | XLE2 334p entered as 33.4p | lna bench at tt with the patch | gain 22.22 dB against 14.15 dB (8 dB, as the patch now says); the iip3 row was not run |

## Wire resistance

With `parasitics = "rc"`, Magic extracted the core in 8 s (1.7 s for "c"). The rx bench at tt
took 237 s of wall time against 113 s for "c" (228 s and 109 s of analysis), so "c" stays in both
configurations with the reason beside the key. The rc netlist also changed the bench: at tt, lna
read ic_lna2 4.25 mA (4.98 mA with "c"), gain 12.24 dB, NF 3.44 dB and μ min −1.22 at 3 GHz. In that
netlist the gnd port lands on the node of the devices' substrate terminals. The metal ground reaches
it through resistor networks, and those show 4.1 Ω from RE2's ground end and about 10 Ω from the
bias references' emitter resistors. How much of this is the port's placement rather than the drawn
metal was not resolved.
