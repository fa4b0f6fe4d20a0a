* The receiver's fixture, shared by the rx, rxband and rx2t benches (the plan of record,
* "Benches and figures"): supply and EN, the LO, the receiver, the IF load.  Each deck adds
* its RF source, which drives node rs (EMF) behind the 50 ohm source resistor.
* LO: two 50 ohm sources in antiphase, -3 dBm available each (0 dBm in total): EMF
*     amplitude sqrt(8 * 50 ohm * 0.5 mW) = 0.44721 V each.  lo_emf is that EMF amplitude of
*     each source; its default is the benches' level, and `make lo-range` sets it from outside
*     (signoff sim ... --at lo_emf=V: sqrt(0.2 * 10^(P/10)) V for P dBm available in total).
* IF load: 100 ohm differential (50 ohm a side to ground), each side AC-coupled by 100 pF
*     (0.8 ohm at 2 GHz).
.param lo_emf=0.44721
Vcc vsup 0 {vdd}
.include supply.inc
Ven en 0 {vdd}
Rrs rs rfin 50
Vlop lsp 0 dc 0 sin(0 {lo_emf} 22e9)
Rlop lsp lop 50
Vlon lsn 0 dc 0 sin(0 {-lo_emf} 22e9)
Rlon lsn lon 50
Xdut rfin lop lon ifp ifn en vcc 0 ikamix
Cop ifp oup 100p
Rop oup 0 50
Con ifn oun 100p
Ron oun 0 50
.save v(oup) v(oun) i(vcc)
.include probes.inc
.include nodeset.inc
