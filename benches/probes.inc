* Block-current probes of the receiver (instance xdut), saved in every transient bench:
*   ic_lna1, ic_lna2  the emitter-degeneration coils of the LNA stages (all the stage's current)
*   ic_mix            the mixer transconductor's degeneration coil
*   ic_buf            the collectors of the IF-buffer emitter followers, two a side (the sinks' current)
.save i(l.xdut.xlna.xle1.l1) i(l.xdut.xlna.xle2.l1) i(l.xdut.xmix.xle.l1)
.save @q.xdut.xbuf.xqfp1.qnpn13g2[ic] @q.xdut.xbuf.xqfp2.qnpn13g2[ic]
.save @q.xdut.xbuf.xqfn1.qnpn13g2[ic] @q.xdut.xbuf.xqfn2.qnpn13g2[ic]
