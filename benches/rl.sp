Return loss at the receiver pad, 10 MHz to 1 GHz
.include spice/io_pad.sp
.include spice/rx_fe.sp
.include spice/tx_driver.sp
.include spice/rx_dac.sp
.include spice/rx_bias.sp
.include spice/rx_la_stage.sp

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd iref 50u
Xbias iref nb pb vdd 0 rx_bias

* LINE AT ITS MEAN LEVEL
* far driver parked at mid-level, then the trace's nominal 30 ohm
Vddtx vddtx 0 {vddtx}
Xdriver vss vdd vdd drv vddtx vdd vss tx_driver
Xtrace drv line vss rppd w=4u l=0.46u
* test source in series with the line, so the receiver alone is measured
Vtest line pad 0 ac 1

* RECEIVER PAD AT MID-CODE
Xpad pad vdd vss io_pad
Vhi hi 0 {vdd}
Xdac pad vss vss vss vss vss vss hi nb vdd vss rx_dac
Xfe pad fe_sig vdd vss rx_fe

* DUMMY AND LOAD
* parked replica driver, then its own 30 ohm
Xreplica vss vdd vdd replica vddtx vdd vss tx_driver
Xreptrace replica dummy_in vss rppd w=4u l=0.46u
Xdummy dummy_in fe_ref vdd vss rx_fe
Xla fe_ref fe_sig la_p la_n pb vdd vss rx_la_stage

.control
set num_threads=1
ac dec 20 10e6 1e9
let zrx = v(pad)/i(vtest)
let gamma = (zrx - 50)/(zrx + 50)
let rl = -db(gamma)
let rl_min = vecmin(rl)
let z_low = real(zrx[0])
echo "rl_min_db = $&rl_min"
echo "rin_10mhz_ohm = $&z_low"
.endc
.end
