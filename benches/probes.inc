* Block-current probes of the receiver (instance xdut), saved in every transient bench:
*   ic_lna1, ic_lna2  the emitter-degeneration coils of the LNA stages (all the stage's current)
*   ic_mix            the mixer transconductor's degeneration coil
*   ic_buf            the collectors of the two IF-buffer emitter followers (the two sinks' current)
.save i(l.xdut.xlna.xle1.l1) i(l.xdut.xlna.xle2.l1) i(l.xdut.xmix.xle.l1)
.save @q.xdut.xbuf.xqfp.qnpn13g2[ic] @q.xdut.xbuf.xqfn.qnpn13g2[ic]
