model bench, LNA block run: S-parameters and noise at 18-28 GHz, two-tone at 26.0/26.2 GHz
.include @HEADER@
.include @NETLIST@
.include @ROOT@/ip/lna.spice
.param at=0

Vcc vsup 0 {vdd}
.include @ROOT@/benches/supply.inc
Ven en 0 {vdd}
Xbias en vcc 0 ib1 ib2 imix ibuf bias
.nodeset v(xbias.qb)=0.72 v(xbias.qe)=0.055 v(xbias.pg)=0.83 v(xbias.x)=0.81
.nodeset v(xbias.c3)=0.84 v(xbias.gc)=0.76 v(xbias.su)=1.76
XQmix imix imix 0 0 npn13G2 Nx=1
XQbuf ibuf ibuf 0 0 npn13G2 Nx=1
Xlna rfin rfout vcc 0 ib1 ib2 lna

* port 1 with its source at T0 (temp is an offset over TNOM), the two tones in series
Vt1 t1 0 dc 0 sin(0 {at} 26.0e9)
Vt2 t2 t1 dc 0 sin(0 {at} 26.2e9)
Vn src t2 dc 0 ac 1
Rs src rfin 50 temp=-10.15
* port 2, noiseless
Vo ld 0 dc 0 ac 0
Rl rfout ld 50 noisy=0

.control
set num_threads=1
op
let ic1 = i(l.xlna.xle1.l1)*1e3
let ic2 = i(l.xlna.xle2.l1)*1e3
echo "ic_lna1_ma = $&ic1"
echo "ic_lna2_ma = $&ic2"
ac lin 6 18e9 28e9
let s11 = 2*v(rfin)-1
let s21 = 2*v(rfout)
alter vn acmag=0
alter vo acmag=1
ac lin 6 18e9 28e9
let s22 = 2*v(rfout)-1
let s12 = 2*v(rfin)
let s11 = ac1.s11
let s21 = ac1.s21
wrdata lna_sp.txt s11 s21 s12 s22
alter vn acmag=1
alter vo acmag=0
noise v(rfout) vn lin 6 18e9 28e9
setplot previous
wrdata lna_noise.txt inoise_spectrum
rusage time
* -25 dBm available a tone
alterparam at=35.566m
reset
tran 1p 10n 4.99n 1p
wrdata lna_2t.txt v(rfin) v(rfout)
rusage time
.endc
.end
