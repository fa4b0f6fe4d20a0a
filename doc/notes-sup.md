# Supply: bond wire, decoupling and damping

Every bench in benches/ and model/bench/ feeds vcc from its ideal source (node vsup) through
benches/supply.inc, a bond wire of 0.5 nH and 0.1 Ω. The wire is set by two deck parameters,
`lwire` and `rwire`, so that a run can take an ideal supply with
`signoff sim ... --at lwire=0 --at rwire=1e-3`. The decks of flow/ keep ideal feeds, because they
characterise composite devices, not the IP.

Figures below come from `signoff sim signoff/ikamix.toml BENCH --corner C --schematic --samples 0`
(the LNA core's schematic, which carries CD1 and CD2 until the drawing does) at the commit named
beside them.

## Decoupling

| block | element | value | reason |
|---|---|---|---|
| lna_core | CD1, CD2 | 3 pF each | each tank's supply end, onto the ground plane |
| mixer | CDM | 2 pF MIM | −j3 Ω at 26 GHz, a tenth of C1's reactance, so that the loads' common-mode RF and LO currents return to gnd inside the block |
| mixer | RDMP + CDMP1-4 | 5 Ω rppd in series with 4 × 5 pF MIM | damps the wire's resonance (below) |
| ifbuf | CDB | 2 pF MIM | −j1.3 Ω at 60 GHz: the follower collectors stay at AC ground over the band where the follower inputs can show a negative resistance |

CDMP is split into four cells because the kit's MIM cell stops at 8 pF. Its 20 pF and the
4 pF of CDM and CDB add about 0.016 mm² of MIM to blocks that are not drawn yet.

## The wire's resonance

The wire and the on-chip decoupling form a parallel resonance at the vcc pin. The vccz bench
reads the impedance at that pin (a 1 A AC current into vcc, the receiver's fixture with no signal,
the switching pair at LO balance) from 10 MHz to 100 GHz, once with the datasheet's IF load
(50 Ω from each side to ground) and once with 100 Ω floating between the sides.

| design | commit | corner | peak | at | over 2–6 GHz | peak, floating load | at |
|---|---|---|---|---|---|---|---|
| LNA's CD1, CD2 only | 4e72ef1 (ip/ files) | tt | 15.0 Ω | 2.72 GHz | 15.0 Ω | 18.4 Ω | 2.66 GHz |
| | | fast_cold | 14.1 Ω | 2.88 GHz | 14.1 Ω | 17.1 Ω | 2.79 GHz |
| with CDM and CDB, no damping | 86abc14 (ip/ files) | tt | 14.8 Ω | 2.21 GHz | 14.8 Ω | 19.9 Ω | 2.11 GHz |
| | | fast_cold | 13.8 Ω | 2.34 GHz | 13.8 Ω | 18.6 Ω | 2.21 GHz |
| with RDMP and CDMP | 0e6b9fd | tt | 6.1 Ω | 1.36 GHz | 4.9 Ω | 7.4 Ω | 1.35 GHz |
| | | fast_cold | 6.3 Ω | 1.40 GHz | 5.0 Ω | 7.8 Ω | 1.38 GHz |
| | | slow_hot | 6.0 Ω | 1.36 GHz | 4.8 Ω | 7.2 Ω | 1.33 GHz |
| | | slow_cold | 5.8 Ω | 1.36 GHz | 4.8 Ω | 7.0 Ω | 1.32 GHz |

All runs use the vccz deck of 0e6b9fd with the ip/ files of the commit named, so the first two
designs were run by checking out their mixer and buffer files. Without damping, the resonance sits
in the IF band (0.5 nH against about 10 pF: 2.2 GHz). Its Q is already below 2 at that
point, because the IP loads its own supply. At 2.7 GHz and tt, the LNA draws 42 mS from vcc, the
IF buffer 13 mS and the mixer 10 mS (a 0 V probe in each block's vcc feed). The buffer's part is
the IF load itself: the follower bases follow vcc through the mixer's load, and the followers
drive the load from vcc. The floating load takes that part away, and the peak rises to 18–20 Ω.

RDMP and CDMP damp the resonance without relying on that loss. CDMP (20 pF) is twice the rest of
the decoupling, and RDMP (5 Ω) lies under sqrt(L/C) = 7 Ω of the rest, as the usual R-C damping
leg of an L-C filter asks. The resonance moves below the IF band to 1.4 GHz, and its peak falls
to 6 Ω with the datasheet's load and 7–8 Ω with the floating load, at every corner. Plain
MIMs would not do it. Exploration on a copy of the tt netlist with CDMP as a 20 pF MIM and no
resistor gave 13.0 Ω at 1.29 GHz (21.1 Ω floating). RDMP between 4 and 8 Ω gave 6.1–6.4 Ω, so
its spread over the corners does not matter. At 26 GHz the pin reads 0.6–0.7 Ω, set by the plain
MIMs, since RDMP isolates CDMP there.

The own rows supply_damping and supply_damping_float hold the two peaks at 10 Ω at every corner.
The damped design meets both with at least 2 Ω to spare, and the undamped designs fail both.

## Conversion gain against an ideal supply (`make supply-check`)

`make supply-check` runs rx and rxband at tt behind the wire and on an ideal supply
(tools/supply_check.py) and fails when a conversion gain moves by more than 0.5 dB.
Record: `python3 tools/supply_check.py --schematic` (the target with `SCHEMATIC=1`), commit
336f49f, tt, the LNA core's schematic. The ideal supply is `--at lwire=0 --at rwire=1e-3`.

| RF | wire | ideal supply | difference |
|---|---|---|---|
| 24 GHz | 16.617 dB | 16.758 dB | −0.141 dB |
| 26 GHz | 17.345 dB | 17.449 dB | −0.104 dB |
| 28 GHz | 17.672 dB | 17.743 dB | −0.071 dB |

The same record with `rwire=0` for the ideal supply, at 9acc239, differed by no more than
0.009 dB. The target still needs the extracted core with CD1 and CD2 drawn, which is a run not
made yet.

## Every bench on the supply model, tt

Commit af4a5c5 (the damped design, the wire as deck parameters), tt, the LNA core's schematic.
Every row is met.

| bench | figures |
|---|---|
| lna | s11_max_db −16.60, flat_db 0.623, mu_min 1.218 (6.5 GHz), nf_max_db 2.862, gain_db 12.82, s22_26_db −15.04, image_rej_db 5.24, ic_lna1 3.986 mA, ic_lna2 4.976 mA |
| nfcheck (70 °C) | nf_pad_db 3.3911 |
| rx | cg_db 17.345, lo_leak_dbm −22.98, i_q_ma 23.978, ic_lna1 3.986, ic_lna2 4.976, ic_mix 5.012, ic_buf 8.141 mA |
| rxband | cg_24_db 16.617, cg_28_db 17.672 |
| rx2t | iip3_tr_dbm −10.245 (−9.966 at −35 dBm, −10.245 at −30 dBm), iip3_spread_db 0.279 |
| dc (27 °C) | p_mw 43.187, vce_max_v 1.340 (XQS), i_shdn_ua 0.00064, i_q_ma 23.959, ic_lna1 3.986, ic_lna2 4.975, ic_mix 4.991, ic_buf 8.139 mA |
| dc (70 °C) | vce_max_v 1.306, p_mw 42.478 |
| startup (0 °C) | t_start_us 0.322, t_start_first_us 0.321, t_ramp_us 0 |
| startup (70 °C) | t_start_us 0.247, t_start_first_us 0.249, t_ramp_us 0 |

The model bench at tt (commit 44630d4, run alone):
iip3_dbm −9.85, cg_err_db 0.371 (model 16.97 dB against the transistors' 17.34 dB),
nf_db 4.99, sfdr_db 44.1, mix_s11_26_db −30.5.

The dc bench's power is still the source's: p_mw is VDD times the mean current of the source
Vcc, which now includes the wire's I²R (60 µW). After the LO switches on, the source current
settles within 1.5 ns (the damped wire), so the mean over the last 22 LO periods of the 3 ns
window reads the steady draw. On an ideal supply (`--at lwire=0 --at rwire=1e-3`, commit
44630d4) the same bench reads 43.189 mW.

The startup ramp is timed on v(vsup), the source. v(vcc) sits 2.4 mV under the source behind
the wire at 24 mA, below the post's 0.1 % threshold (1.8 mV), so it would never "reach" its corner
value. EN edges are read from the EN source as before. In the second run, EN is tied to the IP's
vcc pin.

## Corners

Commit 44630d4, the LNA core's schematic, no mismatch samples
(`signoff sim signoff/ikamix.toml BENCH --corner fast_cold,slow_hot --schematic --samples 0`).
The ideal-supply rows are the same bench with `--at lwire=0 --at rwire=1e-3` (commit 336f49f).

| bench | figure | fast_cold | slow_hot |
|---|---|---|---|
| rx | cg_db | 18.494 | 14.204 |
| | lo_leak_dbm, i_q_ma | −19.81, 26.79 | −26.38, 20.93 |
| | ic_lna1, ic_lna2, ic_mix, ic_buf (mA) | 4.441, 5.499, 5.564, 9.191 | 3.513, 4.396, 4.407, 6.969 |
| lna | s11_max_db, flat_db | −10.43, 0.855 | −15.60, 0.323 |
| | mu_min (at) | 1.243 (6.9 GHz) | 1.198 (6.1 GHz) |
| | nf_max_db, s22_26_db, image_rej_db | 2.101, −12.86, 5.81 | 4.230, −15.28, 4.38 |
| | gain_db, behind the wire | 13.03 | **11.65** (own row lna_gain ≥ 12 dB missed) |
| | gain_db, ideal supply | 13.38 | 12.10 |
| dc | vce_max_v (0 °C / 70 °C) | 1.374 / 1.369 | 1.279 |
| | p_mw | 50.65 (the row holds at tt only) | 35.81 |
| | i_shdn_ua | 0.0006 | 0.0014 |

Every row is met but two. lna_gain misses at slow_hot (see below). `--corner` puts every row at
the named corner, so power printed a miss at fast_cold (50.65 mW at 1.89 V), but the
specification holds it at typical only (43.19 mW).

## Failures met

**The wire's resonance with the on-chip decoupling sat in the IF band.**
The vccz bench read 14–18 Ω at 2.7–2.9 GHz with the LNA's decoupling alone, and 14–20 Ω at
2.1–2.3 GHz once the mixer and the buffer had their own MIMs (both loads, table above).
Cause: 0.5 nH against about 10 pF, damped only by what the blocks draw from vcc.
Fix: RDMP (5 Ω) in series with CDMP (20 pF) in the mixer. The peak falls to 6–8 Ω at 1.4 GHz.

**The LNA's gain falls 0.35–0.45 dB behind the wire, and the own row lna_gain (≥ 12 dB) misses at
slow_hot on the schematic.** lna bench, gain_db behind the wire and on an ideal supply: tt 12.82
and 13.22 dB, fast_cold 13.03 and 13.38 dB, slow_hot 11.65 and 12.10 dB (commits 44630d4 and
336f49f).
S11 does not move. S22 at 26 GHz moves from −13.4 to −15.3 dB at slow_hot.
Cause: the tanks' supply end is no longer an ideal ground at 26 GHz. On the lna bench it is CD1
and CD2 (6 pF, −j1 Ω), in series with LC2's shunt arm of the output match. With CD1 and CD2 at
6.5 pF each (a copy of the slow_hot run's netlist), the gain reads 11.88 dB. In the receiver the
mixer's MIMs share the node, and conversion gain moves by only 0.10 dB (above).
Fix: not made here, because CD1, CD2 and the output match belong to the LNA core. Either larger CD1
and CD2 or LC2 retuned with the supply's reactance would recover it. On the extracted core
(13.18 dB at slow_hot on an ideal feed, doc/results.md) the row should still hold with about
0.7 dB to spare, which is a run not yet made.

**On the lna bench the supply resonance is left undamped, and it shows as gain at 2–3 GHz.**
At slow_hot, S21 at 3 GHz reads −16.3 dB behind the wire against −36.0 dB on an ideal supply.
Cause: that bench carries the bias cell and the LNA only, so RDMP is absent and the pin resonates
near 2.7 GHz. Fix: none needed. No row looks below 20 GHz but mu_min, which holds (1.198 at
6.1 GHz).

**An ideal supply set as rwire=0 spoiled the dc bench's supply current.** With
`--at lwire=0 --at rwire=0`, i_shdn_ua read −469 µA and p_mw 43.83 mW at tt.
Cause: ngspice raises a zero resistor to 1e-12 Ω, and a 1e12 S branch leaves the source's current
as the small difference of large node terms.
Fix: an ideal supply is `--at lwire=0 --at rwire=1e-3`. That reads p_mw 43.189 mW and i_shdn_ua
0.00064 µA, against 43.187 mW and 0.00064 µA behind the wire.

**Behind the wire, v(vcc) never reaches the ramp's threshold.** The startup post times the ramp
from VCC within 0.1 % (1.8 mV) of its corner value, and v(vcc) sits 2.4 mV under the source.
Fix: the bench writes v(vsup), the source, and the post reads it as the source's voltage. This
gives t_ramp_us 0 at 0 and 70 °C, as on the ideal feed.

**The gmsw flow deck puts port 2 on the mixer's vcc pin, which now carries CDM and CDMP.**
Y21 and Y11 are taken with port 2 shorted, so a shunt element there leaves them alone. At tt
(`signoff sim flow/flow.toml gmsw --corner tt --schematic`, commit 44630d4), gm_ms reads 35.79
(17.9 mS per collector) and Rin 48.0 Ω, as the mixer's comment quotes. Only Y22 moved
(4.8 Ω ‖ 2.1 pF), and the flow does not use it.
