* baffle-link package channel: 500 ps pulse on the victim against its S21
.include benches/channel.sp

Vsrc src 0 dc 0 ac 1 pwl(0 0 100p 0 130p 1 600p 1 630p 0)
Rsrc src v_in 50
Xchannel a1_in v_in a2_in a1_out v_out a2_out 0 channel_data
Ra1_in a1_in 0 50
Ra2_in a2_in 0 50
Ra1_out a1_out 0 50
Rv_out v_out 0 50
Ra2_out a2_out 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* 10 MHz steps hold a 100 ns period, far longer than the pulse takes to settle
ac lin 4001 0 40g
wrdata channel_pulse_ac.dat v(v_out)

tran 0.5p 3n 0 0.5p
wrdata channel_pulse_tran.dat v(v_out)
meas tran peak max v(v_out)
meas tran peak_time max_at v(v_out)
let pulse_peak_v = peak
let pulse_peak_ps = peak_time * 1e12
echo "pulse_peak_v = $&pulse_peak_v"
echo "pulse_peak_ps = $&pulse_peak_ps"
.endc
.end
