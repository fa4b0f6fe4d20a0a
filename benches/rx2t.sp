rx2t bench: two-tone IIP3 at 26.0 and 26.2 GHz
* Integrate by the trapezoidal rule at 0.5 ps. With gear at 1 ps the truncation error of the LO
* and RF swings left about -46 dBc in the IM3 bins, and gear at 0.5 ps still read 1 dB low.
.options method=trap
.include ../ip/lna.spice
.include ../ip/ikamix.spice
* arf: EMF amplitude sqrt(8 * 50 * P) of a tone, 11.247 mV at -35 dBm, 20.0 mV at -30 dBm
.param arf=11.247m

* two RF tones and fixture
Vrf1 rs1 0 dc 0 sin(0 {arf} 26.0e9)
Vrf2 rs rs1 dc 0 sin(0 {arf} 26.2e9)
.include rxfix.inc

.control
set num_threads=1

* -35 dBm a tone: settle 10 ns, then 2 common periods of 5 ns
tran 0.5p 20n 9.9n 0.5p
let vd = v(oup)-v(oun)
let ic1 = i(l.xdut.xlna.xle1.l1)
let ic2 = i(l.xdut.xlna.xle2.l1)
let icm = i(l.xdut.xmix.xle.l1)
let icb = @q.xdut.xbuf.xqfp1.qnpn13g2[ic] + @q.xdut.xbuf.xqfp2.qnpn13g2[ic] + @q.xdut.xbuf.xqfn1.qnpn13g2[ic] + @q.xdut.xbuf.xqfn2.qnpn13g2[ic]
wrdata rx2t_a.txt vd i(vcc) ic1 ic2 icm icb

* -30 dBm a tone: alterparam and reset keep the sample's mismatch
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
* report CPU seconds
rusage time
.endc
.end
