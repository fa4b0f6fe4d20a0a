* loops bench test case: an "rc" extraction style (nets split into NET__N pieces by wire resistors)
.subckt bias en vcc vss ib1 ib2 imix ibuf
X0 x__2 gc__3 vcc__1 vcc__1 sg13_hv_pmos w=28u l=1u ng=2
X1 gc__1 gc__1 vcc__2 vcc__2 sg13_hv_pmos w=5.6u l=1u
X3 c3 x__1 e3 vss npn13g2 nx=1
X4 gc__2 vcc__3 cap_cmim w=60u l=60u
Rw0 gc__1 gc__2 1.3
Rw1 gc__2 gc__3 0.9
Rw2 x__1 x__2 2.1
Rw3 vcc vcc__1 0.1
Rw4 vcc vcc__2 0.1
Rw5 vcc vcc__3 0.1
.ends bias
.subckt lna_core rfin rfout vcc vss ib1 ib2 lb_in lb_base le1_e le1_g lc1_c le2_e le2_g lc2_c
X10 vcas1__label13xt8 pd__label24xt10 vcc__label10xt17 vcc__label10xt1 sg13_hv_pmos w=5u l=0.5u
X11 wcas__label23xt0 vcas1__label13xt0 gnd__label25xt8 rppd l=5.13u w=0.5u b=0 postsim=1
XQS vcas1__label13xt4 wcas__2 vss vss npn13g2 nx=1
XQM wcas__1 bm em vss npn13g2 nx=1
XQ2 lc1_c vcas1__label13xt2 m1 vss npn13g2 nx=10
Rw168 wcas__2 wcas__label23xt0 31.865
Rw169 wcas wcas__2 0.066
Rw170 wcas wcas__1 64.0
Rw171 vcas1 vcas1__label13xt4 0.2
Rw172 vcas1 vcas1__label13xt0 0.3
Rw173 vcas1 vcas1__label13xt2 0.3
Rw174 vcas1 vcas1__label13xt8 0.4
.ends lna_core
