.subckt cmos_mux2 d0 d1 sel selb q vdd vss

* INPUT INVERTERS
* 2u/1u: light data pins
XMP6 d1b d1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMN6 d1b d1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMP7 d0b d0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMN7 d0b d0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* D1 BRANCH
* 4u/2u stacked, as in the latch, so the select pins keep their load
XMP1 p1 d1b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMP2 x selb p1 vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMN2 x sel n1 vss sg13_lv_nmos w=2u l=0.13u ng=1
XMN1 n1 d1b vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* D0 BRANCH
XMP3 p0 d0b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMP4 x sel p0 vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMN4 x selb n0 vss sg13_lv_nmos w=2u l=0.13u ng=1
XMN3 n0 d0b vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* OUTPUT TAPER
* x carries both branches' drains, so it drives only a small inverter ahead of the output.
* 3.5u/2u: NMOS widened to bring the rise of q level with its fall
XMP8 y x vdd vdd sg13_lv_pmos w=3.5u l=0.13u ng=2
XMN8 y x vss vss sg13_lv_nmos w=2u l=0.13u ng=1
* 10u/5u: fanout near 1 into the driver's splitter
XMP5 q y vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4
XMN5 q y vss vss sg13_lv_nmos w=5u l=0.13u ng=2

* WIRE ESTIMATES
* 0.2 fF/um: 5 um for each input and for y, 10 um joining the two branches, 15 um to the next cell's input
Cwire_d0b d0b vss 1f
Cwire_d1b d1b vss 1f
Cwire_x x vss 2f
Cwire_y y vss 1f
Cwire_q q vss 3f
.ends cmos_mux2
