model bench, mixer block run: RF input and IF port impedances, and .noise at LO balance and full steering
* The bias cell feeds the mixer's reference, as in the receiver.  The RF source is 50 ohm at T0
* (temp=-10.15: an offset over TNOM in this ngspice, see the lna bench); lop and lon each see the
* bench's 50 ohm LO source at zero amplitude, so the switching pair sits at DC balance.
* Full steering: Isteer takes 2 mA out of the switch base bn and puts it into bp (through the two
* 69 ohm base resistors: bp 0.14 V above VBLO, bn 0.14 V below, 0.28 V or about 11 VT apart, and no
* net current out of VBLO), so that QS1 alone carries the transconductor's current.
* Figures (cdflow.model): S11 at rf, 18-28 GHz; the IF port impedance of each side at 2, 4, 6 GHz
* (ifp and ifn open, as the buffer's input nearly is); at balance the differential noise of the
* switch collectors v(cp, cn) at 2, 4, 6 GHz and their differential impedance; at full steering the
* input-referred noise to the on collector v(cp) and its transfer from the source, 18-28 GHz, with
* the impedance of that node.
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
Xmix rf lop lon ifp ifn vcc 0 imix mixer
Rlop lop 0 50
Rlon lon 0 50
Vn src 0 dc 0 ac 1
Rs src rf 50 temp=-10.15
* test currents (AC only unless altered): into ifp; into cp and out of cn; into cp
Iif 0 ifp dc 0 ac 0
Idd xmix.cn xmix.cp dc 0 ac 0
Icp 0 xmix.cp dc 0 ac 0
Isteer xmix.bn xmix.bp dc 0

.control
set num_threads=1
op
let icm = i(l.xmix.xle.l1)*1e3
echo "ic_mix_ma = $&icm"
let vifp = v(ifp)
echo "ifp_dc_v = $&vifp"
* balance: RF input
ac lin 6 18e9 28e9
let s11 = 2*v(rf)-1
wrdata mix_s11.txt s11
* balance: IF port impedance of the p side
alter vn acmag=0
alter iif acmag=1
ac lin 3 2e9 6e9
wrdata mix_zif.txt v(ifp)
* balance: differential impedance at the switch collectors
alter iif acmag=0
alter idd acmag=1
ac lin 3 2e9 6e9
wrdata mix_zdd.txt v(xmix.cp,xmix.cn) v(ifp,ifn)
alter idd acmag=0
alter vn acmag=1
noise v(xmix.cp,xmix.cn) vn lin 3 2e9 6e9
setplot previous
wrdata mix_nbal.txt onoise_spectrum
rusage time
* full steering
alter isteer dc=2m
op
let vsw = v(xmix.bp)-v(xmix.bn)
echo "steer_vsw_v = $&vsw"
ac lin 6 18e9 28e9
wrdata mix_gst.txt v(xmix.cp)
alter vn acmag=0
alter icp acmag=1
ac lin 6 18e9 28e9
wrdata mix_zc.txt v(xmix.cp)
alter icp acmag=0
alter vn acmag=1
noise v(xmix.cp) vn lin 6 18e9 28e9
setplot previous
wrdata mix_nst.txt inoise_spectrum
rusage time
.endc
.end
