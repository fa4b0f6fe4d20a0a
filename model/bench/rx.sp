model bench, the transistors' own short run: conversion gain of the receiver at 24, 26 and 28 GHz
.include @HEADER@
.include @NETLIST@
.include @ROOT@/ip/lna.spice
.include @ROOT@/ip/ikamix.spice

Vcc vsup 0 {vdd}
.include @ROOT@/benches/supply.inc
Ven en 0 {vdd}
* three tones at -50 dBm available each: at -40 dBm they compressed one another by 0.13 dB
Vr1 r1 0 dc 0 sin(0 2.0m 24e9)
Vr2 r2 r1 dc 0 sin(0 2.0m 26e9)
Vr3 rs r2 dc 0 sin(0 2.0m 28e9)
Rrs rs rfin 50
Vlop lsp 0 dc 0 sin(0 0.44721 22e9)
Rlop lsp lop 50
Vlon lsn 0 dc 0 sin(0 -0.44721 22e9)
Rlon lsn lon 50
Xdut rfin lop lon ifp ifn en vcc 0 ikamix
Cop ifp oup 100p
Rop oup 0 50
Con ifn oun 100p
Ron oun 0 50
.save v(oup) v(oun)
.nodeset v(xdut.xbias.qb)=0.72 v(xdut.xbias.qe)=0.055 v(xdut.xbias.pg)=0.83 v(xdut.xbias.x)=0.81
.nodeset v(xdut.xbias.c3)=0.84 v(xdut.xbias.gc)=0.76 v(xdut.xbias.su)=1.76

.control
set num_threads=1
tran 1p 5.5n 4.99n 1p
wrdata rx_3t.txt v(oup,oun)
rusage time
.endc
.end
