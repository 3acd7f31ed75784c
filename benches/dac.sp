Offset DAC step and range referred to the pad
.include spice/io_pad.sp
.include spice/rx_fe.sp
.include spice/tx_driver.sp
.include spice/rx_dac.sp
.include spice/rx_bias.sp

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd iref 50u
Xbias iref nb pb vdd vss rx_bias

* LINE AT ITS MEAN LEVEL
* far driver parked at mid-level, then the trace's nominal 30 ohm
Vddtx vddtx 0 {vddtx}
Xdriver vss vdd vdd drv vddtx vdd vss tx_driver
Rtrace drv pad 30

* RECEIVER PAD
Xpad pad vdd vss io_pad
Xdac pad c0 c1 c2 c3 c4 c5 c6 nb vdd vss rx_dac
Xfe pad fe_sig vdd vss rx_fe

* CODE, SET IN THE CONTROL SECTION
Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 0
Vc3 c3 0 0
Vc4 c4 0 0
Vc5 c5 0 0
Vc6 c6 0 0

.control
set num_threads=1
op
let supply_now = v(vdd)
set supply = "$&supply_now"
set maxstep = 0
set minstep = 1000
set prev = 0
set group = 0

* c6..c2 are stepped by alter, c1 and c0 by a nested DC sweep of four codes
while $group < 32
  set rest = $group
  foreach source vc2 vc3 vc4 vc5 vc6
    let level = $supply*($rest - 2*floor($rest/2))
    alter $source dc = $&level
    let half = floor($rest/2)
    set rest = "$&half"
  end
  dc vc0 0 $supply $supply vc1 0 $supply $supply
  let vpad = v(pad)
  if length(vpad) <> 4
    echo "Error: the code sweep did not give four points"
  end
  set index = 0
  while $index < 4
    let code_now = 4*$group + $index
    let vnow = vpad[$index]
    set vnow = "$&vnow"
    if code_now = 0
      set v0 = "$vnow"
    end
    if code_now = 64
      set v64 = "$vnow"
    end
    if code_now = 127
      set v127 = "$vnow"
    end
    if code_now > 0
      let step = 1000*($vnow - $prev)
      if step > $maxstep
        set maxstep = "$&step"
      end
      if step < $minstep
        set minstep = "$&step"
      end
    end
    set prev = "$vnow"
    let next = $index + 1
    set index = "$&next"
  end
  destroy
  let next = $group + 1
  set group = "$&next"
end

* largest step between adjacent codes, mean step and the smaller side from mid-code, in mV
let lsb_mv = $maxstep
let lsb_mean_mv = 1000*($v127 - $v0)/127
let range_up_mv = 1000*($v127 - $v64)
let range_down_mv = 1000*($v64 - $v0)
let range_mv = min(range_up_mv, range_down_mv)
let monotonic = 0
if $minstep > 0
  let monotonic = 1
end
echo "lsb_mv = $&lsb_mv"
echo "lsb_mean_mv = $&lsb_mean_mv"
echo "range_mv = $&range_mv"
echo "range_up_mv = $&range_up_mv"
echo "range_down_mv = $&range_down_mv"
echo "min_step_mv = $minstep"
echo "monotonic = $&monotonic"
.endc
.end
