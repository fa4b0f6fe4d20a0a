rx2t_wide bench: two-tone IIP3 of the receiver from transistors, tones 26.0 and 27.0 GHz
* A record outside CI (`make iip3-wide`, records/records.toml), not a bench of the sign-off.
* As the rx2t bench in every respect but the tone spacing: two RF tones of equal level, 1 GHz
* apart, at -35 dBm available each and then at -30 dBm each (alterparam and reset keep the
* sample's mismatch); IF tones 4.0 and 5.0 GHz, third-order products 2*4-5 = 3.0 GHz and
* 2*5-4 = 6.0 GHz, both inside the IF band.  Common period of 26, 27 and 22 GHz: 1 ns; 10 ns of
* settling, then ten common periods at steps of 0.5 ps, read by cdflow.post.rx2t --f1 --f2.
* Trapezoidal integration at 0.5 ps, as rx2t (design notes, "The receiver's two-tone IIP3").
.options method=trap
* EMF amplitude of a tone: sqrt(8 * 50 * P): -35 dBm -> 11.247 mV, -30 dBm -> 20.0 mV.
.include ../ip/lna.spice
.include ../ip/ikamix.spice
.param arf=11.247m

Vrf1 rs1 0 dc 0 sin(0 {arf} 26.0e9)
Vrf2 rs rs1 dc 0 sin(0 {arf} 27.0e9)
.include rxfix.inc

.control
set num_threads=1
tran 0.5p 20n 9.9n 0.5p
let vd = v(oup)-v(oun)
let ic1 = i(l.xdut.xlna.xle1.l1)
let ic2 = i(l.xdut.xlna.xle2.l1)
let icm = i(l.xdut.xmix.xle.l1)
let icb = @q.xdut.xbuf.xqfp1.qnpn13g2[ic] + @q.xdut.xbuf.xqfp2.qnpn13g2[ic] + @q.xdut.xbuf.xqfn1.qnpn13g2[ic] + @q.xdut.xbuf.xqfn2.qnpn13g2[ic]
wrdata rx2tw_a.txt vd i(vcc) ic1 ic2 icm icb
alterparam arf=20.0m
rusage time
reset
tran 0.5p 20n 9.9n 0.5p
let vd = v(oup)-v(oun)
let ic1 = i(l.xdut.xlna.xle1.l1)
let ic2 = i(l.xdut.xlna.xle2.l1)
let icm = i(l.xdut.xmix.xle.l1)
let icb = @q.xdut.xbuf.xqfp1.qnpn13g2[ic] + @q.xdut.xbuf.xqfp2.qnpn13g2[ic] + @q.xdut.xbuf.xqfn1.qnpn13g2[ic] + @q.xdut.xbuf.xqfn2.qnpn13g2[ic]
wrdata rx2tw_b.txt vd i(vcc) ic1 ic2 icm icb
* the analyses' CPU seconds into run.log (review R15)
rusage time
.endc
.end
