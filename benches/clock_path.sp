Forwarded clock from the transmit tree to the slicer clock pins, at two codes of the clock lane's DAC
.include spice/cmos_latch.sp
.include spice/cmos_mux2.sp
.include spice/cmos_div2.sp
.include spice/tx_driver.sp
.include spice/io_pad.sp
.include spice/rx_fe.sp
.include spice/rx_dac.sp
.include spice/rx_bias.sp
.include spice/rx_la_stage.sp
.include spice/rx_cml2cmos.sp
.include spice/clk_spine.sp
.include spice/rx_delay.sp
.include spice/rx_duty.sp
.include spice/rx_slicer.sp
.include spice/tx_clock.sp
.include spice/rx_clock.sp
.include benches/channel.sp

* DEMUX CLOCK INPUT
* The demux's local inverters with the clock pins of its 14 latches at 1 GHz and its first divider, data
* low. The whole rx_demux cannot sit in this deck, because its netlist repeats cmos_latch and ngspice
* then refuses the m= of the transmit tree's latch loads.
.subckt demux_clock ck ckb vdd vss
XMPK1 k1 ckb vdd vdd sg13_lv_pmos w=3u l=0.13u
XMNK1 k1 ckb vss vss sg13_lv_nmos w=1.5u l=0.13u
XMPK2 k1b ck vdd vdd sg13_lv_pmos w=3u l=0.13u
XMNK2 k1b ck vss vss sg13_lv_nmos w=1.5u l=0.13u
Xopen_high vss k1 k1b q1 vdd vss cmos_latch m=7
Xopen_low vss k1b k1 q2 vdd vss cmos_latch m=7
Xdivider k1 k1b vss h hb vdd vss cmos_div2
* wire estimate as in rx_demux, 100 um at 0.2 fF/um
Cwire_k1 k1 vss 20f
Cwire_k1b k1b vss 20f
.ends demux_clock

* SUPPLIES
Vdd_tx vdd_tx 0 {vdd}
Vddtx_tx vddtx_tx 0 {vddtx}
Vdd_rx vdd_rx 0 {vdd}
Vddtx_rx vddtx_rx 0 {vddtx}
Iref vdd_rx iref 50u

* LOCAL CLOCK AND RESET
* 1 GHz with 40 ps edges behind 50 ohm, reset released in a low phase as in the transmit bench
Vck ckraw 0 pulse(0 {vdd} 0.5n 40p 40p 460p 1n)
Rck ckraw ckin 50
Vrst rstraw 0 pwl(0 0 3.15n 0 3.19n {vdd})
Rrst rstraw rstb 200

* TRANSMITTER, GUARDED LINE AND CLOCK RECEIVER
Xtx ckin rstb ck1g ck1gb ck500 ck500b ck250 ck250b tx_pad vddtx_tx vdd_tx 0 tx_clock
Xline tx_pad rx_pad 0 channel_clock
* DAC bits as held levels, set by the trim below
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=1
Vc0 c0 0 {vdd*b0}
Vc1 c1 0 {vdd*b1}
Vc2 c2 0 {vdd*b2}
Vc3 c3 0 {vdd*b3}
Vc4 c4 0 {vdd*b4}
Vc5 c5 0 {vdd*b5}
Vc6 c6 0 {vdd*b6}
Xrx rx_pad c0 c1 c2 c3 c4 c5 c6 iref ck duty_clk duty_chop duty_q vddtx_rx vdd_rx 0 rx_clock

* DUTY DETECTOR CLOCK AND LOAD
* the local 125 MHz word clock behind 50 ohm, and a synchroniser's input inverter on q
Vdck dckraw 0 pulse(0 {vdd} 1n 40p 40p 3.96n 8n)
Rdck dckraw duty_clk 50
Vchop chop_raw 0 0
Rchop chop_raw duty_chop 200
XMQP qs duty_q vdd_rx vdd_rx sg13_lv_pmos w=0.6u l=0.13u
XMQN qs duty_q 0 0 sg13_lv_nmos w=0.3u l=0.13u

* TWO BITS AT THE ENDS OF THE CODE RANGE
* Each line has its two slicers and the demux's clock input. The second line adds one input stage to
* the spine's 17.
Vinp inp 0 0.40
Vinn inn 0 0.39
Xline0 ck 0 0 0 0 0 cko0 ckob0 vdd_rx 0 rx_delay
Xeven0 inp inn cko0 de0 deb0 vdd_rx 0 rx_slicer
Xodd0 inp inn ckob0 do0 dob0 vdd_rx 0 rx_slicer
Xdemux0 cko0 ckob0 vdd_rx 0 demux_clock
* code 31 is Gray 10000
Xline31 ck 0 0 0 0 vdd_rx cko31 ckob31 vdd_rx 0 rx_delay
Xeven31 inp inn cko31 de31 deb31 vdd_rx 0 rx_slicer
Xodd31 inp inn ckob31 do31 dob31 vdd_rx 0 rx_slicer
Xdemux31 cko31 ckob31 vdd_rx 0 demux_clock

.options klu
.control
set num_threads=1
* The converter's coupling takes about 15 ns to settle after the clock starts near 4 ns, so the
* edges are read from 28 ns on.
let start = 28e-9
let cycles = 6
set unit = _ps

* TWO RUNS ACROSS THE TRIM
* Runs at codes 32 and 96 give the shortfall of the spine's input (half a period less its high time)
* and the sampling clock's errors at the slicers. The clock path bench finds the code where the
* detector's search ends on the line through them, and reads the errors there. Vectors made after
* an analysis do not survive the next one, so the figures pass between runs as variables.
set at = _at_
foreach value 32 96
  set tag = a
  if $value eq 96
    set tag = b
  end
  let code = $value
  let bit = 0
  let weight = 1
  while bit lt 7
    let level = floor(code/weight) - 2*floor(code/(2*weight))
    alterparam b$&bit = $&level
    let bit = bit + 1
    let weight = weight*2
  end
  reset
  tran 5p 36n 0 5p
  let half = v(vdd_rx)[0]/2
  let lost = 0

  * spine input's shortfall
  let sum = 0
  let k = 1
  while k le cycles
    let next = k + 1
    let r = -1
    let f = -1
    let r2 = -1
    meas tran r when v(xrx.cmos)=$&half rise=$&k td=$&start
    meas tran f when v(xrx.cmos)=$&half fall=1 td=$&r
    meas tran r2 when v(xrx.cmos)=$&half rise=$&next td=$&start
    let lost = lost + (r lt 0) + (f lt 0) + (r2 lt 0)
    let sum = sum + ((r2 - r)/2 - (f - r))/cycles
    let k = k + 1
  end
  let shown = sum*1e12
  set shortfall$tag = "$&shown"
  echo "shortfall_at_$value$unit = $&shown"

  * cko high time, ckob high time, and the odd slicer's edge against the even one, each against half a period
  foreach line 0 31
    let high = 0
    let highb = 0
    let spacing = 0
    let k = 1
    while k le cycles
      let next = k + 1
      let r = -1
      let f = -1
      let rb = -1
      let fb = -1
      let r2 = -1
      meas tran r when v(cko$line)=$&half rise=$&k td=$&start
      meas tran f when v(cko$line)=$&half fall=1 td=$&r
      meas tran rb when v(ckob$line)=$&half rise=1 td=$&r
      meas tran fb when v(ckob$line)=$&half fall=1 td=$&rb
      meas tran r2 when v(cko$line)=$&half rise=$&next td=$&start
      let lost = lost + (r lt 0) + (f lt 0) + (rb lt 0) + (fb lt 0) + (r2 lt 0)
      let period = r2 - r
      let high = high + (f - r - period/2)/cycles
      let highb = highb + (fb - rb - period/2)/cycles
      let spacing = spacing + (rb - r - period/2)/cycles
      let k = k + 1
    end
    let high_ps = high*1e12
    let highb_ps = highb*1e12
    let spacing_ps = spacing*1e12
    set high$line$tag = "$&high_ps"
    set highb$line$tag = "$&highb_ps"
    set spacing$line$tag = "$&spacing_ps"
    echo "cko_high_error_$line$at$value$unit = $&high_ps"
    echo "ckob_high_error_$line$at$value$unit = $&highb_ps"
    echo "odd_edge_error_$line$at$value$unit = $&spacing_ps"
  end
  set lost$tag = "$&lost"
end

let missing = $losta + $lostb

* PAD SWING
let pad_high = 0
let pad_low = 0
meas tran pad_high max v(rx_pad) from=$&start to=36n
meas tran pad_low min v(rx_pad) from=$&start to=36n
let pad_swing_mv = (pad_high - pad_low)*1e3
echo "pad_swing_mv = $&pad_swing_mv"
echo "missing = $&missing"
.endc
.end
