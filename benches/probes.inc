* block-current probes
* The stage currents flow in the LNA's and the mixer's emitter coils, and the buffer's in its
* follower collectors.
.save i(l.xdut.xlna.xle1.l1) i(l.xdut.xlna.xle2.l1) i(l.xdut.xmix.xle.l1)
.save @q.xdut.xbuf.xqfp1.qnpn13g2[ic] @q.xdut.xbuf.xqfp2.qnpn13g2[ic]
.save @q.xdut.xbuf.xqfn1.qnpn13g2[ic] @q.xdut.xbuf.xqfn2.qnpn13g2[ic]
