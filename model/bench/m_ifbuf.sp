model bench, the Verilog-A IF buffer in the buffer block run's fixture
* tight tolerances: the IM3 products lie 40-60 dB under the tones
.options reltol=1e-6 vntol=1e-9 abstol=1e-15
.model mbuf ikamix_ifbuf (@BUF@)
.param @TONES@

* inputs: two tones, each in antiphase on the two sides
Vp1 p1 0 dc 0 sin(0 {a1/2} {f1})
Vp2 inp p1 dc 0 sin(0 {a2/2} {f2})
Vn1 n1 0 dc 0 sin(0 {-a1/2} {f1})
Vn2 inn n1 dc 0 sin(0 {-a2/2} {f2})
Nbuf inp inn outp outn 0 mbuf
Cop outp oup 100p
Rop oup 0 50
Con outn oun 100p
Ron oun 0 50

.control
pre_osdi @OSDI@/ifbuf.osdi
set num_threads=1
tran @STEP@ @TSTOP@ @TSTART@ @STEP@
wrdata @OUT@ v(inp,inn) v(oup,oun)
rusage time
.endc
.end
