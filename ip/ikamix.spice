* ikamix: receive front end, RF 24-28 GHz to IF 2-6 GHz
.subckt ikamix rfin lop lon ifp ifn en vcc vss
* The sign-off supplies the leaves, so none is included here.
Xbias en vcc vss ib1 ib2 imix ibuf bias
Xlna rfin rf2 vcc vss ib1 ib2 lna
Xmix rf2 lop lon mifp mifn vcc vss imix mixer
Xbuf mifp mifn ifp ifn vcc vss ibuf ifbuf
.ends ikamix
