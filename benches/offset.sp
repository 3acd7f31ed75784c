Offset at the pad before and after the trim search, one mismatch sample
.include spice/io_pad.sp
.include spice/tx_driver.sp
.include spice/rx_dac.sp
.include spice/rx_fe.sp
.include spice/rx_bias.sp
.include spice/rx_la_stage.sp
.include spice/rx_slicer.sp

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vss vss 0 0
Vddtx vddtx 0 {vddtx}
Iref vdd iref 50u
Xbias iref nb pb vdd vss rx_bias

* FAR DRIVER AND TRACE
* The line state is set in the control section: parked, held high or held low.
Vdin din 0 0
Vdinb dinb 0 {vdd}
Vpark park 0 {vdd}
Xfar din dinb park drv vddtx vdd vss tx_driver
* rppd 8u by 0.65u: 30 ohm with its heads, the package trace at DC
Xtrace drv pad vss rppd w=8u l=0.65u

* PROBE CURRENT INTO THE PAD
* Swept at DC to map the front end against the pad level, and ramped to find where the slicers flip.
Iprobe 0 probe dc 0 pulse(0 0 0 1n 1n 1n 100n)
Vprobe probe pad 0

* RECEIVER PAD, TRIM AND FRONT END
Xpad pad vdd vss io_pad
Xdac pad c0 c1 c2 c3 c4 c5 c6 nb vdd vss rx_dac
Xfe pad fe_sig vdd vss rx_fe
Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 0
Vc3 c3 0 0
Vc4 c4 0 0
Vc5 c5 0 0
Vc6 c6 0 {vdd}

* PARKED REPLICA AND DUMMY FRONT END
Xreplica vss vdd vdd replica vddtx vdd vss tx_driver
Xreplica_trace replica dummy_in vss rppd w=8u l=0.65u
Xdummy dummy_in fe_ref vdd vss rx_fe

* LIMITING STAGES
Xla1 fe_ref fe_sig la1p la1n pb vdd vss rx_la_stage
Xla2 la1p la1n la2p la2n pb vdd vss rx_la_stage
Cwire_fe_sig fe_sig vss 4f $ wire estimate, 20 um from the front end at 0.2 fF/um
Cwire_fe_ref fe_ref vss 4f $ wire estimate, 20 um from the dummy front end at 0.2 fF/um
Cwire_la1p la1p vss 4f $ wire estimate, 20 um from stage 1 to stage 2 at 0.2 fF/um
Cwire_la1n la1n vss 4f $ wire estimate, 20 um from stage 1 to stage 2 at 0.2 fF/um
Cwire_pb pb vss 40f $ wire estimate, two 100 um bias lines from rx_bias at 0.2 fF/um
Cwire_la2p la2p vss 10f $ wire estimate, 50 um to both slicers at 0.2 fF/um
Cwire_la2n la2n vss 10f $ wire estimate, 50 um to both slicers at 0.2 fF/um

* SAMPLING CLOCK
* 1 GHz with 30 ps edges behind 50 ohm, then the delay line's output stage, so cko rises near 0.33 ns + k ns
Vck ck0 0 pulse({vdd} 0 0.235n 30p 30p 470p 1n)
Rck ck0 ck1 50
XMPI m ck1 vdd vdd sg13_lv_pmos w=2.3u l=0.13u
XMNI m ck1 vss vss sg13_lv_nmos w=1u l=0.13u
XMPA1 sa m vdd vdd sg13_lv_pmos w=3u l=0.13u
XMNA1 sa m vss vss sg13_lv_nmos w=1.5u l=0.13u
XMPA2 cko sa vdd vdd sg13_lv_pmos w=8u l=0.13u
XMNA2 cko sa vss vss sg13_lv_nmos w=4u l=0.13u
XMTN m vdd sb vss sg13_lv_nmos w=1.2u l=0.13u
XMTP m vss sb vdd sg13_lv_pmos w=2.4u l=0.13u
XMPB ckob sb vdd vdd sg13_lv_pmos w=8u l=0.13u
XMNB ckob sb vss vss sg13_lv_nmos w=4u l=0.13u
XMPK1 cko ckob vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMNK1 cko ckob vss vss sg13_lv_nmos w=0.3u l=0.13u
XMPK2 ckob cko vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMNK2 ckob cko vss vss sg13_lv_nmos w=0.3u l=0.13u
Cwire_cko cko vss 20f $ wire estimate, 100 um to the demux at 0.2 fF/um
Cwire_ckob ckob vss 20f $ wire estimate, 100 um to the demux at 0.2 fF/um

* SLICER CLOCKS
* The delay line's slicer clock stage, each clock low from its early tap's edge to the line's output.
* The tap stands for n15, 0.15 ns ahead of the output.
Vtap tap0 0 pulse(0 {vdd} 0.085n 30p 30p 470p 1n)
Rtap tap0 n15 50
XMPT1 tap_rb n15 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMNT1 tap_rb n15 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMPT2 tap_rise tap_rb vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XMNT2 tap_rise tap_rb vss vss sg13_lv_nmos w=0.6u l=0.13u
XMPT3 tap_fall n15 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XMNT3 tap_fall n15 vss vss sg13_lv_nmos w=0.6u l=0.13u
XMPS1 cks ckob vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
XMPS2 cks tap_rise vdd vdd sg13_lv_pmos w=1u l=0.13u
XMNS1 cks tap_rise ns1 vss sg13_lv_nmos w=4u l=0.13u
XMNS2 ns1 ckob vss vss sg13_lv_nmos w=4u l=0.13u
XMPS3 ckbs cko vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
XMPS4 ckbs tap_fall vdd vdd sg13_lv_pmos w=1u l=0.13u
XMNS3 ckbs tap_fall ns2 vss sg13_lv_nmos w=4u l=0.13u
XMNS4 ns2 cko vss vss sg13_lv_nmos w=4u l=0.13u
Cwire_cks cks vss 12f $ wire estimate, 60 um to the slicer at 0.2 fF/um
Cwire_ckbs ckbs vss 12f $ wire estimate, 60 um to the slicer at 0.2 fF/um

* SLICERS
Xeven la2p la2n cks even_q even_qb vdd vss rx_slicer
Xodd la2p la2n ckbs odd_q odd_qb vdd vss rx_slicer

* DEMUX LOADS
* first latch inputs on the slicer outputs, local clock inverters on cko and ckob
XMLE1 0 even_q vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMLE2 0 even_q vss vss sg13_lv_nmos w=2u l=0.13u
XMLO1 0 odd_q vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMLO2 0 odd_q vss vss sg13_lv_nmos w=2u l=0.13u
XMLK1 0 cko vdd vdd sg13_lv_pmos w=3u l=0.13u
XMLK2 0 cko vss vss sg13_lv_nmos w=1.5u l=0.13u
XMLK3 0 ckob vdd vdd sg13_lv_pmos w=3u l=0.13u
XMLK4 0 ckob vss vss sg13_lv_nmos w=1.5u l=0.13u
Cwire_even_q even_q vss 5f $ wire estimate, 25 um to the demux at 0.2 fF/um
Cwire_odd_q odd_q vss 5f $ wire estimate, 25 um to the demux at 0.2 fF/um

* Gear integration: with the trapezoidal rule one mismatch sample at sf, 0 C and 1.14 V stopped on a
* time step too small at the pad's ESD diode during the ramp.
.option method=gear

.control
set num_threads=1
* The logic's calibration target (CAL_TARGET in rtl/baffle_pkg.sv), in codes after the search.
set cal_target = 2
* Direct Newton never converges from zero here, so every operating point goes straight to gmin stepping.
option noopiter
op
let supply_now = v(vdd)
set supply = "$&supply_now"
let half_now = v(vdd)/2
set half = "$&half_now"
let park_now = v(pad)
set park_level = "$&park_now"

* FRONT END AND STAGES AGAINST THE PAD LEVEL
* Parked line at mid-code, probe current from -3 to 3 mA, about 90 mV either way at the pad. The
* plot is kept for the data thresholds at the end.
dc iprobe -3m 3m 50u
set sweep_plot = $curplot
let la_diff = v(la2p) - v(la2n)
meas dc stages_zero find v(pad) when la_diff=0
let window_low = stages_zero - 0.004
let window_high = stages_zero + 0.004
meas dc ramp_low find i(vprobe) when v(pad)=$&window_low
meas dc ramp_high find i(vprobe) when v(pad)=$&window_high
set stages_zero = "$&stages_zero"
set ramp_low = "$&ramp_low"
set ramp_high = "$&ramp_high"

* SLICER THRESHOLDS AT THE PAD
* The pad is ramped up by 8 mV around the stages' own zero at 0.5 mV/ns, and each slicer's threshold
* is the mid-point of the pad levels at the two decisions either side of its flip, to within 0.25 mV.
* Every 0.1 ns of delay through the front end and stages reads 0.05 mV high.
alter iprobe dc = $ramp_low
alter @iprobe[pulse] = [ $ramp_low $ramp_high 1n 16n 1n 100n 200n ]
tran 10p 17.8n 0 50p
alter iprobe dc = 0
alter @iprobe[pulse] = [ 0 0 0 1n 1n 1n 100n ]
linearize v(even_q) v(odd_q) v(pad)
foreach slicer 0 1
  let up_count = 0
  let down_count = 0
  let threshold = 0
  let cycle = 1
  while cycle < 17
    if $slicer = 0
      let sample_index = 100*cycle + 125
      let decide_index = 100*cycle + 33
      let previous = even_q[sample_index - 100]
      let current = even_q[sample_index]
    else
      let sample_index = 100*cycle + 175
      let decide_index = 100*cycle + 83
      let previous = odd_q[sample_index - 100]
      let current = odd_q[sample_index]
    end
    if previous < $half
      if current > $half
        let threshold = (pad[decide_index] + pad[decide_index - 100])/2
        let up_count = up_count + 1
      end
    end
    if previous > $half
      if current < $half
        let down_count = down_count + 1
      end
    end
    let cycle = cycle + 1
  end
  if up_count <> 1
    echo "Error: slicer $slicer flipped up $&up_count times on the ramp"
  end
  if down_count <> 0
    echo "Error: slicer $slicer flipped down $&down_count times on the ramp"
  end
  if $slicer = 0
    set decision_even = "$&threshold"
  else
    set decision_odd = "$&threshold"
  end
end

* TRIM SEARCH ON THE PARKED LINE
* Each step compares the parked pad level at the trial code with the two slicer thresholds, which
* stand for the logic's count without noise. The DAC only adds current at the pad, so a threshold
* read as a pad level holds at every code. A split between the slicers is no majority of zeros.
set code = 0
foreach weight 64 32 16 8 4 2 1
  let trial = $code + $weight
  set trial = "$&trial"
  set rest = $trial
  foreach source vc0 vc1 vc2 vc3 vc4 vc5 vc6
    let level = $supply*($rest - 2*floor($rest/2))
    alter $source dc = $&level
    let next_rest = floor($rest/2)
    set rest = "$&next_rest"
  end
  op
  let zeros = 0
  if v(pad) < $decision_even
    let zeros = zeros + 1
  end
  if v(pad) < $decision_odd
    let zeros = zeros + 1
  end
  set zeros = "$&zeros"
  if $zeros > 1
    set code = $trial
  end
end

* FINAL COUNT WITH THE SLICERS
set rest = $code
foreach source vc0 vc1 vc2 vc3 vc4 vc5 vc6
  let level = $supply*($rest - 2*floor($rest/2))
  alter $source dc = $&level
  let next_rest = floor($rest/2)
  set rest = "$&next_rest"
end
tran 10p 1.8n 0 50p
linearize v(even_q) v(odd_q)
let zeros = 0
if even_q[125] < $half
  let zeros = zeros + 1
end
if odd_q[175] < $half
  let zeros = zeros + 1
end
set zeros = "$&zeros"
* out of range: still above the threshold at code 0, or still below it at code 127
let out_of_range = 0
if $code = 0
  if $zeros = 0
    let out_of_range = 1
  end
end
if $code = 127
  if $zeros = 2
    let out_of_range = 1
  end
end
set out_of_range = "$&out_of_range"
set search_code = $code
* the logic returns a bit out of range to mid-code, and moves a code in range on by its calibration
* target, stopping at the top code
if $out_of_range = 1
  set code = 64
else
  let moved = $code + $cal_target
  if moved > 127
    let moved = 127
  end
  set code = "$&moved"
end

* DATA THRESHOLDS
* midpoint of the front-end differential output with the line held high and held low, at mid-code
* and at the code found, read back as a pad level on the swept front end
foreach which 0 1
  if $which = 0
    set rest = 64
  else
    set rest = $code
  end
  foreach source vc0 vc1 vc2 vc3 vc4 vc5 vc6
    let level = $supply*($rest - 2*floor($rest/2))
    alter $source dc = $&level
    let next_rest = floor($rest/2)
    set rest = "$&next_rest"
  end
  * the parked pad level at the code that the logic ends on
  if $which = 1
    alter vpark dc = $supply
    alter vdin dc = 0
    alter vdinb dc = $supply
    op
    let park_now = v(pad)
    set park_trimmed = "$&park_now"
  end
  alter vpark dc = 0
  alter vdin dc = $supply
  alter vdinb dc = 0
  op
  let high_diff = v(fe_sig) - v(fe_ref)
  set high_diff = "$&high_diff"
  alter vdin dc = 0
  alter vdinb dc = $supply
  op
  let mid_diff = (v(fe_sig) - v(fe_ref) + $high_diff)/2
  if $which = 0
    set mid_untrimmed = "$&mid_diff"
  else
    set mid_trimmed = "$&mid_diff"
  end
end
setplot $sweep_plot
let fe_diff = v(fe_sig) - v(fe_ref)
meas dc data_untrimmed find v(pad) when fe_diff=$mid_untrimmed
meas dc data_trimmed find v(pad) when fe_diff=$mid_trimmed

* FIGURES
let untrimmed_even = 1000*($decision_even - data_untrimmed)
let untrimmed_odd = 1000*($decision_odd - data_untrimmed)
let trimmed_even = 1000*($decision_even - data_trimmed)
let trimmed_odd = 1000*($decision_odd - data_trimmed)
let untrimmed_mv = max(abs(untrimmed_even), abs(untrimmed_odd))
let trimmed_mv = max(abs(trimmed_even), abs(trimmed_odd))
let park_to_data_mv = 1000*(data_untrimmed - $park_level)
let park_to_data_trimmed_mv = 1000*(data_trimmed - $park_trimmed)
let park_gap_mv = max(abs(park_to_data_mv), abs(park_to_data_trimmed_mv))
let stages_to_slicer_even_mv = 1000*($decision_even - $stages_zero)
let stages_to_slicer_odd_mv = 1000*($decision_odd - $stages_zero)
if $out_of_range = 1
  echo "Error: the trim search ended out of range at code $search_code"
end
echo "untrimmed_mv = $&untrimmed_mv"
echo "trimmed_mv = $&trimmed_mv"
echo "untrimmed_even_mv = $&untrimmed_even"
echo "untrimmed_odd_mv = $&untrimmed_odd"
echo "trimmed_even_mv = $&trimmed_even"
echo "trimmed_odd_mv = $&trimmed_odd"
echo "trim_code = $code"
echo "search_code = $search_code"
echo "cal_timeout = $out_of_range"
echo "final_zeros = $zeros"
echo "park_to_data_mv = $&park_to_data_mv"
echo "park_to_data_trimmed_mv = $&park_to_data_trimmed_mv"
echo "park_gap_mv = $&park_gap_mv"
echo "stages_to_slicer_even_mv = $&stages_to_slicer_even_mv"
echo "stages_to_slicer_odd_mv = $&stages_to_slicer_odd_mv"
.endc
.end
