* coil: lumped spiral inductor, Q = 15 at f0
* Series L with the series R that gives Q = 15 at f0 (the specification: coils are lumped models
* with a Q of 15, outside the drawn core).  Ports a b; parameters l (H) and f0 (Hz).
.subckt coil a b l=1n f0=26e9
L1 a m {l}
R1 m b {6.283185307*f0*l/15}
.ends coil
