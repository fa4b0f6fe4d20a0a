rxband bench: conversion gain at RF 24 and 28 GHz
.include ../ip/lna.spice
.include ../ip/ikamix.spice
.param arf=6.3246m frf=24e9

* RF source and fixture
Vrf rs 0 dc 0 sin(0 {arf} {frf})
.include rxfix.inc

.control
set num_threads=1

* RF 24 GHz
tran 1p 12n 9.9n 1p
let vd = v(oup)-v(oun)
let ic1 = i(l.xdut.xlna.xle1.l1)
let ic2 = i(l.xdut.xlna.xle2.l1)
let icm = i(l.xdut.xmix.xle.l1)
let icb = @q.xdut.xbuf.xqfp1.qnpn13g2[ic] + @q.xdut.xbuf.xqfp2.qnpn13g2[ic] + @q.xdut.xbuf.xqfn1.qnpn13g2[ic] + @q.xdut.xbuf.xqfn2.qnpn13g2[ic]
wrdata rx24.txt vd i(vcc) ic1 ic2 icm icb

* RF 28 GHz: alterparam and reset keep the sample's mismatch
alterparam frf=28e9
rusage time
reset
tran 1p 12n 9.9n 1p
let vd = v(oup)-v(oun)
let ic1 = i(l.xdut.xlna.xle1.l1)
let ic2 = i(l.xdut.xlna.xle2.l1)
let icm = i(l.xdut.xmix.xle.l1)
let icb = @q.xdut.xbuf.xqfp1.qnpn13g2[ic] + @q.xdut.xbuf.xqfp2.qnpn13g2[ic] + @q.xdut.xbuf.xqfn1.qnpn13g2[ic] + @q.xdut.xbuf.xqfn2.qnpn13g2[ic]
wrdata rx28.txt vd i(vcc) ic1 ic2 icm icb
* report CPU seconds
rusage time
.endc
.end
