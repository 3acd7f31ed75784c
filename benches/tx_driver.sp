Driver output resistance, park level and pad edges at 2 Gb/s
.include spice/tx_driver.sp
.include spice/io_pad.sp

.subckt tb_inv a y vdd vss wn=1u wp=2u
XMP y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
XMN y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
.ends tb_inv

* SUPPLIES
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vtx vddtx 0 {vddtx}

* STATIC DRIVERS, PAD HELD AT THE HIGH AND LOW LEVELS
* the levels scale with vddtx: 0.54 and 0.31 V at 0.6 V
Vph padh 0 {0.9*vddtx}
Vpl padl 0 {0.5167*vddtx}
Rpk padk 0 1G
Xhigh vdd vss vss padh vddtx vdd vss tx_driver
Xlow vss vdd vss padl vddtx vdd vss tx_driver
Xpark vss vdd vdd padk vddtx vdd vss tx_driver

* SWITCHING DRIVER INTO THE PAD, TRACE AND A 50 OHM RECEIVER AT VDDTX/2
Vd draw 0 PULSE({vdd} 0 1n 40p 40p 960p 2n)
Rd draw din0 200
Xd1 din0 din1 vdd vss tb_inv wn=2u wp=4u
Xd2 din1 dinb vdd vss tb_inv wn=2u wp=4u
Xd3 din1 din2 vdd vss tb_inv wn=1u wp=2u
Xd4 din2 din vdd vss tb_inv wn=2u wp=4u
Xsw din dinb vss pad vddtx vdd vss tx_driver
Xpad pad vdd vss io_pad
Rtrace pad line 30
Rterm line vterm 50
Vterm vterm 0 {0.5*vddtx}

.tran 2p 6n

.control
set num_threads=1

* DC: INCREMENTAL AND CHORD RESISTANCE
op
let tx = v(vddtx)
let vh = v(padh)
let vl = v(padl)
let ih = i(vph)
let il = i(vpl)
let park_v = v(padk)
alter vph dc=$&vh+0.01
alter vpl dc=$&vl+0.01
op
let rout_high_ohm = 0.01/(op1.ih - i(vph))
let rout_low_ohm = 0.01/(op1.il - i(vpl))
let rout_high_chord_ohm = (op1.tx - op1.vh)/op1.ih
let rout_low_chord_ohm = -op1.vl/op1.il
let park_v = op1.park_v
let rout_mismatch_pct = 200*abs(rout_high_ohm - rout_low_ohm)/(rout_high_ohm + rout_low_ohm)
echo "rout_high_ohm = $&rout_high_ohm"
echo "rout_low_ohm = $&rout_low_ohm"
echo "rout_high_chord_ohm = $&rout_high_chord_ohm"
echo "rout_low_chord_ohm = $&rout_low_chord_ohm"
echo "rout_mismatch_pct = $&rout_mismatch_pct"
echo "park_v = $&park_v"

* TRANSIENT: PAD EDGES, 20-80 % OF THE SWING
tran 2p 6n
meas tran pad_low find v(pad) at=2.9n
meas tran pad_high find v(pad) at=3.9n
let lo20 = pad_low + 0.2*(pad_high - pad_low)
let lo80 = pad_low + 0.8*(pad_high - pad_low)
let pad_rise_ps = -1
let pad_fall_ps = -1
meas tran tr trig v(pad) val=$&lo20 rise=2 targ v(pad) val=$&lo80 rise=2
meas tran tf trig v(pad) val=$&lo80 fall=2 targ v(pad) val=$&lo20 fall=2
let pad_rise_ps = tr*1e12
let pad_fall_ps = tf*1e12
let pad_swing_mv = (pad_high - pad_low)*1e3
echo "pad_rise_ps = $&pad_rise_ps"
echo "pad_fall_ps = $&pad_fall_ps"
echo "pad_swing_mv = $&pad_swing_mv"
.endc
.end
