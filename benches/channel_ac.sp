* baffle-link package channel: loss, far-end crosstalk and DC resistance
.include benches/channel.sp

* VICTIM DRIVEN
Vvic svic 0 dc 0 ac 1
Rvic_src svic vic_vi 50
Xvic vic_ai vic_vi vic_bi vic_ao vic_vo vic_bo 0 channel_data
Rvic_ai vic_ai 0 50
Rvic_bi vic_bi 0 50
Rvic_ao vic_ao 0 50
Rvic_vo vic_vo 0 50
Rvic_bo vic_bo 0 50

* LEFT AGGRESSOR DRIVEN
Vleft sleft 0 dc 0 ac 1
Rleft_src sleft left_ai 50
Xleft left_ai left_vi left_bi left_ao left_vo left_bo 0 channel_data
Rleft_vi left_vi 0 50
Rleft_bi left_bi 0 50
Rleft_ao left_ao 0 50
Rleft_vo left_vo 0 50
Rleft_bo left_bo 0 50

* RIGHT AGGRESSOR DRIVEN
Vright sright 0 dc 0 ac 1
Rright_src sright right_bi 50
Xright right_ai right_vi right_bi right_ao right_vo right_bo 0 channel_data
Rright_ai right_ai 0 50
Rright_vi right_vi 0 50
Rright_ao right_ao 0 50
Rright_vo right_vo 0 50
Rright_bo right_bo 0 50

* GUARDED CLOCK LINE
Vclk sclk 0 dc 0 ac 1
Rclk_src sclk clk_in 50
Xclk clk_in clk_out 0 channel_clock
Rclk_out clk_out 0 50

* DC RESISTANCE OF THE VICTIM
Vdc_src dc_vi 0 dc 1
Xdc dc_ai dc_vi dc_bi dc_ao dc_vo dc_bo 0 channel_data
Vdc_sense dc_vo 0 dc 0
Rdc_ai dc_ai 0 50
Rdc_bi dc_bi 0 50
Rdc_ao dc_ao 0 50
Rdc_bo dc_bo 0 50

.control
set num_threads=1

op
let rdc_ohm = 1 / i(vdc_sense)
echo "rdc_ohm = $&rdc_ohm"

ac dec 100 10meg 10g
let s21 = 2 * v(vic_vo)
let il = -db(s21)
let fext_left = db(2 * v(left_vo))
let fext_right = db(2 * v(right_vo))
let clock_il = -db(2 * v(clk_out))
let delay = -cph(s21) / (2 * pi * frequency)
meas ac il_1g find il at=1e9
meas ac left_1g find fext_left at=1e9
meas ac right_1g find fext_right at=1e9
meas ac clock_1g find clock_il at=1e9
meas ac delay_1g find delay at=1e9
let il_db = il_1g
let fext_left_db = left_1g
let fext_right_db = right_1g
let clock_il_db = clock_1g
let delay_ps_mm = delay_1g * 1e12 / 25
echo "il_db = $&il_db"
echo "fext_left_db = $&fext_left_db"
echo "fext_right_db = $&fext_right_db"
echo "clock_il_db = $&clock_il_db"
echo "delay_ps_mm = $&delay_ps_mm"

set wr_singlescale
set wr_vecnames
wrdata channel_ac.dat il fext_left fext_right clock_il
.endc
.end
