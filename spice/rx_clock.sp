.subckt rx_clock pad c0 c1 c2 c3 c4 c5 c6 iref ck vddtx vdd_fe vdd_la vdd vss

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

* LIMITING STAGES AND CONVERSION
Xla1 fe_ref fe_sig la1p la1n pb vdd_la vss rx_la_stage
Xla2 la1p la1n la2p la2n pb vdd_la vss rx_la_stage
Xconvert la2p la2n cmos cmosb pb vdd_la vss rx_cml2cmos

* SPINE TO THE DELAY LINES
Xspine cmos ck vdd vss clk_spine

* WIRE ESTIMATES
* 0.2 fF/um on the lower metals
Cwire_fe_sig fe_sig vss 4f $ 20 um from the front end to stage 1
Cwire_fe_ref fe_ref vss 4f $ 20 um from the dummy front end to stage 1
Cwire_la1p la1p vss 4f $ 20 um, stage 1 to stage 2
Cwire_la1n la1n vss 4f $ as la1p
Cwire_la2p la2p vss 6f $ 30 um from stage 2 to the converter
Cwire_la2n la2n vss 6f $ as la2p
Cwire_cmos cmos vss 10f $ 50 um from the converter to the spine
Cwire_pb pb vss 40f $ two 100 um bias lines from rx_bias to the stages and the converter
.ends rx_clock
