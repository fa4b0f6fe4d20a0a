* ikamix: receive front end, RF 24-28 GHz to IF 2-6 GHz
.subckt ikamix rfin lop lon ifp ifn en vcc gnd
* The sign-off supplies the leaves, so none is included here.
Xbias en vcc gnd ib1 ib2 imix ibuf bias
Xlna rfin rf2 vcc gnd ib1 ib2 lna
Xmix rf2 lop lon mifp mifn vcc gnd imix mixer
Xbuf mifp mifn ifp ifn vcc gnd ibuf ifbuf
.ends ikamix
