Receive demux, two slicer streams into 8-bit words
.include spice/cmos_latch.sp
.include spice/cmos_div2.sp
.include spice/rx_demux.sp

* SUPPLIES
Vdd vdd 0 {vdd}

* CLOCK
* 1 GHz pair with 40 ps edges behind 50 ohm
Vck cks 0 pulse(0 {vdd} 0.980n 40p 40p 460p 1n)
Vckb ckbs 0 pulse({vdd} 0 0.980n 40p 40p 460p 1n)
Rck cks ck 50
Rckb ckbs ckb 50

* DATA
* slicer outputs change 550 ps after their clock edge, even on ck, odd on ckb, mid-way between a
* slicer's earliest decision (its reset and clock to output, about 0.35 ns at fast) and the edge that
* takes it
Vde des 0 pwl(0 0 1.550n {0} 1.590n {vdd} 3.550n {vdd} 3.590n {0} 4.550n {0} 4.590n {vdd} 5.550n {vdd} 5.590n {0} 7.550n {0} 7.590n {vdd} 8.550n {vdd} 8.590n {0} 9.550n {0} 9.590n {vdd} 10.550n {vdd} 10.590n {0} 14.550n {0} 14.590n {vdd} 15.550n {vdd} 15.590n {0} 16.550n {0} 16.590n {vdd} 17.550n {vdd} 17.590n {0} 18.550n {0} 18.590n {vdd} 19.550n {vdd} 19.590n {0} 21.550n {0} 21.590n {vdd} 24.550n {vdd} 24.590n {0} 26.550n {0} 26.590n {vdd} 29.550n {vdd} 29.590n {0} 32.550n {0} 32.590n {vdd} 33.550n {vdd} 33.590n {0} 34.550n {0} 34.590n {vdd} 36.550n {vdd} 36.590n {0} 37.550n {0} 37.590n {vdd} 38.550n {vdd} 38.590n {0} 39.550n {0} 39.590n {vdd})
Vdo dos 0 pwl(0 0 7.050n {0} 7.090n {vdd} 8.050n {vdd} 8.090n {0} 12.050n {0} 12.090n {vdd} 13.050n {vdd} 13.090n {0} 15.050n {0} 15.090n {vdd} 16.050n {vdd} 16.090n {0} 21.050n {0} 21.090n {vdd} 25.050n {vdd} 25.090n {0} 27.050n {0} 27.090n {vdd} 29.050n {vdd} 29.090n {0} 30.050n {0} 30.090n {vdd} 33.050n {vdd} 33.090n {0} 34.050n {0} 34.090n {vdd} 37.050n {vdd} 37.090n {0} 38.050n {0} 38.090n {vdd} 39.050n {vdd} 39.090n {0} 40.050n {0} 40.090n {vdd})
Rde des de 200
Rdo dos do 200

* RESET
* released between clock edges, as from the logic
Vrst rsts 0 pwl(0 0 4.33n 0 4.37n {vdd})
Rrst rsts rstb 200

Xdemux de do ck ckb rstb q0 q1 q2 q3 q4 q5 q6 q7 ck250 ck500b vdd 0 rx_demux
* wire estimate to the logic's input flops
Cwire_q0 q0 0 5f
Cwire_q1 q1 0 5f
Cwire_q2 q2 0 5f
Cwire_q3 q3 0 5f
Cwire_q4 q4 0 5f
Cwire_q5 q5 0 5f
Cwire_q6 q6 0 5f
Cwire_q7 q7 0 5f
Cwire_ck250 ck250 0 10f

.control
set num_threads=1
tran 20p 42.0n
let half = v(vdd)[0]/2
compose sent values 1 0 1 0 0 0 1 0 0 0 0 1 1 0 0 0 1 0 0 0 0 1 0 0 0 0 1 1 0 0 1 0 0 0 1 0 0 0 0 1 1 1 1 1 1 1 0 0 0 0 1 1 1 1 1 0 0 1 0 1 0 1 1 0 0 1 1 1 1 1 0 0 1 1 0 0 1 1 1 1
let nsent = length(sent)
let e0 = 0
let e1 = 0
let e2 = 0
let e3 = 0
let e4 = 0
let e5 = 0
let e6 = 0
let e7 = 0
let k = 0
while k < 6
  let edge = k + 3
  meas tran tw when v(ck250)=$&half fall=$&edge
  meas tran level find v(q0) at=$&tw
  let b = level gt half
  let e0 = e0 + abs(b - sent[8*k + 0 + 0])
  let e1 = e1 + abs(b - sent[8*k + 0 + 2])
  let e2 = e2 + abs(b - sent[8*k + 0 + 4])
  let e3 = e3 + abs(b - sent[8*k + 0 + 6])
  let e4 = e4 + abs(b - sent[8*k + 0 + 8])
  let e5 = e5 + abs(b - sent[8*k + 0 + 10])
  let e6 = e6 + abs(b - sent[8*k + 0 + 12])
  let e7 = e7 + abs(b - sent[8*k + 0 + 14])
  meas tran level find v(q1) at=$&tw
  let b = level gt half
  let e0 = e0 + abs(b - sent[8*k + 1 + 0])
  let e1 = e1 + abs(b - sent[8*k + 1 + 2])
  let e2 = e2 + abs(b - sent[8*k + 1 + 4])
  let e3 = e3 + abs(b - sent[8*k + 1 + 6])
  let e4 = e4 + abs(b - sent[8*k + 1 + 8])
  let e5 = e5 + abs(b - sent[8*k + 1 + 10])
  let e6 = e6 + abs(b - sent[8*k + 1 + 12])
  let e7 = e7 + abs(b - sent[8*k + 1 + 14])
  meas tran level find v(q2) at=$&tw
  let b = level gt half
  let e0 = e0 + abs(b - sent[8*k + 2 + 0])
  let e1 = e1 + abs(b - sent[8*k + 2 + 2])
  let e2 = e2 + abs(b - sent[8*k + 2 + 4])
  let e3 = e3 + abs(b - sent[8*k + 2 + 6])
  let e4 = e4 + abs(b - sent[8*k + 2 + 8])
  let e5 = e5 + abs(b - sent[8*k + 2 + 10])
  let e6 = e6 + abs(b - sent[8*k + 2 + 12])
  let e7 = e7 + abs(b - sent[8*k + 2 + 14])
  meas tran level find v(q3) at=$&tw
  let b = level gt half
  let e0 = e0 + abs(b - sent[8*k + 3 + 0])
  let e1 = e1 + abs(b - sent[8*k + 3 + 2])
  let e2 = e2 + abs(b - sent[8*k + 3 + 4])
  let e3 = e3 + abs(b - sent[8*k + 3 + 6])
  let e4 = e4 + abs(b - sent[8*k + 3 + 8])
  let e5 = e5 + abs(b - sent[8*k + 3 + 10])
  let e6 = e6 + abs(b - sent[8*k + 3 + 12])
  let e7 = e7 + abs(b - sent[8*k + 3 + 14])
  meas tran level find v(q4) at=$&tw
  let b = level gt half
  let e0 = e0 + abs(b - sent[8*k + 4 + 0])
  let e1 = e1 + abs(b - sent[8*k + 4 + 2])
  let e2 = e2 + abs(b - sent[8*k + 4 + 4])
  let e3 = e3 + abs(b - sent[8*k + 4 + 6])
  let e4 = e4 + abs(b - sent[8*k + 4 + 8])
  let e5 = e5 + abs(b - sent[8*k + 4 + 10])
  let e6 = e6 + abs(b - sent[8*k + 4 + 12])
  let e7 = e7 + abs(b - sent[8*k + 4 + 14])
  meas tran level find v(q5) at=$&tw
  let b = level gt half
  let e0 = e0 + abs(b - sent[8*k + 5 + 0])
  let e1 = e1 + abs(b - sent[8*k + 5 + 2])
  let e2 = e2 + abs(b - sent[8*k + 5 + 4])
  let e3 = e3 + abs(b - sent[8*k + 5 + 6])
  let e4 = e4 + abs(b - sent[8*k + 5 + 8])
  let e5 = e5 + abs(b - sent[8*k + 5 + 10])
  let e6 = e6 + abs(b - sent[8*k + 5 + 12])
  let e7 = e7 + abs(b - sent[8*k + 5 + 14])
  meas tran level find v(q6) at=$&tw
  let b = level gt half
  let e0 = e0 + abs(b - sent[8*k + 6 + 0])
  let e1 = e1 + abs(b - sent[8*k + 6 + 2])
  let e2 = e2 + abs(b - sent[8*k + 6 + 4])
  let e3 = e3 + abs(b - sent[8*k + 6 + 6])
  let e4 = e4 + abs(b - sent[8*k + 6 + 8])
  let e5 = e5 + abs(b - sent[8*k + 6 + 10])
  let e6 = e6 + abs(b - sent[8*k + 6 + 12])
  let e7 = e7 + abs(b - sent[8*k + 6 + 14])
  meas tran level find v(q7) at=$&tw
  let b = level gt half
  let e0 = e0 + abs(b - sent[8*k + 7 + 0])
  let e1 = e1 + abs(b - sent[8*k + 7 + 2])
  let e2 = e2 + abs(b - sent[8*k + 7 + 4])
  let e3 = e3 + abs(b - sent[8*k + 7 + 6])
  let e4 = e4 + abs(b - sent[8*k + 7 + 8])
  let e5 = e5 + abs(b - sent[8*k + 7 + 10])
  let e6 = e6 + abs(b - sent[8*k + 7 + 12])
  let e7 = e7 + abs(b - sent[8*k + 7 + 14])
  let k = k + 1
end
let best = e0
let offset = 0
if e1 < best
  let best = e1
  let offset = 2
end
if e2 < best
  let best = e2
  let offset = 4
end
if e3 < best
  let best = e3
  let offset = 6
end
if e4 < best
  let best = e4
  let offset = 8
end
if e5 < best
  let best = e5
  let offset = 10
end
if e6 < best
  let best = e6
  let offset = 12
end
if e7 < best
  let best = e7
  let offset = 14
end
let bit_errors = best
meas tran idd avg i(Vdd) from=8n to=40n
let vsupply = v(vdd)[0]
let power_mw = -idd*vsupply*1e3
echo "power_mw = $&power_mw"
let bits = 48
echo "bit_errors = $&bit_errors"
echo "bits = $&bits"
echo "offset = $&offset"
* the first bit of each word must come from the even slicer
let odd_offset = offset % 2
echo "odd_offset = $&odd_offset"

* CLOCK TO OUTPUT
* Each word bit's first rise and first fall after 12 ns, from the ck250 rising edge that launched it.
* A failed measure keeps its old value, so each starts from -1 and is checked.
let ck_to_q_max = 0
let ck_to_q_min = 1
let ck_to_q_missing = 0
foreach node q0 q1 q2 q3 q4 q5 q6 q7
  foreach sense rise fall
    let tq = -1
    let tck = -1
    meas tran tq when v($node)=$&half $sense=1 from=12n
    if tq > 0
      meas tran tck when v(ck250)=$&half rise=last from=10n to=$&tq
    end
    if tck > 0
      let delay = tq - tck
      if delay > ck_to_q_max
        let ck_to_q_max = delay
      end
      if delay < ck_to_q_min
        let ck_to_q_min = delay
      end
    else
      let ck_to_q_missing = ck_to_q_missing + 1
    end
  end
end
let ck_to_q_max_ps = ck_to_q_max*1e12
let ck_to_q_min_ps = ck_to_q_min*1e12
echo "ck_to_q_max_ps = $&ck_to_q_max_ps"
echo "ck_to_q_min_ps = $&ck_to_q_min_ps"
echo "ck_to_q_missing = $&ck_to_q_missing"
.endc
.end
