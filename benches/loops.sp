loops bench: loop gain by double injection
* cdflow.loops fills in this template. In its copy of the netlists each loop's device has one
* terminal on a net of its own (@BIAS_B@, @VCAS_B@), joined by the probe to the net that drives it.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/ip/lna.spice

* supply, bias cell and LNA
Vcc vsup 0 {vdd}
.include @ROOT@/benches/supply.inc
Ven en 0 {vdd}
Xbias en vcc 0 ib1 ib2 imix ibuf bias
.nodeset v(xbias.qb)=0.72 v(xbias.qe)=0.055 v(xbias.pg)=0.83 v(xbias.x)=0.81
.nodeset v(xbias.c3)=0.84 v(xbias.gc)=0.76 v(xbias.su)=1.76
XQmix imix imix 0 0 npn13G2 Nx=1
XQbuf ibuf ibuf 0 0 npn13G2 Nx=1
Xlna rfin rfout vcc 0 ib1 ib2 lna
Rs rfin 0 50
Rl rfout 0 50

* probes and injections
Vbias @BIAS_B@ @BIAS_A@ dc 0 ac 1
Ibias 0 @BIAS_A@ dc 0 ac 0
Vvcas @VCAS_B@ @VCAS_A@ dc 0 ac 0
Ivcas 0 @VCAS_A@ dc 0 ac 0

.control
set num_threads=1
op
let ic1 = i(l.xlna.xle1.l1)*1e3
let ic2 = i(l.xlna.xle2.l1)*1e3
echo "ic_lna1_ma = $&ic1"
echo "ic_lna2_ma = $&ic2"
let va = v(@BIAS_A@)
let vb = v(@BIAS_B@)
echo "bias_a_v = $&va"
echo "bias_b_v = $&vb"
let va = v(@VCAS_A@)
let vb = v(@VCAS_B@)
echo "vcas_a_v = $&va"
echo "vcas_b_v = $&vb"

* bias loop: voltage, then current injection
ac dec 50 1e3 100e9
wrdata loops_bias_v.txt v(@BIAS_A@) v(@BIAS_B@) i(vbias)
alter vbias acmag=0
alter ibias acmag=1
ac dec 50 1e3 100e9
wrdata loops_bias_i.txt v(@BIAS_A@) v(@BIAS_B@) i(vbias)

* cascode-base regulator: voltage, then current injection
alter ibias acmag=0
alter vvcas acmag=1
ac dec 50 1e3 100e9
wrdata loops_vcas_v.txt v(@VCAS_A@) v(@VCAS_B@) i(vvcas)
alter vvcas acmag=0
alter ivcas acmag=1
ac dec 50 1e3 100e9
wrdata loops_vcas_i.txt v(@VCAS_A@) v(@VCAS_B@) i(vvcas)
rusage time
.endc
.end
