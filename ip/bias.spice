* bias: PTAT reference cell with start-up and enable
.subckt bias en vcc vss ib1 ib2 imix ibuf
* enable buffer
* The second inverter is weak (L = 2 um) to soften the edges that couple into su, pg and qb.
XMI1P enb en vcc vcc sg13_hv_pmos w=2u l=0.4u
XMI1N enb en vss vss sg13_hv_nmos w=1u l=0.45u
XMI2P enbuf enb vcc vcc sg13_hv_pmos w=1u l=2u
XMI2N enbuf enb vss vss sg13_hv_nmos w=0.5u l=2u

* PTAT core, 16 uA a branch
* Q1 as 2 and Q2 as 16 single-emitter instances (ratio 1:8), because the kit draws the HBT area
* mismatch per instance and more instances average the dVBE error.
XQ1A qb qb vss vss npn13G2 Nx=1
XQ1B qb qb vss vss npn13G2 Nx=1
XQ2A pg qb qe vss npn13G2 Nx=1
XQ2B pg qb qe vss npn13G2 Nx=1
XQ2C pg qb qe vss npn13G2 Nx=1
XQ2D pg qb qe vss npn13G2 Nx=1
XQ2E pg qb qe vss npn13G2 Nx=1
XQ2F pg qb qe vss npn13G2 Nx=1
XQ2G pg qb qe vss npn13G2 Nx=1
XQ2H pg qb qe vss npn13G2 Nx=1
XQ2I pg qb qe vss npn13G2 Nx=1
XQ2J pg qb qe vss npn13G2 Nx=1
XQ2K pg qb qe vss npn13G2 Nx=1
XQ2L pg qb qe vss npn13G2 Nx=1
XQ2M pg qb qe vss npn13G2 Nx=1
XQ2N pg qb qe vss npn13G2 Nx=1
XQ2O pg qb qe vss npn13G2 Nx=1
XQ2P pg qb qe vss npn13G2 Nx=1
* R1: VT ln 8 (54 mV) over 16 uA, 2 um wide for matching
XR1 qe vss vss rppd w=2u l=26.4u
* core mirror: L = 2 um, since its error adds to dVBE
XM2 pg pg vcc vcc sg13_hv_pmos w=21u l=2u ng=2
XM1 qb pg vcc vcc sg13_hv_pmos w=21u l=2u ng=2
* CPG: 0.15 pF gate filter
XCPG pg vcc cap_cmim w=10u l=10u
* CQB: 0.1 pF, slows the core's EN edges, which failed on 'timestep too small' without it
XCQB qb vss cap_cmim w=8u l=8u

* PTAT share: half a copy of Q2
* Q4 has 8 of Q2's emitters at the same 1 uA each and R4 = 2 x R1, so it sinks 8 of the 67 uA
* from x.
XQ4A x qb e4 vss npn13G2 Nx=1
XQ4B x qb e4 vss npn13G2 Nx=1
XQ4C x qb e4 vss npn13G2 Nx=1
XQ4D x qb e4 vss npn13G2 Nx=1
XQ4E x qb e4 vss npn13G2 Nx=1
XQ4F x qb e4 vss npn13G2 Nx=1
XQ4G x qb e4 vss npn13G2 Nx=1
XQ4H x qb e4 vss npn13G2 Nx=1
XR4A e4 r4m vss rppd w=2u l=26.4u
XR4B r4m vss vss rppd w=2u l=26.4u
* R2: VX / 59 uA, the CTAT share that flattens the outputs' temperature slope. It is rppd like
* R1, so both shares move with one sheet resistance.
XR2 x vss vss rppd w=2u l=105.5u

* regulation loop
* Loop: x up, Q3 takes more, XM8 and XM8B less, gc up, XM5 less, x down. Every node is
* diode-loaded. XM7 feeds 12 uA, about 7 uA in Q3 and 5 uA in XM8, copied x3.3 by XM8B into XM6.
* RE (12.5 kohm) divides Q3's gm by about 4 and adds a PTAT Ic3*RE to VX.
XQ3 c3 x e3 vss npn13G2 Nx=1
XRE e3 vss vss rppd w=2u l=96.8u
XM7 c3 pg vcc vcc sg13_hv_pmos w=16u l=2u
XM8 c3 c3 vss vss sg13_hv_nmos w=1.5u l=1u
XM8B gc c3 vss vss sg13_hv_nmos w=5u l=1u
XM6 gc gc vcc vcc sg13_hv_pmos w=5.6u l=1u
* XM5: 5 x XM6, IREF = 8 uA (Q4) + 59 uA (R2) = 67 uA
XM5 x gc vcc vcc sg13_hv_pmos w=28u l=1u ng=2
* CGC: 5.4 pF dominant pole, to vcc like the gates so that a supply step leaves the outputs' VSG
XCGC gc vcc cap_cmim w=60u l=60u

* outputs, 3 x XM5 = 200 uA each
* L = 1 um for output resistance at a port of 0.7 to 1.25 V from 1.71 V, with little gate
* capacitance on gc for a fast start.
XMO1 ib1 gc vcc vcc sg13_hv_pmos w=84u l=1u ng=6
XMO2 ib2 gc vcc vcc sg13_hv_pmos w=84u l=1u ng=6
XMO3 imix gc vcc vcc sg13_hv_pmos w=84u l=1u ng=6
XMO4 ibuf gc vcc vcc sg13_hv_pmos w=84u l=1u ng=6

* start-up
* XMSU injects into qb while su is low. XMSNS pulls su high once the core runs, and the weak
* XMSPD (L = 20 um) is then the start-up's only current.
XMSU qb su vcc vcc sg13_hv_pmos w=1u l=1u
XMSNS su pg vcc vcc sg13_hv_pmos w=4u l=2u
XMSPD su enbuf vss vss sg13_hv_nmos w=0.3u l=20u

* shut-down at EN low
XMOFFP pg enbuf vcc vcc sg13_hv_pmos w=2u l=0.4u
XMOFFC gc enbuf vcc vcc sg13_hv_pmos w=2u l=0.4u
XMOFFN qb enb vss vss sg13_hv_nmos w=1u l=1u
XMSPU su enbuf vcc vcc sg13_hv_pmos w=1u l=0.4u
.ends bias
