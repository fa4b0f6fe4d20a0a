rx2t bench: two-tone IIP3 of the receiver from transistors, tones 26.0 and 26.2 GHz
* As the rx bench, with two RF tones of equal level, at -35 dBm available each and then at
* -30 dBm each (alterparam and reset keep the sample's mismatch).  10 ns of settling, then
* two common periods (2 x 5 ns) at steps of 0.5 ps; IM3 at 3.8 and 4.4 GHz by cdflow.post.rx2t.
* Trapezoidal integration at 0.5 ps: with gear at 1 ps the integration error of the LO and RF
* swings alone made a product of about -46 dBc in the IM3 bins, and the -35 dBm reading was
* 3 dB low; gear at 0.5 ps still 1 dB (design notes, "The receiver's two-tone IIP3").
.options method=trap
* EMF amplitude of a tone: sqrt(8 * 50 * P): -35 dBm -> 11.247 mV, -30 dBm -> 20.0 mV.
.include ../ip/lna.spice
.include ../ip/ikamix.spice
.param arf=11.247m

Vrf1 rs1 0 dc 0 sin(0 {arf} 26.0e9)
Vrf2 rs rs1 dc 0 sin(0 {arf} 26.2e9)
.include rxfix.inc

.control
set num_threads=1
tran 0.5p 20n 9.9n 0.5p
let vd = v(oup)-v(oun)
let ic1 = i(l.xdut.xlna.xle1.l1)
let ic2 = i(l.xdut.xlna.xle2.l1)
let icm = i(l.xdut.xmix.xle.l1)
let icb = @q.xdut.xbuf.xqfp1.qnpn13g2[ic] + @q.xdut.xbuf.xqfp2.qnpn13g2[ic] + @q.xdut.xbuf.xqfn1.qnpn13g2[ic] + @q.xdut.xbuf.xqfn2.qnpn13g2[ic]
wrdata rx2t_a.txt vd i(vcc) ic1 ic2 icm icb
alterparam arf=20.0m
rusage time
reset
tran 0.5p 20n 9.9n 0.5p
let vd = v(oup)-v(oun)
let ic1 = i(l.xdut.xlna.xle1.l1)
let ic2 = i(l.xdut.xlna.xle2.l1)
let icm = i(l.xdut.xmix.xle.l1)
let icb = @q.xdut.xbuf.xqfp1.qnpn13g2[ic] + @q.xdut.xbuf.xqfp2.qnpn13g2[ic] + @q.xdut.xbuf.xqfn1.qnpn13g2[ic] + @q.xdut.xbuf.xqfn2.qnpn13g2[ic]
wrdata rx2t_b.txt vd i(vcc) ic1 ic2 icm icb
* the analyses' CPU seconds into run.log, summed a bench by tools/bench_cpu.py (review R15)
rusage time
.endc
.end
