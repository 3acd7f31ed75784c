Slicer at 2.5 Gb/s: resolution time at 5 mV and clock-to-output delay at 100 mV
.include spice/rx_slicer.sp

vdd vdd 0 {vdd}
vss vss 0 0
Vidd vdd vdds 0

* CLOCK
* rising edges at 0.8 ns + m 0.8 ns, 24 ps edges behind 50 ohm into two inverters
vck ck0 0 pulse(0 {vdd} 0.788n 24p 24p 608p 0.8n)
Rck ck0 ck1 50
XC1 ck2 ck1 vdd vdd sg13_lv_pmos w=4u l=0.13u
XC2 ck2 ck1 vss vss sg13_lv_nmos w=2u l=0.13u
XC3 clk ck2 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
XC4 clk ck2 vss vss sg13_lv_nmos w=8u l=0.13u ng=2

* INPUT
* Common mode 0.33 V behind 700 ohm per side, the limiting stage's output resistance. The difference
* changes while the clock is low: +5, -5, +5, -5 mV, then +100 and -100 mV.
vp sp 0 pwl(0 0.3325 1.36n 0.3325 1.4n 0.3275 2.16n 0.3275 2.2n 0.3325 2.96n 0.3325 3n 0.3275
+ 3.76n 0.3275 3.8n 0.38 4.56n 0.38 4.6n 0.28)
vn sn 0 pwl(0 0.3275 1.36n 0.3275 1.4n 0.3325 2.16n 0.3325 2.2n 0.3275 2.96n 0.3275 3n 0.3325
+ 3.76n 0.3325 3.8n 0.28 4.56n 0.28 4.6n 0.38)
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
tran 0.8p 5.76n
* 5 mV decisions at the edges near 1.6, 2.4 and 3.2 ns, 100 mV decisions near 4.0 and 4.8 ns
meas tran c2 when v(clk)='vdd/2' rise=1 td=1.44n
meas tran c3 when v(clk)='vdd/2' rise=1 td=2.24n
meas tran c4 when v(clk)='vdd/2' rise=1 td=3.04n
meas tran c5 when v(clk)='vdd/2' rise=1 td=3.84n
meas tran c6 when v(clk)='vdd/2' rise=1 td=4.64n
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
* 5 mV decisions that q has not taken when the clock falls and the demux latch closes
meas tran f2 when v(clk)='vdd/2' fall=1 td=c2
meas tran f3 when v(clk)='vdd/2' fall=1 td=c3
meas tran f4 when v(clk)='vdd/2' fall=1 td=c4
meas tran a2 find v(q) at=f2
meas tran a3 find v(q) at=f3
meas tran a4 find v(q) at=f4
let half = v(vdd)[0]/2
let late_5mv = (a2 gt half) + (a3 lt half) + (a4 gt half)
let clock_high_ps = 1e12*max(max(f2-c2, f3-c3), f4-c4)
meas tran iavg avg i(vidd) from=0.8n to=5.6n
* StrongARM outputs apart by half the supply
let sa = v(xs.op)-v(xs.on)
let sb = v(xs.on)-v(xs.op)
meas tran l2 when sa='vdd/2' rise=1 td=c2
meas tran l3 when sb='vdd/2' rise=1 td=c3
meas tran l4 when sa='vdd/2' rise=1 td=c4
* kickback seen at the input while its source holds still
meas tran in_max max v(inp) from=1.44n to=2.16n
let din = v(inp)-v(inn)
meas tran din_max max din from=1.44n to=2.16n
meas tran din_min min din from=1.44n to=2.16n
meas tran in_min min v(inp) from=1.44n to=2.16n
let resolve_ps = 1e12*max(max(q2-c2, q3-c3), q4-c4)
let clk_to_q_ps = 1e12*max(max(q5-c5, q6-c6), max(qb5-c5, qb6-c6))
let decide_ps = 1e12*max(max(l2-c2, l3-c3), l4-c4)
let q_rise_ps = 1e12*(qr90-qr10)
let q_fall_ps = 1e12*(qf10-qf90)
let slicer_idd_ua = 1e6*iavg
let kick_mv = 1000*(in_max-in_min)
let kick_diff_mv = 1000*(din_max-din_min)
echo "resolve_ps = $&resolve_ps"
echo "late_5mv = $&late_5mv"
echo "clock_high_ps = $&clock_high_ps"
echo "decide_ps = $&decide_ps"
echo "clk_to_q_ps = $&clk_to_q_ps"
echo "q_rise_ps = $&q_rise_ps"
echo "q_fall_ps = $&q_fall_ps"
echo "slicer_idd_ua = $&slicer_idd_ua"
echo "kick_mv = $&kick_mv"
echo "kick_diff_mv = $&kick_diff_mv"
.endc
.end
