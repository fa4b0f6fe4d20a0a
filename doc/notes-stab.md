# Stability benches and the IF buffer's stoppers

These notes cover the loops and ifz benches, the IF buffer's base stoppers and the planted fault
on the bias loop. Every figure below is from `signoff sim signoff/ikamix.toml BENCH --corner C
--schematic --samples 0` on the LNA core's schematic, unless a line says otherwise, because the
drawn core does not carry its two supply MIMs yet and fails LVS.

## IF buffer base stoppers

Each follower base gets a 130 Ω rppd stopper (XRSP, XRSN, w = 2 µm, l = 0.74 µm). Without it the
buffer's input resistance on a stiff supply is negative at every corner:

| corner | differential mode | common mode, floating load |
|---|---|---|
| tt | −14.4 Ω at 24.5 GHz | −75.8 Ω at 4.3 GHz |
| slow_cold | −13.5 Ω at 24.0 GHz | −79.8 Ω at 4.4 GHz |
| slow_hot | −10.8 Ω at 25.1 GHz | −90.8 Ω at 4.7 GHz |
| fast_cold | −16.5 Ω at 22.9 GHz | −64.6 Ω at 3.2 GHz |

The plan's 30 Ω covers the differential mode only. The floating load leaves the common mode
unterminated, and 130 Ω keeps it above +49 Ω at every corner on a stiff supply. The stopper sees
the input's −j1.4 kΩ at 4 GHz, so it costs little gain:

| run (rx, tt, schematic) | commit | cg_db |
|---|---|---|
| before the stoppers | 4e72ef1 | 17.284 dB |
| 100 Ω stoppers (trial) | uncommitted | 17.184 dB |
| 130 Ω stoppers | 8a62c51 | 17.147 dB |

The stoppers add their thermal noise at the buffer's input, so the receiver NF estimate of the
model bench will rise a little. The model bench was not run on this change.

## ifz bench

The deck (benches/ifz.sp) feeds vcc through the supply model, runs the bias cell with EN high and
drives each buffer input with an AC current through its own 0 V probe. The inputs are held 61 mV
under the vcc pin through 1 mH chokes, where the mixer's IF load holds them. The probe current is
what the buffer takes, so the feed does not enter the reading. cdflow.post.ifz forms the per-side
impedance of each mode (half the differential impedance, twice the common-mode one) and prints
the least real part from 0.1 to 100 GHz for each mode and load, the worse of the two modes, and a
line naming the mode and frequency of that minimum.

Figures at commit f2e3506 (the bench as committed, with the bare 0.5 nH supply model and no
decoupling in the buffer yet):

| corner | re_min_dm_ohm | re_min_ohm (mode, GHz) | re_min_float_ohm (mode, GHz) | ic_buf_ma |
|---|---|---|---|---|
| tt | 114.5 | −253.8 (CM, 4.90) | −458.4 (CM, 13.5) | 8.14 |
| slow_cold | 125.5 | −203.1 (CM, 5.25) | −429.1 (CM, 12.9) | 7.32 |
| slow_hot | 127.1 | −152.1 (CM, 6.03) | −376.6 (CM, 12.9) | 6.97 |
| fast_cold | 103.4 | −365.3 (CM, 4.07) | −522.1 (CM, 13.8) | 9.19 |

The locked row ifbuf_stability and the own row ifbuf_stability_float both fail, in common mode
only. The differential mode is passive with a margin of more than 100 Ω.

### Failure: common mode through the supply

In common mode the four followers' collector currents add up in vcc. Behind the bond wire the
collectors see an inductive supply, and the collector swing fed back through each Cμ makes the
input resistance strongly negative (−250 to −390 Ω from 4 to 6 GHz on the datasheet load). With
an ideal supply the same bench reads +102 to +127 Ω in common mode on the datasheet load and +49 to
+61 Ω on the floating load at every corner, so the stoppers are not the cause. A decoupling MIM
at vcc alone moves the resonance rather than removing it: 20 pF with 5 Ω in series read −0.4 Ω at
tt and −252 Ω at fast_cold (1.3 GHz) with 100 Ω stoppers.

A local supply for the follower collectors fixes both rows in scratch runs: the four collectors
on their own node, 10 Ω from vcc and 5 pF to gnd there (80 mV of drop at 8 mA). With the 130 Ω
stoppers and the bare bond wire it reads, in ohms:

| corner | datasheet load, worst mode | floating load, worst mode | buffer gain at 4 GHz |
|---|---|---|---|
| tt | +114.8 (DM) | +22.5 (CM, 1.78 GHz) | −1.72 dB (unchanged) |
| slow_cold | +125.7 (DM) | +27.6 (CM, 1.86 GHz) | −1.87 dB (unchanged) |
| slow_hot | +127.4 (DM) | +22.3 (CM, 2.04 GHz) | −2.20 dB (unchanged) |
| fast_cold | +103.7 (DM) | +20.5 (CM, 1.51 GHz) | −1.39 dB (unchanged) |

This change touches the buffer's supply, which the decoupling work owns, so it is not committed
here. In the differential mode the collector currents cancel at the shared node, so gain and
linearity do not see it.

### The floating load: three attempts at the outputs

Every attempt was run with the 130 Ω stoppers at tt, slow_hot and fast_cold.

1. Stoppers alone, raised from 30 Ω to 130 Ω. On a stiff supply the floating common mode reads
   +49.6 Ω or more. With the bench's supply model it reads −377 to −522 Ω near 13 GHz, because the
   supply dominates (see above).
2. A series R-C snubber from each output to gnd (20 Ω and 0.5 pF). It turns the differential mode
   negative (−8 Ω at tt, −60 Ω at fast_cold, near 4 GHz) and the floating common mode to about
   −500 Ω at 1 GHz, because the snubber is itself a capacitive emitter load. Rejected.
3. Two 200 Ω resistors from the outputs to a midpoint held by 10 pF. On a stiff supply the
   floating common mode reads +77 to +90 Ω, but the buffer loses 0.31 to 0.46 dB at 4 GHz, and
   with the bench's supply model the floating common mode still reads −174 to −280 Ω. A symmetric passive
   network loads the differential mode at least as much as the common mode, so no R-C network
   at the outputs damps the common mode alone.

The own row ifbuf_stability_float therefore stays unmet on this branch, at −376.6 Ω (slow_hot)
to −522.1 Ω (fast_cold). Its cure is the collector supply above, not damping at the outputs.

## loops bench

The command `python3 -m cdflow.loops` reads the netlist that `$SIGNOFF_NETLIST` names (includes
read in), and writes a copy in `$SIGNOFF_DIR` in which two device terminals are moved onto nets of
their own. The bias loop is broken at the gate of XM5 (the sg13_hv_pmos with drain on x and gate
on gc) and the cascode regulator at the base of XQS (the npn13G2 with collector on vcas1 and base
on wcas). Each device is found by its model and the net stems of its terminals, with any `__`
suffix of "rc" extraction removed, and exactly one match is accepted. The deck (benches/loops.sp)
joins each split pair by a 0 V probe at the top level by the flattened names (xbias.gc,
xlna.xcore.wcas) and runs voltage and then current injection from 1 kHz to 100 GHz. The loop gain
is T = (Tv·Ti − 1)/(Tv + Ti + 2). The run is refused when the probe's sides differ at DC, when
the injected volt does not appear across the probe, or when at 1 kHz the driving side moves less
than the load side (the probe would then sit outside the loop). With a wrong instance path
(xbiasx.gc) ngspice stops on a singular matrix and the bench exits with an error.

Figures at commit f2e3506:

| corner | bias_pm_deg | bias_gm_db | bias_ugf_mhz | vcas_pm_deg | vcas_gm_db | vcas_ugf_mhz |
|---|---|---|---|---|---|---|
| tt | 84.88 | 26.85 | 16.9 | 79.74 | 72.38 | 269 |
| slow_cold | 86.80 | 28.15 | 13.9 | 80.91 | 75.61 | 219 |
| slow_hot | 84.27 | 26.80 | 14.3 | 84.75 | 76.98 | 181 |
| fast_cold | 85.36 | 26.81 | 19.8 | 77.42 | 67.66 | 374 |

The cascode regulator's phase stays short of 180° up to 100 GHz, so its gain margin is the loop's
attenuation at 100 GHz, and the bench says so in its log.

On the extracted core the bench was run at tt in a scratch copy whose core is that of commit
b6359be (drawn and LVS-clean, without the supply MIMs):

| extraction | bias_pm_deg | bias_gm_db | vcas_pm_deg | vcas_gm_db | ic_lna1_ma | ic_lna2_ma |
|---|---|---|---|---|---|---|
| C | 84.88 | 22.78 | 86.47 | 69.52 | 3.99 | 4.98 |
| rc | 84.91 | 20.33 | 88.12 | 56.16 | 3.70 | 4.39 |

### Failures met while building it

- The first probe check asked the driving side to move by more than the injected 1 V. Under
  voltage injection it moves by T/(1 + T), less than 1 V, so the check refused a sound loop. It
  now compares the driving side with the load side.
- The first phase margin was read from the wrapped phase, so a unity crossing at −200° read as
  +20°. The phase is now followed from 1 kHz, and a loop whose feedback is positive there is
  refused. A test with three poles (−52.7° by hand) covers it.
- The cascode regulator never reaches 180° within the sweep, and the first version refused to
  print a gain margin. The bench now takes the attenuation at the sweep's end and says so.

## Planted fault

`bias_q3_emitter_grounded` (tests/faults/bias_q3_emitter_grounded.patch) puts Q3's emitter on gnd,
so RE no longer degenerates it. The loop gain at 1 kHz rises from 21.3 to 36.4 dB and the phase
margin falls under 60° at every corner. Applied by `patch -p1` to a scratch clone (bias cell as at
f2e3506):

| corner | bias_pm_deg | bias_ugf_mhz |
|---|---|---|
| tt | 49.43 | 64.8 |
| slow_cold | 57.22 | 50.6 |
| slow_hot | 46.35 | 56.5 |
| fast_cold | 52.14 | 72.7 |

A tenfold smaller XCGC was tried first and left 64° at tt and 67° at fast_cold, and a tenfold
smaller RE left 57 to 65° (it failed at two corners only). Neither was kept.

## Other changes

- The model bench's Runner takes its decks' folder as an argument, so the loops bench reuses it.
- The datasheet test case (tests/cases/datasheet_run) was regenerated for the new rows. Its tests
  had failed since the three locked stability rows were copied, because the case lacked them.
