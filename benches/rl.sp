Return loss at the receiver pad, 10 MHz to 1 GHz, line held low, parked and held high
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
* driver inputs set per line state in the control section
Vddtx vddtx 0 {vddtx}
Vdin din 0 0
Vdinb dinb 0 0
Vpark park 0 {vdd}
Xdriver din dinb park drv vddtx vdd vss tx_driver
Rtrace drv line 30
* test source in series with the line, so the receiver alone is measured
Vtest line pad 0 ac 1

* RECEIVER PAD AT MID-CODE
Xpad pad vdd vss io_pad
Vhi hi 0 {vdd}
Xdac pad vss vss vss vss vss vss hi nb vdd vss rx_dac
Xfe pad fe_sig vdd vss rx_fe

* DUMMY AND LOAD
Xreplica vss vdd vdd replica vddtx vdd vss tx_driver
Xreptrace replica dummy_in vss rppd w=8u l=0.65u
Xdummy dummy_in fe_ref vdd vss rx_fe
Xla fe_ref fe_sig la_p la_n pb vdd vss rx_la_stage

.control
set num_threads=1
op
let supply_now = v(vdd)
set supply = "$&supply_now"
set rl_worst = 1000
set count = 0

* LINE STATES: 0 LOW, 1 PARKED, 2 HIGH
set index = 0
foreach state low park high
  let park_level = $supply*$index*(2 - $index)
  let high_level = $supply*$index*($index - 1)/2
  let low_level = $supply*(1 - $index)*(2 - $index)/2
  alter vpark dc = $&park_level
  alter vdin dc = $&high_level
  alter vdinb dc = $&low_level
  ac dec 20 10e6 1e9
  let zrx = v(pad)/i(vtest)
  let gamma = (zrx - 50)/(zrx + 50)
  let rl = -db(gamma)
  let rl_state = vecmin(rl)
  let rin_state = real(zrx[0])
  echo "rl_{$state}_db = $&rl_state"
  echo "rin_{$state}_ohm = $&rin_state"
  if rl_state < $rl_worst
    set rl_worst = "$&rl_state"
  end
  let next = $index + 1
  set index = "$&next"
end

if $index = 3
  echo "rl_min_db = $rl_worst"
else
  echo "Error: only $index line states were measured"
end
.endc
.end
