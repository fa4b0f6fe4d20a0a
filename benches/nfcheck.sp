nfcheck bench: noise figure of a matched 3.01 dB pad
* At 70 C the pad reads F = 1 + (L - 1) T/T0 = 2.1833 (3.39 dB) with the source at 290 K. A source
* at the circuit temperature would read 3.57 dB, or 3.16 dB with no temp at all.

* source and load as on the lna bench
Vn src 0 dc 0 ac 1
Rs src in 50 temp=-10.15

* T pad for 50 ohm, K = sqrt(2): series 50 (K-1)/(K+1), shunt 2*50*K/(K^2-1)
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
* report CPU seconds
rusage time
.endc
.end
