* receiver fixture
* Each deck adds its RF source, which drives node rs behind the 50 ohm source resistor.
* lo_emf: EMF amplitude of each LO source, sqrt(8 * 50 ohm * 0.5 mW) for -3 dBm available each.
* make lo-range sets it with --at lo_emf=V, where V = sqrt(0.2 * 10^(P/10)) for P dBm in total.
.param lo_emf=0.44721
Vcc vsup 0 {vdd}
.include supply.inc
Ven en 0 {vdd}
Rrs rs rfin 50

* LO, two sources in antiphase
Vlop lsp 0 dc 0 sin(0 {lo_emf} 22e9)
Rlop lsp lop 50
Vlon lsn 0 dc 0 sin(0 {-lo_emf} 22e9)
Rlon lsn lon 50

* receiver and IF load, 50 ohm a side behind 100 pF
Xdut rfin lop lon ifp ifn en vcc 0 ikamix
Cop ifp oup 100p
Rop oup 0 50
Con ifn oun 100p
Ron oun 0 50
.save v(oup) v(oun) i(vcc)
.include probes.inc
.include nodeset.inc
