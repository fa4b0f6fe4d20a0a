model bench, mixer transconductor with its switching pair at LO balance: S-parameters 18-28 GHz
.include @HEADER@
.include @NETLIST@

Vcc vsup 0 {vdd}
.include @ROOT@/benches/supply.inc
Ven en 0 {vdd}
Xbias en vcc 0 ib1 ib2 imix ibuf bias
.nodeset v(xbias.qb)=0.72 v(xbias.qe)=0.055 v(xbias.pg)=0.83 v(xbias.x)=0.81
.nodeset v(xbias.c3)=0.84 v(xbias.gc)=0.76 v(xbias.su)=1.76
XQ1 ib1 ib1 0 0 npn13G2 Nx=1
XQ2 ib2 ib2 0 0 npn13G2 Nx=1
XQbuf ibuf ibuf 0 0 npn13G2 Nx=1

* mixer with its LO sources at zero amplitude
* Port 2 sits on the mixer's vcc pin, fed through an ideal choke.  Both IF loads pass their
* collector's RF current on to vcc, so Y21 is the two collectors' current together.
Lfeed vcc vm 1m
Xmix rf lop lon ifp ifn vm 0 imix mixer
Rlop lop 0 50
Rlon lon 0 50

* ports
V1 rf 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 0 portnum 2 z0 50
Cb2 p2 vm 1m

.control
set num_threads=1
op
sp lin 6 18e9 28e9
wrdata gmsw.txt S_1_1 S_2_1 S_1_2 S_2_2
rusage time
.endc
.end
