rx bench: conversion gain at RF 26 GHz
.include ../ip/lna.spice
.include ../ip/ikamix.spice
* arf: EMF amplitude sqrt(8 * 50 ohm * 1e-7 W) for -40 dBm available
.param arf=6.3246m frf=26e9

* RF source and fixture
Vrf rs 0 dc 0 sin(0 {arf} {frf})
.include rxfix.inc

.control
set num_threads=1
* settle 10 ns from .op, then record 4 common periods at 1 ps
tran 1p 12n 9.9n 1p
let vd = v(oup)-v(oun)
let ic1 = i(l.xdut.xlna.xle1.l1)
let ic2 = i(l.xdut.xlna.xle2.l1)
let icm = i(l.xdut.xmix.xle.l1)
let icb = @q.xdut.xbuf.xqfp1.qnpn13g2[ic] + @q.xdut.xbuf.xqfp2.qnpn13g2[ic] + @q.xdut.xbuf.xqfn1.qnpn13g2[ic] + @q.xdut.xbuf.xqfn2.qnpn13g2[ic]
wrdata rx_tran.txt vd i(vcc) ic1 ic2 icm icb
* report CPU seconds
rusage time
.endc
.end
