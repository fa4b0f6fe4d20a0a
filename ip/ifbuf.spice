* ifbuf: differential emitter-follower IF buffer of ikamix.
* Ports: inp inn outp outn vcc gnd ibuf
*   inp/inn   DC-coupled from the mixer's ifp/ifn (~1.74 V at tt)
*   outp/outn emitter outputs (~0.90 V at tt), into the bench's AC-coupled 100 ohm differential load
*   ibuf      200 uA reference current sunk here (bias cell sources it from VCC); port at ~0.95 V
* Measured (tt, development harness build/dev/mix, not committed): voltage gain -1.7 dB at 4 GHz into 100 ohm differential (buf);
* OIP3 +13.9 dBm from a 177 ohm source (buf2t). Current 8.1 mA (tt), 7.7 (slow_hot), 8.2
* (fast_cold), ideal reference; mismatch sigma 2.1 % (20 samples, tt).
.subckt ifbuf inp inn outp outn vcc gnd ibuf
*** reference: 1 unit, diode-connected through the matched N*RB = 5.93 kohm (20 x RB, by .op)
XQREF ibuf vbr qre gnd npn13G2 Nx=1
* REREF: 748 ohm (by .op), 0.15 V at 200 uA, against REKP/REKN (35 ohm, 0.14 V at 4 mA) in the
* sinks: the emitter degeneration cuts the mismatch of the one-instance reference (the kit draws a
* 10 % area error per HBT instance) from sigma 13 % to 2 % of the buffer current (dev runs).
XREREF qre gnd gnd rppd w=1u l=2.64u
XRBR  ibuf vbr gnd rppd w=0.5u l=11.4u
* CVBB: 1 pF MIM, keeps the two sinks' bases from coupling the sides.
XCVBB ibuf gnd cap_cmim w=25u l=25u
*** emitter followers: 4 mA each side, 2 x Nx=5 = 10 units (0.4 mA/unit). The kit's RE = 28.5 ohm
* per unit and IKF = 2.25 mA per unit: with 3 units the follower's output resistance was ~20 ohm (gain
* -3 dB into 50 ohm, dev run); 10 units: -1.8 dB (-1.7 dB once the sinks were degenerated); 15
* units gave -1.6 dB and no better OIP3.
XQFP1 vcc inp outp gnd npn13G2 Nx=5
XQFP2 vcc inp outp gnd npn13G2 Nx=5
XQFN1 vcc inn outn gnd npn13G2 Nx=5
XQFN2 vcc inn outn gnd npn13G2 Nx=5
*** current sinks: 4 mA each side, 4 x Nx=5 + 1 x Nx=1 = 21 units against the 1-unit reference: the
* sinks' 2 x 4 mA/beta base current comes out of the 200 uA reference (-4 % at tt); the 21st unit
* restores it. Base via RB = 301 ohm. Sink VCE 0.76 V at tt, 0.63 V at slow_cold.
XRBP ibuf kbp gnd rppd w=1u l=0.9u
* CKP/CKN: 2 pF MIM at each sink base: without it the sinks' Cbc drives the base through RB, and
* gm*RB ~ 46 multiplies it into ~2.8 pF on the output (buffer gain -4.8 dB at 4 GHz, dev run).
XCKP kbp gnd cap_cmim w=36u l=36u
XQKP1 outp kbp kep gnd npn13G2 Nx=5
XQKP2 outp kbp kep gnd npn13G2 Nx=5
XQKP3 outp kbp kep gnd npn13G2 Nx=5
XQKP4 outp kbp kep gnd npn13G2 Nx=5
XQKP5 outp kbp kep gnd npn13G2 Nx=1
XREKP kep gnd gnd rppd w=8u l=0.8u
XRBN ibuf kbn gnd rppd w=1u l=0.9u
XCKN kbn gnd cap_cmim w=36u l=36u
XQKN1 outn kbn ken gnd npn13G2 Nx=5
XQKN2 outn kbn ken gnd npn13G2 Nx=5
XQKN3 outn kbn ken gnd npn13G2 Nx=5
XQKN4 outn kbn ken gnd npn13G2 Nx=5
XQKN5 outn kbn ken gnd npn13G2 Nx=1
XREKN ken gnd gnd rppd w=8u l=0.8u
.ends ifbuf
