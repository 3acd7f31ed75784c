rx_fe small-signal response and supply current with the line parked
.include spice/io_pad.sp
.include spice/rx_fe.sp
.include spice/tx_driver.sp
.include spice/rx_dac.sp
.include spice/rx_bias.sp
.include spice/rx_la_stage.sp

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vss vss 0 0
Vddfe vddfe 0 {vdd}
Vdddum vdddum 0 {vdd}
Iref vdd iref 50u
Xbias iref nb pb vdd 0 rx_bias

* FAR DRIVER PARKED, TRACE AND TEST SOURCE
Vddtx vddtx 0 {vddtx}
Vddtx_far vddtx_far 0 {vddtx}
Xdriver vss vdd vdd drv vddtx_far vdd vss tx_driver
Rtrace drv line 30
Vtest line pad 0 ac 1

* RECEIVER PAD AT MID-CODE
Xpad pad vdd vss io_pad
Vhi hi 0 {vdd}
Xdac pad vss vss vss vss vss vss hi nb vdd vss rx_dac
Xfe pad fe_sig vddfe vss rx_fe

* DUMMY FRONT END
Xreplica vss vdd vdd replica vddtx vdd vss tx_driver
Xtrace replica dummy_in vss rppd w=8u l=0.65u
Xdummy dummy_in fe_ref vdddum vss rx_fe

* LOAD
Xla fe_ref fe_sig la_p la_n pb vdd vss rx_la_stage

.control
set num_threads=1
op
let idd = -1000*i(vddfe)
let follower = 1000*@n.xfe.xmf.nsg13_lv_nmos[ids]
let dummy = -1000*i(vdddum)
let dummy_follower = 1000*@n.xdummy.xmf.nsg13_lv_nmos[ids]
let replica = -1000*i(vddtx)
let power = v(vdd)*(idd + dummy) + v(vddtx)*replica
echo "idd_ma = $&idd"
echo "follower_ma = $&follower"
echo "dummy_idd_ma = $&dummy"
echo "dummy_follower_ma = $&dummy_follower"
echo "replica_vddtx_ma = $&replica"
echo "fe_pair_power_mw = $&power"

ac dec 40 1e6 50e9
let rin_f = real(v(pad)/i(vtest))
let gain_f = real(v(xfe.mid)/v(pad))
let rin = rin_f[0]
let gain = gain_f[0]
let fol_gain = real(v(fe_sig)[0]/v(xfe.mid)[0])
let corner_db = vdb(fe_sig)[0] - 3
let bw_hz = -1
meas ac bw_hz when vdb(fe_sig)=corner_db fall=1
if bw_hz > 0
  let bw = bw_hz/1e9
  echo "bw_ghz = $&bw"
else
  echo "Error: the -3 dB point lies above 50 GHz"
end
echo "rin_ohm = $&rin"
echo "gain = $&gain"
echo "fol_gain = $&fol_gain"
.endc
.end
