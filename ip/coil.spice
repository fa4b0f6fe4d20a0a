* coil: lumped model of an on-chip spiral, used for every inductor of ikamix.
* Series L with the series resistance that gives Q = 15 at f0 (the specification:
* "Coils are lumped models with a Q of 15, outside the drawn core").
* Ports: a b.  Parameters: l (henry), f0 (hertz, the frequency where Q = 15).
.subckt coil a b l=1n f0=26e9
L1 a m {l}
R1 m b {6.283185307*f0*l/15}
.ends coil
