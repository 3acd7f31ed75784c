.subckt cmos_latch d ck ckb q vdd vss

* INPUT CLOCKED INVERTER
* 4u/2u stacked: the stack drives the output inverter at fanout about 1.5
XMP1 pa d vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMP2 x ckb pa vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMN2 x ck na vss sg13_lv_nmos w=2u l=0.13u ng=1
XMN1 na d vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* OUTPUT INVERTER
* 6u/3u: fanout near 1 into a mux or latch input, for edges under 60 ps
XMP3 q x vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
XMN3 q x vss vss sg13_lv_nmos w=3u l=0.13u ng=1

* KEEPER
* minimum width, so it loads the internal node little
XMP4 pb q vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMP5 x ck pb vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN5 x ckb nb vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMN4 nb q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* WIRE ESTIMATES
* 0.2 fF/um: 5 um inside the cell, 15 um to the next cell's input
Cwire_x x vss 1f
Cwire_q q vss 3f
.ends cmos_latch
