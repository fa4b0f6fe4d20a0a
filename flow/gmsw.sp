gmsw: mixer transconductor with its switching pair at LO DC balance, S-parameters 2-32 GHz
* The composite-device flow (the plan of record, "Blocks and budgets"): the single-frequency
* model of the mixer's degenerated transconductor with its switching pair, read by
* `python3 -m cdflow.post.composite` at 26 GHz.  The deck instantiates the mixer cell.
* LO at DC balance: lop and lon each see the bench's 50 ohm source at zero amplitude, so both
*   switches sit at VBLO and share the transconductor's current equally; the pair is then a
*   linear two-port and its RF collector currents are equal and in phase.
* Port 1 at rf (AC-coupled inside the cell): Y11 is the mixer's input, the LNA's load.
* Port 2 at the mixer's vcc pin (fed from the supply through an ideal choke): the IF loads sit
*   inside the cell between each switch collector and vcc, so the collectors cannot be reached
*   from a port; at 26 GHz each load (C1 187 fF, -j33 ohm, with RL 126 ohm) passes its
*   collector's current on to vcc, so Y21 is the two collectors' current together, about twice
*   the transconductance of one collector (less what each collector's own capacitance to ground
*   keeps).  Y22 is the supply node (both IF loads, the bias branches): not a collector's Rout.
* ifp and ifn are left open (the IF buffer's input is not part of the composite device).
Vcc vcc 0 {vdd}
Iimix vcc imix 200u                     ; the 200 uA reference, as the bias cell sources it
Lfeed vcc vm 1m                         ; ideal DC feed of the mixer's vcc pin
Xmix rf lop lon ifp ifn vm 0 imix mixer
Rlop lop 0 50
Rlon lon 0 50
* 50 ohm ports; port 2 behind an ideal DC block
V1 rf 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 0 portnum 2 z0 50
Cb2 p2 vm 1m
.control
set num_threads=1
op
let icm = i(l.xmix.xle.l1)*1e3
echo "ic_mix_ma = $&icm"
sp lin 31 2e9 32e9
wrdata gmsw.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
