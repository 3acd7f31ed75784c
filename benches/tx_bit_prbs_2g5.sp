Transmit bit and clock lane carrying PRBS7 at 2.5 Gb/s
* The 2 Gb/s bench with every time scaled by 0.8: the clock runs at 1.25 GHz and word n changes at
* T + 3.2n + 0.8 ns, where T = 2.8 ns is the first rising edge of ckin after rstb rises.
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

* CLOCK INPUT, 32 PS EDGES BEHIND 50 OHM
Vck ckraw 0 PULSE(0 {vdd} 0.4n 32p 32p 368p 0.8n)
Rck ckraw ckin 50
* reset released in the low phase before the edge at first
Vrst rstraw 0 PWL(0 0 {(first - 0.35)*0.8n} 0 {(first - 0.31)*0.8n} {vdd})
Rrst rstraw rstb 200
* the forwarded clock runs from the start
Vrun runraw 0 {vdd}
Rrun runraw run 200

* DATA, WORD N CHANGES AT 0.8 (FIRST + 4N + 1) NS
Vd0 draw0 0 PWL(0n {vdd} 6.8n {vdd} 6.832n 0 16.4n 0 16.432n {vdd} 19.6n
+ {vdd} 19.632n 0 22.8n 0 22.832n {vdd} 29.2n {vdd} 29.232n 0 35.6n 0 35.632n
+ {vdd} 45.2n {vdd} 45.232n 0 48.4n 0 48.432n {vdd} 51.6n {vdd} 51.632n 0)
Rd0 draw0 d0 200
Vd1 draw1 0 PWL(0n {vdd} 6.8n {vdd} 6.832n 0 13.2n 0 13.232n {vdd} 29.2n
+ {vdd} 29.232n 0 32.4n 0 32.432n {vdd} 35.6n {vdd} 35.632n 0 48.4n 0 48.432n
+ {vdd})
Rd1 draw1 d1 200
Vd2 draw2 0 PWL(0n {vdd} 6.8n {vdd} 6.832n 0 16.4n 0 16.432n {vdd} 19.6n
+ {vdd} 19.632n 0 26n 0 26.032n {vdd} 29.2n {vdd} 29.232n 0 35.6n 0 35.632n
+ {vdd} 42n {vdd} 42.032n 0 45.2n 0 45.232n {vdd} 51.6n {vdd} 51.632n 0)
Rd2 draw2 d2 200
Vd3 draw3 0 PWL(0n {vdd} 6.8n {vdd} 6.832n 0 10n 0 10.032n {vdd} 16.4n
+ {vdd} 16.432n 0 19.6n 0 19.632n {vdd} 32.4n {vdd} 32.432n 0 35.6n 0 35.632n
+ {vdd} 42n {vdd} 42.032n 0 51.6n 0 51.632n {vdd})
Rd3 draw3 d3 200
Vd4 draw4 0 PWL(0n {vdd} 6.8n {vdd} 6.832n 0 10n 0 10.032n {vdd} 13.2n
+ {vdd} 13.232n 0 19.6n 0 19.632n {vdd} 22.8n {vdd} 22.832n 0 26n 0 26.032n
+ {vdd} 35.6n {vdd} 35.632n 0 38.8n 0 38.832n {vdd} 48.4n {vdd} 48.432n 0)
Rd4 draw4 d4 200
Vd5 draw5 0 PWL(0n {vdd} 10n {vdd} 10.032n 0 16.4n 0 16.432n {vdd} 19.6n
+ {vdd} 19.632n 0 22.8n 0 22.832n {vdd} 26n {vdd} 26.032n 0 29.2n 0 29.232n
+ {vdd} 32.4n {vdd} 32.432n 0 35.6n 0 35.632n {vdd})
Rd5 draw5 d5 200
Vd6 draw6 0 PWL(0n {vdd} 6.8n {vdd} 6.832n 0 26n 0 26.032n {vdd} 29.2n
+ {vdd} 29.232n 0 45.2n 0 45.232n {vdd} 51.6n {vdd} 51.632n 0)
Rd6 draw6 d6 200
Vd7 draw7 0 PWL(0n 0 13.2n 0 13.232n {vdd} 16.4n {vdd} 16.432n 0 19.6n 0
+ 19.632n {vdd} 22.8n {vdd} 22.832n 0 32.4n 0 32.432n {vdd} 45.2n {vdd}
+ 45.232n 0 51.6n 0 51.632n {vdd})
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

.tran 16p 58.728n

.control
set num_threads=1
run
let mid = 0.5*v(vddtx_bit)[0]

* SUPPLY CURRENTS OVER WHOLE WORDS
let ts = (3.5 + 16)*0.8e-9
let te = ts + 38.4e-9
meas tran q_tree integ i(vvdd_tree) from=$&ts to=$&te
meas tran q_clock integ i(vvdd_clock) from=$&ts to=$&te
meas tran q_tx_bit integ i(vtx_bit) from=$&ts to=$&te
meas tran q_tx_clock integ i(vtx_clock) from=$&ts to=$&te
let i_tree_ma = -q_tree/38.4e-9*1e3
let i_clock_ma = -q_clock/38.4e-9*1e3
let i_tx_bit_ma = -q_tx_bit/38.4e-9*1e3
let i_tx_clock_ma = -q_tx_clock/38.4e-9*1e3
let p_bit_mw = i_tree_ma*v(vdd_tree)[0] + i_tx_bit_ma*v(vddtx_bit)[0]
let p_clock_mw = i_clock_ma*v(vdd_clock)[0] + i_tx_clock_ma*v(vddtx_clock)[0]
let e_bit_pj = p_bit_mw/2.5
let e_clock_pj = p_clock_mw/2.5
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
* each input's first change after 6.4 ns: its delay to the latch output, which bounds the latch's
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
  meas tran td when v(d$&k)=$&half cross=1 from=6.4n
  if td > 0
    meas tran tq when v(xbit.$latches[$&j])=$&half cross=1 from=$&td
    meas tran topen when v(ck250)=$&half rise=last from=3.2n to=$&td
    meas tran tshut when v(ck250)=$&half fall=last from=3.2n to=$&td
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
meas tran tck when v(ck250)=$&half fall=1 from=6.4n
meas tran tckb when v(ck250b)=$&half rise=1 from=6.4n
let tree_close_lag_ps = (tckb - tck)*1e12
echo "tree_close_lag_ps = $&tree_close_lag_ps"

* LATENCY FROM THE FIRST FALLING EDGE, BETWEEN BITS 6 AND 7
let from = (3.5 + 4.91 + 1.5)*0.8e-9
let t_first = 0
meas tran t_first when v(pad)=$&mid fall=1 from=$&from
let latency_ns = (t_first*1e9 - 0.8*3.5 - 0.8*3.25)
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
  let n = floor((0.8*3.5 + $latency + i*0.4)*1e-9/step + 0.5)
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
