.subckt tx_bit d0 d1 d2 d3 d4 d5 d6 d7 ck1g ck1gb ck500 ck500b ck250 ck250b park pad vddtx vdd vss

* Each 2:1 stage shows its earlier input while its clock is low and its later input while it is high.
* The earlier input is retimed by one latch open on the high phase, the later by that and a second
* latch open on the low phase, so each mux input only changes while the other one is selected.

* LEVEL 1, 250 MHZ
* d0 then d4
Xp0 d0 ck250 ck250b p0 vdd vss cmos_latch
Xp1 d4 ck250 ck250b p1 vdd vss cmos_latch
Xp2 p1 ck250b ck250 p2 vdd vss cmos_latch
Xpm p0 p2 ck250 ck250b sp vdd vss cmos_mux2
* d2 then d6
Xq0 d2 ck250 ck250b q0 vdd vss cmos_latch
Xq1 d6 ck250 ck250b q1 vdd vss cmos_latch
Xq2 q1 ck250b ck250 q2 vdd vss cmos_latch
Xqm q0 q2 ck250 ck250b sq vdd vss cmos_mux2
* d1 then d5
Xr0 d1 ck250 ck250b r0 vdd vss cmos_latch
Xr1 d5 ck250 ck250b r1 vdd vss cmos_latch
Xr2 r1 ck250b ck250 r2 vdd vss cmos_latch
Xrm r0 r2 ck250 ck250b sr vdd vss cmos_mux2
* d3 then d7
Xs0 d3 ck250 ck250b s0 vdd vss cmos_latch
Xs1 d7 ck250 ck250b s1 vdd vss cmos_latch
Xs2 s1 ck250b ck250 s2 vdd vss cmos_latch
Xsm s0 s2 ck250 ck250b ss vdd vss cmos_mux2

* LEVEL 2, 500 MHZ
* even bits: d0 d4 then d2 d6
Xe0 sp ck500 ck500b e0 vdd vss cmos_latch
Xe1 sq ck500 ck500b e1 vdd vss cmos_latch
Xe2 e1 ck500b ck500 e2 vdd vss cmos_latch
Xem e0 e2 ck500 ck500b even vdd vss cmos_mux2
* odd bits: d1 d5 then d3 d7
Xo0 sr ck500 ck500b o0 vdd vss cmos_latch
Xo1 ss ck500 ck500b o1 vdd vss cmos_latch
Xo2 o1 ck500b ck500 o2 vdd vss cmos_latch
Xom o0 o2 ck500 ck500b odd vdd vss cmos_mux2

* LEVEL 3, HALF-RATE MUX AT 1 GHZ
* The 500 MHz data arrive about 400 ps after the rising edge of ck1g, near its falling edge, so
* this level retimes on the low phase first and shows its earlier input while ck1g is high.
Xh0 even ck1gb ck1g h0 vdd vss cmos_latch
Xh1 odd ck1gb ck1g h1 vdd vss cmos_latch
Xh2 h1 ck1g ck1gb h2 vdd vss cmos_latch
Xhm h2 h0 ck1g ck1gb serial vdd vss cmos_mux2

* SPLITTER
* dinb goes through one more stage than din, which holds back the pull-down gates to match
* the slower pull-up chain in the driver. The first stages are small to load the final mux lightly.
XMP1 u1 serial vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
XMN1 u1 serial vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMP3 v1 serial vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMN3 v1 serial vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMP4 v2 v1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
XMN4 v2 v1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
* Output stages are skewed so that din rises and dinb falls early. This brings the pad's rising
* edge, which waits on the slower pull-up, level with its falling edge (50 % duty at the pad).
XMP2 din u1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
XMN2 din u1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMP5 dinb v2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMN5 dinb v2 vss vss sg13_lv_nmos w=4u l=0.13u ng=1

* WIRE ESTIMATES
* 0.2 fF/um: 10 um between the splitter's stages, 20 um on to the driver. The tree's nets carry the
* estimates of the cells that drive them.
Cwire_u1 u1 vss 2f
Cwire_v1 v1 vss 2f
Cwire_v2 v2 vss 2f
Cwire_din din vss 4f
Cwire_dinb dinb vss 4f

* DRIVER AND PAD
Xdrv din dinb park pad vddtx vdd vss tx_driver
Xpad pad vdd vss io_pad
.ends tx_bit
