.subckt rx_cml2cmos inp inn out outb pb vdd vss
* pb is not used: each input inverter biases itself at its own trip point.

* INPUT COUPLING
* A stopped clock leaves the input at its low level, and on the restart the gate starts from the trip
* point with the swing on one side of it. The coupling time constant is kept near 0.7 ns so that the
* first low pulse swings far enough below the trip point. With 150 fF and 46 kohm of rhigh (7 ns)
* the spine dropped the first cycle after a restart at typical and slow (clock stop bench).
* 50 fF against about 10 fF at the inverter gate, so 83 % of the swing reaches it
XCA inp ga cap_cmim w=5.8u l=5.8u
XCB inn gb cap_cmim w=5.8u l=5.8u
* about 11 kohm of rppd, which spreads less than rhigh: sets each gate at its inverter's trip point.
* 6 kohm with 150 fF gave the same time constant but loaded ya so far that out ran at 73 % duty.
XRA ga ya vss rppd w=0.5u l=22u
XRB gb yb vss rppd w=0.5u l=22u

* SELF-BIASED INVERTERS
* 2u/1u: about 0.15 mA each while biased at the trip point
XM1 ya ga vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XM2 ya ga vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XM3 yb gb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XM4 yb gb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* SECOND INVERTERS
* 4u/2u: fanout about 2 from the biased inverters, sharpening the edges before the keepers
XM5 za ya vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XM6 za ya vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XM7 zb yb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XM8 zb yb vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* CROSS-COUPLED KEEPERS
* Half strength: pulls za and zb into antiphase without overriding either path. With the input
* quiet both gates rest at their trip points, and the keepers hold the last level. Flipping it from
* rest takes a step of 229 to 459 mV at the input over the corners and 20 mismatch samples (rest
* bench), against about 1 mV rms of noise there.
XM9 zb za vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XM10 zb za vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XM11 za zb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XM12 za zb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* OUTPUT DRIVERS
* out follows inp, so it is driven from the inn path.
* 8u/4u: edges of 39 to 47 ps at typical into the spine's 8u/4u input inverter
XM13 out zb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
XM14 out zb vss vss sg13_lv_nmos w=4u l=0.13u ng=1
XM15 outb za vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
XM16 outb za vss vss sg13_lv_nmos w=4u l=0.13u ng=1

* WIRE ESTIMATES
* 0.2 fF/um on the lower metals
Cwire_inp inp vss 4f $ 20 um, to the coupling capacitor's plate
Cwire_inn inn vss 4f $ 20 um, as inp
Cwire_ga ga vss 2f $ 10 um
Cwire_gb gb vss 2f $ 10 um
Cwire_ya ya vss 2f $ 10 um
Cwire_yb yb vss 2f $ 10 um
Cwire_za za vss 3f $ 15 um, keeper and driver gates
Cwire_zb zb vss 3f $ 15 um, as za
Cwire_out out vss 4f $ 20 um, output strap
Cwire_outb outb vss 4f $ 20 um, as out

.ends rx_cml2cmos
