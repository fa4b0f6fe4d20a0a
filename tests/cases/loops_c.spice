* loops bench test case: a C-only extraction style (devices renumbered, wiring capacitors)
.subckt bias en vcc vss ib1 ib2 imix ibuf
X0 x gc vcc vcc sg13_hv_pmos w=28u l=1u ng=2
X1 gc gc vcc vcc sg13_hv_pmos w=5.6u l=1u
X2 ib1 gc vcc vcc sg13_hv_pmos w=84u l=1u ng=6
X3 c3 x e3 vss npn13g2 nx=1
X4 gc vcc cap_cmim w=60u l=60u
Cw0 gc vss 1.2e-15
Cw1 x vss 0.8e-15
.ends bias
.subckt lna_core rfin rfout vcc vss ib1 ib2 lb_in lb_base le1_e le1_g lc1_c le2_e le2_g lc2_c
X10 vcas1 pd vcc vcc sg13_hv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u
+ l=0.5u pre_layout=0
X11 wcas vcas1 vss rppd l=5.13u w=0.5u b=0
XQS vcas1 wcas vss vss npn13g2 nx=1
XQM wcas bm em vss npn13g2 nx=1
XQ2 lc1_c vcas1 m1 vss npn13g2 nx=10
X12 vcas1 vss cap_cmim l=36.46u w=36.46u
Cw30 bm wcas 4.6838e-16
Cw31 wcas vss 6.55665e-15
.ends lna_core
