lna bench: bias cell + LNA, EN high; S-parameters 1-150 GHz and noise 24-28 GHz (50 ohm ports)
* The plan of record, "Benches and figures", bench lna.  The bias cell feeds the LNA (review R7).
* Two-port set-up used for both analyses: port 1 is Vn + Rs (50 ohm), port 2 is Rl (50 ohm) + Vo.
* S-parameters come from two AC runs (Vn driven, then Vo driven): S11 = 2 v(rfin) - 1,
* S21 = 2 v(rfout), S22 = 2 v(rfout) - 1, S12 = 2 v(rfin), each for a 1 V EMF.
* Noise: Rs at T0 = 290 K, Rl noiseless (review R5).  In this ngspice a resistor's `temp`
* instance parameter is taken as an offset over TNOM (27 C): temp=-10.15 puts Rs at 16.85 C =
* 290 K at every circuit temperature; the nfcheck bench proves it at 70 C.
.include ../ip/lna.spice

Vcc vsup 0 {vdd}
.include supply.inc
Ven en 0 {vdd}
Xbias en vcc 0 ib1 ib2 imix ibuf bias
* the bias core starts running (tt node values of the bias cell; see nodeset.inc)
.nodeset v(xbias.qb)=0.72 v(xbias.qe)=0.055 v(xbias.pg)=0.83 v(xbias.x)=0.81
.nodeset v(xbias.c3)=0.84 v(xbias.gc)=0.76 v(xbias.su)=1.76
* the mixer's and the buffer's reference inputs are not on this bench: each is sunk by a
* diode-connected HBT, as in those blocks
XQmix imix imix 0 0 npn13G2 Nx=1
XQbuf ibuf ibuf 0 0 npn13G2 Nx=1
Xlna rfin rfout vcc 0 ib1 ib2 lna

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
* one 0.1 GHz grid to 150 GHz, past the resonance of Q4's collector lead with its output capacitance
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
alter vn acmag=1
alter vo acmag=0
noise v(rfout) vn lin 41 24e9 28e9
setplot previous
wrdata lna_noise.txt inoise_spectrum
* the analyses' CPU seconds into run.log, summed a bench by tools/bench_cpu.py (review R15)
rusage time
.endc
.end
