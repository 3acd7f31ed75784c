Clock lane duty detector, chopped threshold against the shortfall of the spine's input
.include spice/rx_duty.sp
.include spice/clk_spine.sp

* SUPPLIES
Vdd vdd 0 {vdd}
Vdrive vdd_drive 0 {vdd}
Vidd vdd vdd_duty 0

* CONVERTER OUTPUT STAGE
* A copy of the converter's second inverters, keepers and 8u/4u drivers, both behind 200 ohm with
* 30 ps edges. sb sets the high time of cmos and sa is its exact complement. The shortfall is set by alter.
Vsa sa_raw 0 pulse({vdd} 0 0.25n 30p 30p 470p 1n)
Vsb sb_raw 0 pulse(0 {vdd} 0.25n 30p 30p 470p 1n)
Rsa sa_raw ya 200
Rsb sb_raw yb 200
XM5 za ya vdd_drive vdd_drive sg13_lv_pmos w=4u l=0.13u ng=1
XM6 za ya 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
XM7 zb yb vdd_drive vdd_drive sg13_lv_pmos w=4u l=0.13u ng=1
XM8 zb yb 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
XM9 zb za vdd_drive vdd_drive sg13_lv_pmos w=2u l=0.13u ng=1
XM10 zb za 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XM11 za zb vdd_drive vdd_drive sg13_lv_pmos w=2u l=0.13u ng=1
XM12 za zb 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XM13 cmos zb vdd_drive vdd_drive sg13_lv_pmos w=8u l=0.13u ng=2
XM14 cmos zb 0 0 sg13_lv_nmos w=4u l=0.13u ng=1
XM15 cmosb za vdd_drive vdd_drive sg13_lv_pmos w=8u l=0.13u ng=2
XM16 cmosb za 0 0 sg13_lv_nmos w=4u l=0.13u ng=1
Cwire_za za 0 3f $ as in the converter
Cwire_zb zb 0 3f $ as in the converter
Cwire_out cmos 0 4f $ as in the converter
Cwire_outb cmosb 0 4f $ as in the converter, outb has no other load

* SPINE AND DETECTOR ON CMOS
* as in the clock lane
Xspine cmos spine vdd_drive 0 clk_spine
Cwire_duty cmos 0 4f $ 20 um from the converter's output to the detector

* WORD CLOCK
* 125 MHz with 40 ps edges behind 100 ohm, rising 3.5 ns into each 8 ns period
Vclk clk_raw 0 pulse(0 {vdd} 3.5n 40p 40p 3.96n 8n)
Rclk clk_raw clk 100

* CHOP
* held for each run, set by alter
Vchop chop_raw 0 0
Rchop chop_raw chop 200

Xduty cmos clk chop q vdd_duty 0 rx_duty
Cload_q q 0 3f $ flip-flop input in the logic

* FILTERS START NEAR THEIR SETTLED LEVELS
* The reference's side starts at its operating point. The clock's side starts where the last run's
* filter ended, moved by the change of shortfall, so that each run settles in 40 ns instead of the
* 120 ns that a start from half supply took at slow, 0 C.
.param clock_start=0.6
.ic v(xduty.fn1)={clock_start} v(xduty.fn2)={clock_start} v(xduty.fn3)={clock_start} v(xduty.fn4)={clock_start}

.control
set num_threads=1
op
let supply_now = v(vdd)
set supply = "$&supply_now"
let half_now = supply_now/2
set half = "$&half_now"
let low_now = 0.2*supply_now
set low_level = "$&low_now"
let high_now = 0.8*supply_now
set high_level = "$&high_now"
save v(cmos) v(q) v(xduty.fp4) v(xduty.fn4) v(xduty.outp) v(xduty.outn) i(vidd)

* OWN SHORTFALL OF THE STAGE
* A short run at the nominal widths, so that the sweep below is set in shortfall at cmos.
tran 4p 12n 0 4p
let high_sum = 0
let cycle = 1
while cycle le 6
  let rise = -1
  let fall = -1
  meas tran rise when v(cmos)=$half rise=$&cycle td=4n
  meas tran fall when v(cmos)=$half fall=1 td=$&rise
  let high_sum = high_sum + fall - rise
  let cycle = cycle + 1
end
meas tran first_rise when v(cmos)=$half rise=1 td=4n
meas tran last_rise when v(cmos)=$half rise=7 td=4n
let own_now = 1e12*((last_rise - first_rise)/12 - high_sum/6)
set own_shortfall = "$&own_now"
destroy all

* SWEEP AND BISECTION, CHOP LOW (0) THEN HIGH (1)
* In each state four runs from -4.5 to 4.5 ps, then two halvings between the last 0 and the first 1,
* which leave the flip within 0.375 ps.
* With chop high the decisions are counted inverted, so in both states a 1 means a shortfall above
* that state's flip. Each run makes a new plot, so the running state is kept in shell variables.
set missing = 0
set level_error = 0
set ripple_mv = 99
set idd_ua = -1
foreach state 0 1
  set transitions = 0
  set previous_q = -1
  set first_q = -1
  set low_set = -99
  set high_set = 99
  set low_measured = -99
  set high_measured = 99
  set stop = 0
  set chop_level = 0
  if $state = 1
    set chop_level = $supply
  end
  foreach run 1 2 3 4 5 6
    if $stop = 0
      if $run le 4
        let set_shortfall = 3*$run - 7.5
      else
        let set_shortfall = ($low_set + $high_set)/2
      end
      let width = 470e-12 - (set_shortfall - $own_shortfall)*1e-12
      set width = "$&width"
      set set_now = "$&set_shortfall"
      let start_level = $supply*(0.5 - set_shortfall*1e-3) + $level_error
      set start_now = "$&start_level"
      alterparam clock_start = $start_now
      reset
      alter @vsa[pulse] = [ $supply 0 0.25n 30p 30p $width 1n ]
      alter @vsb[pulse] = [ 0 $supply 0.25n 30p 30p $width 1n ]
      alter vchop dc = $chop_level
      tran 4p 68n 0 5p
      let missing = $missing
      let set_shortfall = $set_now

      * shortfall at cmos over 16 cycles from 20 ns
      let high_sum = 0
      let cycle = 1
      while cycle le 16
        let rise = -1
        let fall = -1
        meas tran rise when v(cmos)=$half rise=$&cycle td=20n
        meas tran fall when v(cmos)=$half fall=1 td=$&rise
        if rise lt 0
          let missing = missing + 1
        end
        if fall lt 0
          let missing = missing + 1
        end
        let high_sum = high_sum + fall - rise
        let cycle = cycle + 1
      end
      let first_rise = -1
      let last_rise = -1
      meas tran first_rise when v(cmos)=$half rise=1 td=20n
      meas tran last_rise when v(cmos)=$half rise=17 td=20n
      let period = (last_rise - first_rise)/16
      let shortfall = 1e12*(period/2 - high_sum/16)

      * three decisions, each read 3 ns after its clock edge, from 43.5 ns on, each counted undecided
      * while q sits between 20 and 80 % of the supply or the StrongARM's outputs do not differ
      let ones = 0
      let decision = 1
      while decision le 3
        let sample_time = 35.5e-9 + 8e-9*decision + 3e-9
        let q_level = -1
        let outp_level = -1
        let outn_level = -1
        meas tran q_level find v(q) at=$&sample_time
        meas tran outp_level find v(xduty.outp) at=$&sample_time
        meas tran outn_level find v(xduty.outn) at=$&sample_time
        if q_level gt $high_level
          let ones = ones + 1
        else
          if q_level ge $low_level
            let missing = missing + 1
          end
        end
        let lows = (outp_level lt $half) + (outn_level lt $half)
        if lows ne 1
          let missing = missing + 1
        end
        let decision = decision + 1
      end
      * The majority, as the logic counts them. Near the flip the filters' last 0.3 mV of settling can
      * cross the threshold between the three decisions, which is no fault of the detector.
      let q_now = 0
      if ones ge 2
        let q_now = 1
      end
      if $state = 1
        let q_now = 1 - q_now
      end

      * filter levels over one word, which holds one kick of the StrongARM
      let difference = v(xduty.fp4) - v(xduty.fn4)
      meas tran difference_early avg difference from=27.5n to=35.5n
      meas tran difference_late avg difference from=59.5n to=67.5n
      meas tran clock_level avg v(xduty.fn4) from=59.5n to=67.5n
      let error_now = clock_level - $supply*(0.5 - shortfall*1e-3)
      set level_error = "$&error_now"
      echo "chop $state run $run set $&set_shortfall ps, cmos $&shortfall ps, q $&q_now, difference $&difference_early to $&difference_late, missing $&missing"

      * filter figures, from the first run at 4.5 ps
      if $run = 4
        if $state = 0
          meas tran ripple_high max difference from=57.5n to=59.4n
          meas tran ripple_low min difference from=57.5n to=59.4n
          let ripple_now = 1000*(ripple_high - ripple_low)
          set ripple_mv = "$&ripple_now"
          meas tran idd_average avg i(vidd) from=43.5n to=59.5n
          let idd_now = 1e6*idd_average
          set idd_ua = "$&idd_now"
        end
      end

      * bracket of the flip
      if $run le 4
        if $previous_q ge 0
          if q_now ne $previous_q
            let transitions_now = $transitions + 1
            set transitions = "$&transitions_now"
          end
        else
          set first_q = "$&q_now"
        end
        set previous_q = "$&q_now"
      end
      if q_now eq 0
        if set_shortfall gt $low_set
          set low_set = "$&set_shortfall"
          set low_measured = "$&shortfall"
        end
      else
        if set_shortfall lt $high_set
          set high_set = "$&set_shortfall"
          set high_measured = "$&shortfall"
        end
      end
      if $run = 4
        if $transitions gt 1
          let missing = missing + 1
        end
        if $transitions ne 1
          set stop = 1
        end
        if $first_q ne 0
          set stop = 1
        end
      end
      set missing = "$&missing"
      destroy all
    end
  end

  * a flip outside the sweep prints a threshold that fails its row
  let missing = $missing
  if $low_measured ge $high_measured
    let missing = missing + 1
  end
  set missing = "$&missing"
  let threshold_now = ($low_measured + $high_measured)/2
  if $low_set lt -90
    let threshold_now = -99
  end
  if $high_set gt 90
    let threshold_now = 99
  end
  set threshold_$state = "$&threshold_now"
end

* The logic trims to the mean of the two states' flips, so that is the detector's threshold.
let threshold_ps = ($threshold_0 + $threshold_1)/2
if abs($threshold_0) gt 90
  let threshold_ps = $threshold_0
end
if abs($threshold_1) gt 90
  let threshold_ps = $threshold_1
end
echo "duty_threshold_chop_low_ps = $threshold_0"
echo "duty_threshold_chop_high_ps = $threshold_1"
echo "duty_threshold_ps = $&threshold_ps"
echo "duty_ripple_mv = $ripple_mv"
echo "duty_idd_ua = $idd_ua"
echo "duty_missing = $missing"
.endc
.end
