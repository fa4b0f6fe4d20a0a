# LNA core: RF paths and supply (redrawn)

The core is drawn again around its RF currents. Each cascode HBT (Q2, Q4) is placed flipped, with
its base above the emitter, and its base bypass MIM (XCB1, XCB2) sits directly over it. A TopMetal1
strap as wide as the device (17.6 µm) joins the base stack to the top plate, 5.2 µm from the base
bar. A Metal5 ground mesh covers the RF band and the channel, and the bottom plates of CE1, CE2,
XCB1, XCB2, XCD1 and XCD2 are part of it. Each tank sits at its coil's pins: lc1_c and LC1's supply
pin (labelled vcc) lie beside each other, RC1 sits between them, XCK sits on the lc1_c pin, and XCD1
sits on the supply pin. Stage 2 repeats this with RC2, XCOUT and XCD2, and rfout leaves at the right
edge next to XCOUT. Each decoupling MIM is fed by its own 5 µm TopMetal2 strap from the vcc port
at the left edge. A gnd pin (TopMetal2 down to the mesh) is placed beside le1_g and le2_g. Q3 is
drawn as five equal Nx=5 units, XQ3A to XQ3E in the schematic (R25). The cell is 421 × 122 µm.

The mesh is built at the end of layout/lna_core.py from regions. It keeps 2 µm from every Metal5
of another net and from the upper metal of the RF signal nets (lb_in, lb_base, le1_e, lc1_c, b2,
le2_e, lc2_c, rfout, rfin). It has 3 µm holes on a 20 µm grid, so that no piece is wider than the
30 µm at which the kit's deck asks for slits (Slt.c). Ground Metal5 that is drawn in a `ground()`
block is merged back over it. Ptap rows (ptap1, 1 µm high) under CE1, CE2, XCD1, XCD2, XCB1 and XCB2
are tied to the mesh by a via stack every 8 µm. The ground plane is Metal5 only. The lower metals
carry the devices' wiring under it, and only the ptap rows' Metal1 lies below.

## RF runs

Every run that carries RF current is listed here with its drawn length. A lead is at about 0.6 pH
per µm (the convention of ip/lna.spice). The lengths are taken from the script's coordinates at
commit 76d83d4.

| run | nets | length | width, metal | lead in ip/lna.spice |
|---|---|---|---|---|
| Lb, input side | lb_in: XCIN's bottom plate to the lb_in pin | 22 µm | 4 µm Metal5 | XLBL 32 pH (with the next row, 53 µm) |
| Lb, base side | lb_base: pin along the base bus to mid-row | 31 µm | 3.5 µm Metal1 | in XLBL |
| Le1, emitter side | le1_e: emitter plate to the leg, down to the pin | 22 µm | Metal3-5 plate, 14 µm TopMetal1 leg | XLE1L 22 pH (with the next row, 37 µm) |
| Le1, ground side | le1_g: pin to CE1, and CE1's own plates | 15 µm | 11 µm TopMetal1 | in XLE1L |
| Le2, emitter side | le2_e: along the five-unit plate, down the leg | 28 µm | Metal3-5 plate, 14 µm TopMetal1 leg | XLE2L 26 pH (with the next row, 43 µm) |
| Le2, ground side | le2_g: pin to CE2, and CE2's own plates | 15 µm | 17 µm TopMetal1 | in XLE2L |
| LC1 | lc1_c pin to XCK's top plate and RC1 | 4 µm | 8 µm TopMetal1 | none: under 20 µm |
| LC1, supply end | LC1's vcc pin to XCD1, RC1 to XCD1 | 2 µm, 4 µm | 8 µm TopMetal1 | none: under 20 µm |
| LC2 | lc2_c pin to XCOUT's top plate and RC2 | 4 µm | 8 µm TopMetal1 | none: under 20 µm |
| LC2, supply end | LC2's vcc pin to XCD2, RC2 to XCD2 | 2 µm, 4 µm | 8 µm TopMetal1 | none: under 20 µm |
| rfout | XCOUT's bottom plate to the rfout pin | 8 µm | Metal5, TopMetal2 | none: under 20 µm |
| output shunt | RSH from rfout to the mesh | 3 µm | Metal1 | none: under 20 µm |
| cascode bases | vcas1, vcas2: base bar to the XCB plate | 5.2 µm | 17.6 µm TopMetal1 | none: under 20 µm |
| cascode emitters | m1, m2: Q2, Q4 emitters to the gain row's collector bus | 7 µm | 18.6 µm Metal2 | none: under 20 µm |
| stage-1 collector | lc1_c: Q2's collector stack to the lc1_c pin | 143 µm | 2 µm TopMetal2 | none: inside the core (see below) |
| stage-2 collector | lc2_c: Q4's collector stack to the lc2_c pin | 146 µm | 2 µm TopMetal2 | none: inside the core (see below) |
| interstage | b2: XCK's bottom plate to the Q3 base bus, then along the bus to mid-row | 6 µm, 40 µm | Metal5, 3.5 µm Metal1 | none: inside the core |
| stage-1 supply | vcc: port at the left edge to XCD1 | 190 µm | 5 µm TopMetal2 | none: inside the core, in series with the benches' 0.5 nH supply model |
| stage-2 supply | vcc: port at the left edge to XCD2 | 390 µm | 5 µm TopMetal2 | none: as above |
| RF returns | CE1, CE2, XCB1, XCB2, XCD1, XCD2 | 0 µm | their bottom plates are the mesh | none |
| RF returns | RE1, RSH stacks on the mesh; RE2 at the end of its 39 µm terminal | 0 to 3 µm | Metal1 to Metal5 stacks | none |

Both ends of the two collector runs are inside the core, so they cannot take a lead in the level
above without two more core ports. Their effect was measured on the schematic by putting the
estimated inductance in series with each collector (86 pH and 0.8 Ω, 88 pH and 0.8 Ω), in runs
that were not committed (`signoff sim signoff/ikamix.toml lna --corner C --samples 0 --schematic`,
commit 76d83d4 with ip/lna_core.spice edited). LNA gain rose by 1.0 dB at tt, 1.1 dB at slow_hot and
0.9 dB at fast_cold, flatness grew by at most 0.13 dB, S22 at fast_cold moved from −8.3 to −8.6 dB,
and S11, μ and NF moved by less than 0.1 dB. The signed-off gain is therefore about 1 dB
pessimistic. A port pair for each run (Q2's and Q4's collector pins, with the run as a lead in
ip/lna.spice) would close this, but it changes the port list of lna_core.

## Failures met while drawing

- **The first mesh, cleared by 0.6 µm, loaded the RF nodes.** Extraction gave le1_e 40 fF (23.6 fF
  on the previous drawing), lb_in 29 fF (18 fF), lc1_c 52 fF (32 fF) and lc2_c 49 fF (17 fF), and
  the lna bench read S11 −8.6 dB at fast_cold and lna_gain 10.9 dB at slow_hot. The cause was
  TopMetal1 legs and pins less than 1 µm above the Metal5 mesh, and Metal5 of those nets 0.6 µm from
  it. The fix keeps the mesh 2 µm from every other net's Metal5 and from the RF nets' upper metal.
  The collector runs were also narrowed to 2 µm, and the collector strap under each flipped cascode
  was cut to 1.8 µm (lc1_c 39 fF, lc2_c 36 fF, le1_e 26 fF).
- **The tanks moved on the redrawn node.** The flow measured each tank node with the sized coil at
  −11.6 % (stage 1) and −7.1 % (stage 2) in f0, so LC1 and LC2 were retuned (table below).
- **lna_gain at slow_hot was 11.6 dB on the schematic** with the supply model and XCD1 and XCD2, at
  commit 4e72ef1. On the extracted core with the retuned tanks it reads 12.25 dB, which holds with
  0.25 dB to spare. A smaller Le2 is the nearest lever: 310 pH in total (XLE2 284p) gave 12.73 dB at
  slow_hot in an uncommitted run. It was not taken, because the coils keep their totals.
- **RC2 now lies above RCmax.** The redrawn stage-2 node gives RCmax 211 Ω, and RC2 stays at
  252 Ω, because 211 Ω would cost lna_gain at slow_hot. The stage-2 QL is 1.66, within the R9 limit
  of 2.

## The flow on the redrawn core

`make flow` at commit 76d83d4 (tt, 26 GHz) gives the composite models below.

| stage | view | gm | Rin ‖ Cin | Rout ‖ Cout |
|---|---|---|---|---|
| 1 | schematic | 46.9 mS | 123 Ω ‖ 53.9 fF | 96.2 Ω ‖ 73.4 fF |
| 1 | extracted | 45.5 mS | 122 Ω ‖ 69.0 fF | 104.3 Ω ‖ 122.5 fF |
| 2 | schematic | 22.9 mS | 96 Ω ‖ 73.5 fF | 101.6 Ω ‖ 81.6 fF |
| 2 | extracted | 19.9 mS | 105 Ω ‖ 123.0 fF | 105.6 Ω ‖ 110.8 fF |

| tank | node against sized | f0 with the sized coil | retuned coil | f0, QL now | RCmax on the node |
|---|---|---|---|---|---|
| LC1 | +26.8 fF | 28.41 → 25.11 GHz (−11.6 %) | XLC1 257p | 28.36 GHz, 1.98 | 170 Ω (RC1 171 Ω) |
| LC2 | +15.2 fF | 25.42 → 23.61 GHz (−7.1 %) | XLC2 354p | 25.41 GHz, 1.66 | 211 Ω (RC2 252 Ω) |

Note that the schematic, which has no wiring, now runs with coils tuned for the extracted nodes. It
reads lna_gain 12.05 dB at tt and 11.02 dB at slow_hot, so a schematic-only table shows that row
missed.

## Figures

lna bench on the extracted core, commit 76d83d4,
`signoff sim signoff/ikamix.toml lna --corner C --samples 0`.

| corner | gain (dB) | S11 max (dB) | flatness (dB) | μ min | NF max (dB) | S22 at 26 GHz (dB) | image rej. (dB) | ic1, ic2 (mA) |
|---|---|---|---|---|---|---|---|---|
| tt | 13.72 | −14.57 | 0.39 | 1.216 | 2.89 | −31.7 | 6.13 | 3.99, 4.98 |
| slow_cold | 13.76 | −17.83 | 0.61 | 1.197 | 3.09 | −19.7 | 5.41 | 3.63, 4.56 |
| slow_hot | 12.25 | −17.46 | 0.78 | 1.196 | 4.20 | −19.8 | 4.96 | 3.52, 4.40 |
| fast_cold | 14.05 | −9.92 | 0.70 | 1.240 | 2.15 | −22.1 | 6.86 | 4.44, 5.50 |

rx bench at tt, same commit, `signoff sim signoff/ikamix.toml rx --corner tt --samples 0`:
conversion gain 18.36 dB, LO leak −23.2 dBm, i_q 23.98 mA, 93 s wall time (89 s of analysis).

`signoff run signoff/lna_core.toml` at commit 76d83d4 gives SIGNOFF PASS: DRC clean, LVS match,
core_noise_figure 4.20 dB at slow_hot, and the fault layout_re1_via_missing caught by LVS
("port le1_g lacks 1 rppd end"). The run took 18 s of wall time.

## Faults re-cut

| fault | what the patch does | check | result |
|---|---|---|---|
| layout_re1_via_missing | drops the stack from RE1's upper Metal1 to the le1_g TopMetal1, so RE1 is open at le1_g | faults check of signoff/lna_core.toml | caught by LVS |
| stage2_cascode_bypass_open | drops XCB2 from the schematic and the script (`base_bypass(q4, YC)`) | a scratch worktree with the ip/ and layout/ of 76d83d4 and the patch, `make layout`, the lna bench at four corners | lna_gain 8.64, 6.32, 8.16, 9.97 dB at tt, slow_hot, slow_cold, fast_cold: fails |
| lna_le2_value_slip | XLE2 334p entered as 33.4p (its line changed with the leads) | lna bench at tt with the patch | gain 20.88 dB against 13.72 dB (about 7 dB, as the patch says); the iip3 row was not run |

## Wire resistance

With `parasitics = "rc"`, Magic extracted the core in 8 s (1.7 s for "c"). The rx bench at tt
took 237 s of wall time against 113 s for "c" (228 s and 109 s of analysis), so "c" stays in both
configurations with the reason beside the key. The rc netlist also changed the bench: at tt, lna
read ic_lna2 4.25 mA (4.98 mA with "c"), gain 12.24 dB, NF 3.44 dB and μ min −1.22 at 3 GHz. In that
netlist the gnd port lands on the node of the devices' substrate terminals. The metal ground reaches
it through resistor networks, and those show 4.1 Ω from RE2's ground end and about 10 Ω from the
bias references' emitter resistors. How much of this is the port's placement rather than the drawn
metal was not resolved.
