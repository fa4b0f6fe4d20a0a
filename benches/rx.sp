rx bench: the receiver, RF 26 GHz at -40 dBm available, LO 22 GHz at 0 dBm available in total
* The plan of record, "Benches and figures", bench rx.  From .op (with .nodeset on the bias
* core), 10 ns of settling, then a record of 4 common periods (4 x 0.5 ns) at steps of 1 ps;
* (the plan's 20 ns of settling gave 18.167 dB at tt, 10 ns 18.169 dB: design notes)
* conversion gain by cdflow.post.rx (numpy DFT over whole periods, no window: review R4).
* RF source: 50 ohm, EMF amplitude sqrt(8 * 50 ohm * 1e-7 W) = 6.3246 mV (-40 dBm available).
* LO: two 50 ohm sources in antiphase, -3 dBm available each: EMF 0.44721 V each.
* IF load: 100 ohm differential (50 ohm a side to ground), each side AC-coupled by 100 pF.
.include ../ip/lna.spice
.include ../ip/ikamix.spice
.param arf=6.3246m frf=26e9

Vrf rs 0 dc 0 sin(0 {arf} {frf})
.include rxfix.inc

.control
set num_threads=1
tran 1p 12n 9.9n 1p
let vd = v(oup)-v(oun)
let ic1 = i(l.xdut.xlna.xle1.l1)
let ic2 = i(l.xdut.xlna.xle2.l1)
let icm = i(l.xdut.xmix.xle.l1)
let icb = @q.xdut.xbuf.xqfp1.qnpn13g2[ic] + @q.xdut.xbuf.xqfp2.qnpn13g2[ic] + @q.xdut.xbuf.xqfn1.qnpn13g2[ic] + @q.xdut.xbuf.xqfn2.qnpn13g2[ic]
wrdata rx_tran.txt vd i(vcc) ic1 ic2 icm icb
* the analyses' CPU seconds into run.log, summed a bench by tools/bench_cpu.py (review R15)
rusage time
.endc
.end
