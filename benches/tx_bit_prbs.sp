Transmit bit and clock lane carrying PRBS7 at 2 Gb/s
* Timing contract. T is the start of the first rising edge of ckin after rstb rises.
* - rstb rises inside a low phase of ckin, at least 150 ps before the next rising edge (T).
* - ck500 and ck250 first rise on the edge at T, and the tree takes word n from d0..d7 on the
*   falling edge of ck250 near T + 4n + 2.9 ns.
* - Word n (bits 8n to 8n+7, d0 first) changes at T + 4n + 1 ns, up to 1.5 ns earlier or 1 ns
*   later at every corner.
* - Bit k is centred at the pad at T + 4.91 + 0.5k ns at typical (5.15 at slow, 4.75 at fast).
.include spice/cmos_latch.sp
.include spice/cmos_mux2.sp
.include spice/cmos_div2.sp
.include spice/tx_driver.sp
.include spice/io_pad.sp
.include spice/tx_bit.sp
.include spice/tx_clock.sp

.param first=3.5

* SUPPLIES, ONE PER PART SO THEIR CURRENTS CAN BE READ
Vvdd_tree vdd_tree 0 {vdd}
Vvdd_clock vdd_clock 0 {vdd}
Vtx_bit vddtx_bit 0 {vddtx}
Vtx_clock vddtx_clock 0 {vddtx}
Vvss vss 0 0

* CLOCK INPUT, 40 PS EDGES BEHIND 50 OHM
Vck ckraw 0 PULSE(0 {vdd} 0.5n 40p 40p 460p 1n)
Rck ckraw ckin 50
* reset released in the low phase before the edge at first
Vrst rstraw 0 PWL(0 0 {(first - 0.35)*1n} 0 {(first - 0.31)*1n} {vdd})
Rrst rstraw rstb 200
* the forwarded clock runs from the start
Vrun runraw 0 {vdd}
Rrun runraw run 200

* DATA, WORD N CHANGES AT FIRST + 4N + 1 NS
Vd0 draw0 0 PWL(0.0000n {vdd} 8.5000n {vdd} 8.5400n 0 20.5000n 0 20.5400n {vdd} 24.5000n
+ {vdd} 24.5400n 0 28.5000n 0 28.5400n {vdd} 36.5000n {vdd} 36.5400n 0 44.5000n 0 44.5400n
+ {vdd} 56.5000n {vdd} 56.5400n 0 60.5000n 0 60.5400n {vdd} 64.5000n {vdd} 64.5400n 0)
Rd0 draw0 d0 200
Vd1 draw1 0 PWL(0.0000n {vdd} 8.5000n {vdd} 8.5400n 0 16.5000n 0 16.5400n {vdd} 36.5000n
+ {vdd} 36.5400n 0 40.5000n 0 40.5400n {vdd} 44.5000n {vdd} 44.5400n 0 60.5000n 0 60.5400n
+ {vdd})
Rd1 draw1 d1 200
Vd2 draw2 0 PWL(0.0000n {vdd} 8.5000n {vdd} 8.5400n 0 20.5000n 0 20.5400n {vdd} 24.5000n
+ {vdd} 24.5400n 0 32.5000n 0 32.5400n {vdd} 36.5000n {vdd} 36.5400n 0 44.5000n 0 44.5400n
+ {vdd} 52.5000n {vdd} 52.5400n 0 56.5000n 0 56.5400n {vdd} 64.5000n {vdd} 64.5400n 0)
Rd2 draw2 d2 200
Vd3 draw3 0 PWL(0.0000n {vdd} 8.5000n {vdd} 8.5400n 0 12.5000n 0 12.5400n {vdd} 20.5000n
+ {vdd} 20.5400n 0 24.5000n 0 24.5400n {vdd} 40.5000n {vdd} 40.5400n 0 44.5000n 0 44.5400n
+ {vdd} 52.5000n {vdd} 52.5400n 0 64.5000n 0 64.5400n {vdd})
Rd3 draw3 d3 200
Vd4 draw4 0 PWL(0.0000n {vdd} 8.5000n {vdd} 8.5400n 0 12.5000n 0 12.5400n {vdd} 16.5000n
+ {vdd} 16.5400n 0 24.5000n 0 24.5400n {vdd} 28.5000n {vdd} 28.5400n 0 32.5000n 0 32.5400n
+ {vdd} 44.5000n {vdd} 44.5400n 0 48.5000n 0 48.5400n {vdd} 60.5000n {vdd} 60.5400n 0)
Rd4 draw4 d4 200
Vd5 draw5 0 PWL(0.0000n {vdd} 12.5000n {vdd} 12.5400n 0 20.5000n 0 20.5400n {vdd} 24.5000n
+ {vdd} 24.5400n 0 28.5000n 0 28.5400n {vdd} 32.5000n {vdd} 32.5400n 0 36.5000n 0 36.5400n
+ {vdd} 40.5000n {vdd} 40.5400n 0 44.5000n 0 44.5400n {vdd})
Rd5 draw5 d5 200
Vd6 draw6 0 PWL(0.0000n {vdd} 8.5000n {vdd} 8.5400n 0 32.5000n 0 32.5400n {vdd} 36.5000n
+ {vdd} 36.5400n 0 56.5000n 0 56.5400n {vdd} 64.5000n {vdd} 64.5400n 0)
Rd6 draw6 d6 200
Vd7 draw7 0 PWL(0.0000n 0 16.5000n 0 16.5400n {vdd} 20.5000n {vdd} 20.5400n 0 24.5000n 0
+ 24.5400n {vdd} 28.5000n {vdd} 28.5400n 0 40.5000n 0 40.5400n {vdd} 56.5000n {vdd}
+ 56.5400n 0 64.5000n 0 64.5400n {vdd})
Rd7 draw7 d7 200

* TRANSMITTER
Xclock ckin rstb run ck1g ck1gb ck500 ck500b ck250 ck250b padc vddtx_clock vdd_clock vss tx_clock
Xbit d0 d1 d2 d3 d4 d5 d6 d7 ck1g ck1gb ck500 ck500b ck250 ck250b vss pad vddtx_bit vdd_tree vss tx_bit

* TRACE AND RECEIVER, 30 OHM THEN 50 OHM TO VDDTX/2
Rtrace pad line 30
Rterm line vterm 50
Rtracec padc linec 30
Rtermc linec vterm 50
Vterm vterm 0 {0.5*vddtx}

.tran 20p 73.41n

.control
set num_threads=1
run
let mid = 0.5*v(vddtx_bit)[0]

* SUPPLY CURRENTS OVER WHOLE WORDS
let ts = (3.5 + 16)*1e-9
let te = ts + 48e-9
meas tran q_tree integ i(vvdd_tree) from=$&ts to=$&te
meas tran q_clock integ i(vvdd_clock) from=$&ts to=$&te
meas tran q_tx_bit integ i(vtx_bit) from=$&ts to=$&te
meas tran q_tx_clock integ i(vtx_clock) from=$&ts to=$&te
let i_tree_ma = -q_tree/48e-9*1e3
let i_clock_ma = -q_clock/48e-9*1e3
let i_tx_bit_ma = -q_tx_bit/48e-9*1e3
let i_tx_clock_ma = -q_tx_clock/48e-9*1e3
let p_bit_mw = i_tree_ma*v(vdd_tree)[0] + i_tx_bit_ma*v(vddtx_bit)[0]
let p_clock_mw = i_clock_ma*v(vdd_clock)[0] + i_tx_clock_ma*v(vddtx_clock)[0]
let e_bit_pj = p_bit_mw/2
let e_clock_pj = p_clock_mw/2
echo "i_tree_ma = $&i_tree_ma"
echo "i_tx_bit_ma = $&i_tx_bit_ma"
echo "i_clock_ma = $&i_clock_ma"
echo "i_tx_clock_ma = $&i_tx_clock_ma"
echo "p_bit_mw = $&p_bit_mw"
echo "p_clock_mw = $&p_clock_mw"
echo "e_bit_pj = $&e_bit_pj"
echo "e_clock_pj = $&e_clock_pj"

* FORWARDED CLOCK: HIGH WHILE CK1G IS LOW, TRANSITIONS LINED UP WITH THE DATA
meas tran padc_t1 when v(padc)=$&mid rise=20
meas tran padc_t2 when v(padc)=$&mid rise=40
let clock_period_ns = (padc_t2 - padc_t1)/20*1e9
let from = padc_t1
meas tran padc_fall when v(padc)=$&mid fall=1 from=$&from
let clock_duty_pct = (padc_fall - padc_t1)/(clock_period_ns*1e-9)*100
echo "clock_period_ns = $&clock_period_ns"
echo "clock_duty_pct = $&clock_duty_pct"

* TREE INPUTS
* The first-level latches are open while ck250 is high and take the word on its falling edge. For
* each input's first change after 8 ns: its delay to the latch output, which bounds the latch's
* setup, and how long the data waited for the latch to open (0 while it was open). A failed
* measure keeps its old value, so each starts from -1 and is checked.
let half = 0.5*v(vdd_tree)[0]
set latches = ( p0 r0 q0 s0 p1 r1 q1 s1 )
let tree_d_to_q_max = 0
let tree_wait_max = 0
let tree_missing = 0
let k = 0
while k < 8
  let j = k + 1
  let td = -1
  let tq = -1
  let topen = -1
  let tshut = -1
  meas tran td when v(d$&k)=$&half cross=1 from=8n
  if td > 0
    meas tran tq when v(xbit.$latches[$&j])=$&half cross=1 from=$&td
    meas tran topen when v(ck250)=$&half rise=last from=4n to=$&td
    meas tran tshut when v(ck250)=$&half fall=last from=4n to=$&td
  end
  if tq > 0 and topen > 0 and tshut > 0
    let delay = tq - td
    if delay > tree_d_to_q_max
      let tree_d_to_q_max = delay
    end
    if tshut > topen
      let topen = -1
      meas tran topen when v(ck250)=$&half rise=1 from=$&td
      let wait = topen - td
      if wait > tree_wait_max
        let tree_wait_max = wait
      end
    end
  else
    let tree_missing = tree_missing + 1
  end
  let k = k + 1
end
let tree_d_to_q_ps = tree_d_to_q_max*1e12
let tree_wait_ps = tree_wait_max*1e12
echo "tree_d_to_q_ps = $&tree_d_to_q_ps"
echo "tree_wait_ps = $&tree_wait_ps"
echo "tree_missing = $&tree_missing"

* The latches close only once ck250b has risen as well, so its lag bounds their hold.
let tck = -1
let tckb = -1
meas tran tck when v(ck250)=$&half fall=1 from=8n
meas tran tckb when v(ck250b)=$&half rise=1 from=8n
let tree_close_lag_ps = (tckb - tck)*1e12
echo "tree_close_lag_ps = $&tree_close_lag_ps"

* LATENCY FROM THE FIRST FALLING EDGE, BETWEEN BITS 6 AND 7
let from = (3.5 + 4.91 + 1.5)*1e-9
let t_first = 0
meas tran t_first when v(pad)=$&mid fall=1 from=$&from
let latency_ns = (t_first*1e9 - 3.5 - 3.25)
echo "latency_ns = $&latency_ns"
set latency = "$&latency_ns"

* BITS AT THE PAD, SAMPLED AT EACH BIT CENTRE FROM THE MEASURED LATENCY
linearize v(pad) v(vddtx_bit)
let mid = 0.5*v(vddtx_bit)[0]
let step = time[1] - time[0]
compose sent values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1
let bits = length(sent)
let bit_errors = 0
let margin = 1
let i = 0
while i < bits
  let n = floor((3.5 + $latency + i*0.5)*1e-9/step + 0.5)
  let level = v(pad)[n]
  let got = level gt mid
  if got ne sent[i]
    let bit_errors = bit_errors + 1
  end
  let distance = abs(level - mid)
  if distance lt margin
    let margin = distance
  end
  let i = i + 1
end
let pad_margin_mv = margin*1e3
echo "bits = $&bits"
echo "bit_errors = $&bit_errors"
echo "pad_margin_mv = $&pad_margin_mv"
.endc
.end
