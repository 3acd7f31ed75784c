.subckt rx_dac pad c0 c1 c2 c3 c4 c5 c6 nb vdd vss

* LOCAL REFERENCE
* The unit current comes from an rppd from vdd into an NMOS diode, not from the SoC's reference.
* It rises at fast and falls at slow, as the termination's conductance does, which narrows the
* spread of the step at the pad over the corners. The nb pin is left unused.
* about 11 kohm, 50 uA at typical
XRR vdd nbl vss rppd w=0.5u l=21.5u
* NMOS unit diode, 2u l=1u
XMR2 nbl nbl vss vss sg13_lv_nmos w=2u l=1u
XCR nbl vss cap_cmim w=26u l=26u
* follower-driven PMOS unit as in rx_bias, 50 uA
XMR1 pdl nbl vss vss sg13_lv_nmos w=2u l=1u
XMR0 pdl pbl vdd vdd sg13_lv_pmos w=4u l=1u
* 24u at about 50 uA: a small Vgs keeps the unit's Vsd near 0.6 V, close to that of the sources
XMRF vdd pdl pbl vss sg13_lv_nmos w=24u l=1u
* about 5 kohm, so pbl recovers from a bit's gate charge within 20 ns
XRRF pbl vss vss rppd w=0.5u l=9.5u
XCRF pdl vdd cap_cmim w=26u l=26u

* CODE DECODE
* Sign and magnitude: c6=1 sources c[5:0] units, c6=0 sinks the complement of c[5:0] plus one unit,
* so code n gives n-64 units. Minimum-size gates, because the code only moves during training.
XIS0 c6b c6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XIS1 c6b c6 vss vss sg13_lv_nmos w=0.3u l=0.13u
* bit 0
XNA0p upb0 c6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XNB0p upb0 c0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XNA0n upb0 c6 na0 vss sg13_lv_nmos w=0.6u l=0.13u
XNB0n na0 c0 vss vss sg13_lv_nmos w=0.6u l=0.13u
XNI0p up0 upb0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XNI0n up0 upb0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XOA0p no0 c6 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XOB0p dn0 c0 no0 vdd sg13_lv_pmos w=1.2u l=0.13u
XOA0n dn0 c6 vss vss sg13_lv_nmos w=0.3u l=0.13u
XOB0n dn0 c0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XOI0p dnb0 dn0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XOI0n dnb0 dn0 vss vss sg13_lv_nmos w=0.3u l=0.13u
* bit 1
XNA1p upb1 c6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XNB1p upb1 c1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XNA1n upb1 c6 na1 vss sg13_lv_nmos w=0.6u l=0.13u
XNB1n na1 c1 vss vss sg13_lv_nmos w=0.6u l=0.13u
XNI1p up1 upb1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XNI1n up1 upb1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XOA1p no1 c6 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XOB1p dn1 c1 no1 vdd sg13_lv_pmos w=1.2u l=0.13u
XOA1n dn1 c6 vss vss sg13_lv_nmos w=0.3u l=0.13u
XOB1n dn1 c1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XOI1p dnb1 dn1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XOI1n dnb1 dn1 vss vss sg13_lv_nmos w=0.3u l=0.13u
* bit 2
XNA2p upb2 c6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XNB2p upb2 c2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XNA2n upb2 c6 na2 vss sg13_lv_nmos w=0.6u l=0.13u
XNB2n na2 c2 vss vss sg13_lv_nmos w=0.6u l=0.13u
XNI2p up2 upb2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XNI2n up2 upb2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XOA2p no2 c6 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XOB2p dn2 c2 no2 vdd sg13_lv_pmos w=1.2u l=0.13u
XOA2n dn2 c6 vss vss sg13_lv_nmos w=0.3u l=0.13u
XOB2n dn2 c2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XOI2p dnb2 dn2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XOI2n dnb2 dn2 vss vss sg13_lv_nmos w=0.3u l=0.13u
* bit 3
XNA3p upb3 c6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XNB3p upb3 c3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XNA3n upb3 c6 na3 vss sg13_lv_nmos w=0.6u l=0.13u
XNB3n na3 c3 vss vss sg13_lv_nmos w=0.6u l=0.13u
XNI3p up3 upb3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XNI3n up3 upb3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XOA3p no3 c6 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XOB3p dn3 c3 no3 vdd sg13_lv_pmos w=1.2u l=0.13u
XOA3n dn3 c6 vss vss sg13_lv_nmos w=0.3u l=0.13u
XOB3n dn3 c3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XOI3p dnb3 dn3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XOI3n dnb3 dn3 vss vss sg13_lv_nmos w=0.3u l=0.13u
* bit 4
XNA4p upb4 c6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XNB4p upb4 c4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XNA4n upb4 c6 na4 vss sg13_lv_nmos w=0.6u l=0.13u
XNB4n na4 c4 vss vss sg13_lv_nmos w=0.6u l=0.13u
XNI4p up4 upb4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XNI4n up4 upb4 vss vss sg13_lv_nmos w=0.3u l=0.13u
XOA4p no4 c6 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XOB4p dn4 c4 no4 vdd sg13_lv_pmos w=1.2u l=0.13u
XOA4n dn4 c6 vss vss sg13_lv_nmos w=0.3u l=0.13u
XOB4n dn4 c4 vss vss sg13_lv_nmos w=0.3u l=0.13u
XOI4p dnb4 dn4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XOI4n dnb4 dn4 vss vss sg13_lv_nmos w=0.3u l=0.13u
* bit 5
XNA5p upb5 c6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XNB5p upb5 c5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XNA5n upb5 c6 na5 vss sg13_lv_nmos w=0.6u l=0.13u
XNB5n na5 c5 vss vss sg13_lv_nmos w=0.6u l=0.13u
XNI5p up5 upb5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XNI5n up5 upb5 vss vss sg13_lv_nmos w=0.3u l=0.13u
XOA5p no5 c6 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XOB5p dn5 c5 no5 vdd sg13_lv_pmos w=1.2u l=0.13u
XOA5n dn5 c6 vss vss sg13_lv_nmos w=0.3u l=0.13u
XOB5n dn5 c5 vss vss sg13_lv_nmos w=0.3u l=0.13u
XOI5p dnb5 dn5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XOI5n dnb5 dn5 vss vss sg13_lv_nmos w=0.3u l=0.13u

* SOURCES
* The sources and sinks are switched at their gates, not in series with the pad. A series switch
* left the PMOS source below its 0.44 V Vdsat with the pad high.
* minimum-size gate switches: pbl while a bit is on, vdd while it is off
XPT0 pbl up0 gp0 vss sg13_lv_nmos w=0.6u l=0.13u
XPU0 gp0 up0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XPT1 pbl up1 gp1 vss sg13_lv_nmos w=0.6u l=0.13u
XPU1 gp1 up1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XPT2 pbl up2 gp2 vss sg13_lv_nmos w=0.6u l=0.13u
XPU2 gp2 up2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XPT3 pbl up3 gp3 vss sg13_lv_nmos w=0.6u l=0.13u
XPU3 gp3 up3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XPT4 pbl up4 gp4 vss sg13_lv_nmos w=0.6u l=0.13u
XPU4 gp4 up4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XPT5 pbl up5 gp5 vss sg13_lv_nmos w=0.6u l=0.13u
XPU5 gp5 up5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
* 2.9u l=1u: 36 uA unit from the 50 uA PMOS unit
XPS0 pad gp0 vdd vdd sg13_lv_pmos w=2.9u l=1u m=1
XPS1 pad gp1 vdd vdd sg13_lv_pmos w=2.9u l=1u m=2
XPS2 pad gp2 vdd vdd sg13_lv_pmos w=2.9u l=1u m=4
XPS3 pad gp3 vdd vdd sg13_lv_pmos w=2.9u l=1u m=8
XPS4 pad gp4 vdd vdd sg13_lv_pmos w=2.9u l=1u m=16
XPS5 pad gp5 vdd vdd sg13_lv_pmos w=2.9u l=1u m=32

* SINKS
* minimum-size gate switches: nbl through a transmission gate while a bit is on, vss while it is off
XNT0 nbl dn0 gn0 vss sg13_lv_nmos w=0.6u l=0.13u
XNP0 nbl dnb0 gn0 vdd sg13_lv_pmos w=0.6u l=0.13u
XND0 gn0 dnb0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XNT1 nbl dn1 gn1 vss sg13_lv_nmos w=0.6u l=0.13u
XNP1 nbl dnb1 gn1 vdd sg13_lv_pmos w=0.6u l=0.13u
XND1 gn1 dnb1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XNT2 nbl dn2 gn2 vss sg13_lv_nmos w=0.6u l=0.13u
XNP2 nbl dnb2 gn2 vdd sg13_lv_pmos w=0.6u l=0.13u
XND2 gn2 dnb2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XNT3 nbl dn3 gn3 vss sg13_lv_nmos w=0.6u l=0.13u
XNP3 nbl dnb3 gn3 vdd sg13_lv_pmos w=0.6u l=0.13u
XND3 gn3 dnb3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XNT4 nbl dn4 gn4 vss sg13_lv_nmos w=0.6u l=0.13u
XNP4 nbl dnb4 gn4 vdd sg13_lv_pmos w=0.6u l=0.13u
XND4 gn4 dnb4 vss vss sg13_lv_nmos w=0.3u l=0.13u
XNT5 nbl dn5 gn5 vss sg13_lv_nmos w=0.6u l=0.13u
XNP5 nbl dnb5 gn5 vdd sg13_lv_pmos w=0.6u l=0.13u
XND5 gn5 dnb5 vss vss sg13_lv_nmos w=0.3u l=0.13u
XNT6 nbl c6b gn6 vss sg13_lv_nmos w=0.6u l=0.13u
XNP6 nbl c6 gn6 vdd sg13_lv_pmos w=0.6u l=0.13u
XND6 gn6 c6 vss vss sg13_lv_nmos w=0.3u l=0.13u
* 1.45u l=1u: 36 uA unit from the 50 uA NMOS unit
XNS0 pad gn0 vss vss sg13_lv_nmos w=1.45u l=1u m=1
XNS1 pad gn1 vss vss sg13_lv_nmos w=1.45u l=1u m=2
XNS2 pad gn2 vss vss sg13_lv_nmos w=1.45u l=1u m=4
XNS3 pad gn3 vss vss sg13_lv_nmos w=1.45u l=1u m=8
XNS4 pad gn4 vss vss sg13_lv_nmos w=1.45u l=1u m=16
XNS5 pad gn5 vss vss sg13_lv_nmos w=1.45u l=1u m=32
* extra unit while c6=0, so code 63 sinks one unit
XNS6 pad gn6 vss vss sg13_lv_nmos w=1.45u l=1u

* WIRE ESTIMATES
* 0.2 fF/um on lower metal: the 127 source and sink drains share a 60 um bus to the pad,
* and the unit gate lines run 60 um along them
Cwire_pad pad vss 12f
Cwire_pbl pbl vss 12f
Cwire_nbl nbl vss 12f

.ends rx_dac
