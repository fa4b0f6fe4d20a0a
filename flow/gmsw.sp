gmsw: mixer Gm with its switching pair at LO balance, S-parameters 2-32 GHz
* The LO sources sit at zero, so both switches share the Gm's current and the pair is a linear
* two-port. ifp and ifn are left open.

* supply and mixer
Vcc vcc 0 {vdd}
Iimix vcc imix 200u                     ; the 200 uA reference, as the bias cell sources it
Lfeed vcc vm 1m                         ; ideal DC feed of the mixer's vcc pin
Xmix rf lop lon ifp ifn vm 0 imix mixer
Rlop lop 0 50
Rlon lon 0 50

* port 1 at rf, the LNA's load
V1 rf 0 dc 0 ac 1 portnum 1 z0 50

* port 2 at the mixer's vcc pin
* The IF loads sit inside the cell, so no port reaches a collector. At 26 GHz each load (C1
* -j33 ohm with RL 126 ohm) passes its collector's current on to vcc, and Y21 is about twice the
* gm of one collector. Y22 is the supply node, not a collector's Rout.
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
