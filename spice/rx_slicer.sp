.subckt rx_slicer inp inn clk q qb vdd vss

* EVALUATION PULSE
* The StrongARM resets for a fixed time after each rising clk edge and then evaluates until the next
* rising edge, so its window (about 1 ns less the reset) does not follow the line's duty. Its sampling
* instant is the end of the reset, which moves the bit's clock path later by the reset time and which
* training absorbs. The demux takes the even decision on the next rising edge and the odd one on the
* falling edge after its own, so each slicer has close to a whole period to decide.
* 12u/6u: the clk pin load of the former clock inverter, which the balance copies on the even line match
XMI1 clkb clk vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2
XMI2 clkb clk vss vss sg13_lv_nmos w=6u l=0.13u ng=1
* The reset lasts for the delay of three inverters, which tracks the reset devices' own speed over
* the corners. The sampling instant follows clk by about 0.15 ns at fast and 0.3 ns at slow.
XMD1 d1 clkb vdd vdd sg13_lv_pmos w=0.6u l=0.15u ng=1
XMD2 d1 clkb vss vss sg13_lv_nmos w=0.3u l=0.15u ng=1
XMD3 d2 d1 vdd vdd sg13_lv_pmos w=1u l=0.15u ng=1
XMD4 d2 d1 vss vss sg13_lv_nmos w=0.5u l=0.15u ng=1
* 4u/2u: drives the pulse gate's 16u PMOS and 6u NMOS
XMD5 delayed d2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMD6 delayed d2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
* ckb = nor(clkb, delayed), high from the rising clk edge until delayed rises
* 16u stacked PMOS: the reset starts within about 40 ps of clk; 6u NMOS on delayed: a sharp sampling edge
XMG1 p1 delayed vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
XMG2 ckb clkb p1 vdd sg13_lv_pmos w=16u l=0.13u ng=4
XMG3 ckb delayed vss vss sg13_lv_nmos w=6u l=0.13u ng=1
* 1u: only ends a reset that outlasts a short clk high phase
XMG4 ckb clkb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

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

* RESET WHILE CKB IS HIGH
* 2u: clears every node inside the pulse; with 1u, op and on reached 0 only 30 ps before the sample at
* fast and 5 mV decisions followed the previous one
XMR1 xp ckb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMR2 xn ckb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMR3 op ckb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMR4 on ckb vss vss sg13_lv_nmos w=2u l=0.13u ng=1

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
Cwire_clkb clkb vss 2f $ 10 um to the pulse gate and the delay
Cwire_delayed delayed vss 1f $ 5 um
Cwire_p1 p1 vss 1f $ 5 um
Cwire_d1 d1 vss 1f $ 5 um
Cwire_d2 d2 vss 1f $ 5 um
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
