Slicer resolution time at 5 mV and clock-to-output delay at 100 mV
.include spice/rx_slicer.sp

vdd vdd 0 {vdd}
vss vss 0 0
Vidd vdd vdds 0

* CLOCK
* rising edges at 1.0 ns + m ns, 30 ps edges behind 50 ohm into two inverters, low for about 0.2 ns
* before each, as the delay line gives the slicer
vck ck0 0 pulse(0 {vdd} 0.985n 30p 30p 760p 1n)
Rck ck0 ck1 50
XC1 ck2 ck1 vdd vdd sg13_lv_pmos w=4u l=0.13u
XC2 ck2 ck1 vss vss sg13_lv_nmos w=2u l=0.13u
XC3 clk ck2 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
XC4 clk ck2 vss vss sg13_lv_nmos w=8u l=0.13u ng=2

* INPUT
* Common mode 0.33 V behind 700 ohm per side, the limiting stage's output resistance. The difference
* changes 0.7 ns after each sample, once the decision has been made: +5, -5, +5, -5 mV, then +100 and
* -100 mV.
vp sp 0 pwl(0 0.3325 1.7n 0.3325 1.75n 0.3275 2.7n 0.3275 2.75n 0.3325 3.7n 0.3325 3.75n 0.3275
+ 4.7n 0.3275 4.75n 0.38 5.7n 0.38 5.75n 0.28)
vn sn 0 pwl(0 0.3275 1.7n 0.3275 1.75n 0.3325 2.7n 0.3325 2.75n 0.3275 3.7n 0.3275 3.75n 0.3325
+ 4.7n 0.3325 4.75n 0.28 5.7n 0.28 5.75n 0.38)
Rp sp inp 700
Rn sn inn 700
Cwire_inp inp 0 5f $ 25 um route from the stage at 0.2 fF/um
Cwire_inn inn 0 5f $ as inp

XS inp inn clk q qb vdds vss rx_slicer
* demux latch data input (4u/2u) on q, the same on qb
XL1 0 q vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XL2 0 q vss vss sg13_lv_nmos w=2u l=0.13u
XL3 0 qb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XL4 0 qb vss vss sg13_lv_nmos w=2u l=0.13u

.control
set num_threads=1
tran 1p 7.2n
* 5 mV decisions at the edges near 2, 3 and 4 ns, 100 mV decisions near 5 and 6 ns
meas tran c2 when v(clk)='vdd/2' rise=1 td=1.8n
meas tran c3 when v(clk)='vdd/2' rise=1 td=2.8n
meas tran c4 when v(clk)='vdd/2' rise=1 td=3.8n
meas tran c5 when v(clk)='vdd/2' rise=1 td=4.8n
meas tran c6 when v(clk)='vdd/2' rise=1 td=5.8n
meas tran q2 when v(q)='vdd/2' fall=1 td=c2
meas tran q3 when v(q)='vdd/2' rise=1 td=c3
meas tran q4 when v(q)='vdd/2' fall=1 td=c4
meas tran q5 when v(q)='vdd/2' rise=1 td=c5
meas tran q6 when v(q)='vdd/2' fall=1 td=c6
meas tran qb5 when v(qb)='vdd/2' fall=1 td=c5
meas tran qb6 when v(qb)='vdd/2' rise=1 td=c6
meas tran qr10 when v(q)='0.1*vdd' rise=1 td=c5
meas tran qr90 when v(q)='0.9*vdd' rise=1 td=qr10
meas tran qf90 when v(q)='0.9*vdd' fall=1 td=c6
meas tran qf10 when v(q)='0.1*vdd' fall=1 td=qf90
meas tran iavg avg i(vidd) from=1n to=7n
* StrongARM outputs apart by half the supply
let sa = v(xs.op)-v(xs.on)
let sb = v(xs.on)-v(xs.op)
meas tran l2 when sa='vdd/2' rise=1 td=c2
meas tran l3 when sb='vdd/2' rise=1 td=c3
meas tran l4 when sa='vdd/2' rise=1 td=c4
* kickback seen at the input while its source holds still
meas tran in_max max v(inp) from=1.8n to=2.7n
let din = v(inp)-v(inn)
meas tran din_max max din from=1.8n to=2.7n
meas tran din_min min din from=1.8n to=2.7n
meas tran in_min min v(inp) from=1.8n to=2.7n
let resolve_ps = 1e12*max(max(q2-c2, q3-c3), q4-c4)
let clk_to_q_ps = 1e12*max(max(q5-c5, q6-c6), max(qb5-c5, qb6-c6))
let decide_ps = 1e12*max(max(l2-c2, l3-c3), l4-c4)
let q_rise_ps = 1e12*(qr90-qr10)
let q_fall_ps = 1e12*(qf10-qf90)
let slicer_idd_ua = 1e6*iavg
let kick_mv = 1000*(in_max-in_min)
let kick_diff_mv = 1000*(din_max-din_min)
echo "resolve_ps = $&resolve_ps"
echo "decide_ps = $&decide_ps"
echo "clk_to_q_ps = $&clk_to_q_ps"
echo "q_rise_ps = $&q_rise_ps"
echo "q_fall_ps = $&q_fall_ps"
echo "slicer_idd_ua = $&slicer_idd_ua"
echo "kick_mv = $&kick_mv"
echo "kick_diff_mv = $&kick_diff_mv"
.endc
.end
