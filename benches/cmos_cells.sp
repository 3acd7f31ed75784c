CMOS latch, mux and divider at 1 GHz with next-stage loads
.include spice/cmos_latch.sp
.include spice/cmos_mux2.sp
.include spice/cmos_div2.sp

.subckt tb_inv a y vdd vss wn=1u wp=2u
XMP y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
XMN y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
.ends tb_inv

* SUPPLY
Vvdd vdd 0 {vdd}
Vvss vss 0 0

* CLOCKS, 40 PS EDGES BEHIND 50 OHM AND TWO INVERTERS
Vck ckraw 0 PULSE(0 {vdd} 0.48n 40p 40p 460p 1n)
Vckb ckbraw 0 PULSE({vdd} 0 0.48n 40p 40p 460p 1n)
Rck ckraw ckin 50
Rckb ckbraw ckbin 50
Xck1 ckin ck1 vdd vss tb_inv wn=4u wp=8u
Xck2 ck1 ck vdd vss tb_inv wn=12u wp=24u
Xckb1 ckbin ckb1 vdd vss tb_inv wn=4u wp=8u
Xckb2 ckb1 ckb vdd vss tb_inv wn=12u wp=24u

* LATCH, DATA 250 PS AFTER THE FALLING EDGE
Vd draw 0 PWL(
+ 0 0 1.25n 0 1.29n {vdd} 2.25n {vdd} 2.29n 0 3.25n 0
+ 3.29n {vdd} 4.25n {vdd} 4.29n {vdd} 5.25n {vdd} 5.29n 0 6.25n 0
+ 6.29n 0 7.25n 0 7.29n {vdd} 8.25n {vdd} 8.29n 0 9.25n 0
+ 9.29n {vdd} 10.25n {vdd} 10.29n {vdd} 11.25n {vdd} 11.29n {vdd} 12.25n {vdd}
+ 12.29n 0 13.25n 0 13.29n 0 14.25n 0 14.29n {vdd} 15.25n {vdd}
+ 15.29n 0 16.25n 0 16.29n {vdd})
Rd draw d 200
Xlatch d ck ckb ql vdd vss cmos_latch
* next stage: a mux input and a latch input
Xlatch_load1 ql vss ck ckb nl1 vdd vss cmos_mux2
Xlatch_load2 ql ck ckb nl2 vdd vss cmos_latch

* MUX, D1 HIGH AND D0 LOW SO Q FOLLOWS THE CLOCK
Rd1 vdd d1 200
Rd0 vss d0 200
Xmux d0 d1 ck ckb qm vdd vss cmos_mux2
* next stage: the driver's splitter inverters
Xmux_load1 qm nm1 vdd vss tb_inv wn=1.5u wp=3u
Xmux_load2 qm nm2 vdd vss tb_inv wn=1.5u wp=3u

* DIVIDER, RESET RELEASED DURING A LOW PHASE
Vrst rstraw 0 PWL(0 0 3.18n 0 3.22n {vdd})
Rrst rstraw rstb 200
Xdiv ck ckb rstb qd qdb vdd vss cmos_div2
* next stage: the next divider and a clock buffer
Xdiv_load1 qd qdb rstb nd1 nd2 vdd vss cmos_div2
Xdiv_load2 qd nd3 vdd vss tb_inv wn=2u wp=4u

.tran 5p 18n

.control
set num_threads=1
run
let vd = v(vdd)[0]
let lo = 0.1*vd
let hi = 0.9*vd
let mid = 0.5*vd

* EDGES
let latch_rise_ps = -1
let latch_fall_ps = -1
let mux_rise_ps = -1
let mux_fall_ps = -1
let div_rise_ps = -1
let div_fall_ps = -1
meas tran latch_rise trig v(ql) val=$&lo rise=3 targ v(ql) val=$&hi rise=3
meas tran latch_fall trig v(ql) val=$&hi fall=3 targ v(ql) val=$&lo fall=3
meas tran mux_rise trig v(qm) val=$&lo rise=8 targ v(qm) val=$&hi rise=8
meas tran mux_fall trig v(qm) val=$&hi fall=8 targ v(qm) val=$&lo fall=8
meas tran div_rise trig v(qd) val=$&lo rise=3 targ v(qd) val=$&hi rise=3
meas tran div_fall trig v(qd) val=$&hi fall=3 targ v(qd) val=$&lo fall=3
meas tran div_t1 when v(qd)=$&mid rise=2
meas tran div_t2 when v(qd)=$&mid rise=5
let latch_rise_ps = latch_rise*1e12
let latch_fall_ps = latch_fall*1e12
let mux_rise_ps = mux_rise*1e12
let mux_fall_ps = mux_fall*1e12
let div_rise_ps = div_rise*1e12
let div_fall_ps = div_fall*1e12
let div_period_ns = (div_t2 - div_t1)/3*1e9
echo "latch_rise_ps = $&latch_rise_ps"
echo "latch_fall_ps = $&latch_fall_ps"
echo "mux_rise_ps = $&mux_rise_ps"
echo "mux_fall_ps = $&mux_fall_ps"
echo "div_rise_ps = $&div_rise_ps"
echo "div_fall_ps = $&div_fall_ps"
echo "div_period_ns = $&div_period_ns"

* FUNCTION, SAMPLED ON A 5 PS GRID
linearize v(vdd) v(ql) v(qm) v(qd)
let mid = 0.5*v(vdd)[0]
compose pattern values 1 0 1 1 0 0 1 0 1 1 1 0 0 1 0 1
let latch_errors = 0
let i = 0
while i < 16
  let n = (1.9e-9 + i*1e-9)/5e-12
  let bit = v(ql)[n] gt mid
  if bit ne pattern[i]
    let latch_errors = latch_errors + 1
  end
  let i = i + 1
end
let mux_errors = 0
let i = 2
while i < 17
  let nh = (0.9e-9 + i*1e-9)/5e-12
  let nl = (1.4e-9 + i*1e-9)/5e-12
  if v(qm)[nh] lt mid
    let mux_errors = mux_errors + 1
  end
  if v(qm)[nl] gt mid
    let mux_errors = mux_errors + 1
  end
  let i = i + 1
end
* divider: low through reset, then toggling on every rising clock edge from 3.48 ns
let div_errors = 0
let i = 0
while i < 14
  let n = (1.4e-9 + i*1e-9)/5e-12
  let bit = v(qd)[n] gt mid
  let want = 0
  if i ge 3
    let want = 1 - (i - 3) % 2
  end
  if bit ne want
    let div_errors = div_errors + 1
  end
  let i = i + 1
end

echo "latch_errors = $&latch_errors"
echo "mux_errors = $&mux_errors"
echo "div_errors = $&div_errors"
.endc
.end
