.subckt clk_spine in out vdd vss

* BUFFERS
* 4u/2u: light load on the converter output
XMP1 a in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMN1 a in vss vss sg13_lv_nmos w=2u l=0.13u
* 28u/17u: 1 mm of wire and 17 line inputs with edges near 100 ps at the far end. At 15u the NMOS
* lengthened the high phase by 5.4 ps at typical and 6.9 ps at slow, 0 C, which the delay lines no
* longer take back, so the sampling clock's high phase ran 7.6 and 11.1 ps long behind the trim.
XMP2 w0 a vdd vdd sg13_lv_pmos w=28u l=0.13u ng=8
XMN2 w0 a vss vss sg13_lv_nmos w=17u l=0.13u ng=4

* WIRE
* 1 mm in four 250 um sections, wire estimate at 0.1 ohm/um and 0.2 fF/um, and 10 um between the buffers
Cwire_a a vss 2f
Cwire_0 w0 vss 25f
Rwire_1 w0 w1 25
Cwire_1 w1 vss 50f
Rwire_2 w1 w2 25
Cwire_2 w2 vss 50f
Rwire_3 w2 w3 25
Cwire_3 w3 vss 50f
Rwire_4 w3 out 25
Cwire_4 out vss 25f

* OTHER DELAY LINE INPUTS
* The input stage of rx_delay, four lines at the end of each section. The simulated line is the 17th, at the far end.
XMP3 d1 w1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u m=4
XMN3 d1 w1 vss vss sg13_lv_nmos w=0.6u l=0.13u m=4
XMP4 d2 w2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u m=4
XMN4 d2 w2 vss vss sg13_lv_nmos w=0.6u l=0.13u m=4
XMP5 d3 w3 vdd vdd sg13_lv_pmos w=1.2u l=0.13u m=4
XMN5 d3 w3 vss vss sg13_lv_nmos w=0.6u l=0.13u m=4
XMP6 d4 out vdd vdd sg13_lv_pmos w=1.2u l=0.13u m=4
XMN6 d4 out vss vss sg13_lv_nmos w=0.6u l=0.13u m=4
.ends clk_spine
