* ifbuf: differential emitter-follower IF buffer
.subckt ifbuf inp inn outp outn vcc gnd ibuf
*** reference: 1 unit, diode-connected through the matched N*RB (RBR = 20 x RB)
XQREF ibuf vbr qre gnd npn13G2 Nx=1
* REREF: 0.15 V at 200 uA, against REKP/REKN (0.14 V at 4 mA) in the sinks: the emitter
* degeneration cuts the mismatch of the one-instance reference (the kit draws an area error per
* HBT instance; design notes, "Mixer and IF buffer").
XREREF qre gnd gnd rppd w=1u l=2.64u
XRBR  ibuf vbr gnd rppd w=0.5u l=11.4u
* CVBB: 1 pF MIM, keeps the two sinks' bases from coupling the sides.
XCVBB ibuf gnd cap_cmim w=25u l=25u
*** emitter followers: 4 mA each side, 2 x Nx=5 = 10 units (0.4 mA a unit).  The kit's emitter
* resistance and IKF per unit make a small follower resistive at its output, which loses gain
* into the 50 ohm load (design notes, "Mixer and IF buffer").
* RSP/RSN: 130 ohm base stoppers.  Each follower drives the sinks' capacitance, so its input
* resistance goes negative from a few GHz up: -11 to -17 ohm in differential mode, and down to
* -91 ohm in common mode with the floating load, which leaves the common mode unterminated (ifz
* bench, stiff supply).  A passive input is stable with any wiring at the IF port.  Against the
* input's -j1.4 kohm at 4 GHz the stopper costs about 0.14 dB of conversion gain.
XRSP inp bp gnd rppd w=2u l=0.74u
XRSN inn bn gnd rppd w=2u l=0.74u
XQFP1 vcf bp outp gnd npn13G2 Nx=5
XQFP2 vcf bp outp gnd npn13G2 Nx=5
XQFN1 vcf bn outn gnd npn13G2 Nx=5
XQFN2 vcf bn outn gnd npn13G2 Nx=5
*** current sinks: 4 mA each side, 4 x Nx=5 + 1 x Nx=1 = 21 units against the 1-unit reference: the
* sinks' 2 x 4 mA/beta base current comes out of the 200 uA reference; the 21st unit restores it.
* Base via RB = 0.3 kohm.
XRBP ibuf kbp gnd rppd w=1u l=0.9u
* CKP/CKN: 2 pF MIM at each sink base: without it the sinks' Cbc drives the base through RB, and
* gm*RB (about 46) multiplies it into picofarads on the output.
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
*** follower collector supply: RCF and CDB filter vcc for the four collectors
* In common mode the followers' collector currents add up in the supply; behind an inductive
* supply (the bond wire) the collector swing, fed back through each Cbc, drove the inputs to
* -250 to -560 ohm from 4 to 6 GHz (ifz bench).  RCF (about 10 ohm, 80 mV at 8 mA) isolates the
* collectors from vcc and CDB (5 pF, -j8 ohm at 4 GHz) holds them at AC ground; the differential
* collector currents cancel at vcf, so gain and linearity do not see it.
XRCF vcc vcf gnd rppd w=20u l=0.5u
XCDB vcf gnd cap_cmim w=57.7u l=57.7u
.ends ifbuf
