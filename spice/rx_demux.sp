.subckt rx_demux de do ck ckb rstb q0 q1 q2 q3 q4 q5 q6 q7 ck250 ck500b vdd vss

* LOCAL 1 GHZ CLOCK
* Each local phase is the inverse of the other input, which keeps the 20 latch clock pins off the delay line.
* 1.5u: 10 latches and the first divider per phase
XMPK1 k1 ckb vdd vdd sg13_lv_pmos w=3u l=0.13u
XMNK1 k1 ckb vss vss sg13_lv_nmos w=1.5u l=0.13u
XMPK2 k1b ck vdd vdd sg13_lv_pmos w=3u l=0.13u
XMNK2 k1b ck vss vss sg13_lv_nmos w=1.5u l=0.13u

* RESET RETIMING
* The first flop takes rstb on the rising edge and the second on the falling edge, so the dividers
* leave reset on the next rising edge. A bit's release leaves the reference line on a rising edge and
* reaches the bit 0.17 ns (fast) to 0.44 ns (slow) later, while k1 is high, so the first master passes
* it after the falling edge with at least 0.2 ns to the rising edge that takes it at every corner. The
* reference demux retimes the die's asynchronous reset the same way.
XR1m rstb k1b k1 r1_m vdd vss cmos_latch
XR1s r1_m k1 k1b r1 vdd vss cmos_latch
XR2m r1 k1 k1b r2_m vdd vss cmos_latch
XR2s r2_m k1b k1 rel vdd vss cmos_latch

* DIVIDERS
Xdiv500 k1 k1b rel h hb vdd vss cmos_div2
* 1.5u: 12 latches and the second divider per phase
XMPH1 c5 hb vdd vdd sg13_lv_pmos w=3u l=0.13u
XMNH1 c5 hb vss vss sg13_lv_nmos w=1.5u l=0.13u
XMPH2 c5b h vdd vdd sg13_lv_pmos w=3u l=0.13u
XMNH2 c5b h vss vss sg13_lv_nmos w=1.5u l=0.13u
* The reference line reads the 500 MHz phase here, and every bit carries the same load. It hangs on
* h: this inverter on hb, which clocks the second divider through c5, took the word's earliest clock
* to output at fast from 162.07 to 161.66 ps, and on h it reads 162.11 ps.
* 1u/0.5u: the release leaf's window gate and 20 um of wire
XMPH3 ck500b h vdd vdd sg13_lv_pmos w=1u l=0.13u
XMNH3 ck500b h vss vss sg13_lv_nmos w=0.5u l=0.13u
Xdiv250 c5 c5b rel f fb vdd vss cmos_div2
* 2u: 24 latches per phase
XMPF1 c25 fb vdd vdd sg13_lv_pmos w=4u l=0.13u
XMNF1 c25 fb vss vss sg13_lv_nmos w=2u l=0.13u
XMPF2 c25b f vdd vdd sg13_lv_pmos w=4u l=0.13u
XMNF2 c25b f vss vss sg13_lv_nmos w=2u l=0.13u
* separate output driver, so the port load does not skew c25
XMPF3 ck250 fb vdd vdd sg13_lv_pmos w=2u l=0.13u
XMNF3 ck250 fb vss vss sg13_lv_nmos w=1u l=0.13u

* 1 GHZ RETIMING
* Each slicer's clock from its line is low only for a short reset before each sample, so a slicer
* decides for close to a whole period and holds its decision until the next one. The even decision
* is taken on the next rising edge of k1 and the odd one on the falling edge of k1 a period after
* its own sample. The even bit then moves on to the falling edge, where it changes together with the
* odd bit.
XE1m de k1b k1 e1_m vdd vss cmos_latch
XE1s e1_m k1 k1b ea vdd vss cmos_latch
XE2m ea k1 k1b e2_m vdd vss cmos_latch
XE2s e2_m k1b k1 ec vdd vss cmos_latch
XO1m do k1 k1b o1_m vdd vss cmos_latch
XO1s o1_m k1b k1 oc vdd vss cmos_latch

* 1:2 AT 500 MHZ
* pairs taken at the rising edge, then moved to the falling edge
XPE1m ec c5b c5 pe1_m vdd vss cmos_latch
XPE1s pe1_m c5 c5b per vdd vss cmos_latch
XPO1m oc c5b c5 po1_m vdd vss cmos_latch
XPO1s po1_m c5 c5b por vdd vss cmos_latch
XPE2m per c5 c5b pe2_m vdd vss cmos_latch
XPE2s pe2_m c5b c5 per2 vdd vss cmos_latch
XPO2m por c5 c5b po2_m vdd vss cmos_latch
XPO2s po2_m c5b c5 por2 vdd vss cmos_latch
* pairs taken at the falling edge
XPE3m ec c5 c5b pe3_m vdd vss cmos_latch
XPE3s pe3_m c5b c5 pef vdd vss cmos_latch
XPO3m oc c5 c5b po3_m vdd vss cmos_latch
XPO3s po3_m c5b c5 pof vdd vss cmos_latch

* 1:2 AT 250 MHZ
* first half of the word, taken at the falling edge and moved to the rising edge
XA0m per2 c25 c25b a0_m vdd vss cmos_latch
XA0s a0_m c25b c25 a0 vdd vss cmos_latch
XA1m por2 c25 c25b a1_m vdd vss cmos_latch
XA1s a1_m c25b c25 a1 vdd vss cmos_latch
XA2m pef c25 c25b a2_m vdd vss cmos_latch
XA2s a2_m c25b c25 a2 vdd vss cmos_latch
XA3m pof c25 c25b a3_m vdd vss cmos_latch
XA3s a3_m c25b c25 a3 vdd vss cmos_latch
XQA0m a0 c25b c25 qa0_m vdd vss cmos_latch
XQA0s qa0_m c25 c25b q0 vdd vss cmos_latch
XQA1m a1 c25b c25 qa1_m vdd vss cmos_latch
XQA1s qa1_m c25 c25b q1 vdd vss cmos_latch
XQA2m a2 c25b c25 qa2_m vdd vss cmos_latch
XQA2s qa2_m c25 c25b q2 vdd vss cmos_latch
XQA3m a3 c25b c25 qa3_m vdd vss cmos_latch
XQA3s qa3_m c25 c25b q3 vdd vss cmos_latch
* second half of the word
XQB0m per2 c25b c25 qb0_m vdd vss cmos_latch
XQB0s qb0_m c25 c25b q4 vdd vss cmos_latch
XQB1m por2 c25b c25 qb1_m vdd vss cmos_latch
XQB1s qb1_m c25 c25b q5 vdd vss cmos_latch
XQB2m pef c25b c25 qb2_m vdd vss cmos_latch
XQB2s qb2_m c25 c25b q6 vdd vss cmos_latch
XQB3m pof c25b c25 qb3_m vdd vss cmos_latch
XQB3s qb3_m c25 c25b q7 vdd vss cmos_latch

* WIRE ESTIMATES
* 0.2 fF/um along each clock's run past its latches: 100 um for the 1 GHz pair, 80 um at 500 MHz,
* 150 um at 250 MHz, 30 um for the release to both dividers. Latch and divider outputs carry their own.
Cwire_k1 k1 vss 20f
Cwire_k1b k1b vss 20f
Cwire_c5 c5 vss 16f
Cwire_c5b c5b vss 16f
Cwire_c25 c25 vss 30f
Cwire_c25b c25b vss 30f
Cwire_rel rel vss 6f
.ends rx_demux
