.subckt clk_spine in out vdd vss

* BUFFERS
* 8u/4u: fanout near 5 into the output stage; at 4u/2u the far end rose in 159 ps at slow
XMP1 a in vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
XMN1 a in vss vss sg13_lv_nmos w=4u l=0.13u
* 40u/24u: 1 mm of wire and 33 line inputs, edges of 128 ps or less at the far end at slow. The 28u/17u
* sized for 17 lines rose in 170 ps at slow. The NMOS keeps its share, because a 15u NMOS against 28u
* lengthened the high phase by 5.4 ps at typical and 6.9 ps at slow, 0 C.
XMP2 w0 a vdd vdd sg13_lv_pmos w=40u l=0.13u ng=10
XMN2 w0 a vss vss sg13_lv_nmos w=24u l=0.13u ng=6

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
* The input stage of rx_delay, eight lines at the end of each section, two a bit and the reference
* line. The simulated line is the 33rd, at the far end.
XMP3 d1 w1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u m=8
XMN3 d1 w1 vss vss sg13_lv_nmos w=0.6u l=0.13u m=8
XMP4 d2 w2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u m=8
XMN4 d2 w2 vss vss sg13_lv_nmos w=0.6u l=0.13u m=8
XMP5 d3 w3 vdd vdd sg13_lv_pmos w=1.2u l=0.13u m=8
XMN5 d3 w3 vss vss sg13_lv_nmos w=0.6u l=0.13u m=8
XMP6 d4 out vdd vdd sg13_lv_pmos w=1.2u l=0.13u m=8
XMN6 d4 out vss vss sg13_lv_nmos w=0.6u l=0.13u m=8
.ends clk_spine
