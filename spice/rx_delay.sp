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

* level-5 cells also give the complement, for the PMOS half of each unit switch
.subckt rx_delay_or2_dual a b y yb vdd vss
* minimum size
XMP1 p1 a vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMP2 yb b p1 vdd sg13_lv_pmos w=0.3u l=0.13u
XMN1 yb a vss vss sg13_lv_nmos w=0.15u l=0.13u
XMN2 yb b vss vss sg13_lv_nmos w=0.15u l=0.13u
XMP3 y yb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMN3 y yb vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends rx_delay_or2_dual

.subckt rx_delay_andn_dual ab b y yb vdd vss
* minimum size
XMP1 p1 ab vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMP2 y b p1 vdd sg13_lv_pmos w=0.3u l=0.13u
XMN1 y ab vss vss sg13_lv_nmos w=0.15u l=0.13u
XMN2 y b vss vss sg13_lv_nmos w=0.15u l=0.13u
XMP3 yb y vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMN3 yb y vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends rx_delay_andn_dual

.subckt rx_delay ck g0 g1 g2 g3 g4 cko ckob cks ckbs vdd vss

* INPUT STAGE
* 0.6u: the load that each line puts on the spine
XMPI n0 ck vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XMNI n0 ck vss vss sg13_lv_nmos w=0.6u l=0.13u

* LOADED STAGES
* 16 stages with at most two units each: with 8 stages and four units a node, the nodes of the slow corner
* no longer settled in a half period and the clock's duty drifted by 13 ps from code 0 to 31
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
XMP9 n9 n8 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMN9 n9 n8 vss vss sg13_lv_nmos w=0.4u l=0.13u
XMP10 n10 n9 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMN10 n10 n9 vss vss sg13_lv_nmos w=0.4u l=0.13u
XMP11 n11 n10 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMN11 n11 n10 vss vss sg13_lv_nmos w=0.4u l=0.13u
XMP12 n12 n11 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMN12 n12 n11 vss vss sg13_lv_nmos w=0.4u l=0.13u
XMP13 n13 n12 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMN13 n13 n12 vss vss sg13_lv_nmos w=0.4u l=0.13u
XMP14 n14 n13 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMN14 n14 n13 vss vss sg13_lv_nmos w=0.4u l=0.13u
XMP15 n15 n14 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMN15 n15 n14 vss vss sg13_lv_nmos w=0.4u l=0.13u
XMP16 n16 n15 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMN16 n16 n15 vss vss sg13_lv_nmos w=0.4u l=0.13u

* UNIT LOADS
* Unit i is split in two halves on node n((i-1) mod 16 + 1) and its neighbour of the other polarity, so every
* code loads rising and falling nodes alike. Each half switches its MOS capacitor through a transmission gate,
* which passes both edges to the rail. An NMOS switch alone passed a rising node only to about VDD-Vth and
* loaded the two clock edges differently.
* switch 0.15u/0.3u: RC well under the node's edge; capacitor 0.15u x 0.3u: steps of 11 to 12 ps at fast
XMS1a n1 t1 u1a vss sg13_lv_nmos w=0.15u l=0.13u
XMT1a n1 t1b u1a vdd sg13_lv_pmos w=0.3u l=0.13u
XMC1a vss u1a vss vss sg13_lv_nmos w=0.15u l=0.26u
XMS1b n2 t1 u1b vss sg13_lv_nmos w=0.15u l=0.13u
XMT1b n2 t1b u1b vdd sg13_lv_pmos w=0.3u l=0.13u
XMC1b vss u1b vss vss sg13_lv_nmos w=0.15u l=0.26u
XMS2a n2 t2 u2a vss sg13_lv_nmos w=0.15u l=0.13u
XMT2a n2 t2b u2a vdd sg13_lv_pmos w=0.3u l=0.13u
XMC2a vss u2a vss vss sg13_lv_nmos w=0.15u l=0.26u
XMS2b n1 t2 u2b vss sg13_lv_nmos w=0.15u l=0.13u
XMT2b n1 t2b u2b vdd sg13_lv_pmos w=0.3u l=0.13u
XMC2b vss u2b vss vss sg13_lv_nmos w=0.15u l=0.26u
XMS3a n3 t3 u3a vss sg13_lv_nmos w=0.15u l=0.13u
XMT3a n3 t3b u3a vdd sg13_lv_pmos w=0.3u l=0.13u
XMC3a vss u3a vss vss sg13_lv_nmos w=0.15u l=0.26u
XMS3b n4 t3 u3b vss sg13_lv_nmos w=0.15u l=0.13u
XMT3b n4 t3b u3b vdd sg13_lv_pmos w=0.3u l=0.13u
XMC3b vss u3b vss vss sg13_lv_nmos w=0.15u l=0.26u
XMS4a n4 t4 u4a vss sg13_lv_nmos w=0.15u l=0.13u
XMT4a n4 t4b u4a vdd sg13_lv_pmos w=0.3u l=0.13u
XMC4a vss u4a vss vss sg13_lv_nmos w=0.15u l=0.26u
XMS4b n3 t4 u4b vss sg13_lv_nmos w=0.15u l=0.13u
XMT4b n3 t4b u4b vdd sg13_lv_pmos w=0.3u l=0.13u
XMC4b vss u4b vss vss sg13_lv_nmos w=0.15u l=0.26u
XMS5a n5 t5 u5a vss sg13_lv_nmos w=0.15u l=0.13u
XMT5a n5 t5b u5a vdd sg13_lv_pmos w=0.3u l=0.13u
XMC5a vss u5a vss vss sg13_lv_nmos w=0.15u l=0.26u
XMS5b n6 t5 u5b vss sg13_lv_nmos w=0.15u l=0.13u
XMT5b n6 t5b u5b vdd sg13_lv_pmos w=0.3u l=0.13u
XMC5b vss u5b vss vss sg13_lv_nmos w=0.15u l=0.26u
XMS6a n6 t6 u6a vss sg13_lv_nmos w=0.15u l=0.13u
XMT6a n6 t6b u6a vdd sg13_lv_pmos w=0.3u l=0.13u
XMC6a vss u6a vss vss sg13_lv_nmos w=0.15u l=0.26u
XMS6b n5 t6 u6b vss sg13_lv_nmos w=0.15u l=0.13u
XMT6b n5 t6b u6b vdd sg13_lv_pmos w=0.3u l=0.13u
XMC6b vss u6b vss vss sg13_lv_nmos w=0.15u l=0.26u
XMS7a n7 t7 u7a vss sg13_lv_nmos w=0.15u l=0.13u
XMT7a n7 t7b u7a vdd sg13_lv_pmos w=0.3u l=0.13u
XMC7a vss u7a vss vss sg13_lv_nmos w=0.15u l=0.26u
XMS7b n8 t7 u7b vss sg13_lv_nmos w=0.15u l=0.13u
XMT7b n8 t7b u7b vdd sg13_lv_pmos w=0.3u l=0.13u
XMC7b vss u7b vss vss sg13_lv_nmos w=0.15u l=0.26u
XMS8a n8 t8 u8a vss sg13_lv_nmos w=0.15u l=0.13u
XMT8a n8 t8b u8a vdd sg13_lv_pmos w=0.3u l=0.13u
XMC8a vss u8a vss vss sg13_lv_nmos w=0.15u l=0.26u
XMS8b n7 t8 u8b vss sg13_lv_nmos w=0.15u l=0.13u
XMT8b n7 t8b u8b vdd sg13_lv_pmos w=0.3u l=0.13u
XMC8b vss u8b vss vss sg13_lv_nmos w=0.15u l=0.26u
XMS9a n9 t9 u9a vss sg13_lv_nmos w=0.15u l=0.13u
XMT9a n9 t9b u9a vdd sg13_lv_pmos w=0.3u l=0.13u
XMC9a vss u9a vss vss sg13_lv_nmos w=0.15u l=0.26u
XMS9b n10 t9 u9b vss sg13_lv_nmos w=0.15u l=0.13u
XMT9b n10 t9b u9b vdd sg13_lv_pmos w=0.3u l=0.13u
XMC9b vss u9b vss vss sg13_lv_nmos w=0.15u l=0.26u
XMS10a n10 t10 u10a vss sg13_lv_nmos w=0.15u l=0.13u
XMT10a n10 t10b u10a vdd sg13_lv_pmos w=0.3u l=0.13u
XMC10a vss u10a vss vss sg13_lv_nmos w=0.15u l=0.26u
XMS10b n9 t10 u10b vss sg13_lv_nmos w=0.15u l=0.13u
XMT10b n9 t10b u10b vdd sg13_lv_pmos w=0.3u l=0.13u
XMC10b vss u10b vss vss sg13_lv_nmos w=0.15u l=0.26u
XMS11a n11 t11 u11a vss sg13_lv_nmos w=0.15u l=0.13u
XMT11a n11 t11b u11a vdd sg13_lv_pmos w=0.3u l=0.13u
XMC11a vss u11a vss vss sg13_lv_nmos w=0.15u l=0.26u
XMS11b n12 t11 u11b vss sg13_lv_nmos w=0.15u l=0.13u
XMT11b n12 t11b u11b vdd sg13_lv_pmos w=0.3u l=0.13u
XMC11b vss u11b vss vss sg13_lv_nmos w=0.15u l=0.26u
XMS12a n12 t12 u12a vss sg13_lv_nmos w=0.15u l=0.13u
XMT12a n12 t12b u12a vdd sg13_lv_pmos w=0.3u l=0.13u
XMC12a vss u12a vss vss sg13_lv_nmos w=0.15u l=0.26u
XMS12b n11 t12 u12b vss sg13_lv_nmos w=0.15u l=0.13u
XMT12b n11 t12b u12b vdd sg13_lv_pmos w=0.3u l=0.13u
XMC12b vss u12b vss vss sg13_lv_nmos w=0.15u l=0.26u
XMS13a n13 t13 u13a vss sg13_lv_nmos w=0.15u l=0.13u
XMT13a n13 t13b u13a vdd sg13_lv_pmos w=0.3u l=0.13u
XMC13a vss u13a vss vss sg13_lv_nmos w=0.15u l=0.26u
XMS13b n14 t13 u13b vss sg13_lv_nmos w=0.15u l=0.13u
XMT13b n14 t13b u13b vdd sg13_lv_pmos w=0.3u l=0.13u
XMC13b vss u13b vss vss sg13_lv_nmos w=0.15u l=0.26u
XMS14a n14 t14 u14a vss sg13_lv_nmos w=0.15u l=0.13u
XMT14a n14 t14b u14a vdd sg13_lv_pmos w=0.3u l=0.13u
XMC14a vss u14a vss vss sg13_lv_nmos w=0.15u l=0.26u
XMS14b n13 t14 u14b vss sg13_lv_nmos w=0.15u l=0.13u
XMT14b n13 t14b u14b vdd sg13_lv_pmos w=0.3u l=0.13u
XMC14b vss u14b vss vss sg13_lv_nmos w=0.15u l=0.26u
XMS15a n15 t15 u15a vss sg13_lv_nmos w=0.15u l=0.13u
XMT15a n15 t15b u15a vdd sg13_lv_pmos w=0.3u l=0.13u
XMC15a vss u15a vss vss sg13_lv_nmos w=0.15u l=0.26u
XMS15b n16 t15 u15b vss sg13_lv_nmos w=0.15u l=0.13u
XMT15b n16 t15b u15b vdd sg13_lv_pmos w=0.3u l=0.13u
XMC15b vss u15b vss vss sg13_lv_nmos w=0.15u l=0.26u
XMS16a n16 g4 u16a vss sg13_lv_nmos w=0.15u l=0.13u
XMT16a n16 g4b u16a vdd sg13_lv_pmos w=0.3u l=0.13u
XMC16a vss u16a vss vss sg13_lv_nmos w=0.15u l=0.26u
XMS16b n15 g4 u16b vss sg13_lv_nmos w=0.15u l=0.13u
XMT16b n15 g4b u16b vdd sg13_lv_pmos w=0.3u l=0.13u
XMC16b vss u16b vss vss sg13_lv_nmos w=0.15u l=0.26u
XMS17a n1 t17 u17a vss sg13_lv_nmos w=0.15u l=0.13u
XMT17a n1 t17b u17a vdd sg13_lv_pmos w=0.3u l=0.13u
XMC17a vss u17a vss vss sg13_lv_nmos w=0.15u l=0.26u
XMS17b n2 t17 u17b vss sg13_lv_nmos w=0.15u l=0.13u
XMT17b n2 t17b u17b vdd sg13_lv_pmos w=0.3u l=0.13u
XMC17b vss u17b vss vss sg13_lv_nmos w=0.15u l=0.26u
XMS18a n2 t18 u18a vss sg13_lv_nmos w=0.15u l=0.13u
XMT18a n2 t18b u18a vdd sg13_lv_pmos w=0.3u l=0.13u
XMC18a vss u18a vss vss sg13_lv_nmos w=0.15u l=0.26u
XMS18b n1 t18 u18b vss sg13_lv_nmos w=0.15u l=0.13u
XMT18b n1 t18b u18b vdd sg13_lv_pmos w=0.3u l=0.13u
XMC18b vss u18b vss vss sg13_lv_nmos w=0.15u l=0.26u
XMS19a n3 t19 u19a vss sg13_lv_nmos w=0.15u l=0.13u
XMT19a n3 t19b u19a vdd sg13_lv_pmos w=0.3u l=0.13u
XMC19a vss u19a vss vss sg13_lv_nmos w=0.15u l=0.26u
XMS19b n4 t19 u19b vss sg13_lv_nmos w=0.15u l=0.13u
XMT19b n4 t19b u19b vdd sg13_lv_pmos w=0.3u l=0.13u
XMC19b vss u19b vss vss sg13_lv_nmos w=0.15u l=0.26u
XMS20a n4 t20 u20a vss sg13_lv_nmos w=0.15u l=0.13u
XMT20a n4 t20b u20a vdd sg13_lv_pmos w=0.3u l=0.13u
XMC20a vss u20a vss vss sg13_lv_nmos w=0.15u l=0.26u
XMS20b n3 t20 u20b vss sg13_lv_nmos w=0.15u l=0.13u
XMT20b n3 t20b u20b vdd sg13_lv_pmos w=0.3u l=0.13u
XMC20b vss u20b vss vss sg13_lv_nmos w=0.15u l=0.26u
XMS21a n5 t21 u21a vss sg13_lv_nmos w=0.15u l=0.13u
XMT21a n5 t21b u21a vdd sg13_lv_pmos w=0.3u l=0.13u
XMC21a vss u21a vss vss sg13_lv_nmos w=0.15u l=0.26u
XMS21b n6 t21 u21b vss sg13_lv_nmos w=0.15u l=0.13u
XMT21b n6 t21b u21b vdd sg13_lv_pmos w=0.3u l=0.13u
XMC21b vss u21b vss vss sg13_lv_nmos w=0.15u l=0.26u
XMS22a n6 t22 u22a vss sg13_lv_nmos w=0.15u l=0.13u
XMT22a n6 t22b u22a vdd sg13_lv_pmos w=0.3u l=0.13u
XMC22a vss u22a vss vss sg13_lv_nmos w=0.15u l=0.26u
XMS22b n5 t22 u22b vss sg13_lv_nmos w=0.15u l=0.13u
XMT22b n5 t22b u22b vdd sg13_lv_pmos w=0.3u l=0.13u
XMC22b vss u22b vss vss sg13_lv_nmos w=0.15u l=0.26u
XMS23a n7 t23 u23a vss sg13_lv_nmos w=0.15u l=0.13u
XMT23a n7 t23b u23a vdd sg13_lv_pmos w=0.3u l=0.13u
XMC23a vss u23a vss vss sg13_lv_nmos w=0.15u l=0.26u
XMS23b n8 t23 u23b vss sg13_lv_nmos w=0.15u l=0.13u
XMT23b n8 t23b u23b vdd sg13_lv_pmos w=0.3u l=0.13u
XMC23b vss u23b vss vss sg13_lv_nmos w=0.15u l=0.26u
XMS24a n8 t24 u24a vss sg13_lv_nmos w=0.15u l=0.13u
XMT24a n8 t24b u24a vdd sg13_lv_pmos w=0.3u l=0.13u
XMC24a vss u24a vss vss sg13_lv_nmos w=0.15u l=0.26u
XMS24b n7 t24 u24b vss sg13_lv_nmos w=0.15u l=0.13u
XMT24b n7 t24b u24b vdd sg13_lv_pmos w=0.3u l=0.13u
XMC24b vss u24b vss vss sg13_lv_nmos w=0.15u l=0.26u
XMS25a n9 t25 u25a vss sg13_lv_nmos w=0.15u l=0.13u
XMT25a n9 t25b u25a vdd sg13_lv_pmos w=0.3u l=0.13u
XMC25a vss u25a vss vss sg13_lv_nmos w=0.15u l=0.26u
XMS25b n10 t25 u25b vss sg13_lv_nmos w=0.15u l=0.13u
XMT25b n10 t25b u25b vdd sg13_lv_pmos w=0.3u l=0.13u
XMC25b vss u25b vss vss sg13_lv_nmos w=0.15u l=0.26u
XMS26a n10 t26 u26a vss sg13_lv_nmos w=0.15u l=0.13u
XMT26a n10 t26b u26a vdd sg13_lv_pmos w=0.3u l=0.13u
XMC26a vss u26a vss vss sg13_lv_nmos w=0.15u l=0.26u
XMS26b n9 t26 u26b vss sg13_lv_nmos w=0.15u l=0.13u
XMT26b n9 t26b u26b vdd sg13_lv_pmos w=0.3u l=0.13u
XMC26b vss u26b vss vss sg13_lv_nmos w=0.15u l=0.26u
XMS27a n11 t27 u27a vss sg13_lv_nmos w=0.15u l=0.13u
XMT27a n11 t27b u27a vdd sg13_lv_pmos w=0.3u l=0.13u
XMC27a vss u27a vss vss sg13_lv_nmos w=0.15u l=0.26u
XMS27b n12 t27 u27b vss sg13_lv_nmos w=0.15u l=0.13u
XMT27b n12 t27b u27b vdd sg13_lv_pmos w=0.3u l=0.13u
XMC27b vss u27b vss vss sg13_lv_nmos w=0.15u l=0.26u
XMS28a n12 t28 u28a vss sg13_lv_nmos w=0.15u l=0.13u
XMT28a n12 t28b u28a vdd sg13_lv_pmos w=0.3u l=0.13u
XMC28a vss u28a vss vss sg13_lv_nmos w=0.15u l=0.26u
XMS28b n11 t28 u28b vss sg13_lv_nmos w=0.15u l=0.13u
XMT28b n11 t28b u28b vdd sg13_lv_pmos w=0.3u l=0.13u
XMC28b vss u28b vss vss sg13_lv_nmos w=0.15u l=0.26u
XMS29a n13 t29 u29a vss sg13_lv_nmos w=0.15u l=0.13u
XMT29a n13 t29b u29a vdd sg13_lv_pmos w=0.3u l=0.13u
XMC29a vss u29a vss vss sg13_lv_nmos w=0.15u l=0.26u
XMS29b n14 t29 u29b vss sg13_lv_nmos w=0.15u l=0.13u
XMT29b n14 t29b u29b vdd sg13_lv_pmos w=0.3u l=0.13u
XMC29b vss u29b vss vss sg13_lv_nmos w=0.15u l=0.26u
XMS30a n14 t30 u30a vss sg13_lv_nmos w=0.15u l=0.13u
XMT30a n14 t30b u30a vdd sg13_lv_pmos w=0.3u l=0.13u
XMC30a vss u30a vss vss sg13_lv_nmos w=0.15u l=0.26u
XMS30b n13 t30 u30b vss sg13_lv_nmos w=0.15u l=0.13u
XMT30b n13 t30b u30b vdd sg13_lv_pmos w=0.3u l=0.13u
XMC30b vss u30b vss vss sg13_lv_nmos w=0.15u l=0.26u
XMS31a n15 t31 u31a vss sg13_lv_nmos w=0.15u l=0.13u
XMT31a n15 t31b u31a vdd sg13_lv_pmos w=0.3u l=0.13u
XMC31a vss u31a vss vss sg13_lv_nmos w=0.15u l=0.26u
XMS31b n16 t31 u31b vss sg13_lv_nmos w=0.15u l=0.13u
XMT31b n16 t31b u31b vdd sg13_lv_pmos w=0.3u l=0.13u
XMC31b vss u31b vss vss sg13_lv_nmos w=0.15u l=0.26u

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
Xor5_1 g4 d4_1 t1 t1b vdd vss rx_delay_or2_dual
Xor5_2 g4 d4_2 t2 t2b vdd vss rx_delay_or2_dual
Xor5_3 g4 d4_3 t3 t3b vdd vss rx_delay_or2_dual
Xor5_4 g4 d4_4 t4 t4b vdd vss rx_delay_or2_dual
Xor5_5 g4 d4_5 t5 t5b vdd vss rx_delay_or2_dual
Xor5_6 g4 d4_6 t6 t6b vdd vss rx_delay_or2_dual
Xor5_7 g4 d4_7 t7 t7b vdd vss rx_delay_or2_dual
Xor5_8 g4 g3 t8 t8b vdd vss rx_delay_or2_dual
Xor5_9 g4 d4_9 t9 t9b vdd vss rx_delay_or2_dual
Xor5_10 g4 d4_10 t10 t10b vdd vss rx_delay_or2_dual
Xor5_11 g4 d4_11 t11 t11b vdd vss rx_delay_or2_dual
Xor5_12 g4 d4_12 t12 t12b vdd vss rx_delay_or2_dual
Xor5_13 g4 d4_13 t13 t13b vdd vss rx_delay_or2_dual
Xor5_14 g4 d4_14 t14 t14b vdd vss rx_delay_or2_dual
Xor5_15 g4 d4_15 t15 t15b vdd vss rx_delay_or2_dual
Xan5_17 g4b d4_15 t17 t17b vdd vss rx_delay_andn_dual
Xan5_18 g4b d4_14 t18 t18b vdd vss rx_delay_andn_dual
Xan5_19 g4b d4_13 t19 t19b vdd vss rx_delay_andn_dual
Xan5_20 g4b d4_12 t20 t20b vdd vss rx_delay_andn_dual
Xan5_21 g4b d4_11 t21 t21b vdd vss rx_delay_andn_dual
Xan5_22 g4b d4_10 t22 t22b vdd vss rx_delay_andn_dual
Xan5_23 g4b d4_9 t23 t23b vdd vss rx_delay_andn_dual
Xan5_24 g4b g3 t24 t24b vdd vss rx_delay_andn_dual
Xan5_25 g4b d4_7 t25 t25b vdd vss rx_delay_andn_dual
Xan5_26 g4b d4_6 t26 t26b vdd vss rx_delay_andn_dual
Xan5_27 g4b d4_5 t27 t27b vdd vss rx_delay_andn_dual
Xan5_28 g4b d4_4 t28 t28b vdd vss rx_delay_andn_dual
Xan5_29 g4b d4_3 t29 t29b vdd vss rx_delay_andn_dual
Xan5_30 g4b d4_2 t30 t30b vdd vss rx_delay_andn_dual
Xan5_31 g4b d4_1 t31 t31b vdd vss rx_delay_andn_dual

* OUTPUT BUFFER
* Isolates the last loaded node from the splitter. Its 2.4u PMOS sets the threshold that balances the high and low
* times of cko between the slow and fast corners; 0.1u moves them by about 5 ps at slow and 2.5 ps at fast.
XMPM m n16 vdd vdd sg13_lv_pmos w=2.4u l=0.13u
XMNM m n16 vss vss sg13_lv_nmos w=1u l=0.13u

* PHASE SPLITTER
* cko through two inverters
XMPA1 sa m vdd vdd sg13_lv_pmos w=3u l=0.13u
XMNA1 sa m vss vss sg13_lv_nmos w=1.5u l=0.13u
* 4u: the odd slicer clock's gate and a demux clock input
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

* SLICER CLOCKS
* Each slicer's clock falls as an early tap rises and rises with the line's own output, so its slicer
* resets for about 0.1 ns (fast) to 0.25 ns (slow) just before each sample and decides until the
* next, whatever the line's duty. cks rises as ckob falls (with cko) and clocks the even slicer, ckbs
* rises as cko falls (with ckob) and clocks the odd one. Both taps are taken behind n15, two
* inverters for the even one and one for the odd one, whose output path is the faster. Units 15, 16
* and 31 lie inside both resets and lengthen them at high codes by up to three steps.
* 0.6u/0.3u on the chain's node, then 1.2u/0.6u into a 5u gate 10 um away
XMPT1 tap_rb n15 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMNT1 tap_rb n15 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMPT2 tap_rise tap_rb vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XMNT2 tap_rise tap_rb vss vss sg13_lv_nmos w=0.6u l=0.13u
* 1.2u/0.6u: one stage from the chain to the gate
XMPT3 tap_fall n15 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XMNT3 tap_fall n15 vss vss sg13_lv_nmos w=0.6u l=0.13u
* cks = nand(tap_rise, ckob). 8u PMOS on ckob: the sampling edge, into a slicer's clock inverter and
* 60 um, as cko drove it before; 1u PMOS on the tap, which only holds cks high after ckob has; 4u NMOS
* in series: the reset's start
XMPS1 cks ckob vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
XMPS2 cks tap_rise vdd vdd sg13_lv_pmos w=1u l=0.13u
XMNS1 cks tap_rise ns1 vss sg13_lv_nmos w=4u l=0.13u
XMNS2 ns1 ckob vss vss sg13_lv_nmos w=4u l=0.13u
* ckbs = nand(tap_fall, cko), the same
XMPS3 ckbs cko vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
XMPS4 ckbs tap_fall vdd vdd sg13_lv_pmos w=1u l=0.13u
XMNS3 ckbs tap_fall ns2 vss sg13_lv_nmos w=4u l=0.13u
XMNS4 ns2 cko vss vss sg13_lv_nmos w=4u l=0.13u

* WIRE ESTIMATES
* 0.2 fF/um: 10 um a stage along the chain, 60 um from each output to its slicer and the demux.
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
Cwire_n9 n9 vss 2f
Cwire_n10 n10 vss 2f
Cwire_n11 n11 vss 2f
Cwire_n12 n12 vss 2f
Cwire_n13 n13 vss 2f
Cwire_n14 n14 vss 2f
Cwire_n15 n15 vss 2f
Cwire_n16 n16 vss 2f
Cwire_m m vss 2f
Cwire_sa sa vss 2f
Cwire_sb sb vss 2f
Cwire_cko cko vss 12f
Cwire_ckob ckob vss 12f
Cwire_cks cks vss 12f
Cwire_ckbs ckbs vss 12f
Cwire_tap_rb tap_rb vss 1f
Cwire_tap_rise tap_rise vss 2f
Cwire_tap_fall tap_fall vss 2f
Cwire_ns1 ns1 vss 1f
Cwire_ns2 ns2 vss 1f
.ends rx_delay
