Deskew delay lines, spine clock to both slicer clocks at every code, one line a slicer
.include spice/clk_spine.sp
.include spice/rx_delay.sp
.include spice/rx_slicer.sp

* SUPPLIES
* each line on its own source, so that its power is read alone
Vdd vdd 0 {vdd}
Vdly_even vdd_even 0 {vdd}
Vdly_odd vdd_odd 0 {vdd}

* CLOCK
* 1 GHz with 40 ps edges behind 50 ohm, through the spine and its other 32 line inputs
Vck ck_source 0 pulse(0 {vdd} 0.1n 40p 40p 460p 1n)
Rck ck_source in 50
Xspine in ck vdd 0 clk_spine

* CODE
* Gray code 0 to 31, one step every 3 ns, 0.65 ns before the rising clock edge that is measured, 30 ps edges
* behind 1 kohm. Both lines take the same steps, each through its own resistors.
Vg0 gs0 0 pwl(0 0 2.65n {0} 2.68n {vdd} 8.65n {vdd} 8.68n {0} 14.65n {0} 14.68n {vdd} 20.65n {vdd} 20.68n {0} 26.65n {0} 26.68n {vdd} 32.65n {vdd} 32.68n {0} 38.65n {0} 38.68n {vdd} 44.65n {vdd} 44.68n {0} 50.65n {0} 50.68n {vdd} 56.65n {vdd} 56.68n {0} 62.65n {0} 62.68n {vdd} 68.65n {vdd} 68.68n {0} 74.65n {0} 74.68n {vdd} 80.65n {vdd} 80.68n {0} 86.65n {0} 86.68n {vdd} 92.65n {vdd} 92.68n {0})
Rge0 gs0 ge0 1k
Rgo0 gs0 go0 1k
Vg1 gs1 0 pwl(0 0 5.65n {0} 5.68n {vdd} 17.65n {vdd} 17.68n {0} 29.65n {0} 29.68n {vdd} 41.65n {vdd} 41.68n {0} 53.65n {0} 53.68n {vdd} 65.65n {vdd} 65.68n {0} 77.65n {0} 77.68n {vdd} 89.65n {vdd} 89.68n {0})
Rge1 gs1 ge1 1k
Rgo1 gs1 go1 1k
Vg2 gs2 0 pwl(0 0 11.65n {0} 11.68n {vdd} 35.65n {vdd} 35.68n {0} 59.65n {0} 59.68n {vdd} 83.65n {vdd} 83.68n {0})
Rge2 gs2 ge2 1k
Rgo2 gs2 go2 1k
Vg3 gs3 0 pwl(0 0 23.65n {0} 23.68n {vdd} 71.65n {vdd} 71.68n {0})
Rge3 gs3 ge3 1k
Rgo3 gs3 go3 1k
Vg4 gs4 0 pwl(0 0 47.65n {0} 47.68n {vdd})
Rge4 gs4 ge4 1k
Rgo4 gs4 go4 1k

* LINES
* The even slicer takes cks of its line, the odd slicer ckbs of the other, as in rx_bit.
Xline_even ck ge0 ge1 ge2 ge3 ge4 cko ckob cks ckbs vdd_even 0 rx_delay
Xline_odd ck go0 go1 go2 go3 go4 ck_odd ck_odd_b ck_odd_s ck_odd_bs vdd_odd 0 rx_delay

* LOADS
* the two slicers at the LA output common mode, and the demux's clock input stage on the even line,
* one inverter per phase
Vinp inp 0 0.40
Vinn inn 0 0.39
Xeven inp inn cks de deb vdd 0 rx_slicer
Xodd inp inn ck_odd_bs do dob vdd 0 rx_slicer
XMPD1 dk ckob vdd vdd sg13_lv_pmos w=3u l=0.13u
XMND1 dk ckob 0 0 sg13_lv_nmos w=1.5u l=0.13u
XMPD2 dkb cko vdd vdd sg13_lv_pmos w=3u l=0.13u
XMND2 dkb cko 0 0 sg13_lv_nmos w=1.5u l=0.13u

.control
set num_threads=1
* 10 ps steps at most, fine against code steps of 8 to 30 ps. The run ends 2.7 ns after the last launched
* edge, which leaves the line after about 2.3 ns at slow and code 31.
tran 10p 98.0n 0 10p
let half = v(vdd)[0]/2
let even = vector(32)
let odd = vector(32)
let low = vector(32)
let skew = vector(32)
let missing = 0
let k = 0
while k < 32
  * first clock edges launched after the code has settled, so each runs its whole way under that code
  let edge = 3*k + 1
  * a failed measure keeps its old value, so each starts from -1 and is checked
  let tck = -1
  let tckf = -1
  let tout = -1
  let toutf = -1
  let toutb = -1
  let toutbr = -1
  let todd = -1
  let tsample = -1
  meas tran tck when v(ck)=$&half rise=$&edge
  meas tran tckf when v(ck)=$&half fall=$&edge
  meas tran tout when v(cko)=$&half rise=$&edge
  meas tran toutf when v(cko)=$&half fall=$&edge
  meas tran toutb when v(ckob)=$&half fall=$&edge
  meas tran toutbr when v(ckob)=$&half rise=$&edge
  meas tran todd when v(ck_odd_bs)=$&half rise=$&edge
  meas tran tsample when v(cks)=$&half rise=$&edge
  let missing = missing + (tck lt 0) + (tckf lt 0) + (tout lt 0) + (toutf lt 0) + (toutb lt 0) + (toutbr lt 0)
  let missing = missing + (todd lt 0) + (tsample lt 0)
  * even slicer on cks rising, odd slicer on its own line's ckbs rising, each against the spine edge
  * that launched it
  let even[k] = tsample - tck
  let odd[k] = todd - tckf
  let low[k] = toutf - tckf
  let skew[k] = abs(toutb - tout)
  let even_ps = even[k]*1e12
  let odd_ps = odd[k]*1e12
  echo "code $&k even $&even_ps odd $&odd_ps"
  let k = k + 1
end
* line supplies at code 31, where they are highest
let ieven = 1
let iodd = 1
meas tran ieven avg i(Vdly_even) from=93.3n to=95.3n
meas tran iodd avg i(Vdly_odd) from=93.3n to=95.3n
let missing = missing + (ieven gt 0) + (iodd gt 0)

let even_step = even[1,31] - even[0,30]
let odd_step = odd[1,31] - odd[0,30]
let range_even_ps = (even[31] - even[0])*1e12
let range_odd_ps = (odd[31] - odd[0])*1e12
let max_step_even_ps = vecmax(even_step)*1e12
let max_step_odd_ps = vecmax(odd_step)*1e12
let min_step_even_ps = vecmin(even_step)*1e12
let min_step_odd_ps = vecmin(odd_step)*1e12

* the rows take the worse of the two slicers
let range_ps = range_even_ps
if range_odd_ps lt range_ps
  let range_ps = range_odd_ps
end
let max_step_ps = max_step_even_ps
if max_step_odd_ps gt max_step_ps
  let max_step_ps = max_step_odd_ps
end
let min_step_ps = min_step_even_ps
if min_step_odd_ps lt min_step_ps
  let min_step_ps = min_step_odd_ps
end
let monotonic = (min_step_ps gt 0) * (missing eq 0)
let d0_ps = even[0]*1e12
* odd sampling edge against the even one, a half period later, for the spine's edge pair in
let odd_phase_ps = vecmax(abs(odd - even))*1e12
* the even line's own edges, which feed the demux
let duty_ps = vecmax(abs(low - even))*1e12
let skew_ps = vecmax(skew)*1e12
let vsupply = v(vdd)[0]
let power_even_mw = -ieven*vsupply*1e3
let power_odd_mw = -iodd*vsupply*1e3
let power_mw = power_even_mw
if power_odd_mw gt power_mw
  let power_mw = power_odd_mw
end
echo "range_even_ps = $&range_even_ps"
echo "range_odd_ps = $&range_odd_ps"
echo "max_step_even_ps = $&max_step_even_ps"
echo "max_step_odd_ps = $&max_step_odd_ps"
echo "min_step_even_ps = $&min_step_even_ps"
echo "min_step_odd_ps = $&min_step_odd_ps"
echo "range_ps = $&range_ps"
echo "max_step_ps = $&max_step_ps"
echo "min_step_ps = $&min_step_ps"
echo "monotonic = $&monotonic"
echo "d0_ps = $&d0_ps"
echo "odd_phase_ps = $&odd_phase_ps"
echo "duty_ps = $&duty_ps"
echo "skew_ps = $&skew_ps"
echo "power_even_mw = $&power_even_mw"
echo "power_odd_mw = $&power_odd_mw"
echo "power_mw = $&power_mw"
echo "missing = $&missing"
.endc
.end
