Bit clocking, spine input to each slicer's clock on its own line, at five codes
.include spice/clk_spine.sp
.include spice/rx_delay.sp
.include spice/rx_slicer.sp

* SUPPLIES
Vdd vdd 0 {vdd}

* CLOCK
* 1 GHz with 40 ps edges behind 50 ohm into the spine and its other 32 line inputs
Vck cks 0 pulse(0 {vdd} 0.1n 40p 40p 460p 1n)
Rck cks in 50
Xspine in ck vdd 0 clk_spine

* CODE
* Codes 0, 8, 16, 24 and 31 on both lines (Gray 00000, 01100, 11000, 10100 and 10000, so g0 and g1
* stay low), 30 ps edges behind 1 kohm. Each code's first rising edge and the falling edge after it are
* measured, the second cycle for code 0 because the first left the operating point 3 ps late at slow.
* Codes 8 and 24 add unit loads at the front of the line, which the measured rising edge reaches first,
* so they are set 0.65 ns ahead of it. Codes 16 and 31 add them at the back, which the code before's
* falling edge leaves only 0.04 ns before that at slow, so they are set 0.15 ns ahead. Codes set 0.35 ns
* ahead moved the rising edge by up to 3.3 ps at slow against fixed codes.
Vg2 gs2 0 pwl(0 0 3.45n 0 3.48n {vdd} 6.95n {vdd} 6.98n 0 9.45n 0 9.48n {vdd} 12.95n {vdd} 12.98n 0)
Rge2 gs2 ge2 1k
Rgo2 gs2 go2 1k
Vg3 gs3 0 pwl(0 0 3.45n 0 3.48n {vdd} 9.45n {vdd} 9.48n 0)
Rge3 gs3 ge3 1k
Rgo3 gs3 go3 1k
Vg4 gs4 0 pwl(0 0 6.95n 0 6.98n {vdd})
Rge4 gs4 ge4 1k
Rgo4 gs4 go4 1k

* LINES
* The even slicer takes cko of its line, the odd slicer ckob of the other, as in rx_bit.
Xline_even ck 0 0 ge2 ge3 ge4 cko ckob vdd 0 rx_delay
Xline_odd ck 0 0 go2 go3 go4 ck_odd_b ck_odd vdd 0 rx_delay

* LOADS
* the two slicers at the LA output common mode, the demux's clock input stage on the even line, one
* inverter per phase, and the copy of the slicer's clock inverter that balances the even line
Vinp inp 0 0.40
Vinn inn 0 0.39
Xeven inp inn cko de deb vdd 0 rx_slicer
Xodd inp inn ck_odd do dob vdd 0 rx_slicer
XMPD1 dk ckob vdd vdd sg13_lv_pmos w=3u l=0.13u
XMND1 dk ckob 0 0 sg13_lv_nmos w=1.5u l=0.13u
XMPD2 dkb cko vdd vdd sg13_lv_pmos w=3u l=0.13u
XMND2 dkb cko 0 0 sg13_lv_nmos w=1.5u l=0.13u
XMPB bal ckob vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2
XMNB bal ckob 0 0 sg13_lv_nmos w=6u l=0.13u ng=1

.control
set num_threads=1
tran 10p 16.3n 0 10p
let half = v(vdd)[0]/2
compose codes values 0 8 16 24 31
let missing = 0
echo "" > edges.txt
let k = 0
while k < 5
  * rising and falling edges counted from the start
  let edge = 3*k + 2
  let code = codes[k]
  * a failed measure keeps its old value, so each starts from -1 and is checked
  let tin = -1
  let tinf = -1
  let teven = -1
  let tsingle = -1
  let todd = -1
  meas tran tin when v(in)=$&half rise=$&edge
  meas tran tinf when v(in)=$&half fall=$&edge
  meas tran teven when v(cko)=$&half rise=$&edge
  meas tran tsingle when v(ckob)=$&half rise=$&edge
  meas tran todd when v(ck_odd)=$&half rise=$&edge
  let missing = missing + (tin lt 0) + (tinf lt 0) + (teven lt 0) + (tsingle lt 0) + (todd lt 0)
  * even slicer from the rising spine input, the other two from the falling one
  let even_ps = (teven - tin)*1e12
  let single_ps = (tsingle - tinf)*1e12
  let odd_ps = (todd - tinf)*1e12
  echo "code $&code even $&even_ps single $&single_ps odd $&odd_ps" >> edges.txt
  let k = k + 1
end
echo "missing $&missing" >> edges.txt
.endc
.end
