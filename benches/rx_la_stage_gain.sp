Limiting stages behind the front end, gain of each at 1 GHz with the next stage's input as load and both slicers clocked
.include spice/io_pad.sp
.include spice/rx_fe.sp
.include spice/tx_driver.sp
.include spice/rx_dac.sp
.include spice/rx_bias.sp
.include spice/rx_la_stage.sp
.include spice/rx_slicer.sp

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vss vss 0 0
Vidd1 vdd vdd1 0
Vidd2 vdd vdd2 0
Vddtx vddtx 0 {vddtx}
Iref vdd iref 50u
Xbias iref nb pb vdd vss rx_bias

* LINE
* far driver parked, the trace's 30 ohm, then a 2 mV tone at 1 GHz in series at the pad
Xdriver vss vdd vdd drv vddtx vdd vss tx_driver
Xtrace drv line vss rppd w=8u l=0.65u
Vtone line pad dc 0 ac 1 sin(0 2m 1g 0 0 0)

* RECEIVER AT MID-CODE
Xpad pad vdd vss io_pad
Vhi hi 0 {vdd}
Xdac pad vss vss vss vss vss vss hi nb vdd vss rx_dac
Xfe pad fe_sig vdd vss rx_fe
Xreplica vss vdd vdd replica vddtx vdd vss tx_driver
Xreptrace replica dummy_in vss rppd w=8u l=0.65u
Xdummy dummy_in fe_ref vdd vss rx_fe

* STAGES
Xla1 fe_ref fe_sig la1p la1n pb vdd1 vss rx_la_stage
Xla2 la1p la1n la2p la2n pb vdd2 vss rx_la_stage
* wire estimates as in rx_bit, 0.2 fF/um
Cwire_fe_sig fe_sig vss 4f $ 20 um from the front end
Cwire_fe_ref fe_ref vss 4f $ 20 um from the dummy front end
Cwire_la1p la1p vss 4f $ 20 um, stage 1 to stage 2
Cwire_la1n la1n vss 4f $ as la1p
Cwire_la2p la2p vss 10f $ 50 um to both slicers
Cwire_la2n la2n vss 10f $ as la2p
Cwire_pb pb vss 40f $ two 100 um bias lines from rx_bias

* CLOCKS
* Even slicers rise at 1.0 ns + m ns, odd slicers half a period later, each through 50 ohm into two inverters.
* each low for about 0.2 ns before its rising edge, as the delay line gives its slicer
vce cke0 0 pulse(0 {vdd} 0.985n 30p 30p 760p 1n)
vco cko0 0 pulse(0 {vdd} 1.485n 30p 30p 760p 1n)
Rce cke0 cke1 50
Rco cko0 cko1 50
XCE1 cke2 cke1 vdd vdd sg13_lv_pmos w=4u l=0.13u
XCE2 cke2 cke1 vss vss sg13_lv_nmos w=2u l=0.13u
XCE3 clke cke2 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
XCE4 clke cke2 vss vss sg13_lv_nmos w=8u l=0.13u ng=2
XCO1 cko2 cko1 vdd vdd sg13_lv_pmos w=4u l=0.13u
XCO2 cko2 cko1 vss vss sg13_lv_nmos w=2u l=0.13u
XCO3 clko cko2 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
XCO4 clko cko2 vss vss sg13_lv_nmos w=8u l=0.13u ng=2

* SLICERS
XSE la2p la2n clke qe qbe vdd vss rx_slicer
XSO la2p la2n clko qo qbo vdd vss rx_slicer
* demux latch data inputs (4u/2u) on every slicer output
XLE1 0 qe vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XLE2 0 qe vss vss sg13_lv_nmos w=2u l=0.13u
XLO1 0 qo vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XLO2 0 qo vss vss sg13_lv_nmos w=2u l=0.13u

.control
set num_threads=1

* SMALL SIGNAL WITH THE SLICERS IN RESET
ac dec 40 10meg 20g
let g2 = mag(v(la2p)-v(la2n))/mag(v(la1p)-v(la1n))
meas ac la2_held_1g find g2 at=1g
echo "la2_held_gain_1g = $&la2_held_1g"
set held = "$&la2_held_1g"

* TONE WITH THE SLICERS CLOCKED
tran 5p 25n

* amplitude at 1 GHz over 16 periods from 4 ns
linearize v(pad) v(fe_ref) v(fe_sig) v(la1p) v(la1n) v(la2p) v(la2n)
let t0 = 800
let t1 = 3999
let w = 2*pi*1e9*time[t0,t1]
let cw = cos(w)
let sw = sin(w)
let x = v(fe_ref)[t0,t1]-v(fe_sig)[t0,t1]
let a_fe = sqrt(mean(x*cw)^2 + mean(x*sw)^2)
let x = v(la1p)[t0,t1]-v(la1n)[t0,t1]
let a_la1 = sqrt(mean(x*cw)^2 + mean(x*sw)^2)
let x = v(la2p)[t0,t1]-v(la2n)[t0,t1]
let a_la2 = sqrt(mean(x*cw)^2 + mean(x*sw)^2)
let la1_gain_1g = a_la1/a_fe
let la2_clocked_gain_1g = a_la2/a_la1
* The decisions' kickback carries the tone's own frequency, so the lower of the clocked and held readings is kept.
let la2_gain_1g = min(la2_clocked_gain_1g, $held)
let la_stage_gain_1g = min(la1_gain_1g, la2_gain_1g)
echo "la1_gain_1g = $&la1_gain_1g"
echo "la2_clocked_gain_1g = $&la2_clocked_gain_1g"
echo "la2_gain_1g = $&la2_gain_1g"
echo "la_stage_gain_1g = $&la_stage_gain_1g"
.endc
.end
