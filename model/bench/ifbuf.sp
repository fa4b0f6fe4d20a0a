model bench, IF buffer block run: gain, input and output impedance at 2, 4, 6 GHz, two-tone at 4.0/4.2 GHz
.include @HEADER@
.include @NETLIST@
.param vicm=@VICM@ at=0

Vcc vsup 0 {vdd}
.include @ROOT@/benches/supply.inc
Ven en 0 {vdd}
Xbias en vcc 0 ib1 ib2 imix ibuf bias
.nodeset v(xbias.qb)=0.72 v(xbias.qe)=0.055 v(xbias.pg)=0.83 v(xbias.x)=0.81
.nodeset v(xbias.c3)=0.84 v(xbias.gc)=0.76 v(xbias.su)=1.76
* start the reference diodes near their VBE: without it the op at slow_hot went through a
* singular matrix on the idle ib2 diode, which the bench refuses
.nodeset v(ib1)=0.85 v(ib2)=0.85 v(imix)=0.85 v(ibuf)=0.85
XQ1 ib1 ib1 0 0 npn13G2 Nx=1
XQ2 ib2 ib2 0 0 npn13G2 Nx=1
XQmix imix imix 0 0 npn13G2 Nx=1
Xbuf inp inn outp outn vcc 0 ibuf ifbuf

* inputs at the mixer's IF port voltage: ac 0.5 and -0.5, two tones of {at} differential each
Vp1 p1 0 dc {vicm} ac 0.5 sin({vicm} {at/2} 4.0e9)
Vp2 inp p1 dc 0 sin(0 {at/2} 4.2e9)
Vn1 n1 0 dc {vicm} ac 0.5 180 sin({vicm} {-at/2} 4.0e9)
Vn2 inn n1 dc 0 sin(0 {-at/2} 4.2e9)
Iout 0 outp dc 0 ac 0

* load as in the receiver
Cop outp oup 100p
Rop oup 0 50 noisy=0
Con outn oun 100p
Ron oun 0 50 noisy=0

.control
set num_threads=1
op
let icb = (@q.xbuf.xqfp1.qnpn13g2[ic] + @q.xbuf.xqfp2.qnpn13g2[ic] + @q.xbuf.xqfn1.qnpn13g2[ic] + @q.xbuf.xqfn2.qnpn13g2[ic])*1e3
echo "ic_buf_ma = $&icb"
let iskp = (@q.xbuf.xqkp1.qnpn13g2[ic] + @q.xbuf.xqkp2.qnpn13g2[ic] + @q.xbuf.xqkp3.qnpn13g2[ic] + @q.xbuf.xqkp4.qnpn13g2[ic] + @q.xbuf.xqkp5.qnpn13g2[ic])*1e3
let iskn = (@q.xbuf.xqkn1.qnpn13g2[ic] + @q.xbuf.xqkn2.qnpn13g2[ic] + @q.xbuf.xqkn3.qnpn13g2[ic] + @q.xbuf.xqkn4.qnpn13g2[ic] + @q.xbuf.xqkn5.qnpn13g2[ic])*1e3
echo "isink_p_ma = $&iskp"
echo "isink_n_ma = $&iskn"
ac lin 3 2e9 6e9
wrdata buf_ac.txt v(oup,oun) i(vp2)
noise v(oup,oun) vp1 lin 3 2e9 6e9
setplot previous
wrdata buf_noise.txt onoise_spectrum
alter vp1 acmag=0
alter vn1 acmag=0
alter iout acmag=1
ac lin 3 2e9 6e9
wrdata buf_zout.txt v(outp)
rusage time
alterparam at=@BUF2T@
reset
tran 2p 7n 1.99n 2p
wrdata buf_2t.txt v(inp,inn) v(oup,oun)
rusage time
.endc
.end
