Limiting stages behind the front end at 1 GHz, with both slicers clocked, and the smallest resolved input
.include spice/io_pad.sp
.include spice/rx_fe.sp
.include spice/tx_driver.sp
.include spice/rx_dac.sp
.include spice/rx_bias.sp
.include spice/rx_la_stage.sp
.include spice/rx_slicer.sp

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vss vss 0 0
Vidd1 vdd vdd1 0
Vidd2 vdd vdd2 0
Vddtx vddtx 0 {vddtx}
Iref vdd iref 50u
Xbias iref nb pb vdd vss rx_bias

* LINE
* far driver parked, the trace's 30 ohm, then a 2 mV tone at 1 GHz in series at the pad
Xdriver vss vdd vdd drv vddtx vdd vss tx_driver
Xtrace drv line vss rppd w=8u l=0.65u
Vtone line pad dc 0 ac 1 sin(0 2m 1g 0 0 0)

* RECEIVER AT MID-CODE
Xpad pad vdd vss io_pad
Vhi hi 0 {vdd}
Xdac pad vss vss vss vss vss vss hi nb vdd vss rx_dac
Xfe pad fe_sig vdd vss rx_fe
Xreplica vss vdd vdd replica vddtx vdd vss tx_driver
Xreptrace replica dummy_in vss rppd w=8u l=0.65u
Xdummy dummy_in fe_ref vdd vss rx_fe

* STAGES
Xla1 fe_ref fe_sig la1p la1n pb vdd1 vss rx_la_stage
Xla2 la1p la1n la2p la2n pb vdd2 vss rx_la_stage
* wire estimates as in rx_bit, 0.2 fF/um
Cwire_fe_sig fe_sig vss 4f $ 20 um from the front end
Cwire_fe_ref fe_ref vss 4f $ 20 um from the dummy front end
Cwire_la1p la1p vss 4f $ 20 um, stage 1 to stage 2
Cwire_la1n la1n vss 4f $ as la1p
Cwire_la2p la2p vss 10f $ 50 um to both slicers
Cwire_la2n la2n vss 10f $ as la2p
Cwire_pb pb vss 40f $ two 100 um bias lines from rx_bias

* LOOP PROBES
* AC current into one output of each stage, zero at DC and in tran, so open in every other analysis
Iprobe1 0 la1p dc 0 ac 0
Iprobe2 0 la2p dc 0 ac 0

* CLOCKS
* Even slicers rise at 1.0 ns + m ns, odd slicers half a period later, each through 50 ohm into two inverters.
* Each clock is low for about 0.2 ns before its rising edge, about the reset that the delay line gives its
* slicer, the shortest at slow.
vce cke0 0 pulse(0 {vdd} 0.985n 30p 30p 760p 1n)
vco cko0 0 pulse(0 {vdd} 1.485n 30p 30p 760p 1n)
Rce cke0 cke1 50
Rco cko0 cko1 50
XCE1 cke2 cke1 vdd vdd sg13_lv_pmos w=4u l=0.13u
XCE2 cke2 cke1 vss vss sg13_lv_nmos w=2u l=0.13u
XCE3 clke cke2 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
XCE4 clke cke2 vss vss sg13_lv_nmos w=8u l=0.13u ng=2
XCO1 cko2 cko1 vdd vdd sg13_lv_pmos w=4u l=0.13u
XCO2 cko2 cko1 vss vss sg13_lv_nmos w=2u l=0.13u
XCO3 clko cko2 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
XCO4 clko cko2 vss vss sg13_lv_nmos w=8u l=0.13u ng=2

* SLICERS
XSE la2p la2n clke qe qbe vdd vss rx_slicer
XSO la2p la2n clko qo qbo vdd vss rx_slicer
* demux latch data inputs (4u/2u) on every slicer output
XLE1 0 qe vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XLE2 0 qe vss vss sg13_lv_nmos w=2u l=0.13u
XLO1 0 qo vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XLO2 0 qo vss vss sg13_lv_nmos w=2u l=0.13u

* RESOLUTION SLICER
* A third slicer on the even clock sits at the stage output's common mode, taken through 50 kohm from each
* output and held by 3.75 pF, and behind the stage's 700 ohm. Its input steps after each decision has been
* read, with the sign alternating so that q must turn over every cycle: -20 mV, then 20 mV down to 2 uV in
* steps of 4 dB.
XRcp la2p scm vss rppd w=0.5u l=95u
XRcn la2n scm vss rppd w=0.5u l=95u
XCcm scm vss cap_cmim w=50u l=50u
Vstp stp scm pwl(
+ 0 0 2.70n 0 2.73n -0.01000000 3.70n -0.01000000 3.73n 0.01000000 4.70n 0.01000000
+ 4.73n -0.00630957 5.70n -0.00630957 5.73n 0.00398107 6.70n 0.00398107 6.73n -0.00251189 7.70n -0.00251189
+ 7.73n 0.00158489 8.70n 0.00158489 8.73n -0.00100000 9.70n -0.00100000 9.73n 0.00063096 10.70n 0.00063096
+ 10.73n -0.00039811 11.70n -0.00039811 11.73n 0.00025119 12.70n 0.00025119 12.73n -0.00015849 13.70n -0.00015849
+ 13.73n 0.00010000 14.70n 0.00010000 14.73n -0.00006310 15.70n -0.00006310 15.73n 0.00003981 16.70n 0.00003981
+ 16.73n -0.00002512 17.70n -0.00002512 17.73n 0.00001585 18.70n 0.00001585 18.73n -0.00001000 19.70n -0.00001000
+ 19.73n 0.00000631 20.70n 0.00000631 20.73n -0.00000398 21.70n -0.00000398 21.73n 0.00000251 22.70n 0.00000251
+ 22.73n -0.00000158 23.70n -0.00000158 23.73n 0.00000100
+ )
Vstn stn scm pwl(
+ 0 0 2.70n 0 2.73n 0.01000000 3.70n 0.01000000 3.73n -0.01000000 4.70n -0.01000000
+ 4.73n 0.00630957 5.70n 0.00630957 5.73n -0.00398107 6.70n -0.00398107 6.73n 0.00251189 7.70n 0.00251189
+ 7.73n -0.00158489 8.70n -0.00158489 8.73n 0.00100000 9.70n 0.00100000 9.73n -0.00063096 10.70n -0.00063096
+ 10.73n 0.00039811 11.70n 0.00039811 11.73n -0.00025119 12.70n -0.00025119 12.73n 0.00015849 13.70n 0.00015849
+ 13.73n -0.00010000 14.70n -0.00010000 14.73n 0.00006310 15.70n 0.00006310 15.73n -0.00003981 16.70n -0.00003981
+ 16.73n 0.00002512 17.70n 0.00002512 17.73n -0.00001585 18.70n -0.00001585 18.73n 0.00001000 19.70n 0.00001000
+ 19.73n -0.00000631 20.70n -0.00000631 20.73n 0.00000398 21.70n 0.00000398 21.73n -0.00000251 22.70n -0.00000251
+ 22.73n 0.00000158 23.70n 0.00000158 23.73n -0.00000100
+ )
Rstp stp inst 700
Rstn stn insb 700
XST inst insb clke qst qbst vdd vss rx_slicer
XLT1 0 qst vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XLT2 0 qst vss vss sg13_lv_nmos w=2u l=0.13u

.control
set num_threads=1
op
let la1_idd_ma = 1000*i(vidd1)
let la2_idd_ma = 1000*i(vidd2)
let la1_cm_v = (v(la1p)+v(la1n))/2
let la2_cm_v = (v(la2p)+v(la2n))/2

* SATURATION MARGIN
* The operating point of every device goes to a file, with the outputs' levels. The post script picks the
* devices by their nets for the saturation margins and the loop gains.
show all : vds vdss gm ids > devices.txt
let level1p = v(la1p)
let level1n = v(la1n)
let level2p = v(la2p)
let level2n = v(la2n)
echo "xla1.outp $&level1p" > levels.txt
echo "xla1.outn $&level1n" >> levels.txt
echo "xla2.outp $&level2p" >> levels.txt
echo "xla2.outn $&level2n" >> levels.txt

echo "la1_idd_ma = $&la1_idd_ma"
echo "la2_idd_ma = $&la2_idd_ma"
echo "la1_cm_v = $&la1_cm_v"
echo "la2_cm_v = $&la2_cm_v"

* SMALL SIGNAL WITH THE SLICERS IN RESET
ac dec 40 10meg 20g
let g2 = mag(v(la2p)-v(la2n))/mag(v(la1p)-v(la1n))
meas ac la2_held_1g find g2 at=1g
meas ac la2_held_dc find g2 at=10meg
meas ac la2_held_max max g2
let g2half = la2_held_dc/sqrt(2)
meas ac la2_bw when g2=g2half fall=last
let la_peak_db = 20*log10(la2_held_max/la2_held_dc)
let la_bw_ghz = la2_bw/1e9
echo "la2_held_gain_1g = $&la2_held_1g"
set held = "$&la2_held_1g"
echo "la_peak_db = $&la_peak_db"
echo "la_bw_ghz = $&la_bw_ghz"
echo "bandwidth_ghz $&la_bw_ghz" >> levels.txt

* NET LOOP GAINS
* Current into one output gives Z11 and Z21. The half circuit's differential admittance then carries the
* cross-coupled pairs and every output conductance, and the common mode at 10 MHz draws no current from
* the pairs, which leaves RL. The figure is 1 - Re(Ydiff) RL, which reaches 1 where the stage latches.
alter @vtone[acmag] = 0
alter @iprobe1[acmag] = 1
ac dec 40 10meg 10g
let ydiff = 1/(v(la1p)-v(la1n))
let ycm = 1/(v(la1p)+v(la1n))
let loop = 1-real(ydiff)/real(ycm[0])
let la1_net_loop_gain = vecmax(loop)
echo "la1_net_loop_gain = $&la1_net_loop_gain"
set loop1 = "$&la1_net_loop_gain"

alter @iprobe1[acmag] = 0
alter @iprobe2[acmag] = 1
ac dec 40 10meg 10g
let ydiff = 1/(v(la2p)-v(la2n))
let ycm = 1/(v(la2p)+v(la2n))
let loop = 1-real(ydiff)/real(ycm[0])
let la2_net_loop_gain = vecmax(loop)
echo "la2_net_loop_gain = $&la2_net_loop_gain"
alter @iprobe2[acmag] = 0
alter @vtone[acmag] = 1
let la_net_loop_gain = max($loop1, la2_net_loop_gain)
echo "la_net_loop_gain = $&la_net_loop_gain"

* TONE WITH THE SLICERS CLOCKED
tran 5p 25n

* Smallest input that the resolution slicer turns over within the slice's shortest time to decide,
* counted from its sampling edge. The bit clocking bench holds every slicer's time from its sample to
* the earlier of its own next reset and the demux edge that takes its decision, less that latch's
* setup, at no less than this.
set resolve_time = 0.64e-9
compose amps values 20 12.62 7.962 5.024 3.17 2 1.262 0.7962 0.5024 0.317 0.2 0.1262 0.07962 0.05024 0.0317 0.02 0.01262 0.007962 0.005024 0.00317 0.002
let la_slicer_min_mv = 1000
let run = 1
let k = 0
while k < 21
  let tdk = 3.8e-9 + k*1e-9
  let tsk = -1
  meas tran tsk when v(xst.ckb)='vdd/2' fall=1 td=$&tdk
  if tsk < tdk
    echo "sampling edge not found after $&tdk"
    quit 1
  end
  let tqk = tsk + $resolve_time
  let qk = -10
  meas tran qk find v(qst) at=$&tqk
  if qk < -1
    echo "no decision read at $&tqk"
    quit 1
  end
  let right = (qk gt 0.5*v(vdd)[0]) eq (k % 2 eq 0)
  let run = run*right
  let la_slicer_min_mv = run*amps[k] + (1-run)*la_slicer_min_mv
  let k = k + 1
end

echo "la_slicer_min_mv = $&la_slicer_min_mv"
set minmv = "$&la_slicer_min_mv"

* amplitude at 1 GHz over 16 periods from 4 ns
linearize v(pad) v(fe_ref) v(fe_sig) v(la1p) v(la1n) v(la2p) v(la2n)
let t0 = 800
let t1 = 3999
let w = 2*pi*1e9*time[t0,t1]
let cw = cos(w)
let sw = sin(w)
let x = v(pad)[t0,t1]
let a_pad = sqrt(mean(x*cw)^2 + mean(x*sw)^2)
let x = v(fe_ref)[t0,t1]-v(fe_sig)[t0,t1]
let a_fe = sqrt(mean(x*cw)^2 + mean(x*sw)^2)
let x = v(la1p)[t0,t1]-v(la1n)[t0,t1]
let a_la1 = sqrt(mean(x*cw)^2 + mean(x*sw)^2)
let x = v(la2p)[t0,t1]-v(la2n)[t0,t1]
let a_la2 = sqrt(mean(x*cw)^2 + mean(x*sw)^2)
let fe_gain_1g = a_fe/a_pad
let la1_gain_1g = a_la1/a_fe
let la2_clocked_gain_1g = a_la2/a_la1
* The decisions' kickback carries the tone's own frequency, so the lower of the clocked and held readings is kept.
let la2_gain_1g = min(la2_clocked_gain_1g, $held)
let la_slicer_min_pad_mv = $minmv/(fe_gain_1g*la1_gain_1g*la2_gain_1g)
echo "fe_gain_1g = $&fe_gain_1g"
echo "la1_gain_1g = $&la1_gain_1g"
echo "la2_clocked_gain_1g = $&la2_clocked_gain_1g"
echo "la2_gain_1g = $&la2_gain_1g"
echo "la_slicer_min_pad_mv = $&la_slicer_min_pad_mv"
.endc
.end
