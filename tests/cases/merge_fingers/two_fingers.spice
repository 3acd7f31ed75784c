* a written case: a pair drawn as two fingers sharing their source, one written the other way round,
* a lone transistor, a resistor and two wire capacitances
.subckt pair a b out vdd vss
X0 out a tail vdd sg13_lv_pmos ad=1p pd=6u as=0.5p ps=3u w=4u l=0.13u pre_layout=0
X1 tail a out vdd sg13_lv_pmos ad=0.5p pd=3u as=2p ps=7u w=4u l=0.13u pre_layout=0
X2 tail b vdd vdd sg13_lv_pmos ad=1p pd=6u as=1p ps=6u w=4u l=0.18u pre_layout=0
X3 out vss vss rppd l=2.4u w=1u b=0
C0 out vss 3.5f
C1 out a 0.2f
.ends pair
