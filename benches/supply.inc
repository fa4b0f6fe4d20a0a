* supply model: bond wire from the bench's ideal source (node vsup) to the IP's vcc pin
* lwire=0 rwire=0 (signoff sim ... --at lwire=0 --at rwire=0) gives an ideal supply for
* `make supply-check`.
.param lwire=0.5n rwire=0.1
Lwire vsup vwire {lwire}
Rwire vwire vcc {rwire}
