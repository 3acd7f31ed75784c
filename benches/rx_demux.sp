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
* slicer outputs change 200 ps after their clock edge, even on ck, odd on ckb
Vde des 0 pwl(0 0 1.200n {0} 1.240n {vdd} 3.200n {vdd} 3.240n {0} 4.200n {0} 4.240n {vdd} 5.200n {vdd} 5.240n {0} 7.200n {0} 7.240n {vdd} 8.200n {vdd} 8.240n {0} 9.200n {0} 9.240n {vdd} 10.200n {vdd} 10.240n {0} 14.200n {0} 14.240n {vdd} 15.200n {vdd} 15.240n {0} 16.200n {0} 16.240n {vdd} 17.200n {vdd} 17.240n {0} 18.200n {0} 18.240n {vdd} 19.200n {vdd} 19.240n {0} 21.200n {0} 21.240n {vdd} 24.200n {vdd} 24.240n {0} 26.200n {0} 26.240n {vdd} 29.200n {vdd} 29.240n {0} 32.200n {0} 32.240n {vdd} 33.200n {vdd} 33.240n {0} 34.200n {0} 34.240n {vdd} 36.200n {vdd} 36.240n {0} 37.200n {0} 37.240n {vdd} 38.200n {vdd} 38.240n {0} 39.200n {0} 39.240n {vdd})
Vdo dos 0 pwl(0 0 6.700n {0} 6.740n {vdd} 7.700n {vdd} 7.740n {0} 11.700n {0} 11.740n {vdd} 12.700n {vdd} 12.740n {0} 14.700n {0} 14.740n {vdd} 15.700n {vdd} 15.740n {0} 20.700n {0} 20.740n {vdd} 24.700n {vdd} 24.740n {0} 26.700n {0} 26.740n {vdd} 28.700n {vdd} 28.740n {0} 29.700n {0} 29.740n {vdd} 32.700n {vdd} 32.740n {0} 33.700n {0} 33.740n {vdd} 36.700n {vdd} 36.740n {0} 37.700n {0} 37.740n {vdd} 38.700n {vdd} 38.740n {0} 39.700n {0} 39.740n {vdd})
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
