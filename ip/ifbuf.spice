* ifbuf: differential emitter-follower IF buffer
.subckt ifbuf inp inn outp outn vcc vss ibuf

* reference, diode-connected through RBR = 20 x RB
XQREF ibuf vbr qre vss npn13G2 Nx=1
* REREF: 0.15 V at 200 uA against 0.14 V in the sinks, to cut the one-instance reference's mismatch
XREREF qre vss vss rppd w=1u l=2.64u
XRBR  ibuf vbr vss rppd w=0.5u l=11.4u
* CVBB: 1 pF, keeps the two sinks' bases from coupling the sides
XCVBB ibuf vss cap_cmim w=25u l=25u

* emitter followers, 4 mA a side
* Ten units a side (0.4 mA a unit), because the kit's emitter resistance and IKF make a smaller
* follower too resistive to drive 50 ohm.
* RSP/RSN: 126 ohm base stoppers. Each follower drives the sinks' capacitance, so its input goes
* negative from a few GHz up. The common mode with the floating load sets their size: behind the
* collector node it reads -106 ohm at 1.8 GHz at fast_cold, where these leave 10 ohm.
XRSP inp bp vss rppd w=2u l=0.71u
XRSN inn bn vss rppd w=2u l=0.71u
XQFP1 vcf bp outp vss npn13G2 Nx=5
XQFP2 vcf bp outp vss npn13G2 Nx=5
XQFN1 vcf bn outn vss npn13G2 Nx=5
XQFN2 vcf bn outn vss npn13G2 Nx=5

* current sinks, 4 mA a side
* 21 units against the 1-unit reference. The 21st unit restores the sinks' base current, which
* comes out of the reference. Base via RB = 0.3 kohm.
XRBP ibuf kbp vss rppd w=1u l=0.9u
* CKP/CKN: 2 pF, or the sinks' Cbc through RB, times gm*RB (about 46), loads the output with picofarads
XCKP kbp vss cap_cmim w=36u l=36u
XQKP1 outp kbp kep vss npn13G2 Nx=5
XQKP2 outp kbp kep vss npn13G2 Nx=5
XQKP3 outp kbp kep vss npn13G2 Nx=5
XQKP4 outp kbp kep vss npn13G2 Nx=5
XQKP5 outp kbp kep vss npn13G2 Nx=1
XREKP kep vss vss rppd w=8u l=0.8u
XRBN ibuf kbn vss rppd w=1u l=0.9u
XCKN kbn vss cap_cmim w=36u l=36u
XQKN1 outn kbn ken vss npn13G2 Nx=5
XQKN2 outn kbn ken vss npn13G2 Nx=5
XQKN3 outn kbn ken vss npn13G2 Nx=5
XQKN4 outn kbn ken vss npn13G2 Nx=5
XQKN5 outn kbn ken vss npn13G2 Nx=1
XREKN ken vss vss rppd w=8u l=0.8u

* follower collector supply
* Keep the collectors off vcc. In common mode their currents add up in the supply, and behind the
* bond wire the collector swing, fed back through Cbc, drove the inputs to -250 to -560 ohm at 4
* to 6 GHz. RCF (10 ohm, 80 mV at 8 mA) isolates them and CDB (5 pF, -j8 ohm at 4 GHz) holds them
* at AC ground. The differential currents cancel at vcf, so gain and linearity do not see it.
XRCF vcc vcf vss rppd w=20u l=0.5u
XCDB vcf vss cap_cmim w=57.7u l=57.7u
.ends ifbuf
