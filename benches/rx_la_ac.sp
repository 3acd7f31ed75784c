Two limiting stages in cascade, small-signal response with two slicers as the load
.include spice/rx_bias.sp
.include spice/rx_la_stage.sp
.include spice/rx_slicer.sp

vdd vdd 0 {vdd}
vss vss 0 0
Vidd1 vdd vdd1 0
Vidd2 vdd vdd2 0

* BIAS
iref vdd iref 50u
XBIAS iref nb pb vdd vss rx_bias

* SOURCE
* 200 ohm per side stands in for the follower outputs
vcm cm 0 0.22
vp sp cm dc 0 ac 0.5
vn sn cm dc 0 ac -0.5
Rsp sp a1p 200
Rsn sn a1n 200

* STAGES
XLA1 a1p a1n b1p b1n pb vdd1 vss rx_la_stage
XLA2 b1p b1n c1p c1n pb vdd2 vss rx_la_stage

* LOAD
* Both slicers are held in reset (clk low), which is their state for half of every cycle.
XSE c1p c1n vss qe qbe vdd vss rx_slicer
XSO c1p c1n vss qo qbo vdd vss rx_slicer

.control
set num_threads=1
op
let la1_idd_ma = 1000*i(vidd1)
let la2_idd_ma = 1000*i(vidd2)
let mid_cm_v = v(b1p)
let out_cm_v = v(c1p)

* loop gains of the cross-coupled pairs against the load resistor
let rl = v(b1p)/(@n.xla1.xm2.nsg13_lv_pmos[ids]+@n.xla1.xm3.nsg13_lv_pmos[ids]+@n.xla1.xm5.nsg13_lv_pmos[ids])
let boost_gm_rl = @n.xla1.xm3.nsg13_lv_pmos[gm]*rl
let peak_gm_rl = (@n.xla1.xm3.nsg13_lv_pmos[gm]+@n.xla1.xm5.nsg13_lv_pmos[gm])*rl
* The peaking pair sees twice the 96 fF coupling capacitor in its half circuit.
let la_zero_ghz = @n.xla1.xm5.nsg13_lv_pmos[gm]/(2*pi*2*96e-15)/1e9

* saturation margin of every biased device in both stages
let la_vds_margin_v = 1
let la_vds_margin_v = min(la_vds_margin_v, @n.xla1.xmt1.nsg13_lv_pmos[vds]-@n.xla1.xmt1.nsg13_lv_pmos[vdss])
let la_vds_margin_v = min(la_vds_margin_v, @n.xla1.xm1.nsg13_lv_pmos[vds]-@n.xla1.xm1.nsg13_lv_pmos[vdss])
let la_vds_margin_v = min(la_vds_margin_v, @n.xla1.xm2.nsg13_lv_pmos[vds]-@n.xla1.xm2.nsg13_lv_pmos[vdss])
let la_vds_margin_v = min(la_vds_margin_v, @n.xla1.xmt2.nsg13_lv_pmos[vds]-@n.xla1.xmt2.nsg13_lv_pmos[vdss])
let la_vds_margin_v = min(la_vds_margin_v, @n.xla1.xm3.nsg13_lv_pmos[vds]-@n.xla1.xm3.nsg13_lv_pmos[vdss])
let la_vds_margin_v = min(la_vds_margin_v, @n.xla1.xm4.nsg13_lv_pmos[vds]-@n.xla1.xm4.nsg13_lv_pmos[vdss])
let la_vds_margin_v = min(la_vds_margin_v, @n.xla1.xmt3.nsg13_lv_pmos[vds]-@n.xla1.xmt3.nsg13_lv_pmos[vdss])
let la_vds_margin_v = min(la_vds_margin_v, @n.xla1.xmt4.nsg13_lv_pmos[vds]-@n.xla1.xmt4.nsg13_lv_pmos[vdss])
let la_vds_margin_v = min(la_vds_margin_v, @n.xla1.xm5.nsg13_lv_pmos[vds]-@n.xla1.xm5.nsg13_lv_pmos[vdss])
let la_vds_margin_v = min(la_vds_margin_v, @n.xla1.xm6.nsg13_lv_pmos[vds]-@n.xla1.xm6.nsg13_lv_pmos[vdss])
let la_vds_margin_v = min(la_vds_margin_v, @n.xla2.xmt1.nsg13_lv_pmos[vds]-@n.xla2.xmt1.nsg13_lv_pmos[vdss])
let la_vds_margin_v = min(la_vds_margin_v, @n.xla2.xm1.nsg13_lv_pmos[vds]-@n.xla2.xm1.nsg13_lv_pmos[vdss])
let la_vds_margin_v = min(la_vds_margin_v, @n.xla2.xm2.nsg13_lv_pmos[vds]-@n.xla2.xm2.nsg13_lv_pmos[vdss])
let la_vds_margin_v = min(la_vds_margin_v, @n.xla2.xmt2.nsg13_lv_pmos[vds]-@n.xla2.xmt2.nsg13_lv_pmos[vdss])
let la_vds_margin_v = min(la_vds_margin_v, @n.xla2.xm3.nsg13_lv_pmos[vds]-@n.xla2.xm3.nsg13_lv_pmos[vdss])
let la_vds_margin_v = min(la_vds_margin_v, @n.xla2.xm4.nsg13_lv_pmos[vds]-@n.xla2.xm4.nsg13_lv_pmos[vdss])
let la_vds_margin_v = min(la_vds_margin_v, @n.xla2.xmt3.nsg13_lv_pmos[vds]-@n.xla2.xmt3.nsg13_lv_pmos[vdss])
let la_vds_margin_v = min(la_vds_margin_v, @n.xla2.xmt4.nsg13_lv_pmos[vds]-@n.xla2.xmt4.nsg13_lv_pmos[vdss])
let la_vds_margin_v = min(la_vds_margin_v, @n.xla2.xm5.nsg13_lv_pmos[vds]-@n.xla2.xm5.nsg13_lv_pmos[vdss])
let la_vds_margin_v = min(la_vds_margin_v, @n.xla2.xm6.nsg13_lv_pmos[vds]-@n.xla2.xm6.nsg13_lv_pmos[vdss])

echo "la1_idd_ma = $&la1_idd_ma"
echo "la2_idd_ma = $&la2_idd_ma"
echo "mid_cm_v = $&mid_cm_v"
echo "out_cm_v = $&out_cm_v"
echo "la_rl_ohm = $&rl"
echo "boost_gm_rl = $&boost_gm_rl"
echo "peak_gm_rl = $&peak_gm_rl"
echo "la_zero_ghz = $&la_zero_ghz"
echo "la_vds_margin_v = $&la_vds_margin_v"

ac dec 40 10meg 20g
let g1 = mag(v(b1p)-v(b1n))/mag(v(a1p)-v(a1n))
let g2 = mag(v(c1p)-v(c1n))/mag(v(b1p)-v(b1n))
meas ac la1_gain_1g find g1 at=1g
meas ac la2_gain_1g find g2 at=1g
meas ac la1_gain_dc find g1 at=10meg
meas ac la2_gain_dc find g2 at=10meg
meas ac la2_gain_max max g2
let la_peak_db = 20*log10(la2_gain_max/la2_gain_dc)
let g2half = la2_gain_dc/sqrt(2)
meas ac la2_bw when g2=g2half fall=last
let la_bw_ghz = la2_bw/1e9
echo "la_peak_db = $&la_peak_db"
echo "la_bw_ghz = $&la_bw_ghz"
.endc
.end
