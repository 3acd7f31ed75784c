* BEHAVIOURAL LEAF CELLS
* Stand-ins with the leaf cells' ports, used only by the development lane (python3 -m baffle.lane
* --behavioural) to close the lane before the transistor cells. No row judges them.

.param bhv_edge=25

.subckt cmos_latch d ck ckb q vdd vss
Bstore vss x I = v(ck,vss) > v(vdd,vss) / 2 ? (v(d,vss) - v(x,vss)) * 2m : 0
Cstore x vss 20f
Rstore x vss 1g
Bout o vss V = v(vdd,vss) * 0.5 * (1 + tanh(bhv_edge * (v(x,vss) - v(vdd,vss) / 2)))
Rout o q 200
Cout q vss 20f
.ends cmos_latch

.subckt cmos_mux2 d0 d1 sel selb q vdd vss
Bsel x vss V = v(sel,vss) > v(vdd,vss) / 2 ? v(d1,vss) : v(d0,vss)
Bout o vss V = v(vdd,vss) * 0.5 * (1 + tanh(bhv_edge * (v(x,vss) - v(vdd,vss) / 2)))
Rout o q 200
Cout q vss 20f
.ends cmos_mux2

.subckt cmos_div2 ck ckb rstb q qb vdd vss
Xmaster feedback ckb ck m vdd vss cmos_latch
Xslave m ck ckb s vdd vss cmos_latch
Bq o vss V = v(rstb,vss) > v(vdd,vss) / 2 ? v(s,vss) : 0
Rq o q 200
Cq q vss 10f
Bqb ob vss V = v(vdd,vss) - v(q,vss)
Rqb ob qb 200
Cqb qb vss 10f
Bfeedback f vss V = v(rstb,vss) > v(vdd,vss) / 2 ? v(qb,vss) : v(vdd,vss)
Rfeedback f feedback 200
Cfeedback feedback vss 10f
.ends cmos_div2

.subckt tx_driver din dinb park pad vddtx vdd vss
Bopen o vss V = v(park,vss) > v(vdd,vss) / 2 ? v(vddtx,vss) / 2 :
+ v(vddtx,vss) * 0.5 * (1 + tanh(bhv_edge * (v(din,vss) - v(vdd,vss) / 2)))
Rout o pad 50
.ends tx_driver

.subckt io_pad pad vdd vss
Cpad pad vss 150f
.ends io_pad

.subckt rx_fe in out vdd vss
Rterm in level 50
Vlevel level vss 0.42
Bfollower o vss V = 0.22 - 1.48 * (v(in,vss) - 0.42)
Rout o out 100
Cout out vss 0.5p
.ends rx_fe

.subckt rx_dac pad c0 c1 c2 c3 c4 c5 c6 nb vdd vss
Rleak pad vss 1e9
.ends rx_dac

.subckt rx_bias iref nb pb vdd vss
Rn iref vss 10k
Rnb iref nb 1
Rp pb vss 10k
.ends rx_bias

.subckt rx_la_stage inp inn outp outn pb vdd vss
Bp op vss V = 0.37 + 0.15 * tanh(3 * v(inp,inn) / 0.3)
Bn on vss V = 0.37 - 0.15 * tanh(3 * v(inp,inn) / 0.3)
Rp op outp 100
Rn on outn 100
Cp outp vss 0.4p
Cn outn vss 0.4p
.ends rx_la_stage

.subckt rx_slicer inp inn clk q qb vdd vss
Bmaster vss m I = v(clk,vss) < v(vdd,vss) / 2 ? ((v(inp,inn) > 0 ? v(vdd,vss) : 0) - v(m,vss)) * 2m : 0
Cmaster m vss 20f
Rmaster m vss 1g
Bslave vss s I = v(clk,vss) > v(vdd,vss) / 2 ? (v(m,vss) - v(s,vss)) * 2m : 0
Cslave s vss 20f
Rslave s vss 1g
Bq o vss V = v(vdd,vss) * 0.5 * (1 + tanh(bhv_edge * (v(s,vss) - v(vdd,vss) / 2)))
Bqb ob vss V = v(vdd,vss) - v(o,vss)
Rq o q 200
Rqb ob qb 200
Cq q vss 10f
Cqb qb vss 10f
.ends rx_slicer

.subckt rx_cml2cmos inp inn out outb pb vdd vss
Bo o vss V = v(vdd,vss) * 0.5 * (1 + tanh(50 * v(inp,inn)))
Bob ob vss V = v(vdd,vss) - v(o,vss)
Ro o out 200
Rob ob outb 200
Co out vss 10f
Cob outb vss 10f
.ends rx_cml2cmos

.subckt clk_spine in out vdd vss
Bo o vss V = v(vdd,vss) * 0.5 * (1 + tanh(bhv_edge * (v(in,vss) - v(vdd,vss) / 2)))
Ro o out 1k
Co out vss 100f
.ends clk_spine

.subckt rx_delay ck g0 g1 g2 g3 g4 cko ckob vdd vss
* binary code from Gray, then a code-controlled RC stage
Bcode code vss V = ((v(g4,vss) > 0.6) * 16 + ((v(g4,vss) > 0.6) != (v(g3,vss) > 0.6)) * 8
+ + (((v(g4,vss) > 0.6) != (v(g3,vss) > 0.6)) != (v(g2,vss) > 0.6)) * 4
+ + ((((v(g4,vss) > 0.6) != (v(g3,vss) > 0.6)) != (v(g2,vss) > 0.6)) != (v(g1,vss) > 0.6)) * 2
+ + (((((v(g4,vss) > 0.6) != (v(g3,vss) > 0.6)) != (v(g2,vss) > 0.6)) != (v(g1,vss) > 0.6)) != (v(g0,vss) > 0.6)))
Xs1 ck x1 code vdd vss bhv_delay_stage
Xs2 x1 x2 code vdd vss bhv_delay_stage
Xs3 x2 x3 code vdd vss bhv_delay_stage
Xs4 x3 x4 code vdd vss bhv_delay_stage
Xs5 x4 x5 code vdd vss bhv_delay_stage
Xs6 x5 x6 code vdd vss bhv_delay_stage
Xs7 x6 x7 code vdd vss bhv_delay_stage
Xs8 x7 x code vdd vss bhv_delay_stage
Bo o vss V = v(vdd,vss) * 0.5 * (1 + tanh(bhv_edge * (v(x,vss) - v(vdd,vss) / 2)))
Bob ob vss V = v(vdd,vss) - v(o,vss)
Ro o cko 200
Rob ob ckob 200
Co cko vss 10f
Cob ckob vss 10f
.ends rx_delay

* one eighth of the line: a slew-limited ramp whose slope falls with the code
.subckt bhv_delay_stage in out code vdd vss
Bramp vss out I = (v(in,vss) > v(vdd,vss) / 2 ? (v(out,vss) < v(vdd,vss) ? 1 : 0) : (v(out,vss) > 0 ? -1 : 0))
+ * 10f * 0.6 / (5p + 2p * v(code,vss))
Cramp out vss 10f
Rramp out vss 1g
.ends bhv_delay_stage

* rising-edge flip-flop from two latches
.subckt bhv_dff d ck q vdd vss
Bckb ckb vss V = v(vdd,vss) - v(ck,vss)
Xmaster d ckb ck m vdd vss cmos_latch
Xslave m ck ckb q vdd vss cmos_latch
.ends bhv_dff

.subckt rx_demux de do ck ckb rstb q0 q1 q2 q3 q4 q5 q6 q7 ck250 vdd vss
* pair of bits 2k and 2k+1 on each rising ck, then four pairs a word
Xe de ck e1 vdd vss bhv_dff
Xo do ck o1 vdd vss bhv_dff
Xe2 e1 ck e2 vdd vss bhv_dff
Xo2 o1 ck o2 vdd vss bhv_dff
Xe3 e2 ck e3 vdd vss bhv_dff
Xo3 o2 ck o3 vdd vss bhv_dff
Xe4 e3 ck e4 vdd vss bhv_dff
Xo4 o3 ck o4 vdd vss bhv_dff
* word clock from ckb, so it rises while the pairs are still
Xdiv1 ckb ck rstb c500 c500b vdd vss cmos_div2
Xdiv2 c500 c500b rstb c250 c250b vdd vss cmos_div2
Xq0 e4 c250 q0 vdd vss bhv_dff
Xq1 o4 c250 q1 vdd vss bhv_dff
Xq2 e3 c250 q2 vdd vss bhv_dff
Xq3 o3 c250 q3 vdd vss bhv_dff
Xq4 e2 c250 q4 vdd vss bhv_dff
Xq5 o2 c250 q5 vdd vss bhv_dff
Xq6 e1 c250 q6 vdd vss bhv_dff
Xq7 o1 c250 q7 vdd vss bhv_dff
Rck250 c250 ck250 10
.ends rx_demux
