lna bench: LNA S-parameters and noise figure
.include ../ip/lna.spice

* supply and bias cell
Vcc vsup 0 {vdd}
.include supply.inc
Ven en 0 {vdd}
.nodeset v(xbias.qb)=0.72 v(xbias.qe)=0.055 v(xbias.pg)=0.83 v(xbias.x)=0.81
.nodeset v(xbias.c3)=0.84 v(xbias.gc)=0.76 v(xbias.su)=1.76

* IP on node 0, or on vss behind a common ground inductance lgnd from the ports' reference
* ngspice refuses a 0 H inductor, so the default keeps the IP on node 0 by its instance lines.
.param lgnd=0
.if (lgnd > 0)
Lgnd vss 0 {lgnd}
Xbias en vcc vss ib1 ib2 imix ibuf bias
XQmix imix imix vss vss npn13G2 Nx=1
XQbuf ibuf ibuf vss vss npn13G2 Nx=1
Xlna rfin rfout vcc vss ib1 ib2 lna
.else
Xbias en vcc 0 ib1 ib2 imix ibuf bias
* sink the mixer's and the buffer's references as their blocks do
XQmix imix imix 0 0 npn13G2 Nx=1
XQbuf ibuf ibuf 0 0 npn13G2 Nx=1
Xlna rfin rfout vcc 0 ib1 ib2 lna
.endif

* 50 ohm ports
* This ngspice takes a resistor's temp as an offset over TNOM (27 C), so temp=-10.15 holds Rs at
* 290 K at every circuit temperature. Rl is noiseless.
Vn src 0 dc 0 ac 1
Rs src rfin 50 temp=-10.15
Vo ld 0 dc 0 ac 0
Rl rfout ld 50 noisy=0

.control
set num_threads=1
op
let ic1 = i(l.xlna.xle1.l1)*1e3
let ic2 = i(l.xlna.xle2.l1)*1e3
echo "ic_lna1_ma = $&ic1"
echo "ic_lna2_ma = $&ic2"

* S-parameters for a 1 V EMF, to 150 GHz past Q4's collector-lead resonance
ac lin 1491 1e9 150e9
let s11 = 2*v(rfin)-1
let s21 = 2*v(rfout)
alter vn acmag=0
alter vo acmag=1
ac lin 1491 1e9 150e9
let s22 = 2*v(rfout)-1
let s12 = 2*v(rfin)
let s11 = ac1.s11
let s21 = ac1.s21
wrdata lna_sp.txt s11 s21 s12 s22

* noise, 24 to 28 GHz
alter vn acmag=1
alter vo acmag=0
noise v(rfout) vn lin 41 24e9 28e9
setplot previous
wrdata lna_noise.txt inoise_spectrum
* report CPU seconds
rusage time
.endc
.end
