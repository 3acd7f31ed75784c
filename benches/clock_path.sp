Forwarded clock from the transmit tree to the slicer clock pins, duty error at the slicers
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
* DAC at mid-code (64), as no duty detector trims it
Xrx rx_pad 0 0 0 0 0 0 vdd_rx iref ck vddtx_rx vdd_rx 0 rx_clock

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
* The converter's input coupling settles with about 6 ns, so the edges are read from 28 ns on.
tran 5p 36n 0 5p
let half = v(vdd_rx)[0]/2
let start = 28e-9
let cycles = 6
let missing = 0
let worst = 0
set unit = _ps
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
    let missing = missing + (r lt 0) + (f lt 0) + (rb lt 0) + (fb lt 0) + (r2 lt 0)
    let period = r2 - r
    let high = high + (f - r - period/2)/cycles
    let highb = highb + (fb - rb - period/2)/cycles
    let spacing = spacing + (rb - r - period/2)/cycles
    let k = k + 1
  end
  * cko high time, ckob high time, and the odd slicer's edge against the even one, each against half a period
  let high_ps = high*1e12
  let highb_ps = highb*1e12
  let spacing_ps = spacing*1e12
  echo "cko_high_error_$line$unit = $&high_ps"
  echo "ckob_high_error_$line$unit = $&highb_ps"
  echo "odd_edge_error_$line$unit = $&spacing_ps"
  if abs(high_ps) gt worst
    let worst = abs(high_ps)
  end
  if abs(highb_ps) gt worst
    let worst = abs(highb_ps)
  end
  if abs(spacing_ps) gt worst
    let worst = abs(spacing_ps)
  end
end

* PAD SWING
let pad_high = 0
let pad_low = 0
meas tran pad_high max v(rx_pad) from=$&start to=36n
meas tran pad_low min v(rx_pad) from=$&start to=36n
let pad_swing_mv = (pad_high - pad_low)*1e3
echo "pad_swing_mv = $&pad_swing_mv"
echo "duty_error_ps = $&worst"
echo "missing = $&missing"
.endc
.end
