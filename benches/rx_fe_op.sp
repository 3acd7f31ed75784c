rx_fe operating points with the line held low, parked and held high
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

* FAR DRIVER AND TRACE
Vddtx vddtx 0 {vddtx}
Vdin din 0 0
Vdinb dinb 0 0
Vpark park 0 {vdd}
Xdriver din dinb park drv vddtx vdd vss tx_driver
Rtrace drv pad 30
* moves the parked pad for the threshold search and drives the gain runs, zero at DC elsewhere
Isweep 0 pad dc 0 ac 1m

* SIGNAL FRONT END AT MID-CODE
Xpad pad vdd vss io_pad
Vhi hi 0 {vdd}
Xdac pad vss vss vss vss vss vss hi nb vdd vss rx_dac
Xfe pad fe_sig vdd vss rx_fe

* DUMMY FRONT END
Xreplica vss vdd vdd replica vddtx vdd vss tx_driver
Vsense replica replica_out 0
Xreptrace replica_out dummy_in vss rppd w=8u l=0.65u
Xdummy dummy_in fe_ref vdd vss rx_fe

* LOAD
Xla fe_ref fe_sig la_p la_n pb vdd vss rx_la_stage

.control
set num_threads=1
op
let supply_now = v(vdd)
set supply = "$&supply_now"
set margin_min = 1000

* LINE STATES: 0 LOW, 1 PARKED, 2 HIGH
set index = 0
foreach state low park high
  let park_level = $supply*$index*(2 - $index)
  let high_level = $supply*$index*($index - 1)/2
  let low_level = $supply*(1 - $index)*(2 - $index)/2
  alter vpark dc = $&park_level
  alter vdin dc = $&high_level
  alter vdinb dc = $&low_level
  op
  let pad_level = v(pad)
  let fe_out = v(xfe.mid)
  let fol_out = v(fe_sig)
  let diff = v(fe_sig) - v(fe_ref)
  let mp = 1000*(@n.xfe.xmp.nsg13_lv_pmos[vds] - @n.xfe.xmp.nsg13_lv_pmos[vdss])
  let mn = 1000*(@n.xfe.xmn.nsg13_lv_nmos[vds] - @n.xfe.xmn.nsg13_lv_nmos[vdss])
  let mf = 1000*(@n.xfe.xmf.nsg13_lv_nmos[vds] - @n.xfe.xmf.nsg13_lv_nmos[vdss])
  set pad_$state = "$&pad_level"
  set diff_$state = "$&diff"
  echo "pad_{$state}_v = $&pad_level"
  echo "fe_out_{$state}_v = $&fe_out"
  echo "fol_out_{$state}_v = $&fol_out"
  echo "fe_mp_vov_margin_{$state}_mv = $&mp"
  echo "fe_mn_vov_margin_{$state}_mv = $&mn"
  echo "fol_mn_vov_margin_{$state}_mv = $&mf"

  * least margin of the three devices and of the states so far
  let worst = mp
  if mn < worst
    let worst = mn
  end
  if mf < worst
    let worst = mf
  end
  if worst < $margin_min
    set margin_min = "$&worst"
  end

  * the parked line's margin, replica and dummy
  if $index = 1
    set margin_park = "$&worst"
    let dummy = 1000*(v(dummy_in) - v(pad))
    let trace = (v(replica_out) - v(dummy_in))/i(vsense)
    echo "dummy_minus_park_mv = $&dummy"
    echo "replica_trace_ohm = $&trace"
  end

  ac lin 1 1e6 1e6
  let gain = real(v(xfe.mid)/v(pad))
  let fol_gain = real(v(fe_sig)/v(xfe.mid))
  echo "gain_{$state} = $&gain"
  echo "fol_gain_{$state} = $&fol_gain"
  let next = $index + 1
  set index = "$&next"
end
if $index = 3
  echo "vov_margin_park_min_mv = $margin_park"
  echo "vov_margin_min_mv = $margin_min"
else
  echo "Error: only $index line states were measured"
end

* DATA THRESHOLD
* Parked line, pad moved by the bench current. The threshold is the pad level at which the
* differential output reaches the midpoint of its low and high values.
alter vpark dc = $supply
alter vdin dc = 0
alter vdinb dc = 0
let target_now = ($diff_high + $diff_low)/2
set target = "$&target_now"
dc isweep -5m 5m 0.02m
let miss = v(fe_sig) - v(fe_ref) - $target
let pad_sweep = v(pad)
let points = length(miss)
let k = 1
let found = 0
while k < points
  if found = 0
    if miss[k-1]*miss[k] <= 0
      let fraction = miss[k-1]/(miss[k-1] - miss[k])
      let threshold = pad_sweep[k-1] + fraction*(pad_sweep[k] - pad_sweep[k-1])
      let found = 1
    end
  end
  let k = k + 1
end
if found = 1
  let threshold_mv = 1000*(threshold - $pad_park)
  echo "data_threshold_minus_park_mv = $&threshold_mv"
else
  echo "Error: the data threshold lies outside the pad sweep"
end
let pad_mid_mv = 1000*(($pad_high + $pad_low)/2 - $pad_park)
echo "pad_midpoint_minus_park_mv = $&pad_mid_mv"
.endc
.end
