.subckt cmos_latch d ck ckb q vdd vss

* INPUT INVERTER
* 2u/1u: a light data pin, and a sharp edge into the clocked stage
XMP0 db d vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMN0 db d vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* CLOCKED INVERTER
* 4u/2u stacked, the clock-pin load the transmit tree and the demux were sized for
XMP1 pa db vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMP2 x ckb pa vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMN2 x ck na vss sg13_lv_nmos w=2u l=0.13u ng=1
XMN1 na db vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* OUTPUT TAPER
* The stack drives only a small inverter, so x stays fast, and the larger one takes the load.
* 2.5u/1.5u: NMOS widened to bring the rise of q level with its fall
XMP3 y x vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1
XMN3 y x vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
* 6u/3u: a mux and a latch input and the wire to them
XMP6 q y vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
XMN6 q y vss vss sg13_lv_nmos w=3u l=0.13u ng=1

* KEEPER
* minimum width, fed back from y
XMP4 pb y vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMP5 x ck pb vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN5 x ckb nb vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMN4 nb y vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* WIRE ESTIMATES
* 0.2 fF/um: 5 um for each node inside the cell, 15 um to the next cell's input
Cwire_db db vss 1f
Cwire_x x vss 1f
Cwire_y y vss 1f
Cwire_q q vss 3f
.ends cmos_latch
