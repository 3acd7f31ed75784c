.subckt cmos_div2 ck ckb rstb q qb vdd vss

* MASTER, TRANSPARENT WHILE CK IS LOW
* 2u/1u stacked, light internal load
XMP1 p1 qi vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMP2 m ck p1 vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMN2 m ckb n1 vss sg13_lv_nmos w=1u l=0.13u ng=1
XMN1 n1 qi vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* master keeper, minimum size
XMP3 mb m vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN3 mb m vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP4 p2 mb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMP5 m ckb p2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN5 m ck n2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMN4 n2 mb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* SLAVE, TRANSPARENT WHILE CK IS HIGH
XMP6 p3 m vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMP7 s ckb p3 vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMN7 s ck n3 vss sg13_lv_nmos w=1u l=0.13u ng=1
XMN6 n3 m vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* slave keeper, fed back from qi
XMP8 p4 qi vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMP9 s ck p4 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN9 s ckb n4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMN8 n4 qi vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* RESET
* qi = nor(s, rst), so rstb low forces q low without fighting the slave
XMP10 rst rstb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN10 rst rstb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* 4u stacked PMOS: rising edge close to the falling one
XMP11 p5 rst vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMP12 qi s p5 vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMN12 qi s vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMN11 qi rst vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* OUTPUTS
* qi also feeds the master and the slave keeper, so the outputs are buffered off it
XMP13 qb qi vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
XMN13 qb qi vss vss sg13_lv_nmos w=3u l=0.13u ng=1
* 4u/2u: fanout of 3 into the output inverter, which keeps q's edges under 60 ps at slow
XMP14 qx qi vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMN14 qx qi vss vss sg13_lv_nmos w=2u l=0.13u ng=1
* 8u/4u: fanout near 1 into a clock buffer and the next divider
XMP15 q qx vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
XMN15 q qx vss vss sg13_lv_nmos w=4u l=0.13u ng=2

* WIRE ESTIMATES
* 0.2 fF/um: 5 um for the latch nodes, 15 um for qi (four gates across the cell), 15 um for each output
Cwire_m m vss 1f
Cwire_s s vss 1f
Cwire_qi qi vss 3f
Cwire_rst rst vss 1f
Cwire_q q vss 3f
Cwire_qb qb vss 3f
.ends cmos_div2
