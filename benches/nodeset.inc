* start the bias core running
* The core's nodes at tt, which serve every corner.
.nodeset v(xdut.xbias.qb)=0.72 v(xdut.xbias.qe)=0.055 v(xdut.xbias.pg)=0.83 v(xdut.xbias.x)=0.81
.nodeset v(xdut.xbias.c3)=0.84 v(xdut.xbias.gc)=0.76 v(xdut.xbias.su)=1.76
