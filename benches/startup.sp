startup bench: bias start-up from EN and from a supply ramp
.include ../ip/lna.spice
.include ../ip/ikamix.spice
* tr: supply rise time; entie=1 ties EN to vcc for the ramp run
* Run 1 raises the supply in 10 ns, long before EN. In 1 ns one mismatch sample stopped on
* 'timestep too small' in a Q3 unit at the ramp's corner.
.param tr=10n entie=0

* supply and enable
* Run 1: EN rises at 100 ns, falls at 3 us and rises again at 4 us. Run 2: EN tied high, the
* source ramps over 10 us.
Vcc vsup 0 pwl(0 0 {tr} {vdd})
.include supply.inc
Ven en enx pwl(0 0 100n 0 110n {vdd*(1-entie)} 3u {vdd*(1-entie)} 3.01u 0 4u 0 4.01u {vdd*(1-entie)})
Een enx 0 vcc 0 {entie}

* ports terminated, no RF, no LO
Rrf rfin 0 50
Rlop lop 0 50
Rlon lon 0 50
Xdut rfin lop lon ifp ifn en vcc 0 ikamix
Cop ifp oup 100p
Rop oup 0 50
Con ifn oun 100p
Ron oun 0 50
* Time the ramp on v(vsup), because v(vcc) sits a few mV under the source behind the wire.
.save v(en) v(vsup)
.include probes.inc

.control
set num_threads=1

* run 1, EN edges
* Step at most 5 ns. At 10 ns one mismatch sample stopped on 'timestep too small' in the mixer's
* reference HBT during the start-up.
tran 5n 7u 0 5n
let ic1 = i(l.xdut.xlna.xle1.l1)
let ic2 = i(l.xdut.xlna.xle2.l1)
let icm = i(l.xdut.xmix.xle.l1)
let icb = @q.xdut.xbuf.xqfp1.qnpn13g2[ic] + @q.xdut.xbuf.xqfp2.qnpn13g2[ic] + @q.xdut.xbuf.xqfn1.qnpn13g2[ic] + @q.xdut.xbuf.xqfn2.qnpn13g2[ic]
wrdata start_en.txt v(en) ic1 ic2 icm icb

* run 2, supply ramp: alterparam and reset keep the sample's mismatch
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
* report CPU seconds
rusage time
.endc
.end
