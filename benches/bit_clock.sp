Bit clocking, spine input to both slicers' sampling instants and the demux's capture edges at every code
* Written by benches/bit_clock_deck.py, which holds the code stepper's table.
.include spice/clk_spine.sp
.include spice/rx_delay.sp

* SUPPLIES
Vdd vdd 0 {vdd}

* CLOCK
* 1 GHz with 40 ps edges behind 50 ohm into the spine and its other 32 line inputs
Vck ck_source 0 pulse(0 {vdd} 0.1n 40p 40p 460p 1n)
Rck ck_source in 50
Xspine in ck vdd 0 clk_spine

* LINE
* One line clocks both slicers, the even one on cks and the odd one on ckbs, and the demux's clock
* inputs. A bit's two lines are this cell, each loaded by a slicer on the output that clocks it, and
* each slicer is trained on its own curve, so one line a sample gives both slicers' curves at half
* the cost of two.
Xline ck g0 g1 g2 g3 g4 cko ckob cks ckbs vdd 0 rx_delay

* SLICER CLOCK INPUTS
* Each slicer's clock inverter and the gates that its ckb drives, device for device as in rx_slicer,
* with its wire estimates. The bench reads clock edges alone, and against whole slicers this moved
* the sampling instants by under 3 ps at slow and took a sixth off the run.
.subckt slicer_clock clk vdd vss
XMI1 ckb clk vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2
XMI2 ckb clk vss vss sg13_lv_nmos w=6u l=0.13u ng=1
XMT vdd ckb vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
XMR1 vss ckb vss vss sg13_lv_nmos w=3u l=0.13u ng=1
XMR2 vss ckb vss vss sg13_lv_nmos w=3u l=0.13u ng=1
XMR3 vss ckb vss vss sg13_lv_nmos w=3u l=0.13u ng=1
XMR4 vss ckb vss vss sg13_lv_nmos w=3u l=0.13u ng=1
Cwire_clk clk vss 2f
Cwire_ckb ckb vss 3f
.ends slicer_clock
Xeven cks vdd 0 slicer_clock
Xodd ckbs vdd 0 slicer_clock

* DEMUX CLOCK
* The demux's local clock pair, device for device as in rx_demux, and the gates of the clock pins of
* its ten latches and first divider on each phase, with its wire estimates.
XMPK1 k1 ckob vdd vdd sg13_lv_pmos w=3u l=0.13u
XMNK1 k1 ckob 0 0 sg13_lv_nmos w=1.5u l=0.13u
XMPK2 k1b cko vdd vdd sg13_lv_pmos w=3u l=0.13u
XMNK2 k1b cko 0 0 sg13_lv_nmos w=1.5u l=0.13u
XMLK1 vdd k1 vdd vdd sg13_lv_pmos w=25u l=0.13u ng=5
XMLK2 0 k1 0 0 sg13_lv_nmos w=12.8u l=0.13u ng=4
XMLK3 vdd k1b vdd vdd sg13_lv_pmos w=25u l=0.13u ng=5
XMLK4 0 k1b 0 0 sg13_lv_nmos w=12.8u l=0.13u ng=4
Cwire_k1 k1 0 20f
Cwire_k1b k1b 0 20f

* CODE STEPPER
* XSPICE flip-flops read the line's inner nodes through bridges, which load nothing, and
* step the Gray code one unit a clock cycle. Each bit drives its pin through 1 kohm with 30 ps
* edges, as the held code register does in the slice.
.model sense adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model drive dac_bridge(out_low=0 out_high={vdd} t_rise=30e-12 t_fall=30e-12)
.model flop d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model flip d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model parity d_xor(rise_delay=1e-12 fall_delay=1e-12)
.model copy d_buffer(rise_delay=1e-12 fall_delay=1e-12)
.model arm d_buffer(rise_delay=700p fall_delay=700p)
.model wrap_arm d_buffer(rise_delay=300p fall_delay=300p)
.model hold50 d_buffer(rise_delay=50p fall_delay=50p)
.model hold100 d_buffer(rise_delay=100p fall_delay=100p)
.model hold150 d_buffer(rise_delay=150p fall_delay=150p)
.model hold200 d_buffer(rise_delay=200p fall_delay=200p)
Vstart start_level 0 pwl(0 0 2.6n 0 2.61n {vdd})
Astart [start_level] [arm1] sense
Asense1 [xline.n0] [edge1] sense
Aflop1 arm1 edge1 null null fired1 null flop
Ahold1 fired1 step1 hold50
Aarm2 fired1 arm2 arm
Asense2 [xline.n0] [edge2] sense
Aflop2 arm2 edge2 null null fired2 null flop
Ahold2 fired2 step2 hold100
Aarm3 fired2 arm3 arm
Asense3 [xline.n1] [edge3b] sense
Aflip3 edge3b edge3 flip
Aflop3 arm3 edge3 null null fired3 null flop
Ahold3 fired3 step3 hold100
Aarm4 fired3 arm4 arm
Asense4 [xline.n2] [edge4] sense
Aflop4 arm4 edge4 null null fired4 null flop
Ahold4 fired4 step4 hold200
Aarm5 fired4 arm5 arm
Asense5 [xline.n3] [edge5b] sense
Aflip5 edge5b edge5 flip
Aflop5 arm5 edge5 null null fired5 null flop
Ahold5 fired5 step5 hold150
Aarm6 fired5 arm6 arm
Asense6 [xline.n4] [edge6] sense
Aflop6 arm6 edge6 null null fired6 null flop
Ahold6 fired6 step6 hold100
Aarm7 fired6 arm7 arm
Asense7 [xline.n4] [edge7] sense
Aflop7 arm7 edge7 null null fired7 null flop
Ahold7 fired7 step7 hold150
Aarm8 fired7 arm8 arm
Asense8 [xline.n7] [edge8b] sense
Aflip8 edge8b edge8 flip
Aflop8 arm8 edge8 null null fired8 null flop
Ahold8 fired8 step8 hold200
Aarm9 fired8 arm9 arm
Asense9 [xline.n7] [edge9b] sense
Aflip9 edge9b edge9 flip
Aflop9 arm9 edge9 null null fired9 null flop
Ahold9 fired9 step9 hold150
Aarm10 fired9 arm10 arm
Asense10 [xline.n8] [edge10] sense
Aflop10 arm10 edge10 null null fired10 null flop
Ahold10 fired10 step10 hold150
Aarm11 fired10 arm11 arm
Asense11 [xline.n9] [edge11b] sense
Aflip11 edge11b edge11 flip
Aflop11 arm11 edge11 null null fired11 null flop
Ahold11 fired11 step11 hold150
Aarm12 fired11 arm12 arm
Asense12 [xline.n11] [edge12b] sense
Aflip12 edge12b edge12 flip
Aflop12 arm12 edge12 null null fired12 null flop
Ahold12 fired12 step12 hold100
Aarm13 fired12 arm13 arm
Asense13 [xline.n11] [edge13b] sense
Aflip13 edge13b edge13 flip
Aflop13 arm13 edge13 null null fired13 null flop
Ahold13 fired13 step13 hold150
Aarm14 fired13 arm14 arm
Asense14 [xline.n12] [edge14] sense
Aflop14 arm14 edge14 null null fired14 null flop
Ahold14 fired14 step14 hold100
Aarm15 fired14 arm15 arm
Asense15 [xline.n12] [edge15] sense
Aflop15 arm15 edge15 null null fired15 null flop
Ahold15 fired15 step15 hold200
Aarm16 fired15 arm16 arm
Asense16 [xline.n16] [edge16] sense
Aflop16 arm16 edge16 null null fired16 null flop
Ahold16 fired16 step16 hold100
Aarm17 fired16 arm17 wrap_arm
Asense17 [xline.n0] [edge17] sense
Aflop17 arm17 edge17 null null fired17 null flop
Ahold17 fired17 step17 hold50
Aarm18 fired17 arm18 arm
Asense18 [xline.n0] [edge18] sense
Aflop18 arm18 edge18 null null fired18 null flop
Ahold18 fired18 step18 hold150
Aarm19 fired18 arm19 arm
Asense19 [xline.n1] [edge19b] sense
Aflip19 edge19b edge19 flip
Aflop19 arm19 edge19 null null fired19 null flop
Ahold19 fired19 step19 hold150
Aarm20 fired19 arm20 arm
Asense20 [xline.n4] [edge20] sense
Aflop20 arm20 edge20 null null fired20 null flop
Ahold20 fired20 step20 hold50
Aarm21 fired20 arm21 arm
Asense21 [xline.n4] [edge21] sense
Aflop21 arm21 edge21 null null fired21 null flop
Ahold21 fired21 step21 hold100
Aarm22 fired21 arm22 arm
Asense22 [xline.n4] [edge22] sense
Aflop22 arm22 edge22 null null fired22 null flop
Ahold22 fired22 step22 hold150
Aarm23 fired22 arm23 arm
Asense23 [xline.n5] [edge23b] sense
Aflip23 edge23b edge23 flip
Aflop23 arm23 edge23 null null fired23 null flop
Ahold23 fired23 step23 hold150
Aarm24 fired23 arm24 arm
Asense24 [xline.n7] [edge24b] sense
Aflip24 edge24b edge24 flip
Aflop24 arm24 edge24 null null fired24 null flop
Ahold24 fired24 step24 hold200
Aarm25 fired24 arm25 arm
Asense25 [xline.n7] [edge25b] sense
Aflip25 edge25b edge25 flip
Aflop25 arm25 edge25 null null fired25 null flop
Ahold25 fired25 step25 hold200
Aarm26 fired25 arm26 arm
Asense26 [xline.n8] [edge26] sense
Aflop26 arm26 edge26 null null fired26 null flop
Ahold26 fired26 step26 hold150
Aarm27 fired26 arm27 arm
Asense27 [xline.n9] [edge27b] sense
Aflip27 edge27b edge27 flip
Aflop27 arm27 edge27 null null fired27 null flop
Ahold27 fired27 step27 hold150
Aarm28 fired27 arm28 arm
Asense28 [xline.n10] [edge28] sense
Aflop28 arm28 edge28 null null fired28 null flop
Ahold28 fired28 step28 hold200
Aarm29 fired28 arm29 arm
Asense29 [xline.n11] [edge29b] sense
Aflip29 edge29b edge29 flip
Aflop29 arm29 edge29 null null fired29 null flop
Ahold29 fired29 step29 hold150
Aarm30 fired29 arm30 arm
Asense30 [xline.n11] [edge30b] sense
Aflip30 edge30b edge30 flip
Aflop30 arm30 edge30 null null fired30 null flop
Ahold30 fired30 step30 hold200
Aarm31 fired30 arm31 arm
Asense31 [xline.n13] [edge31b] sense
Aflip31 edge31b edge31 flip
Aflop31 arm31 edge31 null null fired31 null flop
Ahold31 fired31 step31 hold100
Agray0 [step1 step3 step5 step7 step9 step11 step13 step15 step17 step19 step21 step23 step25 step27 step29 step31] gray0 parity
Agray1 [step2 step6 step10 step14 step18 step22 step26 step30] gray1 parity
Agray2 [step4 step12 step20 step28] gray2 parity
Agray3 [step8 step24] gray3 parity
Agray4 step16 gray4 copy
Adrive [gray0 gray1 gray2 gray3 gray4] [gs0 gs1 gs2 gs3 gs4] drive
Rg0 gs0 g0 1k
Rg1 gs1 g1 1k
Rg2 gs2 g2 1k
Rg3 gs3 g3 1k
Rg4 gs4 g4 1k

.control
set num_threads=1
tran 10p 39.0n 0 10p
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(ck) v(cko) v(ckob) v(xeven.ckb) v(xodd.ckb) v(k1) v(xline.n0) v(xline.n1) v(xline.n2) v(xline.n3) v(xline.n4) v(xline.n5) v(xline.n6) v(xline.n7) v(xline.n8) v(xline.n9) v(xline.n10) v(xline.n11) v(xline.n12) v(xline.n13) v(xline.n14) v(xline.n15) v(xline.n16) v(xline.t1) v(xline.t1b) v(xline.t2) v(xline.t2b) v(xline.t3) v(xline.t3b) v(xline.t4) v(xline.t4b) v(xline.t5) v(xline.t5b) v(xline.t6) v(xline.t6b) v(xline.t7) v(xline.t7b) v(xline.t8) v(xline.t8b) v(xline.t9) v(xline.t9b) v(xline.t10) v(xline.t10b) v(xline.t11) v(xline.t11b) v(xline.t12) v(xline.t12b) v(xline.t13) v(xline.t13b) v(xline.t14) v(xline.t14b) v(xline.t15) v(xline.t15b) v(g4) v(xline.g4b) v(xline.t17) v(xline.t17b) v(xline.t18) v(xline.t18b) v(xline.t19) v(xline.t19b) v(xline.t20) v(xline.t20b) v(xline.t21) v(xline.t21b) v(xline.t22) v(xline.t22b) v(xline.t23) v(xline.t23b) v(xline.t24) v(xline.t24b) v(xline.t25) v(xline.t25b) v(xline.t26) v(xline.t26b) v(xline.t27) v(xline.t27b) v(xline.t28) v(xline.t28b) v(xline.t29) v(xline.t29b) v(xline.t30) v(xline.t30b) v(xline.t31) v(xline.t31b)
let vsupply = v(vdd)[0]
echo "vdd $&vsupply" > settings.txt
.endc
.end
