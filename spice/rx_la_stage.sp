.subckt rx_la_stage inp inn outp outn pb vdd vss

* LOCAL BIAS
* The 1u unit at pb runs with about 0.55 V of overdrive, too much for a tail with 0.3 V across it.
* Its 25 uA copy is turned around into a wide, short PMOS diode that sets the input tail near the edge of weak inversion.
* half a unit at pb, 25 uA
XMB1 nb1 pb vdd vdd sg13_lv_pmos w=2u l=1u ng=1
* 8u NMOS pair: low Vgs keeps the 1u PMOS above it saturated at the slow corner
XMB2 nb1 nb1 vss vss sg13_lv_nmos w=8u l=1u ng=2
XMB3 vbp nb1 vss vss sg13_lv_nmos w=8u l=1u ng=2
* 28u l=0.18u: well under 0.1 V of overdrive at 25 uA, the unit of the input tail
XMB4 vbp vbp vdd vdd sg13_lv_pmos w=28u l=0.18u ng=4

* CONSTANT-GM REFERENCE
* The cross-coupled pairs take their current from here and not from pb. The loop sets the gm of XMC1 to a
* fixed multiple of 1/RS, and RS is rppd like the loads, so gm times RL of every cross-coupled device holds
* over process, supply and temperature instead of following the load resistor's spread.
* The core uses l=0.5u because at minimum length the drain voltage moved its threshold by a good part
* of the 0.1 V across RS, and the loop gain then spread from 0.85 to 1.16 over the corners.
* 8u l=0.5u, about 35 uA
XMC1 g g vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2
* four times XMC1, bulk on its own source
XMC2 n g rs rs sg13_lv_pmos w=32u l=0.5u ng=8
* six units of the load resistor in series, so RL over RS holds with the resistors' heads
XRS1 vdd rs1 vss rppd w=1u l=2.4u
XRS2 rs1 rs2 vss rppd w=1u l=2.4u
XRS3 rs2 rs3 vss rppd w=1u l=2.4u
XRS4 rs3 rs4 vss rppd w=1u l=2.4u
XRS5 rs4 rs5 vss rppd w=1u l=2.4u
XRS6 rs5 rs vss rppd w=1u l=2.4u
* long NMOS mirror closes the loop
XMC3 g n vss vss sg13_lv_nmos w=4u l=1u ng=1
XMC4 n n vss vss sg13_lv_nmos w=4u l=1u ng=1
* 0.85 of the reference into the tail diode: loop gain about 0.76 at typical
XMC5 vbx n vss vss sg13_lv_nmos w=3.4u l=1u ng=1
XMC6 vbx vbx vdd vdd sg13_lv_pmos w=28u l=0.25u ng=4

* START-UP
* A weak pull-up lifts su while no current flows, and XMS3 then pushes current from g into n.
* Once the loop runs, XMS2 holds su low and XMS3 is off.
XMS1 su vss vdd vdd sg13_lv_pmos w=0.3u l=8u ng=1
XMS2 su n vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMS3 g su n vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* INPUT PAIR
* 28 units, 0.7 mA
XMT1 tail vbp vdd vdd sg13_lv_pmos w=784u l=0.18u ng=112
* Bulk tied to the tail to remove the body effect, which gives the tail about 60 mV more headroom.
* 48u: a smaller pair puts less Miller load on the stage before it, a larger one leaves the second
* stage's tail more headroom, and 48u holds both at the slow corner
XM1 outn inp tail tail sg13_lv_pmos w=48u l=0.13u ng=8
XM2 outp inn tail tail sg13_lv_pmos w=48u l=0.13u ng=8

* GAIN BOOST
* 4 units of about 30 uA
XMT2 tbst vbx vdd vdd sg13_lv_pmos w=112u l=0.25u ng=16
* 8u at about 50 uA each: gm times RL near 0.43
XM3 outp outn tbst tbst sg13_lv_pmos w=8u l=0.13u ng=2
XM4 outn outp tbst tbst sg13_lv_pmos w=8u l=0.13u ng=2

* PEAKING
* 1.5 units each, about 40 uA
XMT3 tpk1 vbx vdd vdd sg13_lv_pmos w=42u l=0.25u ng=6
XMT4 tpk2 vbx vdd vdd sg13_lv_pmos w=42u l=0.25u ng=6
* 6u: adds about 0.33 to the loop gain above the zero
XM5 outp outn tpk1 tpk1 sg13_lv_pmos w=6u l=0.13u ng=2
XM6 outn outp tpk2 tpk2 sg13_lv_pmos w=6u l=0.13u ng=2
* 96 fF: zero near 0.4 GHz, well below the 2.2 GHz bandwidth
XC1 tpk1 tpk2 cap_cmim w=8u l=8u

* LOADS
* about 690 ohm: output common mode near 0.35 V, at least 0.30 V at every corner
XR1 outp vss vss rppd w=1u l=2.4u
XR2 outn vss vss rppd w=1u l=2.4u

.ends rx_la_stage
