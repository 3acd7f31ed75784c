.subckt tx_clock ckin rstb run ck1g ck1gb ck500 ck500b ck250 ck250b pad vddtx vdd vss

* INPUT BUFFER
XMP0 a ckin vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMN0 a ckin vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* 1 GHZ TRUE CHAIN
* taper of about 3 a stage into the level-3 cells of 16 bits and the wire
XMP1 b a vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
XMN1 b a vss vss sg13_lv_nmos w=3u l=0.13u ng=1
XMP2 c b vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4
XMN2 c b vss vss sg13_lv_nmos w=10u l=0.13u ng=2
XMP3 ck1g c vdd vdd sg13_lv_pmos w=64u l=0.13u ng=16
XMN3 ck1g c vss vss sg13_lv_nmos w=32u l=0.13u ng=8

* 1 GHZ COMPLEMENT CHAIN
* The first stage is an always-on transmission gate in place of an inverter, so both chains have
* three stages of about the same delay.
XMP4 y vss a vdd sg13_lv_pmos w=6u l=0.13u ng=2
XMN4 y vdd a vss sg13_lv_nmos w=3u l=0.13u ng=1
XMP5 z y vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4
XMN5 z y vss vss sg13_lv_nmos w=10u l=0.13u ng=2
XMP6 ck1gb z vdd vdd sg13_lv_pmos w=64u l=0.13u ng=16
XMN6 ck1gb z vss vss sg13_lv_nmos w=32u l=0.13u ng=8
* cross-coupled pair pulls c and z into line, a fifth of the stages that drive them
XMP7 z c vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMN7 z c vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMP8 c z vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMN8 c z vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* RESET RETIMING
* open while ckin is low, so the dividers are released inside a low phase and first toggle
* on the next rising edge of ckin
Xrst rstb c z rsync vdd vss cmos_latch

* DIVIDE TO 500 MHZ
Xdiv1 z c rsync q500 q500b vdd vss cmos_div2
* 20u/10u then 64u/32u into the level-2 cells of 16 bits and the wire
XMP10 h1 q500 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4
XMN10 h1 q500 vss vss sg13_lv_nmos w=10u l=0.13u ng=2
XMP11 ck500 h1 vdd vdd sg13_lv_pmos w=64u l=0.13u ng=16
XMN11 ck500 h1 vss vss sg13_lv_nmos w=32u l=0.13u ng=8
XMP12 h2 q500b vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4
XMN12 h2 q500b vss vss sg13_lv_nmos w=10u l=0.13u ng=2
XMP13 ck500b h2 vdd vdd sg13_lv_pmos w=64u l=0.13u ng=16
XMN13 ck500b h2 vss vss sg13_lv_nmos w=32u l=0.13u ng=8
* qb leads q by a stage inside the divider, so a cross-coupled pair lines them up as above
XMP14 h1 h2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMN14 h1 h2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMP15 h2 h1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMN15 h2 h1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* DIVIDE TO 250 MHZ
Xdiv2 q500 q500b rsync q250 q250b vdd vss cmos_div2
* same buffers into the level-1 cells of 16 bits, which load them about twice as much
XMP20 k1 q250 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4
XMN20 k1 q250 vss vss sg13_lv_nmos w=10u l=0.13u ng=2
XMP21 ck250 k1 vdd vdd sg13_lv_pmos w=64u l=0.13u ng=16
XMN21 ck250 k1 vss vss sg13_lv_nmos w=32u l=0.13u ng=8
XMP22 k2 q250b vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4
XMN22 k2 q250b vss vss sg13_lv_nmos w=10u l=0.13u ng=2
XMP23 ck250b k2 vdd vdd sg13_lv_pmos w=64u l=0.13u ng=16
XMN23 ck250b k2 vss vss sg13_lv_nmos w=32u l=0.13u ng=8
XMP24 k1 k2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMN24 k1 k2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMP25 k2 k1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMN25 k2 k1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* CLOCK WIRES
* wire estimate: 1 mm trunk across the 16 bits at 0.2 fF/um
Cwire_ck1g ck1g vss 200f
Cwire_ck1gb ck1gb vss 200f
Cwire_ck500 ck500 vss 200f
Cwire_ck500b ck500b vss 200f
Cwire_ck250 ck250 vss 200f
Cwire_ck250b ck250b vss 200f

* LOCAL WIRE ESTIMATES
* 0.2 fF/um: 10 um between small stages, 20 um into the wide ones and from the splitter to the driver
Cwire_a a vss 2f
Cwire_b b vss 2f
Cwire_c c vss 4f
Cwire_y y vss 2f
Cwire_z z vss 4f
Cwire_h1 h1 vss 4f
Cwire_h2 h2 vss 4f
Cwire_k1 k1 vss 4f
Cwire_k2 k2 vss 4f
Cwire_s1 s1 vss 2f
Cwire_t1 t1 vss 2f
Cwire_t2 t2 vss 2f
Cwire_din din vss 4f
Cwire_dinb dinb vss 4f

* CLOCK LOADS OF THE 15 OTHER BITS
* One instance per way a tree cell meets each clock, data held low, with m = 15 times the count
* in one bit. m scales every device inside, so the clock pins see the same gates and junctions.
* level 1: 8 latches open on high, 4 open on low, 4 muxes
Xl250h vss ck250 ck250b nl250h vdd vss cmos_latch m=120
Xl250l vss ck250b ck250 nl250l vdd vss cmos_latch m=60
Xm250 vss vss ck250 ck250b nm250 vdd vss cmos_mux2 m=60
* level 2: 4 latches open on high, 2 open on low, 2 muxes
Xl500h vss ck500 ck500b nl500h vdd vss cmos_latch m=60
Xl500l vss ck500b ck500 nl500l vdd vss cmos_latch m=30
Xm500 vss vss ck500 ck500b nm500 vdd vss cmos_mux2 m=30
* level 3: 2 latches open on low, 1 open on high, the final mux
Xl1gl vss ck1gb ck1g nl1gl vdd vss cmos_latch m=30
Xl1gh vss ck1g ck1gb nl1gh vdd vss cmos_latch m=15
Xm1g vss vss ck1g ck1gb nm1g vdd vss cmos_mux2 m=15

* CLOCK STOP
* run comes from a flop on the logic's word clock, asynchronous to ck1g. Two flops on the rising
* edge of ck1g take it, the first to settle a metastable sample, so the mux's d0 changes only
* while ck1g is high and the mux passes its low d1. The pad then stops low after a whole high
* pulse and restarts with one. cmos_latch as it is: a 2u/1u input pin, light on the logic's port,
* and a 6u/3u output that turns the mux's d0 inverter 200 ps after ck1g rises at slow, 300 ps
* ahead of the falling edge that passes d0.
Xrun1m run ck1gb ck1g run1m vdd vss cmos_latch
Xrun1s run1m ck1g ck1gb run1 vdd vss cmos_latch
Xrun2m run1 ck1gb ck1g run2m vdd vss cmos_latch
Xrun2s run2m ck1g ck1gb running vdd vss cmos_latch

* FORWARDED CLOCK
* the data bit's final mux with d1 low and d0 high while running, so the clock leaves edge-aligned
* with the data
Xmfc running vss ck1g ck1gb serial vdd vss cmos_mux2
* splitter as in the data bit
XMP30 s1 serial vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
XMN30 s1 serial vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMP32 t1 serial vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMN32 t1 serial vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMP33 t2 t1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
XMN33 t2 t1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMP31 din s1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
XMN31 din s1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMP34 dinb t2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMN34 dinb t2 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
Xdrv din dinb vss pad vddtx vdd vss tx_driver
Xpad pad vdd vss io_pad
.ends tx_clock
