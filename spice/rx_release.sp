.subckt rx_release_flop d clock clockb rst q vdd vss
* q takes d on the rising edge of clock and stays low while rst is high

* MASTER, TRANSPARENT WHILE CLOCK IS LOW
* 2u/1u stacked, as in the divider
XMP1 p1 d vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMP2 m clock p1 vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMN2 m clockb n1 vss sg13_lv_nmos w=1u l=0.13u ng=1
XMN1 n1 d vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* held = nor(m, rst), low in reset, so a flop in reset holds a 0 whatever its clock does
* 2u stacked PMOS: drives the slave's input and the keeper only
XMP3 p2 rst vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMP4 held m p2 vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMN4 held m vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMN3 held rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* keeper, minimum size
XMP5 p3 held vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMP6 m clockb p3 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN6 m clock n2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMN5 n2 held vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* SLAVE, TRANSPARENT WHILE CLOCK IS HIGH
XMP7 p4 held vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMP8 s clockb p4 vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMN8 s clock n3 vss sg13_lv_nmos w=1u l=0.13u ng=1
XMN7 n3 held vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* q = nor(s, rst)
* 4u stacked PMOS: rising edge close to the falling one
XMP9 p5 rst vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMP10 q s p5 vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMN10 q s vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMN9 q rst vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* keeper, minimum size
XMP11 p6 q vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMP12 s clock p6 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN12 s clockb n4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMN11 n4 q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* WIRE ESTIMATES
* 0.2 fF/um, 5 um for each node inside the cell
Cwire_m m vss 1f
Cwire_held held vss 1f
Cwire_s s vss 1f
.ends rx_release_flop

.subckt rx_release ck ckb ck250 ck500b rstb demux_rstb rx_clk250 release vdd vss

* RECEIVE WORD CLOCK
* 6u/3u: the run to the logic and its clock port with edges near 40 ps at slow
XMPC rx_clk250 ck250 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
XMNC rx_clk250 ck250 vss vss sg13_lv_nmos w=3u l=0.13u ng=1

* RESET
* 1u/0.5u: four NOR inputs, not timed
XMPR rst rstb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMNR rst rstb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* TAKEN FROM THE LOGIC
* demux_rstb is taken on the rising edge of rx_clk250, from a local pair off ck250 so that the wire
* to the logic does not slow the flop's clock.
* 2u/1u: one flop's clock pins
XMPK1 clock ck250 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMNK1 clock ck250 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMPK2 clockb clock vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMNK2 clockb clock vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xtaken demux_rstb clock clockb rst taken vdd vss rx_release_flop

* LAUNCHED ON THE 1 GHZ CLOCK
* ck250 moves 0.45 ns (fast) to 0.95 ns (slow) after the 1 GHz edge that clocks the divider, too
* wide a spread for a release taken on rx_clk250 to land between two 1 GHz edges at the bits. So the
* release is launched again on the reference line's 1 GHz clock, on the rising edge where ck250 is
* high and ck500b high (window), two cycles before ck250 rises, and reaches the bits after only this
* flop, the driver and the wire. The flop then holds itself until taken falls.
* Each phase is one inverter from the line, as in the demux, so the line sees the same load on cko
* and ckob.
* 1u/0.5u: one flop's clock pins, and little added to the reference line's load
XMPG1 k1 ckb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMNG1 k1 ckb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPG2 k1b ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMNG2 k1b ck vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* window = ck250 and ck500b; ck500b comes from the demux's own inverter on h
* 1u gates with 1u stacked NMOS, not timed: the window opens 0.337 ns (slow) or more before its edge
XMPW1 windowb ck250 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMPW2 windowb ck500b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMNW1 windowb ck250 w1 vss sg13_lv_nmos w=1u l=0.13u ng=1
XMNW2 w1 ck500b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMPW3 window windowb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMNW3 window windowb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* launch = taken and (held or window)
XMPL1 launchb taken vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMPL2 l1 held vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMPL3 launchb window l1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMNL1 launchb taken l2 vss sg13_lv_nmos w=1u l=0.13u ng=1
XMNL2 l2 held vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMNL3 l2 window vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMPL4 launch launchb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMNL4 launch launchb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xlaunch launch k1 k1b rst held vdd vss rx_release_flop

* RELEASE DRIVER
* The flop drives the buffer directly, so the release reaches the bits 0.17 ns (fast) to 0.44 ns (slow)
* after a rising edge of their own k1, which lags this flop's clock by the demux's heavier clock load.
* That is inside k1's high half, so each bit's first retimer master opens on the falling edge with the
* release at its input and passes it 209 ps or more ahead of the next rising edge (release path bench,
* 20 samples at slow and fast). Two slow inverters here once put it 0.67 to 0.78 ns after the edge at
* slow, in the low half, where the master passed it at the edge or a cycle late.
* 3u/1.5u: fanout near 4 into the driver
XMPB1 releaseb held vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
XMNB1 releaseb held vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
* 12u/6u: 16 demux rstb pins (a 2u/1u latch input each) and 1 mm of wire, about 330 fF
XMPB2 r0 releaseb vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4
XMNB2 r0 releaseb vss vss sg13_lv_nmos w=6u l=0.13u ng=2

* WIRE ESTIMATES
* 0.2 fF/um and 0.1 ohm/um. ck250, ck500b, ck and ckb come 20 um from the reference demux and line,
* rx_clk250 and demux_rstb run 200 um each to and from the logic, and the release runs 1 mm along
* the slice in four 250 um sections.
Cwire_ck ck vss 4f
Cwire_ckb ckb vss 4f
Cwire_ck250 ck250 vss 4f
Cwire_ck500b ck500b vss 4f
Cwire_rx_clk250 rx_clk250 vss 40f
Cwire_demux_rstb demux_rstb vss 40f
Cwire_rst rst vss 2f
Cwire_clock clock vss 2f
Cwire_clockb clockb vss 2f
Cwire_taken taken vss 2f
Cwire_k1 k1 vss 2f
Cwire_k1b k1b vss 2f
Cwire_windowb windowb vss 1f
Cwire_window window vss 1f
Cwire_launchb launchb vss 1f
Cwire_launch launch vss 1f
Cwire_held held vss 2f
Cwire_releaseb releaseb vss 2f
Cwire_release_0 r0 vss 25f
Rwire_release_1 r0 r1 25
Cwire_release_1 r1 vss 50f
Rwire_release_2 r1 r2 25
Cwire_release_2 r2 vss 50f
Rwire_release_3 r2 r3 25
Cwire_release_3 r3 vss 50f
Rwire_release_4 r3 release 25
Cwire_release_4 release vss 25f
.ends rx_release
