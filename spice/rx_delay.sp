.subckt rx_delay_or2 a b y vdd vss
* minimum size, the decode is static
XMP1 p1 a vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMP2 yb b p1 vdd sg13_lv_pmos w=0.3u l=0.13u
XMN1 yb a vss vss sg13_lv_nmos w=0.15u l=0.13u
XMN2 yb b vss vss sg13_lv_nmos w=0.15u l=0.13u
XMP3 y yb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMN3 y yb vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends rx_delay_or2

* y = a and not b, given ab, the complement of a
.subckt rx_delay_andn ab b y vdd vss
* minimum size
XMP1 p1 ab vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMP2 y b p1 vdd sg13_lv_pmos w=0.3u l=0.13u
XMN1 y ab vss vss sg13_lv_nmos w=0.15u l=0.13u
XMN2 y b vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends rx_delay_andn

.subckt rx_delay ck g0 g1 g2 g3 g4 cko ckob vdd vss

* INPUT STAGE
* 0.6u: the load that each line puts on the spine
XMPI n0 ck vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XMNI n0 ck vss vss sg13_lv_nmos w=0.6u l=0.13u

* LOADED STAGES
* 0.4u: with the unit load below, steps average 11 to 12 ps at the fast corner
XMP1 n1 n0 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMN1 n1 n0 vss vss sg13_lv_nmos w=0.4u l=0.13u
XMP2 n2 n1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMN2 n2 n1 vss vss sg13_lv_nmos w=0.4u l=0.13u
XMP3 n3 n2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMN3 n3 n2 vss vss sg13_lv_nmos w=0.4u l=0.13u
XMP4 n4 n3 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMN4 n4 n3 vss vss sg13_lv_nmos w=0.4u l=0.13u
XMP5 n5 n4 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMN5 n5 n4 vss vss sg13_lv_nmos w=0.4u l=0.13u
XMP6 n6 n5 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMN6 n6 n5 vss vss sg13_lv_nmos w=0.4u l=0.13u
XMP7 n7 n6 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMN7 n7 n6 vss vss sg13_lv_nmos w=0.4u l=0.13u
XMP8 n8 n7 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMN8 n8 n7 vss vss sg13_lv_nmos w=0.4u l=0.13u

* UNIT LOADS
* Unit i sits on node n((i-1) mod 8 + 1), so successive codes load rising and falling nodes in turn and
* no node carries more than four. The NMOS switch passes a rising node only up to about VDD-Vth, which still
* puts the gate in inversion, and the alternation evens out its weaker pull-up.
* switch 0.6u: RC well under the node's edge; gate 0.4u x 0.75u: sets the step
XMS1 n1 t1 u1 vss sg13_lv_nmos w=0.6u l=0.13u
XMC1 vss u1 vss vss sg13_lv_nmos w=0.4u l=0.75u
XMS2 n2 t2 u2 vss sg13_lv_nmos w=0.6u l=0.13u
XMC2 vss u2 vss vss sg13_lv_nmos w=0.4u l=0.75u
XMS3 n3 t3 u3 vss sg13_lv_nmos w=0.6u l=0.13u
XMC3 vss u3 vss vss sg13_lv_nmos w=0.4u l=0.75u
XMS4 n4 t4 u4 vss sg13_lv_nmos w=0.6u l=0.13u
XMC4 vss u4 vss vss sg13_lv_nmos w=0.4u l=0.75u
XMS5 n5 t5 u5 vss sg13_lv_nmos w=0.6u l=0.13u
XMC5 vss u5 vss vss sg13_lv_nmos w=0.4u l=0.75u
XMS6 n6 t6 u6 vss sg13_lv_nmos w=0.6u l=0.13u
XMC6 vss u6 vss vss sg13_lv_nmos w=0.4u l=0.75u
XMS7 n7 t7 u7 vss sg13_lv_nmos w=0.6u l=0.13u
XMC7 vss u7 vss vss sg13_lv_nmos w=0.4u l=0.75u
XMS8 n8 t8 u8 vss sg13_lv_nmos w=0.6u l=0.13u
XMC8 vss u8 vss vss sg13_lv_nmos w=0.4u l=0.75u
XMS9 n1 t9 u9 vss sg13_lv_nmos w=0.6u l=0.13u
XMC9 vss u9 vss vss sg13_lv_nmos w=0.4u l=0.75u
XMS10 n2 t10 u10 vss sg13_lv_nmos w=0.6u l=0.13u
XMC10 vss u10 vss vss sg13_lv_nmos w=0.4u l=0.75u
XMS11 n3 t11 u11 vss sg13_lv_nmos w=0.6u l=0.13u
XMC11 vss u11 vss vss sg13_lv_nmos w=0.4u l=0.75u
XMS12 n4 t12 u12 vss sg13_lv_nmos w=0.6u l=0.13u
XMC12 vss u12 vss vss sg13_lv_nmos w=0.4u l=0.75u
XMS13 n5 t13 u13 vss sg13_lv_nmos w=0.6u l=0.13u
XMC13 vss u13 vss vss sg13_lv_nmos w=0.4u l=0.75u
XMS14 n6 t14 u14 vss sg13_lv_nmos w=0.6u l=0.13u
XMC14 vss u14 vss vss sg13_lv_nmos w=0.4u l=0.75u
XMS15 n7 t15 u15 vss sg13_lv_nmos w=0.6u l=0.13u
XMC15 vss u15 vss vss sg13_lv_nmos w=0.4u l=0.75u
XMS16 n8 g4 u16 vss sg13_lv_nmos w=0.6u l=0.13u
XMC16 vss u16 vss vss sg13_lv_nmos w=0.4u l=0.75u
XMS17 n1 t17 u17 vss sg13_lv_nmos w=0.6u l=0.13u
XMC17 vss u17 vss vss sg13_lv_nmos w=0.4u l=0.75u
XMS18 n2 t18 u18 vss sg13_lv_nmos w=0.6u l=0.13u
XMC18 vss u18 vss vss sg13_lv_nmos w=0.4u l=0.75u
XMS19 n3 t19 u19 vss sg13_lv_nmos w=0.6u l=0.13u
XMC19 vss u19 vss vss sg13_lv_nmos w=0.4u l=0.75u
XMS20 n4 t20 u20 vss sg13_lv_nmos w=0.6u l=0.13u
XMC20 vss u20 vss vss sg13_lv_nmos w=0.4u l=0.75u
XMS21 n5 t21 u21 vss sg13_lv_nmos w=0.6u l=0.13u
XMC21 vss u21 vss vss sg13_lv_nmos w=0.4u l=0.75u
XMS22 n6 t22 u22 vss sg13_lv_nmos w=0.6u l=0.13u
XMC22 vss u22 vss vss sg13_lv_nmos w=0.4u l=0.75u
XMS23 n7 t23 u23 vss sg13_lv_nmos w=0.6u l=0.13u
XMC23 vss u23 vss vss sg13_lv_nmos w=0.4u l=0.75u
XMS24 n8 t24 u24 vss sg13_lv_nmos w=0.6u l=0.13u
XMC24 vss u24 vss vss sg13_lv_nmos w=0.4u l=0.75u
XMS25 n1 t25 u25 vss sg13_lv_nmos w=0.6u l=0.13u
XMC25 vss u25 vss vss sg13_lv_nmos w=0.4u l=0.75u
XMS26 n2 t26 u26 vss sg13_lv_nmos w=0.6u l=0.13u
XMC26 vss u26 vss vss sg13_lv_nmos w=0.4u l=0.75u
XMS27 n3 t27 u27 vss sg13_lv_nmos w=0.6u l=0.13u
XMC27 vss u27 vss vss sg13_lv_nmos w=0.4u l=0.75u
XMS28 n4 t28 u28 vss sg13_lv_nmos w=0.6u l=0.13u
XMC28 vss u28 vss vss sg13_lv_nmos w=0.4u l=0.75u
XMS29 n5 t29 u29 vss sg13_lv_nmos w=0.6u l=0.13u
XMC29 vss u29 vss vss sg13_lv_nmos w=0.4u l=0.75u
XMS30 n6 t30 u30 vss sg13_lv_nmos w=0.6u l=0.13u
XMC30 vss u30 vss vss sg13_lv_nmos w=0.4u l=0.75u
XMS31 n7 t31 u31 vss sg13_lv_nmos w=0.6u l=0.13u
XMC31 vss u31 vss vss sg13_lv_nmos w=0.4u l=0.75u

* GRAY TO THERMOMETER
* Each level ORs its Gray bit into the lower half and masks the mirrored upper half with it. A one-step code
* change then moves one output, and every gate on its path has a single changing input, so nothing glitches.
* inverted Gray bits, minimum size
XMPG1 g1b g1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMNG1 g1b g1 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMPG2 g2b g2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMNG2 g2b g2 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMPG3 g3b g3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMNG3 g3b g3 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMPG4 g4b g4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMNG4 g4b g4 vss vss sg13_lv_nmos w=0.15u l=0.13u
* codes of 2 bits
Xor2_1 g1 g0 d2_1 vdd vss rx_delay_or2
Xan2_3 g1b g0 d2_3 vdd vss rx_delay_andn
* codes of 3 bits
Xor3_1 g2 d2_1 d3_1 vdd vss rx_delay_or2
Xor3_2 g2 g1 d3_2 vdd vss rx_delay_or2
Xor3_3 g2 d2_3 d3_3 vdd vss rx_delay_or2
Xan3_5 g2b d2_3 d3_5 vdd vss rx_delay_andn
Xan3_6 g2b g1 d3_6 vdd vss rx_delay_andn
Xan3_7 g2b d2_1 d3_7 vdd vss rx_delay_andn
* codes of 4 bits
Xor4_1 g3 d3_1 d4_1 vdd vss rx_delay_or2
Xor4_2 g3 d3_2 d4_2 vdd vss rx_delay_or2
Xor4_3 g3 d3_3 d4_3 vdd vss rx_delay_or2
Xor4_4 g3 g2 d4_4 vdd vss rx_delay_or2
Xor4_5 g3 d3_5 d4_5 vdd vss rx_delay_or2
Xor4_6 g3 d3_6 d4_6 vdd vss rx_delay_or2
Xor4_7 g3 d3_7 d4_7 vdd vss rx_delay_or2
Xan4_9 g3b d3_7 d4_9 vdd vss rx_delay_andn
Xan4_10 g3b d3_6 d4_10 vdd vss rx_delay_andn
Xan4_11 g3b d3_5 d4_11 vdd vss rx_delay_andn
Xan4_12 g3b g2 d4_12 vdd vss rx_delay_andn
Xan4_13 g3b d3_3 d4_13 vdd vss rx_delay_andn
Xan4_14 g3b d3_2 d4_14 vdd vss rx_delay_andn
Xan4_15 g3b d3_1 d4_15 vdd vss rx_delay_andn
* codes of 5 bits
Xor5_1 g4 d4_1 t1 vdd vss rx_delay_or2
Xor5_2 g4 d4_2 t2 vdd vss rx_delay_or2
Xor5_3 g4 d4_3 t3 vdd vss rx_delay_or2
Xor5_4 g4 d4_4 t4 vdd vss rx_delay_or2
Xor5_5 g4 d4_5 t5 vdd vss rx_delay_or2
Xor5_6 g4 d4_6 t6 vdd vss rx_delay_or2
Xor5_7 g4 d4_7 t7 vdd vss rx_delay_or2
Xor5_8 g4 g3 t8 vdd vss rx_delay_or2
Xor5_9 g4 d4_9 t9 vdd vss rx_delay_or2
Xor5_10 g4 d4_10 t10 vdd vss rx_delay_or2
Xor5_11 g4 d4_11 t11 vdd vss rx_delay_or2
Xor5_12 g4 d4_12 t12 vdd vss rx_delay_or2
Xor5_13 g4 d4_13 t13 vdd vss rx_delay_or2
Xor5_14 g4 d4_14 t14 vdd vss rx_delay_or2
Xor5_15 g4 d4_15 t15 vdd vss rx_delay_or2
Xan5_17 g4b d4_15 t17 vdd vss rx_delay_andn
Xan5_18 g4b d4_14 t18 vdd vss rx_delay_andn
Xan5_19 g4b d4_13 t19 vdd vss rx_delay_andn
Xan5_20 g4b d4_12 t20 vdd vss rx_delay_andn
Xan5_21 g4b d4_11 t21 vdd vss rx_delay_andn
Xan5_22 g4b d4_10 t22 vdd vss rx_delay_andn
Xan5_23 g4b d4_9 t23 vdd vss rx_delay_andn
Xan5_24 g4b g3 t24 vdd vss rx_delay_andn
Xan5_25 g4b d4_7 t25 vdd vss rx_delay_andn
Xan5_26 g4b d4_6 t26 vdd vss rx_delay_andn
Xan5_27 g4b d4_5 t27 vdd vss rx_delay_andn
Xan5_28 g4b d4_4 t28 vdd vss rx_delay_andn
Xan5_29 g4b d4_3 t29 vdd vss rx_delay_andn
Xan5_30 g4b d4_2 t30 vdd vss rx_delay_andn
Xan5_31 g4b d4_1 t31 vdd vss rx_delay_andn

* OUTPUT BUFFER
* isolates the last loaded node from the splitter; the 2.3u PMOS evens out the rising and falling delay of the line
XMPM m n8 vdd vdd sg13_lv_pmos w=2.3u l=0.13u
XMNM m n8 vss vss sg13_lv_nmos w=1u l=0.13u

* PHASE SPLITTER
* cko through two inverters
XMPA1 sa m vdd vdd sg13_lv_pmos w=3u l=0.13u
XMNA1 sa m vss vss sg13_lv_nmos w=1.5u l=0.13u
* 4u: two slicer clocks and the demux clock input
XMPA2 cko sa vdd vdd sg13_lv_pmos w=8u l=0.13u
XMNA2 cko sa vss vss sg13_lv_nmos w=4u l=0.13u
* ckob through one inverter behind an always-on transmission gate, sized so that ckob falls as cko rises
XMTN m vdd sb vss sg13_lv_nmos w=1.2u l=0.13u
XMTP m vss sb vdd sg13_lv_pmos w=2.4u l=0.13u
XMPB ckob sb vdd vdd sg13_lv_pmos w=8u l=0.13u
XMNB ckob sb vss vss sg13_lv_nmos w=4u l=0.13u
* weak cross-coupled pair, pulls the two outputs into step
XMPK1 cko ckob vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMNK1 cko ckob vss vss sg13_lv_nmos w=0.3u l=0.13u
XMPK2 ckob cko vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMNK2 ckob cko vss vss sg13_lv_nmos w=0.3u l=0.13u

* WIRE ESTIMATES
* 0.2 fF/um: 10 um a stage along the chain, 60 um from each output to the two slicers and the demux.
* The decode's nets are static while the clock runs, so they carry none.
Cwire_n0 n0 vss 2f
Cwire_n1 n1 vss 2f
Cwire_n2 n2 vss 2f
Cwire_n3 n3 vss 2f
Cwire_n4 n4 vss 2f
Cwire_n5 n5 vss 2f
Cwire_n6 n6 vss 2f
Cwire_n7 n7 vss 2f
Cwire_n8 n8 vss 2f
Cwire_m m vss 2f
Cwire_sa sa vss 2f
Cwire_sb sb vss 2f
Cwire_cko cko vss 12f
Cwire_ckob ckob vss 12f
.ends rx_delay
