.subckt cmos_mux2 d0 d1 sel selb q vdd vss

* D1 BRANCH
* 4u/2u stacked, as in the latch input stage
XMP1 p1 d1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMP2 x selb p1 vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMN2 x sel n1 vss sg13_lv_nmos w=2u l=0.13u ng=1
XMN1 n1 d1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* D0 BRANCH
XMP3 p0 d0 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMP4 x sel p0 vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMN4 x selb n0 vss sg13_lv_nmos w=2u l=0.13u ng=1
XMN3 n0 d0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* OUTPUT INVERTER
* 10u/5u: fanout near 1 into the next latch or the driver's splitter
XMP5 q x vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4
XMN5 q x vss vss sg13_lv_nmos w=5u l=0.13u ng=2

* WIRE ESTIMATES
* 0.2 fF/um: 10 um joining the two branches, 15 um to the next cell's input
Cwire_x x vss 2f
Cwire_q q vss 3f
.ends cmos_mux2
