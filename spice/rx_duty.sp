.subckt rx_duty ck clk chop q vdd vss

* REFERENCE
* About 2.4 mV under half the supply (operating point: 0.5976 V at typical, 0.5677 V at slow). The
* mean of the converter's output sits 1.2 to 4 mV above half the supply where its high time is half a
* period (threshold search on an equal divider: about 1.0 ps at fast, 2.4 at typical, 3.3 at slow),
* because its edges are not mirror images, so the reference is set near the middle of that.
* rppd for its matching, about 0.1 % a resistor at 1.5u by 150u, 0.35 ps sigma at the preamplifier,
* estimated, which the chopper does not cancel. 2 x 26k, 23 uA.
XRD1 vdd ckp vss rppd w=1.5u l=151.2u
XRD2 ckp vss vss rppd w=1.5u l=150u

* AVERAGING FILTERS
* Four rhigh and cap_cmim sections a side, the last one closed by the preamplifier's gates. They leave
* about 1e-4 of the 1 GHz fundamental, and the first 10k keeps the converter's load near 3 fF. The
* reference's side matches the clock's, so both gates see the same source.
* 10k, 100 fF: 1 ns each, the lightest input that keeps the first poles short
XRP1 ckp fp1 vss rhigh w=0.5u l=3.3u
XCP1 fp1 vss cap_cmim w=8.2u l=8.2u
XRP2 fp1 fp2 vss rhigh w=0.5u l=3.3u
XCP2 fp2 vss cap_cmim w=8.2u l=8.2u
* 20k, 50 fF: rising impedance, so this section loads the one before it little
XRP3 fp2 fp3 vss rhigh w=0.5u l=6.6u
XCP3 fp3 vss cap_cmim w=5.8u l=5.8u
* 20k into about 250 fF of preamplifier gate
XRP4 fp3 fp4 vss rhigh w=0.5u l=6.6u
XRN1 ck fn1 vss rhigh w=0.5u l=3.3u
XCN1 fn1 vss cap_cmim w=8.2u l=8.2u
XRN2 fn1 fn2 vss rhigh w=0.5u l=3.3u
XCN2 fn2 vss cap_cmim w=8.2u l=8.2u
XRN3 fn2 fn3 vss rhigh w=0.5u l=6.6u
XCN3 fn3 vss cap_cmim w=5.8u l=5.8u
XRN4 fn3 fn4 vss rhigh w=0.5u l=6.6u

* CHOPPER
* chop swaps the preamplifier's gates, so the logic can count both ways and take the mean. The gates
* carry no current. A swap trades the gates' charge between the two sides, which the filters take
* about 100 ns to restore, so the logic waits its settling words after it.
XMCI chopb chop vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMCN chopb chop vss vss sg13_lv_nmos w=0.15u l=0.13u
XMC1 fp4 chopb gp vss sg13_lv_nmos w=0.3u l=0.13u
XMC2 fp4 chop gp vdd sg13_lv_pmos w=0.3u l=0.13u
XMC3 fn4 chopb gn vss sg13_lv_nmos w=0.3u l=0.13u
XMC4 fn4 chop gn vdd sg13_lv_pmos w=0.3u l=0.13u
XMC5 fp4 chop gn vss sg13_lv_nmos w=0.3u l=0.13u
XMC6 fp4 chopb gn vdd sg13_lv_pmos w=0.3u l=0.13u
XMC7 fn4 chop gp vss sg13_lv_nmos w=0.3u l=0.13u
XMC8 fn4 chopb gp vdd sg13_lv_pmos w=0.3u l=0.13u

* PREAMPLIFIER
* The StrongARM pulled the filter ends 230 mV at each clock edge, and its decision left a 47 mV
* difference that reached the next sample. A continuous-time stage keeps that kick off the filters.
* 16u/2u: one chop state's offset, which the chopper cancels, must stay inside the trim's range of
* about 2.4 ps below the balance at slow. It has a 1.11 ps sigma at typical over 20 samples
* (duty_offset). 4u/0.5u left 5 to 6 ps on two samples.
XMA1 an gp tp vss sg13_lv_nmos w=16u l=2u
XMA2 ap gn tp vss sg13_lv_nmos w=16u l=2u
* 20k tail from the input common mode, about 16 uA
XRT tp vss vss rhigh w=0.5u l=6.6u
* 60k loads: gain about 7.5, output near 0.7 V, and the StrongARM's reset kick gone before the next decision.
* 2u by 80u: at 0.5u by 20u one chop state's offset had a 1.85 ps sigma, about 1.2 ps of it from
* the loads' mismatch by estimate.
XRLP vdd ap vss rhigh w=2u l=80u
XRLN vdd an vss rhigh w=2u l=80u

* CLOCK BUFFER
* minimum sizes, a light load on the word clock
XMB1 ckb clk vdd vdd sg13_lv_pmos w=1u l=0.13u
XMB2 ckb clk vss vss sg13_lv_nmos w=0.5u l=0.13u
XMB3 cki ckb vdd vdd sg13_lv_pmos w=2u l=0.13u
XMB4 cki ckb vss vss sg13_lv_nmos w=1u l=0.13u

* STRONGARM
* speed does not matter at 125 MHz, so the tail is small
XMT ts cki vss vss sg13_lv_nmos w=1u l=0.13u
* 4u/1u: an estimated 0.3 ps sigma of offset behind the preamplifier's gain
XM1 xp ap ts vss sg13_lv_nmos w=4u l=1u
XM2 xn an ts vss sg13_lv_nmos w=4u l=1u
* latch 2u/0.25u: at 1u/0.5u the outputs hung near 0.5 V and the output latch's load decided
XM3 outn outp xp vss sg13_lv_nmos w=2u l=0.25u
XM4 outp outn xn vss sg13_lv_nmos w=2u l=0.25u
XM5 outn outp vdd vdd sg13_lv_pmos w=2u l=0.25u
XM6 outp outn vdd vdd sg13_lv_pmos w=2u l=0.25u

* RESET WHILE CLK LOW
XMR1 xp cki vdd vdd sg13_lv_pmos w=1u l=0.13u
XMR2 xn cki vdd vdd sg13_lv_pmos w=1u l=0.13u
XMR3 outn cki vdd vdd sg13_lv_pmos w=1u l=0.13u
XMR4 outp cki vdd vdd sg13_lv_pmos w=1u l=0.13u

* OUTPUT LATCH
* Inverters load outp and outn equally, so q's own load never takes part in the decision.
XMI1 opb outp vdd vdd sg13_lv_pmos w=1u l=0.13u
XMI2 opb outp vss vss sg13_lv_nmos w=0.5u l=0.13u
XMI3 onb outn vdd vdd sg13_lv_pmos w=1u l=0.13u
XMI4 onb outn vss vss sg13_lv_nmos w=0.5u l=0.13u
* NOR set-reset latch, holding q while both StrongARM outputs rest high in reset
XMS1 sa opb vdd vdd sg13_lv_pmos w=2u l=0.13u
XMS2 q qb sa vdd sg13_lv_pmos w=2u l=0.13u
XMS3 q opb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMS4 q qb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMS5 sb onb vdd vdd sg13_lv_pmos w=2u l=0.13u
XMS6 qb q sb vdd sg13_lv_pmos w=2u l=0.13u
XMS7 qb onb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMS8 qb q vss vss sg13_lv_nmos w=0.5u l=0.13u

* WIRE ESTIMATES
* 0.2 fF/um on the lower metals
Cwire_ckp ckp vss 2f $ 10 um, reference to the first resistor
Cwire_ck ck vss 2f $ 10 um to the first resistor
Cwire_fp4 fp4 vss 2f $ 10 um to the preamplifier gate
Cwire_fn4 fn4 vss 2f $ as fp4
Cwire_gp gp vss 1f $ 5 um, switches to the preamplifier gate
Cwire_gn gn vss 1f $ as gp
Cwire_chop chop vss 4f $ 20 um from the logic
Cwire_chopb chopb vss 1f $ 5 um to the switches
Cwire_ap ap vss 2f $ 10 um to the StrongARM input
Cwire_an an vss 2f $ as ap
Cwire_clk clk vss 2f $ 10 um to the clock buffer
Cwire_cki cki vss 3f $ 15 um, tail and the four reset gates
Cwire_outp outp vss 1.5f $ 8 um, latch and inverter gates
Cwire_outn outn vss 1.5f $ as outp
Cwire_q q vss 4f $ 20 um to the logic
Cwire_fp1 fp1 vss 1f $ 5 um between filter sections
Cwire_fp2 fp2 vss 1f $ as fp1
Cwire_fp3 fp3 vss 1f $ as fp1
Cwire_fn1 fn1 vss 1f $ as fp1
Cwire_fn2 fn2 vss 1f $ as fp1
Cwire_fn3 fn3 vss 1f $ as fp1
Cwire_tp tp vss 2f $ 10 um, source strap of the pair
Cwire_ckb ckb vss 1f $ 5 um inside the clock buffer
Cwire_ts ts vss 1f $ 5 um, StrongARM tail
Cwire_xp xp vss 1f $ 5 um, StrongARM internal
Cwire_xn xn vss 1f $ as xp
Cwire_opb opb vss 1f $ 5 um to the set-reset latch
Cwire_onb onb vss 1f $ as opb
Cwire_sa sa vss 0.5f $ inside the NOR stack
Cwire_sb sb vss 0.5f $ as sa
Cwire_qb qb vss 1f $ 5 um, cross-coupling
.ends rx_duty
