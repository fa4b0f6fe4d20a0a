dc bench: quiescent point, supply power and largest VCE
.include ../ip/lna.spice
.include ../ip/ikamix.spice
* lo_emf: EMF amplitude of each LO source (-3 dBm available each), set by make lo-range
.param lo_emf=0.44721

* supply and enable: EN low from the start, high at 100 ns
Vcc vsup 0 {vdd}
.include supply.inc
Ven en 0 pwl(0 0 100n 0 110n {vdd})

* RF terminated, LO on from 5.1 us
Rrf rfin 0 50
Vlop lsp 0 dc 0 sin(0 {lo_emf} 22e9 5.1u)
Rlop lsp lop 50
Vlon lsn 0 dc 0 sin(0 {-lo_emf} 22e9 5.1u)
Rlon lsn lon 50

* Vclk holds the time step at 0.5 ps over the LO window. Without it the steps grew to 5 ns and
* caught the LO's sine at zero at both ends, so the power saw no LO.
Vclk clk 0 pulse(0 1 5.1u 0.5p 0.5p 0 1p)
Rclk clk 0 1k

* receiver and IF load
Xdut rfin lop lon ifp ifn en vcc 0 ikamix
Cop ifp oup 100p
Rop oup 0 50
Con ifn oun 100p
Ron oun 0 50
.save all i(vcc)
.include probes.inc

.control
set num_threads=1
tran 5n 5.103u 0 5n
set filetype=ascii
write dc.raw
* report CPU seconds
rusage time
.endc
.end
