startup bench: bias start-up from EN (locked row, review R2) and from a supply ramp (review R3)
* The plan of record, "Benches and figures", bench startup: the bias cell with every block.
* Run 1: supply steady (VCC rises in 1 ns at t = 0 with EN low), EN 0 -> VCC in 10 ns at
*        100 ns, low at 3 us, high again at 4 us; record to 7 us.
* Run 2: EN tied to VCC, the source ramps 0 -> VDD over 10 us; record to 15 us (the final
*        value is taken 5 us after the source reaches VDD).  The ramp is timed on v(vsup),
*        since v(vcc) sits a few mV under the source behind the supply wire.
* Both runs are one sample: alterparam and reset keep its mismatch.  No RF, no LO.
* Run 1 steps at most 5 ns: at 10 ns one mismatch sample stopped on 'timestep too small' in the
* mixer's reference HBT during the start-up (design notes, "Receiver").
* cdflow.post.startup times the settling of the four block currents.
.include ../ip/lna.spice
.include ../ip/ikamix.spice
.param tr=1n entie=0

Vcc vsup 0 pwl(0 0 {tr} {vdd})
.include supply.inc
Ven en enx pwl(0 0 100n 0 110n {vdd*(1-entie)} 3u {vdd*(1-entie)} 3.01u 0 4u 0 4.01u {vdd*(1-entie)})
Een enx 0 vcc 0 {entie}
Rrf rfin 0 50
Rlop lop 0 50
Rlon lon 0 50
Xdut rfin lop lon ifp ifn en vcc 0 ikamix
Cop ifp oup 100p
Rop oup 0 50
Con ifn oun 100p
Ron oun 0 50
.save v(en) v(vsup)
.include probes.inc

.control
set num_threads=1
tran 5n 7u 0 5n
let ic1 = i(l.xdut.xlna.xle1.l1)
let ic2 = i(l.xdut.xlna.xle2.l1)
let icm = i(l.xdut.xmix.xle.l1)
let icb = @q.xdut.xbuf.xqfp1.qnpn13g2[ic] + @q.xdut.xbuf.xqfp2.qnpn13g2[ic] + @q.xdut.xbuf.xqfn1.qnpn13g2[ic] + @q.xdut.xbuf.xqfn2.qnpn13g2[ic]
wrdata start_en.txt v(en) ic1 ic2 icm icb
alterparam tr=10u
alterparam entie=1
rusage time
reset
tran 10n 15u 0 20n
let ic1 = i(l.xdut.xlna.xle1.l1)
let ic2 = i(l.xdut.xlna.xle2.l1)
let icm = i(l.xdut.xmix.xle.l1)
let icb = @q.xdut.xbuf.xqfp1.qnpn13g2[ic] + @q.xdut.xbuf.xqfp2.qnpn13g2[ic] + @q.xdut.xbuf.xqfn1.qnpn13g2[ic] + @q.xdut.xbuf.xqfn2.qnpn13g2[ic]
wrdata start_ramp.txt v(vsup) ic1 ic2 icm icb
* the analyses' CPU seconds into run.log, summed a bench by tools/bench_cpu.py (review R15)
rusage time
.endc
.end
