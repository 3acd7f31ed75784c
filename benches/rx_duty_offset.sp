Clock lane duty detector, input-referred offset from a slow differential ramp
.include spice/rx_duty.sp

* SUPPLIES
Vdd vdd 0 {vdd}

* FILTER INPUTS
* Half supply, the filters' level at a balanced duty cycle, with the difference ramped from -8 mV to
* 8 mV and back. It moves 0.29 mV (0.13 ps) between decisions.
Vp ckp_raw 0 pwl(0 {vdd/2-4m} 40n {vdd/2-4m} 488n {vdd/2+4m} 936n {vdd/2-4m})
Vn ckn_raw 0 pwl(0 {vdd/2+4m} 40n {vdd/2+4m} 488n {vdd/2-4m} 936n {vdd/2+4m})
Rp ckp_raw ckp 200
Rn ckn_raw ckn 200

* WORD CLOCK
* 125 MHz with 40 ps edges behind 100 ohm, rising 3.5 ns into each 8 ns period
Vclk clk_raw 0 pulse(0 {vdd} 3.5n 40p 40p 3.96n 8n)
Rclk clk_raw clk 100

Xduty ckp ckn clk q vdd 0 rx_duty
Cload_q q 0 3f $ flip-flop input in the logic

* FILTERS START AT THE RAMP'S FIRST LEVELS
.ic v(xduty.fp1)={vdd/2-4m} v(xduty.fp2)={vdd/2-4m} v(xduty.fp3)={vdd/2-4m} v(xduty.fp4)={vdd/2-4m}
.ic v(xduty.fn1)={vdd/2+4m} v(xduty.fn2)={vdd/2+4m} v(xduty.fn3)={vdd/2+4m} v(xduty.fn4)={vdd/2+4m}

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
tran 20p 940n 0 100p
let difference = v(xduty.fp4) - v(xduty.fn4)
let preamp = v(xduty.ap) - v(xduty.an)

* DECISIONS
* q is read 3 ns after each clock edge from 43.5 ns on. It turns to 1 once on the way up and back
* to 0 once on the way down, and each flip lies between the decisions on either side of it.
let previous_q = -1
let previous_difference = 0
let previous_preamp = 0
let toggles = 0
let up_flip = 99
let down_flip = 99
let up_preamp = 0
let down_preamp = 0
let up_edge = 0
let down_edge = 0
let decision = 5
while decision le 116
  let edge = 3.52e-9 + 8e-9*decision
  let after = edge + 3e-9
  meas tran q_level find v(q) at=$&after
  meas tran difference_now find difference at=$&edge
  meas tran preamp_now find preamp at=$&edge
  let q_now = q_level gt $half
  if previous_q ge 0
    if q_now ne previous_q
      let toggles = toggles + 1
      if q_now = 1
        if up_flip = 99
          let up_flip = (difference_now + previous_difference)/2
          let up_preamp = (preamp_now + previous_preamp)/2
          let up_edge = edge
        end
      else
        if up_flip ne 99
          if down_flip = 99
            let down_flip = (difference_now + previous_difference)/2
            let down_preamp = (preamp_now + previous_preamp)/2
            let down_edge = edge
          end
        end
      end
    end
  else
    let first_q = q_now
  end
  let previous_q = q_now
  let previous_difference = difference_now
  let previous_preamp = preamp_now
  let decision = decision + 1
end

* A flip outside the ramp prints an offset that fails its row. A shortfall t reads 2 x vdd x t / 1 ns
* between the filter outputs.
let offset_ps = 99
let hysteresis_ps = 99
if first_q = 1
  let offset_ps = -99
end
if down_flip ne 99
  let offset_ps = 1e3*(up_flip + down_flip)/2/(2*$supply)
  let hysteresis_ps = 1e3*(up_flip - down_flip)/(2*$supply)
end
let extra_toggles = 0
if toggles gt 2
  let extra_toggles = toggles - 2
end
echo "up flip $&up_flip V, preamp $&up_preamp V at $&up_edge, down flip $&down_flip V, preamp $&down_preamp V at $&down_edge"
echo "duty_offset_ps = $&offset_ps"
echo "duty_hysteresis_ps = $&hysteresis_ps"
echo "duty_offset_extra_toggles = $&extra_toggles"
.endc
.end
