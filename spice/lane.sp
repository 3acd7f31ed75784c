* TRANSMITTER
Xtx_clock ckin rstb_tx tx_clock_run ck1g ck1gb ck500 ck500b ck250 ck250b tx_clock_pad vddtx_txc vdd_txc 0 tx_clock
Xtx_bit d0 d1 d2 d3 d4 d5 d6 d7 ck1g ck1gb ck500 ck500b ck250 ck250b 0 tx_bit_pad vddtx_txd vdd_txd 0 tx_bit

* PACKAGE
Xdata_lines aggressor1_in tx_bit_pad aggressor2_in aggressor1_out rx_bit_pad aggressor2_out 0 channel_data
Xclock_line tx_clock_pad rx_clock_pad 0 channel_clock

* RECEIVER
Xrx_clock rx_clock_pad dac_clock0 dac_clock1 dac_clock2 dac_clock3 dac_clock4 dac_clock5 dac_clock6 iref_clock ck
+ vddtx_rxc_fe vdd_rxc_fe vdd_rxc_la vdd_rxc_spine 0 rx_clock
Xrx_bit rx_bit_pad ck ge0 ge1 ge2 ge3 ge4 go0 go1 go2 go3 go4 rstb_rx dac_bit0 dac_bit1 dac_bit2 dac_bit3 dac_bit4
+ dac_bit5 dac_bit6 iref_bit q0 q1 q2 q3 q4 q5 q6 q7 ck250_rx fe_sig fe_ref vddtx_rxd_fe
+ vdd_rxd_fe vdd_rxd_la vdd_rxd_slicer vdd_delay 0 rx_bit

* AGGRESSOR PADS
Xpad_aggressor1_tx aggressor1_in vdd_aux 0 io_pad
Xpad_aggressor2_tx aggressor2_in vdd_aux 0 io_pad
Xpad_aggressor1_rx aggressor1_out vdd_aux 0 io_pad
Xpad_aggressor2_rx aggressor2_out vdd_aux 0 io_pad
