rx_fe small-signal response at the mean level
.include spice/io_pad.sp
.include spice/rx_fe.sp
.include spice/tx_driver.sp
.include spice/rx_dac.sp
.include spice/rx_bias.sp
.include spice/rx_la_stage.sp

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vddfe vddfe 0 {vdd}
Vdddum vdddum 0 {vdd}
Iref vdd iref 50u
Xbias iref nb pb vdd 0 rx_bias

* RECEIVER PAD AT MID-CODE
* driver open-circuit mean level behind the driver's 50 ohm and the trace's 30 ohm
Vline line 0 {vddtx/2} ac 1
Rline line pad 80
Xpad pad vdd 0 io_pad
Vhi hi 0 {vdd}
Xdac pad 0 0 0 0 0 0 hi nb vdd 0 rx_dac
Xfe pad fe_sig vddfe 0 rx_fe

* DUMMY FRONT END
* parked replica driver, then the trace's nominal 30 ohm
Vddtx vddtx 0 {vddtx}
Xreplica 0 vdd vdd replica vddtx vdd 0 tx_driver
Xtrace replica dummy_in 0 rppd w=4u l=0.46u
Xdummy dummy_in fe_ref vdddum 0 rx_fe

* LOAD
Xla fe_ref fe_sig la_p la_n pb vdd 0 rx_la_stage

.control
set num_threads=1
op
let idd = -1000*i(vddfe)
let fol = 1000*@n.xfe.xmf.nsg13_lv_nmos[ids]
echo "idd_ma = $&idd"
echo "follower_ma = $&fol"
let dummy = -1000*i(vdddum)
let replica = -1000*i(vddtx)
let power = v(vdd)*(idd + dummy) + v(vddtx)*replica
echo "dummy_idd_ma = $&dummy"
echo "replica_vddtx_ma = $&replica"
echo "fe_pair_power_mw = $&power"

ac dec 40 1e6 50e9
let rin_f = real(v(pad)/(-i(vline)))
let gain_f = real(v(xfe.mid)/v(pad))
let total = mag(v(fe_sig)/v(line))
let rin = rin_f[0]
let gain = gain_f[0]
let fol_gain = real(v(fe_sig)[0]/v(xfe.mid)[0])
let corner_db = db(total[0]) - 3
meas ac bw_hz when vdb(fe_sig)=corner_db fall=1
if bw_hz > 0
  let bw = bw_hz/1e9
  echo "bw_ghz = $&bw"
else
  echo "bandwidth not found"
end
echo "rin_ohm = $&rin"
echo "gain = $&gain"
echo "fol_gain = $&fol_gain"
.endc
.end
