# ikamix architecture

ikamix converts the 24 to 28 GHz band of a point-to-point backhaul receiver down to a 2 to 6 GHz IF
on IHP SG13G2. The RF input is driven from 50 Ω and the LO at 22 GHz comes from the bench, low side,
so IF = RF − LO and the image band lies at 16 to 20 GHz. The IF leaves differentially into an
AC-coupled 100 Ω load. The IP runs from one 1.8 V ± 5 % supply from 0 to 70 °C. Linearity is the
figure that shapes the design, because the link carries high-order QAM.

The chain has four blocks: a two-stage cascode LNA, a single-balanced mixer, a differential
emitter-follower IF buffer and a PTAT bias cell with start-up and enable. Each is a hand-written
SPICE subcircuit on the kit's devices. Only the LNA's active core (lna_core) is drawn. The mixer,
the IF buffer and the bias cell are schematic leaves, and their layouts stand in signoff/pending.

## Block diagram

```
          +--------------------- lna ---------------------+      +----------- mixer -----------+     +- ifbuf -+
 rfin --->| lna_core (drawn) + coils: CE-CB cascode x 2   |----->| degenerated Gm -> switching |---->| diff EF |---> ifp
 50 ohm   | Le/Lb input match, tuned loads, 50 ohm out    | 50 Ω | pair -> R-L-C load to VCC   |---->| + sinks |---> ifn
          +-----------------------------------------------+      +-------------^---------------+     +---------+  AC-coupled
                 ^ ib1  ^ ib2                                     lop, lon (bench, 50 Ω each)  ^ imix      ^ ibuf  100 ohm (bench)
                 |      |                                                                      |           |
 en -----> bias: PTAT core (dVBE/R) + CTAT share + start-up + EN shut-down ---> 4 x 200 uA -----+-----------+
```

The bias cell sources a 200 µA reference current (tt, 27 °C) from VCC into a diode-connected
reference HBT in each block. The reference runs at the RF device's current density (0.2 mA an
emitter), so the mirror ratio is the emitter count, which is 20 for LNA stage 1, 25 for stage 2 and for the
mixer's transconductor, and 21 units for each IF buffer sink. The reference carries the matched
base resistor N·RB and the matched emitter resistor, so the base-current drops cancel over the
whole β range of npn13G2 (about 400 at slow_hot to 1500 at fast_cold). Because the bias is
distributed as currents, ground drops do not enter it. When EN is low every mirror and the PTAT
core are off, and the supply current is below 10 µA.

The IP contains no clocked logic. EN is a 1.8 V CMOS input, buffered inside the bias cell by an
inverter pair.

## Ports

Every bench and every level uses the port order below.

| subcircuit | file | ports | notes |
|---|---|---|---|
| ikamix (top) | ip/ikamix.spice | rfin lop lon ifp ifn en vcc vss | RF in 50 Ω, LO in (two 50 Ω sources in antiphase, 0 dBm available in total), IF out, enable high = on |
| lna (level above) | ip/lna.spice | rfin rfout vcc vss ib1 ib2 | the drawn core with its five coils and the lead of every long run |
| lna_core (drawn leaf) | ip/lna_core.spice | rfin rfout vcc vss ib1 ib2 lb_in lb_base le1_e le1_g lc1_c le2_e le2_g lc2_c q2_c q4_c b2 q3_b vcc1 vcc2 | then the ends of the coils, then the far ends of the long runs drawn inside the core |
| mixer (leaf) | ip/mixer.spice | rf lop lon ifp ifn vcc vss imix | RF input AC-coupled and matched to 50 Ω, LO inputs AC-coupled and terminated inside |
| ifbuf (leaf) | ip/ifbuf.spice | inp inn outp outn vcc vss ibuf | inputs DC-coupled to the mixer's IF port |
| bias (leaf) | ip/bias.spice | en vcc vss ib1 ib2 imix ibuf | four 200 µA outputs sourced from vcc |
| coil (model) | ip/coil.spice | a b, parameters l and f0 | series L with R = 2π·f0·L/15 (Q = 15 at f0) |

The ground port is named vss in every subcircuit, layout label and pin. ngspice maps a node named
gnd to node 0 inside every subcircuit, also where it is a port, so an IP ground named gnd could not
be given an impedance by any bench; named vss, it is tied to node 0 by the bench, directly or
through a stated impedance (the lna bench's common ground inductance, section "Ground and
substrate").

## Budgets

The table gives each block's budget at typical (tt, 1.8 V, 27 °C) beside what the sign-off measures
at tt on the extracted core. A budget is a target that the sizing started from, not a row.

| block | topology | current | gain | NF | IIP3 at its input |
|---|---|---|---|---|---|
| LNA stage 1 | CE-CB cascode, Le degeneration with Lb for a 50 Ω input, tuned load RC ‖ LC ‖ CC | 4 mA | | | |
| LNA stage 2 | the same, output L-matched to 50 Ω (series MIM, shunt coil) | 5 mA | budget 14 dB for the LNA, at least 12 dB at slow_hot; measured 14.47 dB | budget 3.5 dB for the LNA; measured 2.79 dB | budget −6 dBm for the LNA |
| mixer | single-ended degenerated Gm, 50 Ω input, differential switching pair, third-order R-L-C ladder to VCC a side | 5 mA | budget +2 dB or more with the buffer | budget 14 dB (SSB) | budget +2 dBm |
| IF buffer | differential emitter followers with base stoppers, HBT current sinks | 2 × 4 mA | budget −1.5 dB; measured −1.72 dB at 4 GHz | | budget OIP3 +15 dBm |
| bias | ΔVBE/R PTAT core with a VBE/R share, start-up, enable | budget 1 mA with the four references | | | |
| receiver | | budget 25.5 mA, 46 mW; measured 24.06 mA, 43.33 mW | budget 16 dB; measured 18.41 dB | budget 5 dB; estimated 4.46 dB from `.noise` (model bench) | budget −13 dBm; measured −11.25 dBm (model), −11.39 dBm (transistors) |

The measured figures come from `signoff run signoff/ikamix.toml` at commit 34c08fe (tt, extracted
core), except the IF buffer's gain, which the design notes give from a block run.

The cascade at typical follows from the budgets. 1/IIP3 = 1/0.25 mW + 25.1/1.58 mW + 56/45 mW, which
gives −13.2 dBm. The mixer term dominates, so each extra dB of LNA gain costs about 0.8 dB of
receiver IIP3 and the LNA gain is held near 14 dB. From the IIP3 measured at each corner, the
receiver would reach −18 dBm at an LNA gain of 21.2 dB at slow_hot, so an own row holds the LNA
gain at 21 dB or less (the design notes, "The LNA's gain ceiling"). The noise figure is 3.5 dB of the LNA plus the
mixer's noise factor of 25 divided by the LNA gain, about 5 dB. In a 2 GHz channel the SFDR is about
(2/3)(−13.2 + 76) ≈ 42 dB, against 43.52 dB from the model bench at tt. You can repeat the
cascade with this command:

    python3 -m cdflow budget --stage lna:14:3.5:-6 --stage mix:3.5:14:2 --stage ifbuf:-1.5:0:16.5 --bw 2e9

Conversion gain is a power gain, the IF power at 4 GHz delivered into the 100 Ω differential load
over the RF power at 26 GHz available from the 50 Ω source. The LO is two 50 Ω sources in antiphase
with 0 dBm available in total. Every row holds from −6 to +3 dBm of LO at tt and slow_hot
(`make lo-range` at commit 4db9c84).

Each tuned load is sized by the composite-device flow from four relations: QL = f0/BW, QL = QUN/2
under conjugate match, RC just below RCmax, and LC resonating with CC plus Cout. The coil's parallel
loss (15·ω0·L) is part of QUN. The kit's corners move each tank's f0 by about ±5 %, so each tank is
kept at QL ≤ 2 and the two stages are stagger-tuned. As built, stage 1 resonates at 28.3 GHz (LC1
245 pH, RC1 160 Ω, QL 1.95) and stage 2 at 24.3 GHz (LC2 338 pH, RC2 200 Ω, QL 1.59), both on the
extracted node as `make flow` reads it. The mixer's IF load is a third-order low-pass ladder per
side (R ‖ L ‖ C1 at the switch collector, series L2, shunt C3 at the port). It keeps the upper
sideband and the LO harmonics away from the followers and rises from 2 to 6 GHz to offset the fall
of the Gm across the RF band.

## DC stack and the 1.6 V rule

BVCEO of npn13G2 is about 1.7 V, so no HBT may see more than 1.6 V collector-emitter at DC at any
corner. Every collector that is tied to VCC through a coil (the LNA tanks, the mixer loads) must
therefore have its emitter at least 0.29 V above ground at 1.89 V.

| node | set by | value |
|---|---|---|
| LNA cascode bases (vcas1, vcas2) | VBE of the shunt regulator XQS plus 0.2 mA in XRCAS (2.7 kΩ) | about 0.55 V above VBE, tracking as VBE + PTAT·R |
| bottom devices Q1, Q3, mixer Gm | VCAS less the cascode's VBE (for the Gm, VBLO less the switches' VBE), less the emitter's DC drop | at least 0.35 V of VCE at every corner (own row vce_min); least at slow_hot, Q3 0.371 V |
| mixer switching emitters | VBLO (VBE of QD plus 0.19 mA in RBL) less the switches' VBE | 0.35 to 0.65 V |
| mixer Gm emitter | REG (10 Ω) at 5 mA | 50 mV |
| IF buffer collectors (vcf) | RCF (10 Ω) from vcc at 8 mA | about 80 mV under vcc |

Each bias voltage comes from a VBE stack, so it tracks the devices it biases. The dc bench reads
the largest VCE of every npn13G2 in the netlist, which is 1.339 V at tt and 1.374 V at fast_cold, and 1.355 V
at fast_cold and 70 °C (`signoff run signoff/ikamix.toml` at commit 34c08fe). It also reads the
least VCE of the bottom devices, 0.371 V at slow_hot (Q3) and 0.392 to 0.418 V at the other
corners (`signoff sim signoff/ikamix.toml dc --corner C --samples 0` at fb8a58b). XRISO between
the two cascode bases is 0.4 kΩ, because Q4's base current through 2 kΩ took 31 mV of Q3's VCE at
slow_hot.

## Stability

Every feedback loop and every port that can show a negative resistance has a row at every corner.

| what | criterion | row | bench | tt | worst |
|---|---|---|---|---|---|
| LNA, two-port | μ ≥ 1 from 1 to 60 GHz | lna_stability (locked) | lna | 1.176 | 1.167 |
| LNA, two-port | μ ≥ 1 from 1 to 150 GHz | lna_stability_150 | lna | 1.111 | 1.102 |
| bias cell regulation loop (XM5, x, Q3, XM8, XM6, gc; dominant pole XCGC) | phase margin ≥ 60° | bias_loop_stability (locked) | loops | 84.88° | 84.27° |
| the same | gain margin ≥ 10 dB | bias_loop_gain_margin | loops | 26.84 dB | 26.78 dB |
| LNA cascode-base shunt regulator (XQS, XRCAS, XMP2; dominant pole XCB1) | phase margin ≥ 60° | cascode_bias_stability (locked) | loops | 86.37° | 84.64° |
| the same | gain margin ≥ 10 dB | cascode_bias_gain_margin | loops | 69.5 dB | 65.86 dB |
| IF buffer inputs, both modes, datasheet load | Re(Zin) ≥ 0 from 0.1 to 100 GHz | ifbuf_stability (locked) | ifz | 114.8 Ω | 103.7 Ω |
| IF buffer inputs, 100 Ω floating load | Re(Zin) ≥ 0 from 0.1 to 100 GHz | ifbuf_stability_float | ifz | 22.62 Ω | 13.76 Ω |
| vcc pin behind the bond wire, both loads | peak impedance ≤ 10 Ω | supply_damping, supply_damping_float | vccz | 5.77 Ω, 6.77 Ω | 6.01 Ω, 7.20 Ω |

The figures come from `signoff run signoff/ikamix.toml` at commit 34c08fe. "Worst" is the least
margin over the four corners. The ifz bench holds no LNA core, and the others run on the extracted
core.

Each loop is broken by a 0 V probe at one terminal (the gate of XM5, the base of XQS) and measured
by double injection, T = (Tv·Ti − 1)/(Tv + Ti + 2). A probe inside the drawn core would fail LVS, so
the loops bench writes a copy of the sign-off's netlists with that one terminal on a net of its own.
The device is found by its model and the nets of its terminals, because extraction renumbers
devices, and the bench refuses to run unless exactly one device matches.

An emitter follower with a capacitive emitter load shows a negative input resistance from a few
GHz up. Each follower base therefore has a 126 Ω stopper, which keeps the input passive with any
wiring between mixer and buffer. The common mode with a floating load sets its size, near 1.8 GHz
at fast_cold. In common mode the four collector currents add up in the supply,
and behind the bond wire the collector swing drove the inputs negative through Cbc. The followers'
collectors therefore sit on their own node (RCF 10 Ω from vcc, CDB 5 pF to vss), where the
differential currents cancel.

In the LNA, XRSH (500 Ω at rfout) holds μ above 1 below 10 GHz, where the series output MIM into the
shunt coil would leave |S22| near 1. XRQ4 (10 Ω at Q4's collector) damps the resonance of Q4's
output capacitance with its collector lead, which took μ to 0.97 at 77 to 88 GHz.

## Benches and figures

The benches are plain ngspice decks in benches/, run by signoff, with their post-processing in
cdflow.post. A deck includes the levels above (ip/lna.spice, ip/ikamix.spice) and never a leaf,
because signoff supplies the leaves. Every bench feeds vcc from its ideal source through a bond
wire of 0.5 nH and 0.1 Ω (benches/supply.inc), and every bench that holds the bias cell prints the
block currents, which own rows hold within ±25 % of design.

| bench | what it runs | figures (locked rows in bold) |
|---|---|---|
| lna | bias cell and LNA, EN high, 50 Ω ports; S-parameters 1 to 150 GHz, `.noise` 24 to 28 GHz | **s11_max_db**, **flat_db**, **mu_min**, **nf_max_db**, mu_min_150, gain_db (26 GHz), s22_26_db, image_rej_db (26 against 18 GHz) |
| nfcheck | a matched 3.01 dB resistive pad at 70 °C through the lna bench's noise set-up | nf_pad_db, which must read 3.39 ± 0.05 dB |
| rx | the receiver, RF 26 GHz at −40 dBm, LO 22 GHz; 10 ns of settling, then 4 × 0.5 ns at 1 ps | **cg_db**, lo_leak_dbm, i_q_ma |
| rxband | as rx at RF 24 and 28 GHz | cg_24_db, cg_28_db |
| rx2t | as rx with two tones at 26.0 and 26.2 GHz, −35 and −30 dBm each; 2 × 5 ns at 0.5 ps, trapezoidal | iip3_tr_dbm, iip3_spread_db |
| dc | EN low, EN high at 100 ns, read 5 µs later; then the LO on for whole LO periods | **vce_max_v**, **p_mw**, i_shdn_ua, i_q_ma |
| startup | every block; EN rises at 100 ns, falls at 3 µs, rises at 4 µs; then a 10 µs supply ramp with EN tied high | **t_start_us**, t_ramp_us |
| ifz | bias cell and IF buffer; AC current into the inputs, both modes, 0.1 to 100 GHz, with both load readings | **re_min_ohm**, re_min_float_ohm |
| loops | command bench: both loops broken in a copy of the netlists, 1 kHz to 100 GHz | **bias_pm_deg**, **vcas_pm_deg**, bias_gm_db, vcas_gm_db |
| vccz | the receiver's fixture with a 1 A AC current into vcc, 10 MHz to 100 GHz | z_peak_ohm, z_peak_float_ohm |
| model | command bench: block runs at the corner give the Verilog-A model's parameters, then the model cascade | **iip3_dbm**, **cg_err_db**, **nf_db**, **sfdr_db** |

Each locked figure measures the following.

| figure | what it measures |
|---|---|
| rx.cg_db | conversion gain at RF 26 GHz, as defined under "Budgets", over whole common periods of the record |
| lna.nf_max_db | worst noise figure from 24 to 28 GHz, with the source at 290 K |
| lna.s11_max_db | worst S11 from 24 to 28 GHz |
| lna.flat_db | largest \|S21(f) − S21(26 GHz)\| from 24 to 28 GHz |
| lna.mu_min | smallest μ from 1 to 60 GHz |
| loops.bias_pm_deg, loops.vcas_pm_deg | phase margin at the loop's unity-gain frequency, with the phase followed from 1 kHz |
| ifz.re_min_ohm | least real part of the per-side input impedance of either mode from 0.1 to 100 GHz, with the datasheet's load |
| startup.t_start_us | start-up time from the later rising EN edge, as defined below |
| dc.vce_max_v | largest VCE of any npn13G2 5 µs after EN rises, with no LO |
| dc.p_mw | VDD times the mean supply current over whole LO periods with the LO on |
| model.iip3_dbm | IIP3 of the model cascade from two tones at 26.0 and 26.2 GHz, the lower of the readings at −35 and −30 dBm a tone |
| model.cg_err_db | difference of the model's conversion gain from the transistors' at 26 GHz, at the same corner |
| model.nf_db | receiver noise figure, an estimate by formula from `.noise` |
| model.sfdr_db | SFDR in a 2 GHz channel from the model's IIP3 and nf_db |

The locked rows hold at tt, slow_cold, slow_hot and fast_cold. signoff runs mismatch samples at tt
only, so each row where matching matters has a locked twin NAME_mismatch with fixed-seed samples.

| corner | MOS | resistors, capacitors, HBT | supply | temperature | what it stresses |
|---|---|---|---|---|---|
| tt | tt | typical | 1.8 V | 27 °C | the design point |
| slow_cold | ss | wcs | 1.71 V | 0 °C | headroom |
| slow_hot | ss | wcs | 1.71 V | 70 °C | gain and noise |
| fast_cold | ff | bcs | 1.89 V | 0 °C | stability and VCE |
| rcbcs_hwcs_1v71_70c (signoff/crossed.toml) | ss | resistors and capacitors bcs, HBT wcs | 1.71 V | 70 °C | the least LNA gain (own row lna_gain ≥ 12 dB) |

The last corner crosses the passives against the HBT, which no locked corner does, so it has a
configuration of its own with the lna bench alone. The other crossings of supply, temperature and
process run outside CI (`make crossed`).

Conversion gain and IM3 come from a DFT in numpy over whole common periods of a record resampled to
a uniform grid, with no window. The post fails when a tone does not land on an integer bin, so
every tone lies on a 0.1 GHz grid. ngspice's own `fft` is not used, because this build has no FFTW
and pads and windows its input, which reads tones several dB low.

The noise figure holds the 50 Ω source at T0 = 290 K and the output termination noiseless. This
ngspice takes a resistor's `temp` instance parameter as an offset over TNOM (27 °C), so the source
resistor carries `temp=-10.15`, and the nfcheck bench shows that the method reads the pad right at
70 °C. The receiver noise figure is an estimate by formula from `.noise`, because a small-signal
analysis never moves 18 or 26 GHz noise to 4 GHz.

Start-up is timed from EN crossing VCC/2 until every block current stays within ±2 % of its final
value, and that final value must lie within ±20 % of design. A current that never settles there
reads 99 µs, so a dead core or a start-up that never lets go fails. Quiescent points come from
transients that start with EN low, never from `.op` alone, because a failed operating point
silently becomes a transient one and can leave the PTAT core at zero.

Records too long for CI run as make targets: `make crossed` (the crossed corners of supply,
temperature and process), `make lo-range`, `make iip3-wide` (tones 1 GHz apart),
`make supply-check`, `make records` (the model's sweeps) and `make p1db` (the rx bench's input-power sweep beside the model's curve).

## Verilog-A model

model/ holds one module a block (ikamix_lna, ikamix_mixer, ikamix_ifbuf), continuous-time only, so
OpenVAF compiles them. Each module has its port impedances at one frequency, a gain with a cubic
term and an input-referred noise source. The model bench takes every parameter from block runs on
the transistors at the same corner, and no parameter is fitted on a conversion gain:

- LNA: Zin, Zout and the open-circuit voltage gain from its S-parameters, the cubic term from a
  two-tone at its output.
- Mixer: the RF port's impedance at LO balance, and the gain am = |gm|·|Zt_dd|/2, where gm is the
  composite device's transconductance (both switch collectors' current per volt at the rf port,
  Y21 of the gmsw deck) and Zt_dd the transimpedance from a differential collector current to the
  open IF port. The module multiplies the RF port voltage by tanh of the switching pair's drive,
  whose LO coupling capacitor and base resistor (clo, rlo) are the netlist's XCLOP and XRLOP
  measured at 22 GHz at the corner. Only its cubic term is set from the mixer-with-buffer two-tone.
- IF buffer: input R ‖ C, gain and output resistance at the IF, and the followers' class-A limit.
  Each output side is a junction biased at the measured sink current in series with the rest of
  the output resistance, so a side can pull its load down by at most its sink current.

model.cg_err_db compares the model cascade with the transistors' own short run of the whole
receiver at the same corner. The receiver noise figure is an estimate by formula, with no image
filter:

    F_rx = F_LNA(26) + r18·(G18/G26)·F_LNA(18) + (F_mix − 1 − r18)/G26,  r18 = |Gm(18)/Gm(26)|²

F_LNA and G come from the LNA's `.noise` and S21. F_mix is the mixer's SSB noise factor from
`.noise` at full steering (the source and the transconductor at 26 and 18 GHz) and at LO balance
(the IF load, the buffer's input noise and the switching pair's noise in its window
4·VT/(π·V_LO)), with hard switching assumed. The mixer converts the image with r18 times the gain
of the wanted band, and F_mix counts the source's noise at both sidebands, which the cascade
subtracts.

## Layout rules for RF paths and supply

lna_core is drawn by layout/lna_core.py from the kit's PCells (npn13G2, cmim, rppd, pmosHV), one at
a time, with every wire at explicit coordinates. Extraction gives capacitance only and Magic
extracts no inductance, so a long RF run is invisible to every bench unless you count it. Keep to
these rules when you change the core:

- Place each bypass MIM beside the node it grounds. Each cascode base bypass (XCB1, XCB2) sits
  over its cascode HBT, joined by a strap as wide as the device and at most 10 µm long.
- Land every RF return on the ground plane within 10 µm. The plane is a Metal5 mesh under the RF
  band, 2 µm clear of other nets, with 3 µm holes on a 20 µm grid so that no piece is wide enough to
  need slits. The bottom plates of CE1, CE2, XCB1, XCB2, XCD1 and XCD2 are part of it, and ptap rows
  under them are tied to it by a via stack every 8 µm.
- Treat the supply as an RF return. Each tank's supply end is decoupled by a 3 pF MIM on the plane
  (XCD1, XCD2), and the two stages take separate supply straps from the left edge.
- Give every run longer than 20 µm that carries RF current a lumped lead in ip/lna.spice, valued
  from its drawn length at about 0.6 pH per µm (out and back) and modelled as a coil with Q 15. A
  run inside the core ends on a port pair (q2_c and lc1_c, q4_c and lc2_c, b2 and q3_b, vcc and
  vcc1, vcc and vcc2), and the lead joins the pair in the level above. An ideal element inside a
  drawn cell would fail LVS. When a coil gains a lead, shorten the coil so that the sum keeps the
  sized value.
- List every RF run with its length in the design notes, and keep the flow decks' copies of the
  leads equal to ip/lna.spice (`make flow` warns when a copy drifts).

The mixer and the IF buffer carry their own supply decoupling in their schematics. In the mixer a
5 Ω resistor in series with 20 pF (XRDMP, XCDMP1 to XCDMP4) damps the resonance of the bond wire
with the on-chip decoupling, which would otherwise fall in the IF band near 2.2 GHz.

A fault patch that touches the core patches both ip/lna_core.spice and layout/lna_core.py and
carries `build = "make layout"`. A patch is cut against the script as it stands, and a missing via
must open a net rather than remove one of many parallel ground vias.

## Ground and substrate

The IP's ground is the net vss. Testbenches tie it to node 0, or to node 0 through a stated
impedance (the lna bench's `lgnd`), because ngspice would tie a net named gnd to node 0 inside
every subcircuit whatever the instance line says. The drawn core follows these rules:

- Every vss pin joins the Metal5 plane over its own width. rfin has a vss pin on each side at the
  edge, for the ground of a GSG pad, and rfout one beside it. Every vss pin must be grounded in
  use.
- Contacted ptap rows run within 5 µm of every HBT (the npn13G2 cell's own ring has no contacts),
  on Metal1 stitched to the plane. The plane is one piece, and the script keeps only the Metal5
  that touches vss. It stops when a piece floats or an HBT lies more than 5 µm from a tie.
- The emitter resistors' ground heads run on Metal1 and Metal2 over their whole width, with a sheet
  of Metal2 to Metal5 into the plane. Their le_g heads run on a Metal1 to Metal4 bar up to the Le
  leg, because a head's own Metal1 adds several ohms to the stage's degeneration.
- Magic gives vss one port, at the pin whose label is written first, and the sign-off's netlist
  grounds vss there alone. The script writes the label of the pin between CE1 and XCD1 first.

The core's configuration extracts "rc", so its rows see the plane's resistance, and the
receiver's configuration keeps "c" for its long benches (rc runs the rx bench 2.1 times as long).
`make ground` solves the ground network from the rc extraction. The bounds are 0.1 Ω from each RF
return's plate to its nearest vss pin, 0.05 Ω common to stage 1's return and any other, and 0.05 Ω
between any two vss pins, so that the port's place moves no row. The drawn core meets the common
part (0.043 Ω at most) but not the pin-to-pin bound (0.054 to 0.73 Ω), and with the port on either
of rfin's GSG pins the input goes negative at slow_cold. With every vss pin grounded, as the chip
is used, every rc row holds at every corner with more margin than on the sign-off's netlist
(`make ground-record`, doc/records/ground_every_pin.csv). The unmet bounds stand in
signoff/pending.

A common inductance between the RF ports' reference and vss feeds stage 2's supply current back to
the input. XRV2 (about 6 Ω) in stage 2's supply feed damps the supply wire's resonance near
2.9 GHz, which with 20 pH of common inductance otherwise leaves slow_cold's input 1.3 Ω from
negative resistance. The LNA stays
unconditionally stable to 150 GHz with up to 5 pH, and from 1 to 60 GHz with up to 30 pH. The core's
own row holds μ from 1 to 60 GHz at 20 pH at every corner.
