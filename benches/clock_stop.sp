Forwarded clock stopped and restarted by tx_clock_run, through the package into the far clock lane
.include spice/cmos_latch.sp
.include spice/cmos_mux2.sp
.include spice/cmos_div2.sp
.include spice/tx_driver.sp
.include spice/io_pad.sp
.include spice/rx_fe.sp
.include spice/rx_dac.sp
.include spice/rx_bias.sp
.include spice/rx_la_stage.sp
.include spice/rx_cml2cmos.sp
.include spice/clk_spine.sp
.include spice/tx_clock.sp
.include spice/rx_clock.sp
.include benches/channel.sp

* SUPPLIES
Vdd vdd 0 {vdd}
Vddtx vddtx 0 {vddtx}
Vcode_high code_high 0 {vdd}

* CLOCK, 40 PS EDGES BEHIND 50 OHM
Vck ckraw 0 PULSE(0 {vdd} 0.5n 40p 40p 460p 1n)
Rck ckraw ckin 50
* reset released inside a low phase of ckin
Vrst rstraw 0 PWL(0 0 2.15n 0 2.19n {vdd})
Rrst rstraw rstb 1k

* CLOCK STOP
* tx_clock_run falls at 18.37 ns and rises at 82.73 ns, away from every edge of ckin, 40 ps edges
* behind 1 kohm as from the logic's flop. The pad then holds low for about 64 ns, ten of the
* converter's coupling time constants at the slow corner and more.
Vrun runraw 0 PWL(0 {vdd} 18.35n {vdd} 18.39n 0 82.71n 0 82.75n {vdd})
Rrun runraw run 1k

* TRANSMITTER
Xclock ckin rstb run ck1g ck1gb ck500 ck500b ck250 ck250b tx_pad vddtx vdd 0 tx_clock
* The 16th bit's clock pins, one instance per way a tree cell meets each clock with m the count in
* one bit, as tx_clock holds the other 15. Its data are static here and load nothing else.
Xl250h 0 ck250 ck250b nl250h vdd 0 cmos_latch m=8
Xl250l 0 ck250b ck250 nl250l vdd 0 cmos_latch m=4
Xm250 0 0 ck250 ck250b nm250 vdd 0 cmos_mux2 m=4
Xl500h 0 ck500 ck500b nl500h vdd 0 cmos_latch m=4
Xl500l 0 ck500b ck500 nl500l vdd 0 cmos_latch m=2
Xm500 0 0 ck500 ck500b nm500 vdd 0 cmos_mux2 m=2
Xl1gl 0 ck1gb ck1g nl1gl vdd 0 cmos_latch m=2
Xl1gh 0 ck1g ck1gb nl1gh vdd 0 cmos_latch m=1
Xm1g 0 0 ck1g ck1gb nm1g vdd 0 cmos_mux2 m=1

* PACKAGE
Xline tx_pad rx_pad 0 channel_clock

* RECEIVER
* DAC at mid-code 64, each code input behind 1 kohm
Rc0 c0 0 1k
Rc1 c1 0 1k
Rc2 c2 0 1k
Rc3 c3 0 1k
Rc4 c4 0 1k
Rc5 c5 0 1k
Rc6 c6 code_high 1k
Iref vdd iref 50u
Xrx rx_pad c0 c1 c2 c3 c4 c5 c6 iref ck vddtx vdd vdd vdd 0 rx_clock

* SPINE LOAD
* A bit's two delay lines, each as its input stage: the rest of a line loads only that stage, as the
* spine cell holds its other 32 lines.
XMPI1 line_even ck vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XMNI1 line_even ck 0 0 sg13_lv_nmos w=0.6u l=0.13u
XMPI2 line_odd ck vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XMNI2 line_odd ck 0 0 sg13_lv_nmos w=0.6u l=0.13u

* The transient's first operating point needs the lane's shunts (1 Tohm at every node).
.options rshunt=1e12
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xclock.serial) v(tx_pad) v(rx_pad) v(xrx.cmos) v(ck)
* 25 ps at most: against 10 ps the pulses at the spine output moved by under 3 ps at slow, at half
* the CPU time
tran 5p 98n 0 25p
wrdata clock_stop.dat v(xclock.serial) v(tx_pad) v(rx_pad) v(xrx.cmos) v(ck)
.endc
.end
