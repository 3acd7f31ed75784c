.subckt rx_reference ck rstb demux_rstb rx_clk250 release vdd vdd_dly vss

* LINE AT CODE 16
* Gray 11000, tied. The line carries a bit's two slicers and demux, so that its code 16 is a bit's.
* The release adds a 1u/0.5u inverter on each phase.
Xline ck vss vss vss vdd vdd cko ckob cks ckbs vdd_dly vss rx_delay
Xeven vdd vss cks even evenb vdd vss rx_slicer
Xodd vdd vss ckbs odd oddb vdd vss rx_slicer

* DIVIDERS
* The demux's data are tied and its dividers run from the die's reset alone, so its ck250 gives
* rx_clk250 before any bit is released.
Xdemux vss vss cko ckob rstb q0 q1 q2 q3 q4 q5 q6 q7 ck250 ck500b vdd vss rx_demux

* RELEASE OF THE BITS
Xrelease cko ckob ck250 ck500b rstb demux_rstb rx_clk250 release vdd vss rx_release
.ends rx_reference
