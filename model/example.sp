ikamix model example: two tones at 26.0/26.2 GHz on the tt cards, conversion gain 18.75 dB, IIP3 -11.22 dBm
* Run it from model/ after `make model`: ngspice -b example.sp
.options reltol=1e-6 vntol=1e-9 abstol=1e-15
.include ikamix_tt.lib

* RF: -35 dBm available a tone from 50 ohm
Vr1 r1 0 dc 0 sin(0 11.247m 26.0e9)
Vr2 rs r1 dc 0 sin(0 11.247m 26.2e9)
Rrs rs rfin 50
* LO: two 50 ohm sources in antiphase, 0 dBm in total
Vlop lsp 0 dc 0 sin(0 0.44721 22e9)
Rlop lsp lop 50
Vlon lsn 0 dc 0 sin(0 -0.44721 22e9)
Rlon lsn lon 50

Nlna rfin rf2 0 mlna
Nmix rf2 lop lon mifp mifn 0 mmix
Nbuf mifp mifn ifp ifn 0 mbuf

* IF load: 50 ohm a side behind 100 pF
Cop ifp oup 100p
Rop oup 0 50
Con ifn oun 100p
Ron oun 0 50
.control
pre_osdi ../build/model/lna.osdi
pre_osdi ../build/model/mixer.osdi
pre_osdi ../build/model/ifbuf.osdi
set num_threads=1
tran 0.25p 8n 3n 0.25p
linearize v(oup) v(oun)
* the tones' amplitudes by a DFT over the record, one common period (5 ns) of every tone, no window
let vd = v(oup) - v(oun)
let w = 2*pi*time
let a40 = 2*sqrt(mean(vd*cos(w*4.0e9))^2 + mean(vd*sin(w*4.0e9))^2)
let a38 = 2*sqrt(mean(vd*cos(w*3.8e9))^2 + mean(vd*sin(w*3.8e9))^2)
let p40 = 10*log10(a40^2/200/1e-3)
let p38 = 10*log10(a38^2/200/1e-3)
let cg = p40 + 35
let iip3 = -35 + (p40 - p38)/2
echo "IF tone 4.0 GHz: $&p40 dBm into 100 ohm; IM3 at 3.8 GHz: $&p38 dBm"
echo "conversion gain $&cg dB, IIP3 $&iip3 dBm (tt)"
rusage time
.endc
.end
