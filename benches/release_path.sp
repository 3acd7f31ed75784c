Release path: the reference line launches the bits' release, and one bit's first retimer takes it on k1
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
* 1 GHz with 40 ps edges behind 50 ohm, through the spine to the reference line and the bit's even line
Vck ck_source 0 pulse(0 {vdd} 0.1n 40p 40p 460p 1n)
Rck ck_source in 50
Xspine in ck vdd 0 clk_spine

* DIE RESET
* Released one cycle earlier than in the reference demux bench, still mid-way between two rising edges
* of k1 at slow and at fast and after the first whole cycle has cleared the retimers, to keep the run short.
Vrst rsts 0 pwl(0 0 2.90n 0 2.94n {vdd})
Rrst rsts rstb 1k

* REFERENCE LINE
Xref ck rstb demux_rstb rx_clk250 release vdd vdd 0 rx_reference
* the logic's clock root buffer
XMPL clock_root rx_clk250 vdd vdd sg13_lv_pmos w=4u l=0.13u
XMNL clock_root rx_clk250 0 0 sg13_lv_nmos w=2u l=0.13u

* RELEASE FROM THE LOGIC
* demux_rstb rises between the first falling and rising edges of rx_clk250 (5.3 and 7.4 ns at slow,
* 4.8 and 6.9 ns at fast), so the release leaf takes it on the first rising edge. The logic raises it
* some edges later, which moves nothing after the leaf's flop by more than a whole 4 ns period.
Vlogic logics 0 pwl(0 0 6.10n 0 6.14n {vdd})
Rlogic logics demux_rstb 1k

* BIT
* the even line at code 16, Gray 11000 tied as in the reference line, with the even slicer and the
* demux on it; the odd slicer sits on its own line and is left out
Xline_even ck 0 0 0 vdd vdd cko ckob cks ckbs vdd 0 rx_delay
Xeven inp inn cks de deb vdd 0 rx_slicer
Xdemux de 0 cko ckob release q0 q1 q2 q3 q4 q5 q6 q7 ck250 ck500b vdd 0 rx_demux

* SLICER INPUTS
* held 80 mV apart around the limiting stage's common mode, behind 200 ohm
Vinp inps 0 0.44
Rinp inps inp 200
Vinn inns 0 0.36
Rinn inns inn 200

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

* The run starts from every node at 0 V (uic). The operating point took about 920 Newton iterations
* with gmin stepping, 12 CPU s at slow, and the die reset clears every latch on the release path before
* its release. reltol of 2e-3 and a 50 ps step take about a third off the run and moved the margin by
* 0 ps at slow and 8 ps at fast against a 10 ps step at the default tolerance.
.options klu reltol=2e-3
.control
set num_threads=1
* stops about 0.2 ns after the bit's first retimer passes the release at slow
tran 50p 11.8n uic
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(release) v(xdemux.k1) v(xdemux.r1_m) v(xdemux.r1)
let vsupply = v(vdd)[0]
echo "vdd $&vsupply" > supply.txt
.endc
.end
