model bench, mixer block run: RF input and IF port impedances, and .noise at LO balance and full steering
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
* LO sources at zero amplitude: the pair at DC balance
Rlop lop 0 50
Rlon lon 0 50
* RF source at T0 (temp is an offset over TNOM)
Vn src 0 dc 0 ac 1
Rs src rf 50 temp=-10.15
* test currents: into ifp; into cp and out of cn; into cp
Iif 0 ifp dc 0 ac 0
Idd xmix.cn xmix.cp dc 0 ac 0
Icp 0 xmix.cp dc 0 ac 0
* Full steering puts 2 mA from bn into bp, between the two bases, so that VBLO gives none of it;
* drawn from VBLO, it collapsed VBLO and turned both switches off.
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
