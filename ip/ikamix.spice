* ikamix: receive front end, RF 24-28 GHz to IF 2-6 GHz (LO 22 GHz, low side)
* A level above the leaves: bias cell, LNA (core + coils), mixer, IF buffer; ports in the README.
* The leaves (lna_core, mixer, ifbuf, bias) are supplied by the sign-off, so no leaf is included.
.subckt ikamix rfin lop lon ifp ifn en vcc gnd
* reference currents (200 uA each at tt) from the bias cell to each block's mirror
Xbias en vcc gnd ib1 ib2 imix ibuf bias
* two-stage cascode LNA, 50 ohm in and out
Xlna rfin rf2 vcc gnd ib1 ib2 lna
* single-balanced mixer, 50 ohm RF input matched to the LNA output
Xmix rf2 lop lon mifp mifn vcc gnd imix mixer
* differential emitter-follower IF buffer
Xbuf mifp mifn ifp ifn vcc gnd ibuf ifbuf
.ends ikamix
