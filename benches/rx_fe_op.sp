rx_fe operating points at pad low, mean and high
.include spice/rx_fe.sp
.include spice/tx_driver.sp
.include spice/rx_bias.sp
.include spice/rx_la_stage.sp

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Iref vdd iref 50u
Xbias iref nb pb vdd 0 rx_bias

* SIGNAL FRONT END
* driver open-circuit level behind the driver's 50 ohm and the trace's 30 ohm, stepped to 0, vddtx/2 and vddtx
Vline line 0 0.3 ac 1
Rline line pad 80
Xfe pad fe_sig vdd 0 rx_fe

* DUMMY FRONT END
* parked replica driver, then the trace's nominal 30 ohm
Vddtx vddtx 0 {vddtx}
Xreplica 0 vdd vdd replica vddtx vdd 0 tx_driver
Xtrace replica dummy_in 0 rppd w=4u l=0.46u
Xdummy dummy_in fe_ref vdd 0 rx_fe

* LOAD
Xla fe_ref fe_sig la_p la_n pb vdd 0 rx_la_stage

.control
set num_threads=1
op
let half_now = v(vddtx)/2
set half = "$&half_now"
set idx = 0
foreach name low mean high
  let lv = $idx*$half
  alter vline dc = $&lv
  op
  let pad = v(pad)
  let fe_out = v(xfe.mid)
  let fol_out = v(fe_sig)
  let mp = 1000*(@n.xfe.xmp.nsg13_lv_pmos[vds] - @n.xfe.xmp.nsg13_lv_pmos[vdss])
  let mn = 1000*(@n.xfe.xmn.nsg13_lv_nmos[vds] - @n.xfe.xmn.nsg13_lv_nmos[vdss])
  let mf = 1000*(@n.xfe.xmf.nsg13_lv_nmos[vds] - @n.xfe.xmf.nsg13_lv_nmos[vdss])
  echo "pad_{$name}_v = $&pad"
  echo "fe_out_{$name}_v = $&fe_out"
  echo "fol_out_{$name}_v = $&fol_out"
  echo "fe_mp_vov_margin_{$name}_mv = $&mp"
  echo "fe_mn_vov_margin_{$name}_mv = $&mn"
  echo "fol_mn_vov_margin_{$name}_mv = $&mf"
  ac lin 1 1e6 1e6
  let rin = real(v(pad)/(-i(vline)))
  let gain = real(v(xfe.mid)/v(pad))
  let fol_gain = real(v(fe_sig)/v(xfe.mid))
  echo "rin_{$name}_ohm = $&rin"
  echo "gain_{$name} = $&gain"
  echo "fol_gain_{$name} = $&fol_gain"
  let next = $idx + 1
  set idx = "$&next"
end
.endc
.end
