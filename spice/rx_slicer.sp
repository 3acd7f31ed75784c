.subckt rx_slicer inp inn clk q qb vdd vss

* CLOCK INVERTER
* 12u/6u: turns the 16u tail on within about 30 ps of clk
XMI1 ckb clk vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2
XMI2 ckb clk vss vss sg13_lv_nmos w=6u l=0.13u ng=1

* STRONGARM
* 16u: tail stays within 0.15 V of vdd during integration
XMT ts ckb vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
* 12u: shares the offset about evenly with the latch PMOS, near 8 mV sigma in all
XM1 xp inp ts vdd sg13_lv_pmos w=12u l=0.13u ng=4
XM2 xn inn ts vdd sg13_lv_pmos w=12u l=0.13u ng=4
* latch 4u/3u: larger widths add their own load and gave no speed
XM3 op on xp vdd sg13_lv_pmos w=4u l=0.13u ng=1
XM4 on op xn vdd sg13_lv_pmos w=4u l=0.13u ng=1
XM5 op on vss vss sg13_lv_nmos w=3u l=0.13u ng=1
XM6 on op vss vss sg13_lv_nmos w=3u l=0.13u ng=1

* RESET WHILE CLK LOW
* The delay line holds clk low only for a short reset before each sample, about 0.1 ns at fast and
* 0.2 ns at slow. 3u clears every internal node in 65 ps at fast and 120 ps at slow, where 1u needed
* 150 ps and 260 ps and left the next 5 mV decision following the last.
XMR1 xp ckb vss vss sg13_lv_nmos w=3u l=0.13u ng=1
XMR2 xn ckb vss vss sg13_lv_nmos w=3u l=0.13u ng=1
XMR3 op ckb vss vss sg13_lv_nmos w=3u l=0.13u ng=1
XMR4 on ckb vss vss sg13_lv_nmos w=3u l=0.13u ng=1

* OUTPUT LATCH
* Both StrongARM outputs rest low during reset, so the drivers below are all off then and the keeper holds q.
* on rises when inp>inn: it pulls qb down directly and q up through its inverter and a single PMOS,
* which is about 50 ps faster than the stacked PMOS of a NOR latch.
* 1u/0.5u: light load on op and on
XMS1 opb op vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMS2 opb op vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMS3 onb on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMS4 onb on vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* 2u/1u drivers: 45 ps rising, 75 ps falling into the demux latch input. A 2u NMOS falls in 60 ps
* but loads op and on and adds 9 ps to the decision.
XMS5 q onb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMS6 q op vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMS7 qb opb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMS8 qb on vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* minimum-size keeper, overridden by the drivers within a few ps
XMK1 q qb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMK2 q qb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMK3 qb q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMK4 qb q vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* WIRE ESTIMATES
* 0.2 fF/um on the lower metals, in a cell about 15 um across
Cwire_inp inp vss 2f $ 10 um, gate strap of the input device
Cwire_inn inn vss 2f $ 10 um, as inp
Cwire_clk clk vss 2f $ 10 um to the clock inverter
Cwire_ckb ckb vss 3f $ 15 um, tail and the four reset gates
Cwire_ts ts vss 1f $ 5 um
Cwire_xp xp vss 1f $ 5 um
Cwire_xn xn vss 1f $ 5 um
Cwire_op op vss 1.5f $ 8 um, latch and output stage gates
Cwire_on on vss 1.5f $ 8 um, as op
Cwire_opb opb vss 1f $ 5 um
Cwire_onb onb vss 1f $ 5 um
Cwire_q q vss 6f $ 30 um to the demux latch
Cwire_qb qb vss 6f $ 30 um, as q
.ends rx_slicer
