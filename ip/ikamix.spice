* ikamix: receive front end, RF 24-28 GHz to IF 2-6 GHz with a 22 GHz LO (low side).
* A level above the leaves (never drawn): bias cell, LNA (core + coils), mixer, IF buffer.
* Ports as the plan of record, "Ports": rfin lop lon ifp ifn en vcc gnd.
*   rfin     RF input, 50 ohm, 24-28 GHz
*   lop lon  LO input, 22 GHz, differential, each from a 50 ohm source (AC-coupled inside the mixer)
*   ifp ifn  IF output, 2-6 GHz, differential, to an AC-coupled 100 ohm load
*   en       enable, 1.8 V CMOS (high = on)
* The leaves (lna_core, mixer, ifbuf, bias) are supplied by the sign-off; this file holds
* only the connections, so it includes no leaf.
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
