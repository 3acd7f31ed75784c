Clock converter at rest behind two limiting stages: the input step that flips it, and the noise at its input
.include spice/rx_bias.sp
.include spice/rx_la_stage.sp
.include spice/rx_cml2cmos.sp
.include spice/clk_spine.sp

vdd vdd 0 {vdd}
vss vss 0 0

* BIAS
iref vdd iref 50u
XBIAS iref nb pb vdd vss rx_bias

* SOURCE
* The clock side of the follower held at its low level, 0.12 V under the dummy's 0.22 V, as the front
* end rests while the far die stops its clock, 200 ohm per side. At 0.3 ns it steps up by step, with a
* 40 ps edge, and holds.
.param step=0
vp sp 0 DC 0.10 AC 1 PWL(0 0.10 0.3n 0.10 0.34n {0.10 + step})
vn sn 0 0.22
Rsp sp a1p 200
Rsn sn a1n 200

* CHAIN
XLA1 a1p a1n b1p b1n pb vdd vss rx_la_stage
XLA2 b1p b1n c1p c1n pb vdd vss rx_la_stage
XCONV c1p c1n out outb pb vdd vss rx_cml2cmos
* wire estimates as in rx_clock, 0.2 fF/um
Cwire_a1p a1p vss 4f $ 20 um from the front end
Cwire_a1n a1n vss 4f $ as a1p
Cwire_b1p b1p vss 4f $ 20 um, stage 1 to stage 2
Cwire_b1n b1n vss 4f $ as b1p
Cwire_c1p c1p vss 6f $ 30 um to the converter
Cwire_c1n c1n vss 6f $ as c1p
Cwire_pb pb vss 40f $ two 100 um bias lines from rx_bias

* LOAD
* the clock spine on out, its 8u/4u input inverter alone on outb
XSPINE out spine vdd vss clk_spine
XL3 lob outb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
XL4 lob outb vss vss sg13_lv_nmos w=4u l=0.13u ng=1
Cwire_out out 0 10f $ 50 um route to the spine at 0.2 fF/um
Cwire_outb outb 0 10f $ as out

* REST STATE
* A long pause ends with both gates at their inverters' trip points and no current in the coupling
* resistors, which is the operating point. The operating point also admits the keepers' balanced
* state, so za is held low while it is found, the level that a clock stopped low leaves. It is
* released when the transient starts.
.ic v(xconv.za)=0

.control
set num_threads=1

* NOISE AT REST
* Every source ahead of the converter, at its input, 1 MHz to 100 GHz. The converter's own kT/C on
* its 60 fF gate nodes adds 0.37 mV rms across the pair, less than this.
op
let rest = v(c1p) - v(c1n)
set rest = "$&rest"
noise v(c1p,c1n) vp dec 20 1e6 1e11
let rest_noise_mv = onoise_total*1e3
set rest_noise = "$&rest_noise_mv"

* STEP SEARCH
* The first run holds the input quiet and must keep out low, the second steps it to the clock's high
* level and must flip it, or the search has no bracket and the figure is -1. Six halvings follow.
* The margin is the rise of the differential input (c1p - c1n) over its rest value in the largest
* step that left out low. A failed measure keeps its old value, so each starts from -1.
set margin = -1
set kept = -1
set low = 0
set high = 0.24
set run = 0
while $run < 8
  if $run = 0
    set trial = 0
  else
    if $run = 1
      set trial = $high
    else
      let middle = ($low + $high)/2
      set trial = "$&middle"
    end
  end
  alterparam step=$trial
  reset
  tran 5p 3n
  let half = v(vdd)[0]/2
  let start = -1
  let finish = -1
  let peak = -1
  meas tran start find v(out) at=0.25n
  meas tran finish find v(out) at=2.9n
  let difference = v(c1p) - v(c1n)
  meas tran peak max difference from=0.3n to=2.9n
  echo "step $trial out $&start to $&finish, input up to $&peak"
  if start = -1 or finish = -1 or peak = -1
    set run = 8
  else
    if start > half
      set run = 8
    else
      if finish < half
        set low = $trial
        set kept = "$&peak"
        if $run = 1
          set run = 8
        end
      else
        set high = $trial
        if $run = 0
          set run = 8
        end
      end
    end
  end
  let next = $run + 1
  set run = "$&next"
  if $run = 9
    set kept = -1
  end
end
if $kept > -1
  let margin = ($kept - $rest)*1e3
  set margin = "$&margin"
end
echo "rest_noise_mv = $rest_noise"
echo "rest_margin_mv = $margin"
.endc
.end
