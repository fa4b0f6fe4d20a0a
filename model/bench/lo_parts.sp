model bench, the mixer's LO coupling capacitor and base resistor: impedance at 22 GHz
.include @HEADER@

Vc nc 0 dc 0 ac 1
@CAP@
Vr nr 0 dc 0 ac 1
@RES@

.control
set num_threads=1
ac lin 1 22e9 22e9
let zc = -1/i(vc)
let zr = -1/i(vr)
wrdata lo_parts.txt zc zr
rusage time
.endc
.end
