.subckt rx_la_stage inp inn outp outn pb vdd vss

* LOCAL BIAS
* The 1u unit at pb runs with about 0.55 V of overdrive, too much for a tail with 0.3 V across it.
* Its 25 uA copy is turned around into a wide, short PMOS diode that sets every tail near the edge of weak inversion.
* half a unit at pb, 25 uA
XMB1 nb1 pb vdd vdd sg13_lv_pmos w=2u l=1u ng=1
* 8u NMOS pair: low Vgs keeps the 1u PMOS above it saturated at the slow corner
XMB2 nb1 nb1 vss vss sg13_lv_nmos w=8u l=1u ng=2
XMB3 vbp nb1 vss vss sg13_lv_nmos w=8u l=1u ng=2
* 12u l=0.25u: about 0.12 V of overdrive at 25 uA, the unit of every tail below
XMB4 vbp vbp vdd vdd sg13_lv_pmos w=12u l=0.25u ng=2

* INPUT PAIR
* 28 units, 0.7 mA
XMT1 tail vbp vdd vdd sg13_lv_pmos w=336u l=0.25u ng=56
* Bulk tied to the tail to remove the body effect, which gives the tail about 60 mV more headroom.
* 56u: low Vsg for the tail's headroom in the second stage, gm times RL about 2.3
XM1 outn inp tail tail sg13_lv_pmos w=56u l=0.13u ng=8
XM2 outp inn tail tail sg13_lv_pmos w=56u l=0.13u ng=8

* GAIN BOOST
* 4 units, 0.1 mA
XMT2 tbst vbp vdd vdd sg13_lv_pmos w=48u l=0.25u ng=8
* 8u: gm times RL about 0.44, well short of latching at 1
XM3 outp outn tbst tbst sg13_lv_pmos w=8u l=0.13u ng=2
XM4 outn outp tbst tbst sg13_lv_pmos w=8u l=0.13u ng=2

* PEAKING
* 1.5 units each, 37 uA
XMT3 tpk1 vbp vdd vdd sg13_lv_pmos w=18u l=0.25u ng=3
XMT4 tpk2 vbp vdd vdd sg13_lv_pmos w=18u l=0.25u ng=3
* 8u: adds about 0.37 to the boost loop gain above the zero, so the sum stays near 0.8
XM5 outp outn tpk1 tpk1 sg13_lv_pmos w=8u l=0.13u ng=2
XM6 outn outp tpk2 tpk2 sg13_lv_pmos w=8u l=0.13u ng=2
* 96 fF: zero near 0.45 GHz, well below the 2.6 GHz bandwidth
XC1 tpk1 tpk2 cap_cmim w=8u l=8u

* LOADS
* about 650 ohm: output common mode near 0.33 V at 1 mA
XR1 outp vss vss rppd w=1u l=2.3u
XR2 outn vss vss rppd w=1u l=2.3u

.ends rx_la_stage
