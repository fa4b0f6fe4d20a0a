nfcheck bench: noise figure of a matched 3.01 dB resistive T pad, to prove the NF method (review R5)
* The same port set-up as the lna bench: Vn + Rs (50 ohm at 290 K: temp=-10.15, see lna.sp),
* output termination Rl noiseless.  Run at 70 C (the row sets the temperature), the pad's
* resistors at the circuit temperature: F = 1 + (L - 1) T / T0 with L = 2 (3.0103 dB) and
* T = 343.15 K gives NF = 10 log10(2.1833) = 3.39 dB.  A source at the circuit temperature
* would read 3.57 dB (the instance temp taken as given) or 3.16 dB (no temp at all).
* T pad for 50 ohm and K = sqrt(2): series R1 = 50 (K-1)/(K+1) = 8.5786 ohm,
* shunt R2 = 2*50*K/(K^2-1) = 141.421 ohm.
Vn src 0 dc 0 ac 1
Rs src in 50 temp=-10.15
R1a in mid 8.5786
R2 mid 0 141.421
R1b mid out 8.5786
Vo ld 0 dc 0 ac 0
Rl out ld 50 noisy=0
.control
set num_threads=1
noise v(out) vn lin 41 24e9 28e9
setplot previous
wrdata nf_noise.txt inoise_spectrum
* the analyses' CPU seconds into run.log, summed a bench by tools/bench_cpu.py (review R15)
rusage time
.endc
.end
