* plate on a line between two vss pins, as the sign-off netlist holds it (the far pin pruned)
.subckt line vss top
X0 top vss__label3xt0 cap_cmim l=10u w=10u
Rw0 vss vss__label3xt0 0.3
.ends line
