.subckt rx_bit pad ck ge0 ge1 ge2 ge3 ge4 go0 go1 go2 go3 go4 rstb c0 c1 c2 c3 c4 c5 c6 iref q0 q1 q2 q3 q4 q5 q6
+ q7 ck250 fe_sig fe_ref vddtx vdd_fe vdd_la vdd vdd_dly vss

* PAD, TRIM AND FRONT END
Xpad pad vdd_fe vss io_pad
Xdac pad c0 c1 c2 c3 c4 c5 c6 nb vdd_la vss rx_dac
Xfe pad fe_sig vdd_fe vss rx_fe

* PARKED REPLICA AND DUMMY FRONT END
Xreplica vss vdd_fe vdd_fe replica vddtx vdd_fe vss tx_driver
* the trace's nominal 30 ohm counted with both heads, 8u by 0.65u from an operating-point run
Xtrace replica dummy_in vss rppd w=8u l=0.65u
Xdummy dummy_in fe_ref vdd_fe vss rx_fe

* BIAS
Xbias iref nb pb vdd_la vss rx_bias

* LIMITING STAGES
Xla1 fe_ref fe_sig la1p la1n pb vdd_la vss rx_la_stage
Xla2 la1p la1n la2p la2n pb vdd_la vss rx_la_stage

* SAMPLING CLOCKS
* One line for each slicer, each with its own code, so that training places each slicer on its own eye.
* Each line gives its slicer a clock that is low only for the slicer's reset just before its sample.
Xdelay_even ck ge0 ge1 ge2 ge3 ge4 ck_even ck_even_b ck_even_s ck_even_bs vdd_dly vss rx_delay
* ck_odd_s, ck_odd and ck_odd_b drive nothing but the line's own gates and wire estimates
Xdelay_odd ck go0 go1 go2 go3 go4 ck_odd ck_odd_b ck_odd_s ck_odd_bs vdd_dly vss rx_delay

* SLICERS AND DEMUX
* The demux is clocked from the even line alone, so its release and word timing do not move with the
* odd code. It takes the even decision on the even line's next rising edge and the odd one on the even
* line's falling edge a period after the odd sample, so the odd slicer's time to decide follows the
* even line's duty and the spread of the two trained codes.
Xeven la2p la2n ck_even_s de deb vdd vss rx_slicer
Xodd la2p la2n ck_odd_bs do dob vdd vss rx_slicer
Xdemux de do ck_even ck_even_b rstb q0 q1 q2 q3 q4 q5 q6 q7 ck250 ck500b vdd vss rx_demux

* WIRE ESTIMATES
* 0.2 fF/um on the lower metals
Cwire_fe_sig fe_sig vss 4f $ 20 um from the front end to stage 1
Cwire_fe_ref fe_ref vss 4f $ 20 um from the dummy front end to stage 1
Cwire_la1p la1p vss 4f $ 20 um, stage 1 to stage 2
Cwire_la1n la1n vss 4f $ as la1p
Cwire_la2p la2p vss 10f $ 50 um from stage 2 to both slicers
Cwire_la2n la2n vss 10f $ as la2p
Cwire_pb pb vss 40f $ two 100 um bias lines from rx_bias to the stages
.ends rx_bit
