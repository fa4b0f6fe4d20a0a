ifz bench: IF buffer input impedance, both modes
* Each input takes its AC current through its own 0 V probe, so the DC feed beside it stays out
* of the reading.

* supply, bias cell and reference diodes
Vcc vsup 0 {vdd}
.include supply.inc
Ven en 0 {vdd}
Xbias en vcc 0 ib1 ib2 imix ibuf bias
.nodeset v(xbias.qb)=0.72 v(xbias.qe)=0.055 v(xbias.pg)=0.83 v(xbias.x)=0.81
.nodeset v(xbias.c3)=0.84 v(xbias.gc)=0.76 v(xbias.su)=1.76
XQ1 ib1 ib1 0 0 npn13G2 Nx=1
XQ2 ib2 ib2 0 0 npn13G2 Nx=1
XQmix imix imix 0 0 npn13G2 Nx=1
Xbuf inp inn outp outn vcc 0 ibuf ifbuf

* input feed, 61 mV under vcc as the mixer's IF load holds it
Vifdc ifdc vcc dc -0.061
Lfp ifdc fp 1m
Lfn ifdc fn 1m

* test currents and probes
Idp 0 fp dc 0 ac 1
Idn fn 0 dc 0 ac 1
Icp 0 fp dc 0 ac 0
Icn 0 fn dc 0 ac 0
Vprp fp inp dc 0
Vprn fn inn dc 0

* load
Cop outp oup 100p
Con outn oun 100p
Rop oup 0 50
Ron oun 0 50
Rfl oup oun 1e9

.control
set num_threads=1
op
let icb = (@q.xbuf.xqfp1.qnpn13g2[ic] + @q.xbuf.xqfp2.qnpn13g2[ic] + @q.xbuf.xqfn1.qnpn13g2[ic] + @q.xbuf.xqfn2.qnpn13g2[ic])*1e3
echo "ic_buf_ma = $&icb"
let vin = v(inp)
echo "vin_v = $&vin"

* datasheet load, differential then common mode
ac dec 100 1e8 1e11
wrdata ifz_dm.txt v(inp) v(inn) i(vprp) i(vprn)
alter idp acmag=0
alter idn acmag=0
alter icp acmag=1
alter icn acmag=1
ac dec 100 1e8 1e11
wrdata ifz_cm.txt v(inp) v(inn) i(vprp) i(vprn)

* floating load, common then differential mode
alter rop resistance=1e9
alter ron resistance=1e9
alter rfl resistance=100
ac dec 100 1e8 1e11
wrdata ifz_float_cm.txt v(inp) v(inn) i(vprp) i(vprn)
alter icp acmag=0
alter icn acmag=0
alter idp acmag=1
alter idn acmag=1
ac dec 100 1e8 1e11
wrdata ifz_float_dm.txt v(inp) v(inn) i(vprp) i(vprn)
rusage time
.endc
.end
