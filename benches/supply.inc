* supply model: bond wire from the bench's ideal source (node vsup) to the IP's vcc pin
* An ideal supply is lwire=0 rwire=1m (signoff sim ... --at lwire=0 --at rwire=1e-3), not
* rwire=0: ngspice raises a zero resistor to 1e-12 ohm, whose 1e12 S leaves the source's branch
* current hundreds of uA out (i_shdn_ua read -469 uA on the dc bench).
.param lwire=0.5n rwire=0.1
Lwire vsup vwire {lwire}
Rwire vwire vcc {rwire}
