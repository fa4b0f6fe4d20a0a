* coil: lumped spiral inductor, Q = 15 at f0
.subckt coil a b l=1n f0=26e9
L1 a m {l}
R1 m b {6.283185307*f0*l/15}
.ends coil
