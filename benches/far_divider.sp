Narrowest clock pulse at the spine output that the far demux's first divider still counts
.include spice/cmos_latch.sp
.include spice/cmos_div2.sp
.include spice/clk_spine.sp
.include spice/rx_delay.sp
.include spice/rx_slicer.sp

vdd vdd 0 {vdd}

* CLOCK
* 1 GHz with 40 ps edges behind 200 ohm into the spine, as in the spine bench. The fourth high phase
* (sense = 1) or the fourth low phase (sense = -1) is cut to width; the clock stops low after its
* sixth rising edge, so the divider toggles six times if it takes the cut pulse.
.param width=500p sense=1
.param cut_fall='sense > 0 ? 3.5n + width : 4.0n'
.param cut_rise='sense < 0 ? 4.0n + width : 4.5n'
Vck ckraw 0 PWL(0 0 0.48n 0 0.52n {vdd} 0.98n {vdd} 1.02n 0 1.48n 0 1.52n {vdd} 1.98n {vdd} 2.02n 0
+ 2.48n 0 2.52n {vdd} 2.98n {vdd} 3.02n 0 3.48n 0 3.52n {vdd} {cut_fall - 20p} {vdd} {cut_fall + 20p} 0
+ {cut_rise - 20p} 0 {cut_rise + 20p} {vdd} 4.98n {vdd} 5.02n 0 5.48n 0 5.52n {vdd} 5.98n {vdd} 6.02n 0)
Rck ckraw in 200
Xspine in ck vdd 0 clk_spine

* THE BIT'S EVEN LINE
* Code 31 (Gray 10000), the most loaded line, with its slicer, as in rx_bit.
Vcode code 0 {vdd}
Rg4 code g4 1k
Xline ck 0 0 0 0 g4 ck_even ck_even_b ck_even_s ck_even_bs vdd 0 rx_delay
Vinp inp 0 0.40
Vinn inn 0 0.39
Xeven inp inn ck_even_s de deb vdd 0 rx_slicer

* DEMUX CLOCK AND FIRST DIVIDER
* The demux's local phases and its 500 MHz divider with the inverters that it drives, as in rx_demux.
* The divider leaves reset before the first clock edge reaches it.
XMPK1 k1 ck_even_b vdd vdd sg13_lv_pmos w=3u l=0.13u
XMNK1 k1 ck_even_b 0 0 sg13_lv_nmos w=1.5u l=0.13u
XMPK2 k1b ck_even vdd vdd sg13_lv_pmos w=3u l=0.13u
XMNK2 k1b ck_even 0 0 sg13_lv_nmos w=1.5u l=0.13u
Vrst rstraw 0 PWL(0 0 0.2n 0 0.24n {vdd})
Rrst rstraw rstb 1k
Xdiv k1 k1b rstb h hb vdd 0 cmos_div2
XMPH1 c5 hb vdd vdd sg13_lv_pmos w=3u l=0.13u
XMNH1 c5 hb 0 0 sg13_lv_nmos w=1.5u l=0.13u
XMPH2 c5b h vdd vdd sg13_lv_pmos w=3u l=0.13u
XMNH2 c5b h 0 0 sg13_lv_nmos w=1.5u l=0.13u
XMPH3 ck500b h vdd vdd sg13_lv_pmos w=1u l=0.13u
XMNH3 ck500b h 0 0 sg13_lv_nmos w=0.5u l=0.13u

* The operating point at slow transistors needs 1 Tohm shunts, as in the spine bench.
.options rshunt=1e12
.control
set num_threads=1

* WIDTH SEARCH
* Each run counts the divider's output edges: six if it took every pulse. A run at 500 ps, a whole
* half period, must count six, or the search has no bracket and the figure is -1. Six halvings
* from 500 ps leave the narrowest width taken within 7 ps. A failed measure keeps its old value, so
* each starts from -1.
foreach sense 1 -1
  alterparam sense=$sense
  set taken = -1
  set low = 50e-12
  set high = 500e-12
  set step = 0
  while $step < 7
    if $step = 0
      set trial = $high
    else
      let middle = ($low + $high)/2
      set trial = "$&middle"
    end
    alterparam width=$trial
    reset
    tran 5p 9n 0 10p
    let half = v(vdd)[0]/2
    let sixth = -1
    let seventh = -1
    let start = -1
    let finish = -1
    meas tran sixth when v(h)=$&half cross=6
    meas tran seventh when v(h)=$&half cross=7
    if $sense > 0
      meas tran start when v(ck)=$&half rise=4
      meas tran finish when v(ck)=$&half fall=4
    else
      meas tran start when v(ck)=$&half fall=4
      meas tran finish when v(ck)=$&half rise=5
    end
    let at_ck = (finish - start)*1e12
    echo "sense $sense width $trial at ck $&at_ck ps, divider edges to $&sixth and $&seventh"
    if sixth > 0 and seventh < 0 and start > 0 and finish > start
      set high = $trial
      set taken = "$&at_ck"
    else
      if $step = 0
        set step = 7
      end
      set low = $trial
    end
    let next = $step + 1
    set step = "$&next"
  end
  if $sense > 0
    set narrowest_high = $taken
  else
    set narrowest_low = $taken
  end
end

let narrowest = $narrowest_high
if $narrowest_low > $narrowest_high
  let narrowest = $narrowest_low
end
if $narrowest_high < 0 or $narrowest_low < 0
  let narrowest = -1
end
echo "narrowest_high_ps = $narrowest_high"
echo "narrowest_low_ps = $narrowest_low"
echo "narrowest_ps = $&narrowest"
.endc
.end
