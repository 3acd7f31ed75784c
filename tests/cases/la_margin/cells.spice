* rx_la_stage, extracted by Magic
.subckt rx_la_stage inp inn outp outn pb vdd vss
X0 tail vbp vdd vdd sg13_lv_pmos ad=1.33p pd=7.38u as=1.33p ps=7.38u w=7u l=0.18u pre_layout=0
X1 vdd vbp tail vdd sg13_lv_pmos ad=1.33p pd=7.38u as=1.33p ps=7.38u w=7u l=0.18u pre_layout=0
X2 outp inn tail tail sg13_lv_pmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=0.13u pre_layout=0
X3 outn inp tail tail sg13_lv_pmos
+ ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=0.13u pre_layout=0
X4 tbst vbx vdd vdd sg13_lv_pmos ad=1.33p pd=7.38u as=1.33p ps=7.38u w=7u l=0.25u pre_layout=0
X5 outp outn tbst tbst sg13_lv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0
X6 tbst outp outn tbst sg13_lv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0
X7 tpk1 vbx vdd vdd sg13_lv_pmos ad=1.33p pd=7.38u as=1.33p ps=7.38u w=7u l=0.25u pre_layout=0
X8 vdd vbx tpk2 vdd sg13_lv_pmos ad=1.33p pd=7.38u as=1.33p ps=7.38u w=7u l=0.25u pre_layout=0
X9 outp outn tpk1 tpk1 sg13_lv_pmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=3u l=0.13u pre_layout=0
X10 outn outp tpk2 tpk2 sg13_lv_pmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=3u l=0.13u pre_layout=0
X11 nb1 nb1 vss vss sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=1u pre_layout=0
X12 outp vss vss rppd l=2.4u w=1u b=0
X13 tpk1 tpk2 cap_cmim w=8u l=8u
Cw0 tail vdd 1.2e-15
Cw1 tbst outp 2.3e-16
.ends rx_la_stage

.subckt rx_bias iref nb pb vdd vss
XMN0 iref nb vss vss sg13_lv_nmos w=2u l=1u
XMP1 tail pb vdd vdd sg13_lv_pmos w=2u l=1u
.ends rx_bias
