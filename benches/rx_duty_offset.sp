Clock lane duty detector, input-referred offset from a slow ramp, chop low then high
.include spice/rx_duty.sp

* SUPPLIES
Vdd vdd 0 {vdd}

* FILTER INPUT
* The reference's level, ramped from 10 mV above to 10 mV below and back, once with chop low and once
* with it high. It moves 0.36 mV (0.3 ps) between decisions.
Vck ck_raw 0 pwl(0 {0.498*vdd+10m} 40n {0.498*vdd+10m} 488n {0.498*vdd-10m} 936n {0.498*vdd+10m} 980n {0.498*vdd+10m} 1428n {0.498*vdd-10m} 1876n {0.498*vdd+10m})
Rck ck_raw ck 200

* WORD CLOCK
* 125 MHz with 40 ps edges behind 100 ohm, rising 3.5 ns into each 8 ns period
Vclk clk_raw 0 pulse(0 {vdd} 3.5n 40p 40p 3.96n 8n)
Rclk clk_raw clk 100

* CHOP
* high from 940 ns, between two decisions
Vchop chop_raw 0 pwl(0 0 940n 0 940.04n {vdd})
Rchop chop_raw chop 200

Xduty ck clk chop q vdd 0 rx_duty
Cload_q q 0 3f $ flip-flop input in the logic

* CLOCK FILTER STARTS AT THE RAMP'S FIRST LEVEL
* The reference's side starts at its operating point.
.ic v(xduty.fn1)={0.498*vdd+10m} v(xduty.fn2)={0.498*vdd+10m} v(xduty.fn3)={0.498*vdd+10m} v(xduty.fn4)={0.498*vdd+10m}

* One fast mismatch sample stopped on a time step too small 70 ps after a clock edge (ngspice named the
* input node ckp) under trapezoidal integration, so this deck integrates with Gear.
.options method=gear

.control
set num_threads=1
op
let supply_now = v(vdd)
set supply = "$&supply_now"
let half_now = supply_now/2
set half = "$&half_now"
save v(q) v(xduty.fp4) v(xduty.fn4) v(xduty.ap) v(xduty.an)
tran 20p 1880n 0 100p
let shortfall = 1e3*(v(xduty.fp4) - v(xduty.fn4))/$supply

* DECISIONS
* q is read 3 ns after each clock edge. In each state it turns to 1 once on the way down in level
* (up in shortfall) and back to 0 once on the way up, and each flip lies between the decisions on
* either side of it. With chop high q is counted inverted. The flip is read as a shortfall from the
* difference between the two filters' outputs, so the reference's own mismatch is not in it.
let flips = vector(4)
let toggles = 0
let lost = 0
let state = 0
while state le 1
  let previous_q = -1
  let previous_shortfall = 0
  let up_flip = 99
  let down_flip = 99
  let decision = 5 + 117*state
  let last = decision + 111
  while decision le last
    let edge = 3.52e-9 + 8e-9*decision
    let after = edge + 3e-9
    meas tran q_level find v(q) at=$&after
    meas tran shortfall_now find shortfall at=$&edge
    let q_now = q_level gt $half
    if state = 1
      let q_now = 1 - q_now
    end
    if previous_q ge 0
      if q_now ne previous_q
        let toggles = toggles + 1
        if q_now = 1
          if up_flip = 99
            let up_flip = (shortfall_now + previous_shortfall)/2
          end
        else
          if up_flip ne 99
            if down_flip = 99
              let down_flip = (shortfall_now + previous_shortfall)/2
            end
          end
        end
      end
    else
      if q_now = 1
        let lost = lost + 1
      end
    end
    let previous_q = q_now
    let previous_shortfall = shortfall_now
    let decision = decision + 1
  end
  if down_flip = 99
    let lost = lost + 1
  end
  if state = 0
    let flips[0] = up_flip
    let flips[1] = down_flip
  else
    let flips[2] = up_flip
    let flips[3] = down_flip
  end
  let state = state + 1
end

* A flip outside a ramp prints an offset that fails its row. The logic trims to the mean of the
* two states, so that is the detector's offset.
let offset_low_ps = (flips[0] + flips[1])/2
let offset_high_ps = (flips[2] + flips[3])/2
let widths = vector(2)
let widths[0] = abs(flips[0] - flips[1])
let widths[1] = abs(flips[2] - flips[3])
let hysteresis_ps = vecmax(widths)
let offset_ps = (offset_low_ps + offset_high_ps)/2
if lost gt 0
  let offset_ps = 99
  let hysteresis_ps = 99
end
let extra_toggles = 0
if toggles gt 4
  let extra_toggles = toggles - 4
end
let flip_0 = flips[0]
let flip_1 = flips[1]
let flip_2 = flips[2]
let flip_3 = flips[3]
echo "flips chop low $&flip_0 and $&flip_1 ps, chop high $&flip_2 and $&flip_3 ps"
echo "duty_offset_chop_low_ps = $&offset_low_ps"
echo "duty_offset_chop_high_ps = $&offset_high_ps"
echo "duty_offset_ps = $&offset_ps"
echo "duty_hysteresis_ps = $&hysteresis_ps"
echo "duty_offset_extra_toggles = $&extra_toggles"
.endc
.end
