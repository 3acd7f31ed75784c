Reference line and one bit: the bit's dividers released from the reference's rx_clk250, its word against rx_clk250 at codes 16, 0 and 31
.include spice/cmos_latch.sp
.include spice/cmos_div2.sp
.include spice/clk_spine.sp
.include spice/rx_delay.sp
.include spice/rx_slicer.sp
.include spice/rx_demux.sp
.include spice/rx_release.sp
.include spice/rx_reference.sp

* SUPPLIES
Vdd vdd 0 {vdd}

* CLOCK
* 1 GHz with 40 ps edges behind 50 ohm, through the spine to the three lines. The spine holds 32 other
* line inputs of its own, so it carries two lines more than in the slice.
Vck ck_source 0 pulse(0 {vdd} 0.1n 40p 40p 460p 1n)
Rck ck_source in 50
Xspine in ck vdd 0 clk_spine

* DIE RESET
* released once the first whole clock cycle has cleared the retimers, mid-way between two rising
* edges of k1 at slow and at fast
Vrst rsts 0 pwl(0 0 3.90n 0 3.94n {vdd})
Rrst rsts rstb 1k

* REFERENCE LINE
Xref ck rstb demux_rstb rx_clk250 release vdd vdd 0 rx_reference
* the logic's clock root buffer
XMPL clock_root rx_clk250 vdd vdd sg13_lv_pmos w=4u l=0.13u
XMNL clock_root rx_clk250 0 0 sg13_lv_nmos w=2u l=0.13u

* RELEASE FROM THE LOGIC
* The logic raises demux_rstb from a flop on rx_clk250, about 1 ns after the clock's rising edge at
* the reference line, behind its output cell.
Vlogic logics 0 pwl(0 0 9.30n 0 9.34n {vdd})
Rlogic logics demux_rstb 1k

* BIT CODE
* 16 until 29.6 ns, then one Gray step a nanosecond down to 0 and from 53.5 ns up to 31, 30 ps edges
* behind 1 kohm, the same code on both lines
Vg0 gs0 0 pwl(0 0 30.60n {0} 30.63n {vdd} 32.60n {vdd} 32.63n {0} 34.60n {0} 34.63n {vdd} 36.60n {vdd} 36.63n {0} 38.60n {0} 38.63n {vdd} 40.60n {vdd} 40.63n {0} 42.60n {0} 42.63n {vdd} 44.60n {vdd} 44.63n {0} 53.50n {0} 53.53n {vdd} 55.50n {vdd} 55.53n {0} 57.50n {0} 57.53n {vdd} 59.50n {vdd} 59.53n {0} 61.50n {0} 61.53n {vdd} 63.50n {vdd} 63.53n {0} 65.50n {0} 65.53n {vdd} 67.50n {vdd} 67.53n {0} 69.50n {0} 69.53n {vdd} 71.50n {vdd} 71.53n {0} 73.50n {0} 73.53n {vdd} 75.50n {vdd} 75.53n {0} 77.50n {0} 77.53n {vdd} 79.50n {vdd} 79.53n {0} 81.50n {0} 81.53n {vdd} 83.50n {vdd} 83.53n {0})
Rge0 gs0 ge0 1k
Rgo0 gs0 go0 1k
Vg1 gs1 0 pwl(0 0 31.60n {0} 31.63n {vdd} 35.60n {vdd} 35.63n {0} 39.60n {0} 39.63n {vdd} 43.60n {vdd} 43.63n {0} 54.50n {0} 54.53n {vdd} 58.50n {vdd} 58.53n {0} 62.50n {0} 62.53n {vdd} 66.50n {vdd} 66.53n {0} 70.50n {0} 70.53n {vdd} 74.50n {vdd} 74.53n {0} 78.50n {0} 78.53n {vdd} 82.50n {vdd} 82.53n {0})
Rge1 gs1 ge1 1k
Rgo1 gs1 go1 1k
Vg2 gs2 0 pwl(0 0 33.60n {0} 33.63n {vdd} 41.60n {vdd} 41.63n {0} 56.50n {0} 56.53n {vdd} 64.50n {vdd} 64.53n {0} 72.50n {0} 72.53n {vdd} 80.50n {vdd} 80.53n {0})
Rge2 gs2 ge2 1k
Rgo2 gs2 go2 1k
Vg3 gs3 0 pwl(0 {vdd} 37.60n {vdd} 37.63n {0} 60.50n {0} 60.53n {vdd} 76.50n {vdd} 76.53n {0})
Rge3 gs3 ge3 1k
Rgo3 gs3 go3 1k
Vg4 gs4 0 pwl(0 {vdd} 29.60n {vdd} 29.63n {0} 68.50n {0} 68.53n {vdd})
Rge4 gs4 ge4 1k
Rgo4 gs4 go4 1k

* BIT
* the even line clocks the even slicer and the demux, the odd line the odd slicer
Xline_even ck ge0 ge1 ge2 ge3 ge4 cko ckob cks ckbs vdd 0 rx_delay
Xline_odd ck go0 go1 go2 go3 go4 ck_odd ck_odd_b ck_odd_s ck_odd_bs vdd 0 rx_delay
Xeven inp inn cks de deb vdd 0 rx_slicer
Xodd inp inn ck_odd_bs do dob vdd 0 rx_slicer
Xdemux de do cko ckob release q0 q1 q2 q3 q4 q5 q6 q7 ck250 ck500b vdd 0 rx_demux
* a small inverter on ckob times the slicer inputs below
XMPB bal ckob vdd vdd sg13_lv_pmos w=1u l=0.13u
XMNB bal ckob 0 0 sg13_lv_nmos w=0.5u l=0.13u

* SLICER INPUTS
* The slicer inputs alternate every 4 ns between about 0.35 and 0.45 V, around the limiting stage's
* common mode, so every word bit changes in every word. The alternation is retimed from the even
* line's ckob, so it changes between the even and the odd sample at every code and
* corner, as a trained eye does. A free-running 4 ns source let a sample cross the change between
* codes 30 and 31, and that bit skipped a word.
* held long enough to fill the ring with ones from any start
Vsrst srsts 0 pwl(0 0 12.00n 0 12.04n {vdd})
Rsrst srsts srstb 1k
XMPS0 sck0 bal vdd vdd sg13_lv_pmos w=1u l=0.13u
XMNS0 sck0 bal 0 0 sg13_lv_nmos w=0.5u l=0.13u
XMPS1 sck sck0 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
XMNS1 sck sck0 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
XMPS2 sckb sck vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
XMNS2 sckb sck 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
* Four flops in a twisted ring give 4 ns high and 4 ns low. Every flop takes the same edge, since a
* ripple divider's output reached two flops on different edges at slow and 0 C.
XMPR1 j0 sp vdd vdd sg13_lv_pmos w=1u l=0.13u
XMPR2 j0 srstb vdd vdd sg13_lv_pmos w=1u l=0.13u
XMNR1 j0 sp jn 0 sg13_lv_nmos w=1u l=0.13u
XMNR2 jn srstb 0 0 sg13_lv_nmos w=1u l=0.13u
Xj1_m j0 sckb sck j1_m vdd 0 cmos_latch
Xj1_s j1_m sck sckb j1 vdd 0 cmos_latch
Xj2_m j1 sckb sck j2_m vdd 0 cmos_latch
Xj2_s j2_m sck sckb j2 vdd 0 cmos_latch
Xj3_m j2 sckb sck j3_m vdd 0 cmos_latch
Xj3_s j3_m sck sckb j3 vdd 0 cmos_latch
XMPJ j3b j3 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMNJ j3b j3 0 0 sg13_lv_nmos w=0.5u l=0.13u
* the last stage twice, true and inverted, so both inputs change on one edge
Xsp_m j3 sckb sck sp_m vdd 0 cmos_latch
Xsp_s sp_m sck sckb sp vdd 0 cmos_latch
Xsn_m j3b sckb sck sn_m vdd 0 cmos_latch
Xsn_s sn_m sck sckb sn vdd 0 cmos_latch
* 200 ohm into each input, as from the old source: 2.4 kohm from the flop and 218 ohm from 0.382 V
Vlevel level 0 0.38182
Rpd sp inp 2.4k
Rpl level inp 218
Rnd sn inn 2.4k
Rnl level inn 218

* wire estimate to the logic's input flops
Cwire_q0 q0 0 5f
Cwire_q1 q1 0 5f
Cwire_q2 q2 0 5f
Cwire_q3 q3 0 5f
Cwire_q4 q4 0 5f
Cwire_q5 q5 0 5f
Cwire_q6 q6 0 5f
Cwire_q7 q7 0 5f
Cwire_ck250 ck250 0 10f

* OTHER BITS
* the rstb pins of the other 15 demuxes, each a latch's input inverter, at the far end of the release
XMPR other_release release vdd vdd sg13_lv_pmos w=2u l=0.13u m=15
XMNR other_release release 0 0 sg13_lv_nmos w=1u l=0.13u m=15

.options klu
.control
set num_threads=1
tran 20p 92n
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(rx_clk250) v(xref.ck250) v(ck250) v(demux_rstb) v(xref.xrelease.clock) v(release) v(xdemux.k1) v(xref.xrelease.taken) v(xref.xrelease.window) v(xref.xrelease.held) v(xref.xrelease.k1) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(cks) v(ck_odd_bs) v(inp) v(inn) v(xeven.ckb) v(xodd.ckb) v(sck)
let vsupply = v(vdd)[0]
echo "vdd $&vsupply" > windows.txt
* Two words at each code once its steps have settled, with the bounds between clusters of word
* edges. The first two words after the release carry latch states from the operating point and
* need not change, so the window at code 16 starts at the third.
echo "code16 24.5e-9 32.5e-9" >> windows.txt
echo "code0 48.5e-9 56.5e-9" >> windows.txt
echo "code31 84.5e-9 92e-9" >> windows.txt
.endc
.end
