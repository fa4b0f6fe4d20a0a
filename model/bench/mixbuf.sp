model bench, mixer with IF buffer block run at the rx bench's LO drive: conversion gain and two-tone
* trapezoidal: gear at 1 ps put integration error in the IM3 bins
.options method=trap
.include @HEADER@
.include @NETLIST@
* three tones at -40 dBm available each, then two at -20 dBm each
.param a24=6.3246m a26=6.3246m a28=6.3246m a262=0

Vcc vsup 0 {vdd}
.include @ROOT@/benches/supply.inc
Ven en 0 {vdd}
Xbias en vcc 0 ib1 ib2 imix ibuf bias
.nodeset v(xbias.qb)=0.72 v(xbias.qe)=0.055 v(xbias.pg)=0.83 v(xbias.x)=0.81
.nodeset v(xbias.c3)=0.84 v(xbias.gc)=0.76 v(xbias.su)=1.76
XQ1 ib1 ib1 0 0 npn13G2 Nx=1
XQ2 ib2 ib2 0 0 npn13G2 Nx=1
Vr1 r1 0 dc 0 sin(0 {a24} 24e9)
Vr2 r2 r1 dc 0 sin(0 {a26} 26e9)
Vr3 r3 r2 dc 0 sin(0 {a262} 26.2e9)
Vr4 rs r3 dc 0 sin(0 {a28} 28e9)
Rrs rs rf 50
Vlop lsp 0 dc 0 sin(0 0.44721 22e9)
Rlop lsp lop 50
Vlon lsn 0 dc 0 sin(0 -0.44721 22e9)
Rlon lsn lon 50
Xmix rf lop lon mifp mifn vcc 0 imix mixer
Xbuf mifp mifn ifp ifn vcc 0 ibuf ifbuf
Cop ifp oup 100p
Rop oup 0 50
Con ifn oun 100p
Ron oun 0 50
.save v(oup) v(oun) v(xmix.bp) v(xmix.bn)

.control
set num_threads=1
tran 0.5p 5.5n 4.99n 0.5p
wrdata mixbuf_3t.txt v(oup,oun) v(xmix.bp,xmix.bn)
rusage time
alterparam a24=0
alterparam a28=0
alterparam a26=63.246m
alterparam a262=63.246m
reset
tran 0.5p 10n 4.99n 0.5p
wrdata mixbuf_2t.txt v(oup,oun)
rusage time
.endc
.end
