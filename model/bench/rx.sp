model bench, the transistors' own short run: conversion gain of the receiver at 24, 26 and 28 GHz
* The whole receiver in the rx bench's fixture (LO 0 dBm available in total, IF 50 ohm a side
* behind 100 pF), with three RF tones at once, -50 dBm available each (EMF 2.0 mV), at 24, 26 and
* 28 GHz (IF 2, 4 and 6 GHz).  At -40 dBm each the three tones compressed one another by 0.13 dB
* (18.74 against the rx bench's 18.86 dB at tt); at -50 dBm they read the rx and rxband benches'
* figures within 0.02 dB (design notes, "The Verilog-A model").  Third-order products of the three
* that land on an IF bin (24 + 28 - 26 = 26 GHz) lie near -75 dBc at this level.  From .op, 5 ns of
* settling (10 ns read the same within 0.005 dB), then one common period (0.5 ns) at 1 ps.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/ip/lna.spice
.include @ROOT@/ip/ikamix.spice

Vcc vsup 0 {vdd}
.include @ROOT@/benches/supply.inc
Ven en 0 {vdd}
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
