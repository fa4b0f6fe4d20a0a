* supply model: bond wire from vsup to the vcc pin
* For an ideal supply set rwire=1m, not 0. ngspice raises a zero resistor to 1e-12 ohm, and its
* 1e12 S left the source's current hundreds of uA out.
.param lwire=0.5n rwire=0.1
Lwire vsup vwire {lwire}
Rwire vwire vcc {rwire}
