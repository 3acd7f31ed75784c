Clock spine, delay and edges into its 33 delay lines
.include spice/clk_spine.sp
.include spice/rx_delay.sp
.include spice/rx_slicer.sp
.include spice/cmos_latch.sp
.include spice/cmos_div2.sp
.include spice/rx_demux.sp

* SUPPLIES
Vdd vdd 0 {vdd}
Vspine vdd_sp 0 {vdd}

* CLOCK
* 1 GHz with 40 ps edges behind 200 ohm, about the converter's output stage
Vck ck_source 0 pulse(0 {vdd} 0.1n 40p 40p 460p 1n)
Rck ck_source in 200

Xspine in ck vdd_sp 0 clk_spine

* LOADS
* one real delay line, a bit's even line at code 31 (Gray 10000), with its slicer and the demux
Vg4 g4 0 {vdd}
Xline ck 0 0 0 0 g4 cko ckob cks ckbs vdd 0 rx_delay
Vinp inp 0 0.40
Vinn inn 0 0.39
Xeven inp inn cks de deb vdd 0 rx_slicer
* the odd slicer is on the bit's other line, so its demux input is tied to the even slicer
Xdemux de de cko ckob vdd q0 q1 q2 q3 q4 q5 q6 q7 ck250 ck500b vdd 0 rx_demux

* The operating point at slow transistors and 0 C needs shunts to converge with the latches'
* input inverters, and 1 Tohm at each node changes no figure.
.options rshunt=1e12
.control
set num_threads=1
tran 5p 4.2n
let half = v(vdd)[0]/2
let lo = v(vdd)[0]*0.1
let hi = v(vdd)[0]*0.9
meas tran tin when v(in)=$&half rise=3
meas tran tinf when v(in)=$&half fall=3
meas tran tout when v(ck)=$&half rise=3
meas tran toutf when v(ck)=$&half fall=3
meas tran tout2 when v(ck)=$&half rise=4
meas tran r10 when v(ck)=$&lo rise=3
meas tran r90 when v(ck)=$&hi rise=3
meas tran f90 when v(ck)=$&hi fall=3
meas tran f10 when v(ck)=$&lo fall=3
meas tran isp avg i(Vspine) from=2.1n to=4.1n
let delay_ps = (tout - tin)*1e12
let delay_fall_ps = (toutf - tinf)*1e12
let rise_ps = (r90 - r10)*1e12
let fall_ps = (f10 - f90)*1e12
let duty_pct = 100*(toutf - tout)/(tout2 - tout)
let vsupply = v(vdd)[0]
let power_mw = -isp*vsupply*1e3
echo "delay_ps = $&delay_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "duty_pct = $&duty_pct"
echo "power_mw = $&power_mw"
.endc
.end
