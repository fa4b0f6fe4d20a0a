dc bench: quiescent point from EN low (review R8), supply power with the LO on, largest VCE
* The plan of record, "Benches and figures", bench dc.  One transient: EN low from the start
* (the operating point is the shut-down state), EN 0 -> VCC in 10 ns at 100 ns, quiescent
* point read at 5.1 us (no LO, no RF); then the LO (0 dBm available in total, two 50 ohm
* sources in antiphase) switches on at 5.1 us and the supply power is the mean over whole LO
* periods at the end of the record.  cdflow.post.dc reads the rawfile and the run's netlist
* and takes VCE of every npn13G2.
* Vclk (into Rclk alone) is a step clock: its edges, every 0.5 ps from 5.1 us, hold the
* transient's steps at 0.5 ps over the LO window.  Without it the steps ran at up to 5 ns to the
* end and read the LO's sine at zero at both ends of the window, so the power saw no LO (design
* notes, "Records outside CI"); the post refuses a window coarser than 1/20 of an LO
* period (2.3 ps).
* lo_emf: the EMF amplitude of each LO source (0.44721 V: -3 dBm available each), set from
* outside by `make lo-range` as in the receiver's fixture (benches/rxfix.inc).
.include ../ip/lna.spice
.include ../ip/ikamix.spice
.param lo_emf=0.44721

Vcc vsup 0 {vdd}
.include supply.inc
Ven en 0 pwl(0 0 100n 0 110n {vdd})
Rrf rfin 0 50
Vlop lsp 0 dc 0 sin(0 {lo_emf} 22e9 5.1u)
Rlop lsp lop 50
Vlon lsn 0 dc 0 sin(0 {-lo_emf} 22e9 5.1u)
Rlon lsn lon 50
Vclk clk 0 pulse(0 1 5.1u 0.5p 0.5p 0 1p)
Rclk clk 0 1k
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
* the analyses' CPU seconds into run.log, summed a bench by tools/bench_cpu.py (review R15)
rusage time
.endc
.end
