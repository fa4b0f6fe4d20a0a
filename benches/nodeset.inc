* .nodeset of the bias cell's core in the receiver (instance xdut.xbias), so that the operating
* point of an RF bench starts with the PTAT core running (the plan of record, "Benches and
* figures").  Values: the core's nodes at tt (bias cell sizing runs); the same guess serves
* every corner.
.nodeset v(xdut.xbias.qb)=0.72 v(xdut.xbias.qe)=0.055 v(xdut.xbias.pg)=0.83 v(xdut.xbias.x)=0.81
.nodeset v(xdut.xbias.c3)=0.84 v(xdut.xbias.gc)=0.76 v(xdut.xbias.su)=1.76
