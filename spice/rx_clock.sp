* RX_CLOCK
.subckt rx_clock pad c0 c1 c2 c3 c4 c5 c6 iref ck vddtx vdd vss

* pad, trim and front end
Xpad pad vdd vss io_pad
Xdac pad c0 c1 c2 c3 c4 c5 c6 nb vdd vss rx_dac
Xfe pad fe_sig vdd vss rx_fe

* parked replica and dummy front end
Xreplica vss vdd vdd replica vddtx vdd vss tx_driver
Xtrace replica dummy_in vss rppd w=4u l=0.46u
Xdummy dummy_in fe_ref vdd vss rx_fe

* bias
Xbias iref nb pb vdd vss rx_bias

* limiting stages and conversion
Xla1 fe_ref fe_sig la1p la1n pb vdd vss rx_la_stage
Xla2 la1p la1n la2p la2n pb vdd vss rx_la_stage
Xconvert la2p la2n cmos cmosb pb vdd vss rx_cml2cmos

* spine to the delay lines
Xspine cmos ck vdd vss clk_spine
.ends rx_clock
