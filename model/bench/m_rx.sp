model bench, the Verilog-A receiver model: LNA, mixer and IF buffer in the rx bench's fixture
* tight tolerances: the IM3 products lie 40-60 dB under the tones
.options reltol=1e-6 vntol=1e-9 abstol=1e-15
.model mlna ikamix_lna (@LNA@)
.model mmix ikamix_mixer (@MIX@)
.model mbuf ikamix_ifbuf (@BUF@)
.param @TONES@

Vr1 r1 0 dc 0 sin(0 {a1} {f1})
Vr2 r2 r1 dc 0 sin(0 {a2} {f2})
Vr3 r3 r2 dc 0 sin(0 {a3} {f3})
Vr4 rs r3 dc 0 sin(0 {a4} {f4})
Rrs rs rfin 50
Nlna rfin rf2 0 mlna
Vlop lsp 0 dc 0 sin(0 0.44721 22e9)
Rlop lsp lop 50
Vlon lsn 0 dc 0 sin(0 -0.44721 22e9)
Rlon lsn lon 50
Nmix rf2 lop lon mifp mifn 0 mmix
Nbuf mifp mifn ifp ifn 0 mbuf
Cop ifp oup 100p
Rop oup 0 50
Con ifn oun 100p
Ron oun 0 50

.control
pre_osdi @OSDI@/lna.osdi
pre_osdi @OSDI@/mixer.osdi
pre_osdi @OSDI@/ifbuf.osdi
set num_threads=1
tran @STEP@ @TSTOP@ @TSTART@ @STEP@
wrdata @OUT@ v(oup,oun)
rusage time
.endc
.end
