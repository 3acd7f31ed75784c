Receive demux at 2.5 Gb/s, two slicer streams into 8-bit words
.include spice/cmos_latch.sp
.include spice/cmos_div2.sp
.include spice/rx_demux.sp

* SUPPLIES
Vdd vdd 0 {vdd}

* CLOCK
* 1.25 GHz pair with 32 ps edges behind 50 ohm
Vck cks 0 pulse(0 {vdd} 0.784n 32p 32p 368p 0.8n)
Vckb ckbs 0 pulse({vdd} 0 0.784n 32p 32p 368p 0.8n)
Rck cks ck 50
Rckb ckbs ckb 50

* DATA
* slicer outputs change 160 ps after their clock edge, even on ck, odd on ckb
Vde des 0 pwl(0 0 0.96n {0} 0.992n {vdd} 2.56n {vdd} 2.592n {0} 3.36n {0} 3.392n {vdd} 4.16n {vdd} 4.192n {0} 5.76n {0} 5.792n {vdd} 6.56n {vdd} 6.592n {0} 7.36n {0} 7.392n {vdd} 8.16n {vdd} 8.192n {0} 11.36n {0} 11.392n {vdd} 12.16n {vdd} 12.192n {0} 12.96n {0} 12.992n {vdd} 13.76n {vdd} 13.792n {0} 14.56n {0} 14.592n {vdd} 15.36n {vdd} 15.392n {0} 16.96n {0} 16.992n {vdd} 19.36n {vdd} 19.392n {0} 20.96n {0} 20.992n {vdd} 23.36n {vdd} 23.392n {0} 25.76n {0} 25.792n {vdd} 26.56n {vdd} 26.592n {0} 27.36n {0} 27.392n {vdd} 28.96n {vdd} 28.992n {0} 29.76n {0} 29.792n {vdd} 30.56n {vdd} 30.592n {0} 31.36n {0} 31.392n {vdd})
Vdo dos 0 pwl(0 0 5.36n {0} 5.392n {vdd} 6.16n {vdd} 6.192n {0} 9.36n {0} 9.392n {vdd} 10.16n {vdd} 10.192n {0} 11.76n {0} 11.792n {vdd} 12.56n {vdd} 12.592n {0} 16.56n {0} 16.592n {vdd} 19.76n {vdd} 19.792n {0} 21.36n {0} 21.392n {vdd} 22.96n {vdd} 22.992n {0} 23.76n {0} 23.792n {vdd} 26.16n {vdd} 26.192n {0} 26.96n {0} 26.992n {vdd} 29.36n {vdd} 29.392n {0} 30.16n {0} 30.192n {vdd} 30.96n {vdd} 30.992n {0} 31.76n {0} 31.792n {vdd})
Rde des de 200
Rdo dos do 200

* RESET
* released between clock edges, as from the logic
Vrst rsts 0 pwl(0 0 3.464n 0 3.496n {vdd})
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
tran 16p 33.6n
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
meas tran idd avg i(Vdd) from=6.4n to=32n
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
* Each word bit's first rise and first fall after 9.6 ns, from the ck250 rising edge that launched it.
* A failed measure keeps its old value, so each starts from -1 and is checked.
let ck_to_q_max = 0
let ck_to_q_min = 1
let ck_to_q_missing = 0
foreach node q0 q1 q2 q3 q4 q5 q6 q7
  foreach sense rise fall
    let tq = -1
    let tck = -1
    meas tran tq when v($node)=$&half $sense=1 from=9.6n
    if tq > 0
      meas tran tck when v(ck250)=$&half rise=last from=8n to=$&tq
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
