.subckt rx_bias iref nb pb vdd vss

* NMOS UNIT
* unit device of every NMOS mirror, 50 uA
XMN0 iref nb vss vss sg13_lv_nmos w=2u l=1u
* Gate tied to the drain through an RC low-pass, so noise on the SoC's reference line is filtered before
* it reaches the shared gate line. No gate current flows, so nb equals iref at DC.
XRN iref nb vss rppd w=0.5u l=38u
XCN nb vss cap_cmim w=26u l=26u

* PMOS UNIT
* copy of the NMOS unit, 50 uA
XMN1 pd nb vss vss sg13_lv_nmos w=2u l=1u
* unit device of every PMOS mirror, 50 uA
XMP0 pd pb vdd vdd sg13_lv_pmos w=4u l=1u
* The PMOS unit's gate is driven from its drain through a follower, so the drain sits about 0.4 V
* above pb. A plain diode left the copy above only 0.22 V at slow, in triode, and pb gave 39 uA.
* 4u l=1u at about 15 uA, for a low Vgs
XMF vdd pd pb vss sg13_lv_nmos w=4u l=1u
* about 20 kohm, the follower's load
XRF pb vss vss rppd w=0.5u l=38u
* dominant pole of the loop at the high-impedance drain
XCP pd vdd cap_cmim w=26u l=26u

* WIRE ESTIMATES
* 0.2 fF/um on lower metal: each gate line runs 100 um to the bit's mirrors, the reference 30 um
Cwire_nb nb vss 20f
Cwire_pb pb vss 20f
Cwire_iref iref vss 6f

.ends rx_bias
