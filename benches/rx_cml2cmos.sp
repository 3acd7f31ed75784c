Clock converter duty cycle behind two limiting stages at 1 GHz
.include spice/rx_bias.sp
.include spice/rx_la_stage.sp
.include spice/rx_cml2cmos.sp
.include spice/clk_spine.sp

vdd vdd 0 {vdd}
vss vss 0 0
Vidd vdd vddc 0

* BIAS
iref vdd iref 50u
XBIAS iref nb pb vdd vss rx_bias

* SOURCE
* The clock side of the follower swings 0.12 V around the dummy's 0.22 V, 200 ohm per side.
vp sp 0 sin(0.22 0.12 1g 0 0 0)
vn sn 0 0.22
Rsp sp a1p 200
Rsn sn a1n 200

* CHAIN
XLA1 a1p a1n b1p b1n pb vdd vss rx_la_stage
XLA2 b1p b1n c1p c1n pb vdd vss rx_la_stage
XCONV c1p c1n out outb pb vddc vss rx_cml2cmos
* wire estimates as in rx_clock, 0.2 fF/um
Cwire_a1p a1p vss 4f $ 20 um from the front end
Cwire_a1n a1n vss 4f $ as a1p
Cwire_b1p b1p vss 4f $ 20 um, stage 1 to stage 2
Cwire_b1n b1n vss 4f $ as b1p
Cwire_c1p c1p vss 6f $ 30 um to the converter
Cwire_c1n c1n vss 6f $ as c1p
Cwire_pb pb vss 40f $ two 100 um bias lines from rx_bias

* LOAD
* the clock spine on out, its 8u/4u input inverter alone on outb
XSPINE out spine vdd vss clk_spine
XL3 lob outb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
XL4 lob outb vss vss sg13_lv_nmos w=4u l=0.13u ng=1
Cwire_out out 0 10f $ 50 um route to the spine at 0.2 fF/um
Cwire_outb outb 0 10f $ as out

.control
set num_threads=1
tran 1p 30n
* duty over eight periods after 20 ns of settling
meas tran tr1 when v(out)='vdd/2' rise=1 td=20n
meas tran tr9 when v(out)='vdd/2' rise=9 td=20n
meas tran tf1 when v(out)='vdd/2' fall=1 td=tr1
meas tran tf9 when v(out)='vdd/2' fall=9 td=tr1
meas tran ur1 when v(outb)='vdd/2' rise=1 td=20n
meas tran ur9 when v(outb)='vdd/2' rise=9 td=20n
meas tran uf1 when v(outb)='vdd/2' fall=1 td=ur1
meas tran uf9 when v(outb)='vdd/2' fall=9 td=ur1
meas tran rise_10 when v(out)='0.1*vdd' rise=1 td=20n
meas tran rise_90 when v(out)='0.9*vdd' rise=1 td=rise_10
meas tran fall_90 when v(out)='0.9*vdd' fall=1 td=20n
meas tran fall_10 when v(out)='0.1*vdd' fall=1 td=fall_90
meas tran iavg avg i(vidd) from=20n to=30n
let period = (tr9-tr1)/8
let duty_pct = 100*(tf1-tr1+tf9-tr9)/(2*period)
let dutyb_pct = 100*(uf1-ur1+uf9-ur9)/(2*period)
let freq_ghz = 1e-9/period
let rise_ps = 1e12*(rise_90-rise_10)
let fall_ps = 1e12*(fall_10-fall_90)
let conv_idd_ma = 1000*iavg
echo "freq_ghz = $&freq_ghz"
echo "duty_pct = $&duty_pct"
echo "dutyb_pct = $&dutyb_pct"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "conv_idd_ma = $&conv_idd_ma"
.endc
.end
