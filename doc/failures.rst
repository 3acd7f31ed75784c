Design failures
===============

Each entry is a failure met while designing, its cause and the fix that went in.

Package channel
---------------

- **Crosstalk cancelled instead of rising.** The first coupling guess raised the inductive
  coupling above the capacitive one, as for a lossless line, and gave -31 dB. The skin-effect
  branches carry inductance that does not couple, so the capacitive term dominates here. Fix:
  equal inductive and capacitive coupling (0.16), as for a uniform build-up dielectric, which
  gives -26.0 dB at 1 GHz.
- **Peak measure out of interval.** ``meas ... when v(v_out)=peak`` failed in the pulse bench.
  Fix: ``max_at``.

Front end, DAC and bias
-----------------------

- **Termination spread without degeneration.** The self-biased inverter's current doubled from
  slow to fast, so Rin ran from 70 to 35 ohm and the gain from -1.09 to -2.55. Fix: about 40 ohm
  of rppd in both sources with wider devices. The bandwidth fell from 7 to about 4 GHz.
- **PMOS unit diode starved at slow.** The NMOS copy that feeds the PMOS unit sat at 0.22 V and
  went into triode, so pb gave 39 uA. Fix: the PMOS unit's gate is driven through a follower,
  which lifts that drain by about 0.4 V.
- **Non-monotonic DAC step.** Series switches pushed the PMOS current sources below their Vdsat
  with the pad high, and one 32 um single-finger switch was modelled badly. Code 95 to 96 stepped
  by -5.5 mV. Fix: the code switches the current sources' gates, and wide devices use fingers.
- **DAC step spread with a mirrored unit.** A copy of nb gave 0.88 mV at fast and 1.45 mV at
  slow, and a 54.9 mV range at fast. Fix: the unit current comes from an rppd from vdd into an
  NMOS diode, so it tracks the termination's rppd and the step stays at 1.0 to 1.3 mV.

- **Termination on a low bit.** With the line held low the inverter's PMOS left saturation and
  Rin rose to 75 ohm at typical, 87 ohm at slow and 102 ohm at slow transistors and 0 C, so the
  return loss fell to 8.4 dB. A passive part at 0.5 V fixed the return loss but not the data's
  threshold, which stayed 18 mV from the park level at slow and 0 C because the NMOS switched off
  on a low bit. Fix: about 180 ohm of rppd to 0.68 V beside the inverter, which lifts the pad, and
  an l=0.5u NMOS for its lower threshold.
- **Threshold moved with the resistor corner.** The data's threshold went negative with low
  resistors and positive with high ones, through the follower load's compression. Fix: the
  follower load set to 700 ohm to centre it.
- **Driver balance at the crossings.** Widening only the pull-up brought slow transistors at 0 C
  from 7.8 to 5.3 % and slowed the fall edge to 53 ps. The pull-up weakens when cold (threshold
  limited) and the pull-down when hot (mobility limited). Fix: both devices wider, the chain stages
  scaled and the rppd trimmed, giving 4.1 and 4.5 % at the two crossings.
- **Input resistance at fast.** Rin was 42.4 ohm at fast against 43, with 58.3 ohm at slow
  against 60, so its spread over the corners (1.375) nearly filled the window (1.395). Fix: the
  passive part moved to 310 and 420 ohm, 58 ohm under the PMOS and a 184 ohm RF, giving 43.4 to
  59.6 ohm and a gain of -1.38 to -1.79.
- **Front-end current at fast.** 6.14 mA at fast and 5.56 mA at fast transistors, 105 C and
  1.14 V, against 5.5 mA. About 2.4 mA of it holds the pad near 0.5 V against the parked driver,
  and RD takes 1.3 mA. Three attempts, each run at every front-end corner:

  1. A larger passive resistance (RD 500 or RU 350 ohm) gave 6.07 to 6.13 mA.
  2. A pull-up alone with a stronger inverter gave 5.56 to 5.62 mA, but widened the Rin spread to
     1.37 to 1.41, with slow Rin over 60 ohm and the bandwidth at high resistors against fast
     transistors down to 1.84 to 2.15 GHz.
  3. More degeneration with a larger RF gave 5.76 to 5.96 mA, with slow Rin over 60 ohm and the
     same bandwidth loss.

  Still open.
- **Gain and threshold with low resistors against slow transistors.** There the gain is -1.24
  against -1.3 to -2 and the data threshold -3.37 mV against 3 mV. The gain window is no wider
  than the design's spread over the corners. Three attempts:

  1. The passive values that closed Rin at fast moved the gain from -1.20 to -1.24 and the
     threshold from -3.31 to -3.37 mV.
  2. A larger RF that brings this crossing in takes high resistors against fast transistors past
     a gain of -2 and under 2 GHz.
  3. More PMOS degeneration halves the threshold's spread but costs gain and raises slow Rin over
     60 ohm.

  Still open.
- **Data threshold at the skewed corners.** The threshold is -4.82 mV at fs, -4.57 mV at fs and
  0 C, and -5.61 mV at fs, 105 C and 1.14 V, against 3 mV, while sf gives +2.41 to +2.69 mV and
  typical -1.54 mV. On a low bit the pad nears the NMOS threshold, so the inverter's gain there
  follows the NMOS against the PMOS. A weak NMOS (sf) compresses the low side and pushes the
  threshold up, and a strong one (fs) leaves the follower's compression on the high side to pull
  it down. The spread from sf to fs at 105 C and 1.14 V is 8.31 mV against a 6 mV window, so a
  shift alone cannot close it. Three attempts, each a hand run of the fe_op deck as signoff wrote
  it, with only rx_fe changed, at typical, sf, fs and both at 105 C and 1.14 V:

  1. A follower load of 824 ohm (was 700) moved every corner by +0.4 to +0.5 mV and left the
     spread at 8.20 mV (fs at 105 C -5.16 mV, sf at 105 C +3.04 mV).
  2. Rebalancing the inverter moved the threshold without narrowing it. A 360u NMOS gave -6.56
     to +1.66 mV (spread 8.22) and a 205u PMOS -5.00 to +3.95 mV (spread 8.95). An 80 ohm NMOS
     source resistor (was 66) gave a spread of 8.54 mV and a gain of -1.33 at sf, 105 C.
  3. A 280 ohm RU (was 310), which lifts the pad so the NMOS conducts further on a low bit,
     narrowed the spread to 7.85 mV but moved every corner down by about 1.1 mV, to -6.62 mV at
     fs, 105 C. Closing the window this way needs roughly five times the change, with RU near
     200 ohm, which the front-end current (already over at fast) and Rin cannot take.

  Still open. The offset calibration lands on the park level plus a fixed calibration target of
  two codes, which centres this gap's spread in the trimmed offset (Offset bench, below).
- **Control values lost between analyses.** A value kept with ``let`` did not survive into the
  next analysis in the return-loss and operating-point benches. Fix: ``set`` variables.

Transmitter
-----------

- **Slow cell edges.** The first latch and mux, with 2u/1u outputs, gave 76 to 81 ps edges. A
  fanout-of-4 edge in this kit is about 110 ps, so only about fanout 1 meets 60 ps. Fix: outputs
  sized near fanout 1, and devices of 4 um and wider split into fingers to cut drain junctions.
  Edges are 46 to 50 ps at typical.
- **Half-rate stage setup.** ck500 lags ck1g by about 320 ps, so level-2 data reached the final
  mux's latch only about 50 ps before it closed. Fix: level 3 retimes on the low phase first,
  giving about 550 ps of setup and 400 ps of hold.
- **Driver resistance over corners.** With 25 ohm of transistor and 75 ohm of rppd a branch, the
  output ran from 41.8 ohm at fast to 59.8 ohm at slow. Fix: 15 ohm of transistor and 85 ohm of
  rppd (pull-up 250u/0.2u, pull-down 44u), giving 43.4 to 57.1 ohm.
- **Driver pad edges.** The pull-up chain lagged the pull-down chain by about 110 ps and the
  unfingered inverters carried large junctions, so the pad paused at mid-level (99 ps rise). Fix:
  fingers and a smaller pull-down chain, 28/37 ps.
- **Forwarded clock duty.** The slower pull-up path gave 47.7 % duty at the pad. Fix: the
  splitter's two output stages are skewed, giving 50.0 %.
- **Forwarded clock that could not stop.** A START or a reset of one die retrains both because the
  restarting die holds its forwarded clock off for 1 us through tx_clock_run. tx_clock had no input
  for it: the driver's park was tied low and rstb resets only the dividers, so on silicon the far
  die would never have seen the clock go. Fix: tx_clock takes run through two flops on the rising
  edge of ck1g (four cmos_latch) into the final mux's d0, with d1 low. d0 then changes only while
  ck1g is high and the mux passes its low input, so the pad stops low after a whole high pulse and
  restarts with one. At slow d0's input inverter turns 204 ps after ck1g rises, 300 ps before the
  falling edge that passes it. With run falling and rising at twelve phases across the 1 GHz period,
  the pad's shortest high and low pulses were 481.6 and 506.8 ps at slow, 495.4 and 496.9 ps at
  typical and 507.7 and 486.9 ps at fast (hand runs of tx_clock into 30 and 50 ohm). The transmit
  bench still passes, with tree_d_to_q at 161.92, 339.72 and 123.18 ps against 162.66, 339.97 and
  123.06 ps before, 0 errors and a clock period within 0.12 ps of 1 ns (``signoff sim`` of
  ``tx_prbs`` on c6debf8 and 1f2ce6b). The lane and the transmit benches hold run high behind a
  resistor, and the pad starts about two cycles after the first operating point.

Limiting stage, slicer and converter
------------------------------------

- **Tail in triode.** The 1u unit at pb runs with about 0.55 V of overdrive, so a tail copied
  from it sat in triode with 0.3 V across it. Fix: each stage turns a 25 uA copy around into a
  wide, short PMOS diode that biases every tail.
- **Bias starved at slow.** A 1u/1u NMOS turnaround diode put the PMOS copy above it in triode at
  slow, and the stage lost 23 % of its current. Fix: 8u/1u NMOS.
- **Peaking pair near latching.** Above its zero the peaking pair acts as a second boost pair, and
  the first sizing reached a loop gain of about 1.0 (7 dB of peaking). Fix: the sum of both pairs
  held at 0.8, the boost pair at 0.44.
- **No tail headroom at slow.** Stage 2 and the peaking tails had Vds below Vdsat + 50 mV. Fix:
  input-pair bulk tied to the tail, a wider input pair, wider cross-coupled devices at lower
  current, a wider unit diode and the output common mode lowered to 0.33 V.
- **Slow set-reset latch.** The NOR latch's rising output went through two gates with stacked
  PMOS. Fix: an inverter and a single PMOS driver with a keeper, about 45 ps faster.
- **Slicer resolution at slow.** A 5 mV input takes 480 ps at slow (536 ps at slow transistors
  and 0 C) against 250 ps. At slow the latch regenerates around 0.55 V with a time constant near
  54 ps, and the set-reset stage adds about 110 ps. Three attempts, each run at slow on a copy of
  the cell:

  1. Wider or longer latch devices, bulk ties, a larger tail and a larger clock inverter each
     gained under 15 ps.
  2. A double-tail latch (PMOS preamplifier releasing an NMOS-tail latch held high) gave 388 ps
     at best, because the latch tail turns on before the preamplifier outputs move and the
     decision still ends around mid-rail.
  3. A two-stage comparator whose preamplifier drives the NMOS inputs of a second StrongARM gave
     330 ps, but carried the previous decision over unless its middle nodes were reset, and with
     that reset it gave 355 ps.

  Still open. With the 3u resets of the slicer window's fix (Slicer window set by its line's duty)
  it takes 505 ps at slow and 557 ps at slow transistors and 0 C (``signoff sim`` on 59c2098), so
  the slicer still turns over 5 mV at slow and 0 C inside the 640 ps that slicer_decide holds.

- **Constant-gm reference at minimum length did not track.** The tracking reference for the
  cross-coupled tails still let the loop gain spread from 0.85 to 1.16, because the drain voltage
  moved the threshold by a large part of the voltage across RS. Fix: an l=0.5u core and RS built
  from units of the load resistor, giving 0.69 to 0.84.
- **Stage 1 gain at the hot crossing.** Miller load from stage 2's 56u pair held stage 1 to 2.26
  at fast transistors, 105 C and 1.14 V. Doubling the peaking capacitor gave 2.24. Fix: a 48u pair
  and an l=0.18u tail, giving 2.44.
- **Stage 2 common mode at cold.** The constant-gm tails and the input tail lose about 12 % of
  stage 2's current from 105 to 0 C, so the slicers' common mode falls to 0.293 V at slow
  transistors and 0 C against 0.30 V. Three attempts:

  1. The 48u pair and l=0.18u tail that mended stage 1's gain at the hot crossing caused it, and
     the 56u pair before it held stage 1 to 2.26 there.
  2. A larger load lifts the common mode but leaves stage 2's input tail under its 50 mV
     saturation margin at slow. About 15 % more (1.9u of rppd with 1.2u of rhigh) gave 0.347 V and
     37 mV of margin at slow.
  3. A fifth of each load in rhigh (-2300 ppm/K) gave 0.307 V at slow and 0 C with 56 mV of margin
     at slow, but rhigh's spread does not track the rppd of the constant-gm reference, and with the
     passives at their best case against slow transistors the common mode fell to 0.286 V (0.263 V
     at 0 C), while stage 1 rose to 0.458 V against 0.45 with the passives at their worst against
     fast transistors. It was taken out again.

  Still open. The skewed crossings add fs at 0 C and 1.14 V, at 0.2998 V.
- **Lost cycle after a clock restart.** While the far die's clock is stopped the clock pad rests
  low, the converter's gates settle at their inverters' trip points, and the first cycles after the
  restart swing them on one side of it. With 150 fF and 46 kohm of rhigh (7 ns) the first low pulse
  came late and short, and the spine dropped the first cycle at typical and two at slow, with
  shortest pulses of 292.4, 237.6 and 275.9 ps at typical, slow and fast (clock-stop bench with the
  converter as it was, on c6debf8). Three changes were tried in hand runs of the limiting stages and
  the converter on a stopped and restarted square wave at slow:

  1. 4.7 um of rhigh (2.5 ns) left the first low pulse at 209 ps, and the clock-stop bench still
     lost the first cycle at slow.
  2. Keepers at a quarter of their strength gained about 50 ps on that pulse.
  3. 6 kohm of rppd with the 150 fF (0.9 ns) loaded ya so far that out ran at 73 % duty.

  Fix: 50 fF and 11 kohm of rppd (about 0.7 ns), which spreads less than rhigh. No cycle is lost,
  and the shortest pulse at the spine output is 476.0, 470.7 and 487.0 ps (``signoff sim`` of
  ``clock_stop`` on 591f199). The duty rows read 49.68, 49.14 and 50.02 % on out, 50.70, 49.59 and
  50.94 % on outb, 49.44 % at slow and 0 C and 49.92 % at fast, 105 C and 1.14 V (``cml2cmos`` on
  591f199), against 49.70, 49.57, 49.83, 50.30, 49.78, 50.46, 49.53 and 49.88 % before.

  The bound of 400 ps on that pulse comes from the far demux's first divider behind a delay line at
  code 31, which counts pulses at the spine output down to 357.0 ps at slow, 258.4 ps at typical
  and 191.0 ps at fast (``far_divider`` on 591f199). The divider alone takes 135 ps high and 90 ps
  low pulses at slow (hand run), so at slow the line's 16 loaded stages drop the shorter pulses.
- **Converter level while the clock is stopped.** Once the gates rest at their trip points, only
  the cross-coupled keepers hold the converter's output. They were sized to pull za and zb into
  antiphase, and their hold had not been measured. With the input quiet the step at the converter's
  input that flips it from rest is 229 to 459 mV over 20 mismatch samples at each corner (fast
  sample 7 the least, ``cml2cmos_rest`` on 591f199), against 56 to 69 mV with the old coupling
  (hand run at typical), whose slower gate held a step longer. The noise at the converter's input
  at rest is 1.05 mV rms at most, so the row's 100 mV keeps 8 mV for noise at 1e-12 and four of the
  samples' standard deviations (21 mV at most) for the mismatch past the worst sample.

Delay line, spine and demux
---------------------------

- **First units added no delay.** The Gray code changed just as the measured edge passed, so
  the switch was still turning on. Fix: the bench steps the code 0.65 ns before the measured
  edge.
- **Steps grew with the code at fast.** With a 0.2u switch the steps ran from 9.5 to 23 ps,
  because the switch resistance hides the unit's gate from fast edges. Fix: a 0.6u switch gives
  7.9 to 14.3 ps.
- **Slow output and first spine.** The last loaded node drove the phase splitter directly and
  added about 150 ps, and the first 6u spine gave 184 to 295 ps edges. Fix: a buffer stage in
  the line and a wider spine driver.
- **Rise and fall imbalance.** The buffer's PMOS width swings the rise-fall difference hard (2u
  gives +10 ps, 3u gives -24 ps). Fix: 2.3u with a 1.2u/2.4u transmission gate keeps duty and
  skew errors under 6 ps.
- **Spine loads and duty.** The first spine carried only 15 other line inputs where 16 are
  needed, and added 10 ps of duty error that nothing trims, because the duty detector sits
  before the spine. Fix: 16 loads and a wider NMOS (17u).
- **Delay-line duty error that flipped with code parity.** The NMOS unit switch passes a rising
  node only up to VDD minus Vth, so a unit slowed falling transitions much more than rising ones,
  and odd codes put one more unit on nodes of one polarity. Fix: each unit split into two halves
  on neighbouring nodes of opposite polarity. The error still grew to 15.7 ps at code 31 at slow.
- **Duty error growing with the code.** With 8 stages and four units on a node, the loaded nodes
  at slow and code 31 no longer settled within a half period (251 and 268 ps edges stopping 18 mV
  short of ground), and the sampling clock's duty error at the slicers grew from 13.6 ps at code 0
  to 37.8 ps at code 31. A trim of the output buffer alone moved both codes together and could not
  hold both. Larger transmission-gate units stopped the clock in the line at slow. Fix: 16 stages
  with at most two units a node, each half switched through a transmission gate into one NMOS
  capacitor. The line now adds under 4 ps from code 0 to 31, and the duty error is 12.7 ps at slow
  (clock_path bench), most of it from the path ahead of the line.
- **CMOS cell edges at slow.** The latch and mux gave 66.9 and 71.4 ps at slow against 60,
  because the stacked clocked stage drove the whole output inverter. Upsizing that stage (8u/4u
  with a 14u/7u output) met 60 ps but doubled the clock-pin load. Fix: an input inverter and a
  two-stage output taper, so the stack drives only a 2.5u/1.5u (mux 3.5u/2u) inverter. The
  clocked devices keep their sizes. The edges are now 45.8 and 52.1 ps at slow, the data pins
  are half as heavy, and clock-to-output is about 20 ps longer. The divider's internal node went
  from 2u/1u to 4u/2u, which brings it under 60 ps at slow.
- **Duty error behind the trimmed input.** With the duty trim nulling the spine's input, the
  sampling clock at the slicers was still 10.65 ps off at slow (clock_path bench), because the
  spine and the delay lines shorten the high phase there by about 10 ps, against 1 to 3 ps at
  typical and fast. Fix: the spine's output NMOS from 17u to 15u, which lengthens the high phase
  by 5.4 ps at typical and 7.7 ps at slow (spine bench) and centres the error over the corners.
- **Duty error behind the chopped detector.** Once the trim ended where the real detector flips,
  the sampling clock's high phase ran 7.64 ps long at typical and 11.13 ps at slow transistors and
  0 C (clock path bench, 15u spine NMOS), because the delay lines no longer shorten it as they did
  before their switches were mended. Fix: the spine's output NMOS back to 17u, which shortens the
  spine's high phase by 5.4 ps at typical and 6.9 ps at slow and 0 C (spine bench). The clock path
  bench then gives 2.45 ps at typical and 7.93 ps at slow and 0 C, the deskew bench's skew 1.4 and
  0.51 ps at slow and fast.
- **Lane operating point at slow.** With the same latches the lane's first transient point failed
  at slow (timestep too small at the transmit clock pad's diode) in the sign-off run, after source
  stepping. The same 1 Tohm shunts mended the probe run, but the next sign-off run failed the same
  way on the first segment at the trained codes. Fix: gmin stepping ahead of source stepping as
  well as the shunts, which a 0.3 ns start of that segment's deck at slow confirmed (47 CPU s),
  where source stepping with more steps still failed.
- **Spine bench operating point at slow and 0 C.** After the latches gained input inverters, the
  spine bench's operating point failed at slow transistors and 0 C through gmin and source stepping.
  Fix: 1 Tohm shunts at every node (``rshunt``), which left every figure at typical the same to
  0.002 ps.
- **Comparison in control scripts.** ``let b = x > y`` redirects output in ngspice and gave
  non-integer error counts. Fix: ``gt``.
- **Bit released a cycle late at slow.** A release taken on the rising edge of rx_clk250 and
  sent straight to the bits reached them 0.75 ns (fast) to 1.42 ns (slow) after the 1 GHz edge
  two cycles before the reference's ck250 rose, because the two dividers and the ck250 driver
  take 0.45 to 0.95 ns rather than the 0.2 to 0.45 ns first assumed. The bit's retimer took it on
  the next rising edge at fast and one edge later at slow, so at slow the bit's ck250 ran 1 ns
  behind the reference's, and no 1 GHz edge splits a spread of 0.67 ns with margin. Fix: the
  reference line launches the release again on its own 1 GHz clock, on the rising edge where
  ck250 is high and ck500 low, which needed a ck500 output on the demux.
- **Launch flop without a hold path.** The first launch flop took the window as its data, so the
  release was a 1 ns pulse every 4 ns. Fix: its input is taken and (held or window), so it holds
  itself until demux_rstb falls.
- **The ck500 output slowed the word's clock to output.** The first ck500 inverter sat on hb,
  which also clocks the second divider through c5, and the demux bench's earliest clock to output
  at fast fell from 162.07 to 161.66 ps, under its 162 ps row. A 0.3u/0.15u inverter on hb still
  gave 161.91 ps, and an equal load on h moved it by 0.02 ps. Taking ck500 from h through two
  inverters (0.3u/0.15u, then 1u/0.5u) gave 162.08 ps, but at slow the window then opened only
  195 ps before the launch flop's edge, the flop took the release one 1 GHz cycle late, and the
  words at codes 16 and 31 fell outside the window (-192 and -553 ps). Fix: one 1u/0.5u inverter
  on h drives ck500b, which the release leaf's window gate takes directly in place of its own
  inverter, so the path from the divider keeps three inverters. The demux bench gives 162.11 ps
  at fast and 368.82 ps at slow against 369, and the window opens 337 ps before the edge at slow
  (``signoff sim`` of ``demux`` and ``demux_ref``).
- **Release close to the bits' edge at fast.** The launch flop's lightly loaded k1 ran 56 ps
  (fast) to 100 ps (slow) ahead of the demux's k1, and the release reached a bit only 0.16 ns
  after its rising edge at fast. Fix: two 1u/0.5u inverters at l=0.35u ahead of the driver, which
  put it 0.37 ns (fast) to 0.68 ns (slow) after that edge.
- **Retimers cleared too late in the reference bench.** With the die's reset released 1.75 ns
  into the run, before the first whole 1 GHz cycle reached the retimers at slow, the reference
  demux started from the operating point's latch states and its ck250 glitched. Fix: the bench
  releases the die's reset at 3.9 ns, mid-way between two rising edges at slow and fast.
- **A word bit that skipped a word in the reference bench.** With two lines a bit the bench left
  one word-bit edge unmeasured at sf and at typical (``signoff sim`` of the demux_ref bench on
  3821e2a, schematic). The slicer inputs alternated every 4 ns from a free-running source, so each
  bit took the value on its own side of the change. Between codes 30 and 31, q1's sample crossed the
  change and q1 moved from q0's group to that of q2 to q7, so it kept its level for one word inside
  the code 31 window. Three attempts, each in the bench's stimulus alone:

  1. Each slicer on its own input, retimed from a divider and flops on the even line's balance
     inverter, changing a flop delay after the other slicer's sample: 0 missing at sf and typical,
     but each input changed only 133 to 152 ps before its own slicer's next sample, which slower
     flops at slow would close. Slow and fast were not run.
  2. The same, with each input changing after its own slicer's sample: 0 missing at sf, slow and
     fast, and the inputs changed 315 to 660 ps from the samples, but at slow the bit's dividers
     left reset a cycle late (next entry).
  3. One input for both slicers, as in the slice, from two flops on the same clock, so that it
     changes between the even and the odd sample as a trained eye does: 0 missing at typical,
     slow, fast, sf, slow and 0 C, and sf at 0 C (on ef60db3). Its 4 ns alternation came from a
     ripple divider, which at slow and 0 C reached the two flops on different edges and left both
     inputs low for 0.85 ns at each change.

  Fix: the third, with the divider replaced by a twisted ring of four flops on the same edge. It
  leaves 0 missing at slow, fast, sf and slow at 0 C (``signoff sim`` of the demux_ref bench on
  a590ce5, schematic). The margins at codes 0, 16 and 31 are 208.71, 560.64 and 438.00 ps at slow,
  283.16, 475.04 and 658.48 ps at fast, 252.55, 506.03 and 616.22 ps at sf, and 227.04, 565.10 and
  454.04 ps at slow and 0 C. The input changes once every 4 ns, at least 58 ps before the odd sample
  and 429 ps after the even one at slow and 0 C (read from the run's waveform).
- **Slicer inputs changing at the even sample.** Once each slicer sampled at the end of its reset
  pulse, 0.19 ns (fast) to 0.36 ns (slow) after its clock edge, the reference bench's ring changed the
  slicer inputs just as the even slicer sampled them (the even sample 363 ps after the even line's
  edge at slow, the inputs starting to move 24 ps later). The word margins hardly moved, so no row
  showed it. Fix: two 1u/0.5u inverters at l=0.3u ahead of the ring's clock buffer. Read from the
  waveforms of ``signoff sim`` of ``demux_ref`` on 0a28dce (both slicers' ckb falling against
  v(inp)-v(inn), and the ring's clock edge in every cycle for the codes without a change), the inputs
  start to change at least 174, 107, 165, 147, 142 and 142 ps after the even sample and settle at
  least 115, 263, 144, 200, 203 and 209 ps before the odd one at slow, fast, slow and 0 C, fast at
  105 C and 1.14 V, sf and fs. The margins at codes 0, 16 and 31 are 207.57, 559.78 and 460.55 ps at
  slow, 272.48, 466.35 and 651.45 ps at fast, 224.01, 562.21 and 478.11 ps at slow and 0 C, 242.17,
  481.11 and 661.85 ps at fast, 105 C and 1.14 V, 242.31, 494.51 and 623.73 ps at sf and 243.28,
  504.91 and 630.50 ps at fs, with no edge missing.
- **Release retimer with no margin at slow.** With the second stimulus above, the bit's dividers
  left reset one 1 GHz cycle late at slow (release phase 990 ps), and the words at codes 16 and 31
  fell outside the rx_data window (-190.52 and -525.45 ps). At slow the release reaches the bit's
  first retimer about 318 ps before k1 rises, and the retimer's master latch takes about 313 ps to
  pass it (hand runs of the bench's slow deck to 24 ns, 5 ps step). The second retimer's master
  then has about 57 ps before k1 falls. Changing only the slicers' input timing (the second
  stimulus, clocked from the odd line's spare output) put the first master's output 33 ps after
  the edge and the second's 45 ps after k1 falls, while the stimulus circuit added beside the old
  inputs moved nothing. So whether a bit's divider leaves reset on one edge or the next depends on
  its data. Fixed by the next entry.
- **Release in the low half of k1 at slow.** The release driver's two slow inverters (1u/0.5u at
  l=0.35u) put the release at each bit 0.67 to 0.78 ns after a rising edge of its own k1 at slow, in
  the low half, where the first retimer's master was still passing it when k1 rose. The release path
  bench (``signoff sim`` of ``release_path`` on be819fc, 20 samples a corner) measured the master's
  output at mid-rail from -106.88 to 5.26 ps ahead of that edge on 14 slow samples, and the other 6
  never passed the release before the run's end. Run on to 12.8 ns by hand, those 6 were taken one
  cycle late (-723.63 to -687.91 ps). At fast the margin was 362.46 to 415.68 ps. Fix: the driver
  takes the launch flop's output directly, so the release reaches the bits 0.17 ns (fast) to 0.44 ns
  (slow) after the rising edge, while k1 is high. The master opens on the falling edge with the
  release at its input, and the row ``release_setup_margin`` (at least 100 ps) reads 209.19 to
  333.57 ps at slow and 361.10 to 408.34 ps at fast, 215.48 to 337.91 ps at slow and 0 C, and 316.97
  to 390.90 ps at fast, 105 C and 1.14 V (``signoff sim`` on 0a28dce, 20 samples each). The
  reference bench's margins at codes 0, 16 and 31 stay at 207.57, 559.78 and 460.55 ps at slow and
  272.48, 466.35 and 651.45 ps at fast, with the release phase at -43.94 and -25.76 ps (``signoff
  sim`` of ``demux_ref`` on 0a28dce), since every bit still leaves reset on the same edge.

Duty detector and trim
----------------------

- **Detector on both converter outputs.** The first detector compared the averages of the
  converter's out and outb, so it nulled where both had the same duty. Only out drives the spine,
  and outb carries a duty error of its own, so the spine's input was left 3 to 5.5 ps off in the
  detector bench, and the clock path bench gave -3.8 ps on out against -0.9 ps on outb at slow.
  Fix: the detector compares the spine's input with its own complement from a small inverter.
- **Detector threshold at fast transistors, 105 C and 1.14 V.** The inverter that makes the
  complement trips away from mid-supply there, and its output carries about 9 ps more high time
  than the complement of its input, so the threshold is about -4.4 ps against 2 ps (duty bench,
  extrapolated past the sweep's -4 ps end). Three attempts:

  1. The first detector, comparing the converter's out and outb, gave 3.9 ps at typical and
     5.5 ps at slow transistors and 0 C.
  2. The spine's input against its complement from a 1u/0.5u inverter meets 2 ps at the three
     corners (0.89, -0.37 and -0.88 ps) but not at this crossing.
  3. The spine's input against half the supply from two equal rhigh gave -0.89 ps at this
     crossing but -2.38 ps at typical, because the average of the converter's output is not its
     half-level duty once its edges are unequal.

  Fix, a fourth scheme: the spine's input against a reference, with a chopper that swaps the
  preamplifier's gates, and the logic's trim the mean of a search in each chop state, so the
  comparator's own threshold and offset cancel. The reference sits 2.5 mV under half the supply,
  the middle of where the converter's output averages to half a period over the corners (1.0 ps
  at fast, 2.4 ps at typical, 3.3 ps at slow, from the threshold search with an unshifted
  reference). The clock path bench's search then reads -0.36 ps at typical, -1.06 ps at slow
  transistors and 0 C, and 1.16 ps at fast transistors, 105 C and 1.14 V (``signoff sim`` on
  d87fcb3, schematic).
- **StrongARM kick on the averaging filters.** With the comparator's gates on the filter outputs,
  each clock edge moved them 230 mV and a decision left 47 mV between them at the next sample.
  Fix: a continuous-time preamplifier between the filters and the StrongARM.
- **Undecided detector decisions at slow transistors and 0 C.** The first bench read its
  decisions 27.5 to 43.5 ns after a half-supply start, while the filtered difference was still 28
  to 6 % from its final value (an 11 ns tail at that corner), so near the flip the decisions
  disagreed and two counted as missing. Fix: the bench reads the decisions after the filters have
  settled. The logic waits 16 words (128 ns) after each DAC code.
- **Detector offset from matching.** With a 4u/2u preamplifier pair the detector's offset had a
  sigma of 1.17 ps at typical and one of 20 samples reached -3.06 ps against 3 ps. The StrongARM's
  own offset behind a gain of about 4 was as large as the pair's. Fix: a 16u/2u pair, which raises
  the gain to about 7.5 and gives a sigma of 0.66 ps (worst -1.78 ps). Its gate load slows the
  filters' tail to about 24 ns at slow transistors and 0 C, still within the logic's wait.
- **Chopper with a small preamplifier.** With the gates swapped behind the filters, the 16u/2u
  pair's 250 fF of gate charge moved to the other side at each swap and took about 100 ns to
  restore, so a first 4u/0.5u pair with 200 fF on each filter end was tried. Its offset in one
  chop state reached 5 to 6 ps (duty_offset, two samples at typical), and at slow the clock lane's
  whole DAC range spans about 12 ps with only 2.4 ps of it below the balance, so one state's
  crossing would fall past code 0. Fix: the 16u/2u pair again, with the logic's settling words
  after the swap, 2u by 80u loads in place of 0.5u by 20u and a 4u/1u StrongARM pair. One chop
  state's offset then has a sigma of 1.11 ps and the chopped mean stays within 0.3 ps over 20
  samples at typical (the loads had given 1.2 ps of the 1.85 ps sigma before).
- **Trim timed out by an offset at slow.** Even at 1.11 ps sigma an offset can put one chop
  state's crossing past an end of the DAC range at slow, where the first chopped trim timed out,
  and its sense check at codes 0 and 127 found no sense once the straight state's crossing lay
  outside. Fix: the sense is counted in both chop states, and a search whose crossing lies past
  an end counts at that end, which moves the mean by half the overshoot (a few tenths of a ps at
  slow's 0.09 ps a code). Only both states past one end time out.
- **Threshold search that never settled.** The first chopped search started every run from half
  supply and swapped the gates inside the run, and the filters' difference still drifted 1.3 mV
  in the 60 ns before the decisions. Fix: one chop state a run, the reference's side at its
  operating point, and the clock's side started where the last run's filter ended, moved by the
  change of shortfall, so each run settles in 40 ns.
- **Undecided decisions from settling.** In the clean-clone run of ecdb77e the slow lane's model
  stopped, because its threshold search counted two runs undecided: the filters' last 0.3 mV of
  settling crossed the threshold between the three decisions of the run at -1.5 ps. Fix: each run
  takes the majority of its decisions, as the logic does, and only a q between 20 and 80 % of the
  supply or equal StrongARM outputs count as undecided. The same search then reads -1.83 ps with
  none undecided (the slow lane's header from that run).
- **DAC trim behind an AC-coupled converter.** The clock lane's DAC shifts the front end's level,
  and the converter's input coupling cancels most of that within about 15 ns. Once settled, the
  spine input's duty moves 0.11 ps a code at slow, 0.54 ps a code at slow transistors and 0 C, and
  -0.32 ps a code at typical, so a search with a fixed sense ran to the wrong end at typical. Fix:
  the trim counts the detector at codes 0 and 127 first and searches in the sense it finds.
- **Model's duty from an unsettled run.** The model's 8.5 ns clock run read the converter while its
  coupling was still settling, with the duty 40 to 100 ps off in the first cycles at codes 32 and
  96, and gave a step of 2.4 ps a code against 0.1 in the settled transistor runs. Fix: two 20 ns
  runs at codes 32 and 96, read after 15 ns.
- **Offset bench stopped on one sample.** After wire estimates went on the detector's inner
  nets, fast mismatch sample 19 of the offset ramp stopped at 275.59 ns, 70 ps after the clock edge
  of a decision, with a time step too small on the input node ckp, so two rows had no value and the
  sign-off run failed. Fix: the offset deck integrates with Gear. The same sample then reads
  0.16 ps.
- **Duty error behind the detector at the skewed corners.** At sf and fs the detector's
  threshold meets its row (0.37 ps at sf, -1.10 ps at fs, 0.40 ps at sf, 0 C and 1.14 V, -1.84 ps at
  fs, 105 C and 1.14 V) and the trim leaves the spine's input within 1.7 ps, but the slicers'
  clocks end 13.21, 11.05, 17.59 and 10.11 ps off against 10 ps (clock path bench on 0c64c2b,
  schematic with the extracted stage). The error arises behind the detector. Each inverter in
  the spine and the delay line moves the duty by twice its trip point's shift over its input's
  slew, and at sf and fs the trip points move with the NMOS against the PMOS. The stages
  alternate in sign, but their input slews differ, so the shifts do not cancel. A hand-run deck
  held clk_spine, one rx_delay at code 0 with its two slicers, and a driver of two 4u/2u inverters
  behind 50 ohm, on the schematic at typical, sf, fs, sf at 0 C and 1.14 V, and fs at 105 C and
  1.14 V. Taken from the spine's input, cko moved +1.4, -10.2, +11.4, -13.9 and +8.9 ps, and
  ckob's true-polarity duty moved -3.3, +7.7, -13.3, +7.3 and -14.8 ps. The spine's first stage
  moved it by -10 ps at sf and +13 ps at fs, and the splitter's first inverter by -11 and +13.5
  ps. Three attempts in the same deck:

  1. Both spine buffers twice as wide (8u/4u and 56u/34u): -6.9 to +15.4 ps on cko and up to
     16.2 ps on ckob.
  2. Only the spine's output stage twice as wide: +34.8 and -36.8 ps at fs.
  3. The delay line's output buffer twice as wide (4.8u/2u): -27.3 ps at sf and -32.9 ps at sf
     and 0 C.

  Each change moved the balance of the stages instead of removing it. A remedy would take the
  detector's input from the end of the clock path, a delay line's own output, so that the trim
  takes in the spine and the line. The DAC's reach is then the limit: at sf and 0 C the clock
  DAC's step is 0.141 ps a code (clock path bench), and the 66 codes above that trim reach
  9.3 ps of the 13.2 that cko needs. Still open.
- **No trim at slow transistors with low passives.** At slow_mos_low_rc the clock lane's DAC
  moves the spine's input by 0.0043 ps a code (against 0.93 ps a code at fast_mos_high_rc). Both
  searches of the trim then end past code 0, the trim times out and returns to code 64, and the
  slicers' clocks end 17.76 ps off against 10 ps. The detector's threshold there reads -2.60 ps
  against 2 ps (clock path bench on fa1ebb6, schematic with the extracted stage). The DAC trims
  the front end's level, and the converter's input coupling removes a level shift. Each
  inverter behind it biases itself at its own trip point, so only the limited waveform's shape
  carries the trim, and that authority ranges from 0.004 to 0.9 ps a code over the corners and
  crossings. A remedy would move the trim behind the coupling, as a current into the biased
  inverters' gates that sets the converter's crossing, with the detector at the end of the path.
  No attempt is recorded yet. Still open.

- **A trim with no authority, dropped.** The clock lane's DAC trims the duty through the front
  end's offset ahead of the converter's input coupling, which removes most of it: 0.091 ps a code
  at slow (about 11.5 ps over the whole range, the nominal trim ending at code 6) and 0.0043 ps a
  code with the passives at best case against slow transistors, where the trim timed out and left
  17.8 ps at the slicers. In the lane at slow with two fixed-seed mismatch samples (seed 11) the
  trim timed out on the first sample (shortfall 7.85 ps) and ended at code 121 on the second, and
  a timed-out trim raised train_fail. Fix: the detector, the trim and their rows are gone. Each
  slicer's phase is now trained on its own eye (Bit clocking below), which takes the forwarded
  clock's duty error off the timing path, and the clock lane's DAC stays at mid-code.

Bit clocking
------------

- **One line for both slicers.** Each bit's line clocked the even slicer on its output and the
  odd one on the complement, and nothing trimmed a bit's own line. Its 16 loaded stages are
  0.8u/0.4u at 0.13u (NMOS Vt sigma about 17 mV), and one line at code 16 behind the spine with 18
  fixed-seed samples put the odd edge off half a period from the even one by a sigma of 19.8 ps at
  typical (worst 48.2 ps) and 34.1 ps at slow (worst 81.2 ps). The sweep counted both slicers
  together and centred the union, so each slicer ended about half that error off its eye, against
  10 ps in the timing budget. Matching alone would need about 100 times the line's area. Fix: two
  lines a bit, each with its own 5-bit code. The sweep steps both together and counts each slicer
  on its own bits with the squared PRBS7 recurrence (d[i] = d[i-12] ^ d[i-14]), and each slicer
  takes the middle of its own passing run. The bit_clock bench holds the residual over 20 samples
  at each corner.
- **A second eye for the odd slicer.** At slow the 32 codes span more than one UI, so a slicer can
  see two passing runs, and the odd slicer taking its own longest run could land a UI away from
  the even one, which no slip repairs. The logic bench's first case for it placed the eyes by a
  fixed formula and, with whole-code steps, the even slicer took the second eye too, so the case
  tested nothing. Fix: the odd slicer keeps its two longest runs and takes the one whose middle
  lies nearer the even slicer's code, and the wide_step case searches for skews where the odd
  slicer's own longest run is a UI from the even one's. On a copy of the logic without the rule
  that case fails with 20 checks (8 bits in the wrong eye).
- **Slicer window set by its line's duty.** The StrongARM evaluated while its clock was high and
  reset while it was low, and the demux took the even decision on k1 falling, so each slicer had its
  own line's high phase to decide, which nothing trims. On eight mismatch samples at slow the
  slicer clocks' high time ran 404 to 548 ps at code 16, and the limiting-stage bench at slow with
  its resolution slicer's clock high for 409 ps resolved none of its steps (20 mV at the slicer left
  q at 0.525 V at the clock's fall), where 500 ps resolved 0.277 mV at the pad. Two schemes came
  before the fix:

  1. A fixed reset pulse after each clock edge (three inverters and a NOR, 0.19 to 0.35 ns) and
     evaluation until the next edge (1f2ce6b). Each slicer then sampled at the pulse's end, so every
     eye moved down by the pulse (the model put the fast eye at code 0.6, at the end of the range),
     and the demux needed its clock held back by four inverters to take a decision a period on.
  2. Slicer clocks from the line with 2u resets (4f1ff23). The resets cleared the latch's nodes in
     150 ps at fast and 260 ps at slow, longer than the clock's low time, so the next 5 mV decision
     followed the last.

  Fix: each line makes a clock for its slicer that falls as a tap behind n15 rises and rises with
  the line's own output (a NAND of the tap and the complementary output), and the slicer's resets
  are 3u (65 ps at fast, 120 ps at slow). A slicer samples on the line's own edge, resets only for
  the last few stages' delay before each sample, and decides until then, whatever the line's duty.
  The demux takes the even decision on the next rising edge of k1 and the odd one on k1 falling a
  period after its sample. The bit clocking bench reads every slicer's time to decide, from its
  sample to the earlier of its next reset and the capturing edge less the capture latch's setup
  (250 ps, latch_setup bench), over every training of the two codes. Its shortest over 20 samples
  is 716.5, 665.2 and 728.0 ps at typical, slow and fast, with resets of 90 to 312 ps (``signoff
  sim`` of ``bit_clock`` on 865705b), and 646.6 ps at slow transistors and 0 C (crossings record).
  The row slicer_decide holds it at 640 ps, the time at which the limiting-stage bench's
  resolution slicer now reads its decision, so the resolution rows hold at that crossing too. The
  heavier resets cost the slicer 25 ps on its 5 mV decision at slow (505 ps, Slicer resolution at
  slow).
- **Residual read between five codes.** The bit clocking bench ran codes 0, 8, 16, 24 and 31 and joined
  them with straight lines, so a single step's unevenness under mismatch (about 2 ps at slow) never
  reached the residual, whose slow figure sat 0.4 ps under its row. Fix: the bench steps one code a
  clock cycle through all 32 codes, from XSPICE flops that sense the line's own nodes and switch
  each unit just after an edge has passed it, in 39 ns a sample, and the script trains both
  slicers on the measured curves as the logic does. Its targets run between the even codes 8 and
  24, which hold the codes that the lane trains at every corner.
- **Residual from runs cut off at an end.** With two lines a bit, training still left a slicer
  34.31 ps off its eye's centre at typical, 29.85 ps at slow and 35.82 ps at fast against 24 ps
  (bit_clock on e7e89ca, 20 samples, sample 6 at each). Every sample over 24 ps had a passing run
  cut off at code 31 near the top of the target sweep, whose middle leans away from that end. Over
  the targets that cut off no run the worst was 17.4, 23.6 and 12.8 ps. Three attempts:

  1. Unit loads of 0.15u by 0.36u gave 36.8 ps at fast (20 samples).
  2. Halving the two lines' offset, applied to the measured delays, gave 20.0, 23.6 and 30.0 ps.
  3. A step 1.2 times longer, applied to the measured delays, gave 22.0, 24.2 and 31.8 ps.

  A sweep that places a cut-off run by the window's width from its open end gave 17.8, 23.6 and
  19.3 ps on the same delays. Fix: the timing budget carries the clipped-run bias (17 ps) on a
  line of its own. The residual row reads the targets whose runs stay inside the range, and a
  second row holds every target against 41 ps. At every clock crossing the two give 17.00 to
  23.62 ps and 38.36 ps at worst (bit_clock, 20 samples, recorded with bb53ddf).
- **Odd run cut off at code 31 under mismatch.** At slow the odd eye sits 3 to 6 codes from the
  even one, so for eyes with the even code near 24 the odd run ran past code 31 and its middle
  leaned inward by half of what was cut. slicer_residual_clipped read 57.51 ps on sample 6 against
  41 ps. Fix: after the odd slicer's run is chosen, a slicer whose run touches code 0 or code 31
  is placed from the run's inner end by the other slicer's run length, when that run touches
  neither end and is longer. At the top the code is the run's start plus (n - 1) >> 1, at the
  bottom its end less n >> 1, held to 0..31. The sweep derives both ends from the middle and
  length that it already keeps, so it gained no state. The residual script with the new rule, on
  the 20 slow waveform sets of the bit_clock bench, gave a clipped residual of 34.02 ps at worst
  (sample 6), and the residual over whole runs stayed at 22.03 ps. A run that starts at code 0
  without being cut can be moved a code the wrong way when the other line's steps are shorter,
  and sample 15 rose from 22.03 to 31.24 ps. The logic bench's clipped_run case puts the odd eyes
  4 to 6 codes above the even ones on even bits and below them on odd bits. Without the rule it
  fails with 17 checks (every odd code 2 or 3 codes off), and with it the full logic bench ends
  with 0 failures in its 14 cases (signoff sim of the logic bench on typical numbers). On the
  bench as committed, with each slicer's clock input in place of the whole slicer, the clipped
  row reads 33.75, 35.09 and 39.77 ps at typical, slow and fast, and the residual row 16.58,
  22.15 and 14.04 ps (20 samples each, ``signoff sim`` of ``bit_clock`` on 865705b). At fast,
  where the 32 codes span less than a UI, both runs are cut off for some targets and stand.
- **Eyes at both ends of the range at slow.** With the unit loads of 23151fe the 32 codes span
  about 640 ps at slow, against the 736 ps that a UI and a passing run need so that every skew
  leaves one whole run. The lane at slow on two mismatch samples (``make lane-mismatch``, seed 11,
  on 0ff1d61) trained the nominal run at 25/25 and one sample at 24/24 with 0 errors, but the
  other sample's eyes sat at about 3.5 and 28.5 codes. Both slicers' runs were cut off at code 0,
  so the sweep could not place them from a whole run, and training left them 65.1 and 52.3 ps
  after the eye's centre (codes 6/6). That run made 2 errors in 254 bits, on received bits 8 and
  84 of the second run, with 130.2 ps of slicer margin. Which of the offset, the pattern or the
  slicer's resolution turned those two bits was not isolated. The slow lane's codes also lie
  outside the residual rows' targets (8 to 24), and widening them to 6 to 25 takes the clipped
  figure to 50.06 ps at typical and 49.64 ps at fast on the same samples. Not fixed. A wider range
  at slow brings back the larger step, so the fix lies in where the clock path puts the eye at
  each corner or in a sweep that places a run cut off at both slicers.

Lane and runner
---------------

- **Error check matched figures.** The deck runner's case-blind match of ``Error`` at a line
  start took a printed ``errors = 0`` as an ngspice error. Fix: the word must end there.
- **CI over its hour.** With the bit clocking on every code, the release path, the clock stop and
  the converter's rest, the clean-clone CI of 14bfb78 ran 3,842 s. A sixth off each bit clocking
  sample (the slicers' clock inputs in place of whole slicers, and a 39 ns run), a 25 ps step in the
  clock-stop bench, six halvings in the converter's rest search, the far divider at slow alone and
  the flow on two threads brought the CI of b463b43 to 3,901 s, still over, at 27,500 CPU s. The
  flow on two threads ended at 3,662 s, beside block benches ending at 3,811 s, so the run is
  bound by processor time. Not fixed. It needs about 2,500 CPU s less.
- **Lane too slow for CI.** The first whole lane, 254 bits in one run with a 5 ps print step,
  ran at about 16 CPU-s per ns, because ngspice caps its internal step at the print step. Fix:
  a 25 ps print step and the KLU solver (about 9 s per ns, the front-end output within 8 mV of the
  5 ps run), and the 254 bits split into two runs of 127 side by side.
- **Delay span read modulo a UI.** The first code choice compared sampling phases at codes 0 and
  31 modulo one UI, and the 430 ps span at typical read as almost nothing. Fix: the span is taken
  from edge times in a short run of the spine and two delay lines.
- **Victim offset read a bit off.** The first lane on trained codes read the victim's offset as
  28.4 mV, against about 4 mV, because the eye centre is returned modulo one UI and the midpoint
  sampled the neighbouring bit. Fix: the midpoint tries whole-bit shifts of -1, 0 and +1 and keeps
  the one with the open eye, and a closed eye fails the bench.
- **Model stopped at slow.** After the driver's pre-driver grew, the transmitter pad crossed its
  mid level 310 ps after the bench edge at slow, 10 ps past the model's search window, and the
  slow lane stopped in the model's step run. Fix: the window reaches 600 ps past the edge.
- **Operating point of the lane.** Direct Newton, dynamic gmin and true gmin stepping all failed
  before source stepping converged, at 45 CPU s a run. Fix: ``gminsteps=0`` goes straight to
  source stepping, 15 CPU s for the same operating point.
- **Lane's operating point at slow and 0 C on two lines a bit.** The probe deck's first operating
  point failed with 1 and with 10 Tohm shunts (lane at slow transistors and 0 C, make
  crossings-layout on 3821e2a). In hand runs of that deck 100 Tohm found it, while 100 Gohm, no
  shunt, and more gmin and source steps did not. Fix: a third try with 100 Tohm. The lane at that
  crossing then trained to codes 8 and 9 and made 0 errors in 254 bits (signoff sim of b956058).

Offset bench
------------

- **A transient per search step.** Deciding every step with the transistor slicers in a
  transient took 150 s a sample. Fix: the slicers' thresholds are read once from a slow pad ramp,
  each step is an operating point compared with them, and only the final count runs the slicers.
  This holds because the DAC adds current at the pad only, so a threshold read as a pad level is
  the same at every code.
- **Probe still ramping.** The final count's transient still carried the ramp on the probe
  current, so the pad sat 1.4 mV off and two samples miscounted. Fix: the probe returns to zero
  after the ramp.
- **Out-of-range sides swapped.** The first deck flagged the wrong end against the logic. Fix:
  code 0 with every decision 1, or code 127 with every decision 0.
- **Trimmed offset at fs, 105 C and 1.14 V.** In the 20-sample run the trim leaves 8.81 mV
  (sample 8, park gap 6.55 mV) and 8.03 mV (sample 16) against 8 mV, with 7.44 mV at fs and 27 C.
  The calibration lands on the park level, and the front end's data threshold sits 5.61 mV from it
  there. Over all the 20-sample and 4-sample runs the parked search alone left -4.0 mV (sf) to
  +8.8 mV (fs, 105 C and 1.14 V) after trim.

  A last step on live data that takes the middle of the error-free DAC codes was analysed first
  and not built, for three reasons:

  1. The slicers decide on a sign, behind a front end that is monotonic, so the error-free codes
     are bounded by the pad's own levels. Their middle is the middle of the pad's eye, not of the
     front end's output, which the offset row reads. With the line held high and low, the offset
     deck (hand run with the pad's levels printed, nominal sample) puts that middle 1.85 mV under
     the park level at fs, 105 C and 1.14 V, where the data's threshold is 5.6 mV under it, and
     2.9 mV under the park level at sf, where the data's threshold is 2.45 mV above it. The step
     would leave 3.75 mV at fs, 105 C and 5.36 mV of the other sign at sf, before mismatch.
  2. At the eye's centre the eye at the pad is 155 to 170 mV (the model built from the
     transistor runs in the lane folders of a clean-clone run of 0c64c2b, at the three
     corners). The DAC reaches 60 to 80 mV either side, so every code would be error-free.
  3. Two edge searches take about 12 counts of 1024 decisions, about 7 us. Only 3.5 us are left
     under the 50 us training limit.

  Fix: a calibration target. The logic moves a code in range on by two codes (2.0 to 2.5 mV)
  after the parked search, stopping at code 127, and the offset bench does the same. The target
  is the middle of that spread. The nominal sample at fs, 105 C and 1.14 V goes from 6.36 to
  4.66 mV (``signoff sim`` on fa1ebb6). The 20-sample runs on fa1ebb6 (``make crossings``
  targets, schematic with the extracted stage) give at most 5.39 mV at sf and fs, and 7.04 mV
  at sf, 0 C and fs, 105 C, both at 1.14 V (sample 8 at fs, 105 C), against 8 mV.
- **Time step too small at sf and 0 C.** Mismatch sample 7 of the 20-sample run at sf, 0 C and
  1.14 V stopped at 17.49 ns, during the ramp, on the pad's ESD diode. The run's three rows then
  read as not measured. The other 19 samples gave at most 3.27 mV after trim. Fix: the deck
  integrates with Gear. The same sample, run by hand on the old deck with Gear, reads 1.34 mV
  with no error. At fs, 105 C and 1.14 V the nominal sample moves by 1 uV. All 20 samples at sf,
  0 C and 1.14 V then ran on fa1ebb6.

Rate of 2.5 Gb/s
----------------

The lane at 2.5 Gb/s made 0 errors in 254 bits at typical (lane_2g5, signoff sim of e8aaac3). The
block benches at that rate (``make rate-2g5``, each 2 Gb/s deck with every time scaled by 0.8,
signoff sim of 37a7df7) pass at typical and fast and fail at slow in three blocks. None is mended,
because the row is held at typical only and each change would move every 2 Gb/s row of its block.

- **Transmit tree at 1.25 GHz.** 35 of 128 bits were wrong at slow with 159 mV of pad margin. The
  4:2 stage's outputs reach the half-rate latches 95 ps before the edge that takes them, against
  328 ps at typical.
- **Demux retiming at 1.25 GHz.** 7 of 48 bits were wrong at slow, where the 2 Gb/s bench gives
  none. The second flop of each bit's retiming chain gets its input 174 to 192 ps before its edge
  in a 400 ps half period, and its clock to output spreads from 164 to 371 ps (131 to 145 ps at
  typical).
- **Slicer in a 400 ps clock-high time.** 5 mV takes 478 ps at slow against 406 ps, so each 5 mV
  decision is still open when the demux latch closes. The three attempts under the slicer's
  resolution at 2 Gb/s reached 355 ps at best.

Logic
-----

- **Icarus popcount.** ``$countones(a ^ b)`` returned 15 for a one-bit difference, so the Gray
  step monitor counted every override step as a jump. Fix: the difference goes into a variable
  and is tested with ``x & (x - 1)``.
- **Bench too slow.** The first bench took 6 CPU minutes a case, with PRBS functions looping per
  bit and clock and the stand-in working bit by bit. Fix: time-ordered histories, 512-bit line
  slices and a noise table, 15 to 30 s a case.
- **Over the cell plan.** The first logic mapped to 21,699 cells against 12,000. Fix: one PRBS
  window for all bits, the checker on the raw stream, slips as a byte then a bit select, and the
  deskew sweep and error counts served one bit a clock (11,634 cells in a Yosys mapping).
- **Unroll limit.** Seed functions called in reset code hit the synthesis front end's unroll
  limit. Fix: the seeds are local parameters.
- **A restarting die trained on live data.** A START or a reset of one die left the far die in
  DONE sending PRBS7, so the restarting die's calibration counted live decisions and walked every
  DAC code toward 0 with no flag. The stand-in applied DAC and offset only to parked bits, so no
  case saw it. The logic bench's restart cases on the old RTL end with DAC codes 34 to 97 against
  68 to 75, and with the far die still in DONE. Fix: a restart holds the die's forwarded clock off
  for 1 us, every state after the clock wait returns to it and parks its line when the far clock
  stops, and the stand-in applies DAC and offset to every decision.
- **Stale sweep result after a restart.** The first restart fix retrained in 24 us, because the
  sequencer read the previous training's sweep_finished in the clock that its new start was
  issued, and kept the old delay codes. Fix: the sweep's result is taken only once its start has
  gone.
- **Untrimmable bit passed the sweep.** With DAC and offset on every decision, a bit pushed past
  the DAC range decides all zeros, which the self-synchronising checker counts as error-free at
  every code, while the other out-of-range bit failed alignment and set ALIGN_TIMEOUT. Fix: a bit
  with its calibration time-out keeps delay code 16 and is left out of alignment.
- **A receive word clock that could not start.** rx_clk250 came from the reference line's
  divider, released with every bit's divider on demux_rstb, which the sequencer held low until
  the far clock was detected, and the detector counted beacon edges made on rx_clk250. So no
  beacon ever came and the die failed with CLOCK_TIMEOUT after 20 us. The bench's stand-in ran
  rx_clk250 whenever the far clock ran, so no case saw it. Fix: the reference divider runs from
  the die's reset alone, the bits' dividers are released from the rx_clk250 domain once every code
  reads 16, and the stand-in makes rx_clk250 only after the die's reset and a two-edge retime. The
  old release, applied to a copy as ``tests/cases/old_release.patch``, now ends in the clock
  time-out with 77 failures.
- **An aborted duty trim left the clock DAC at an end code.** A restart during the duty trim's
  sense step left the clock lane's DAC at code 0 or 127 until the next trim. Fix: an abort returns
  the code to 64; the lane and the clock path bench run the clock lane at codes 0 and 127 and
  count its swings.
- **The logic bench read its codes mid-search.** A case ended as soon as train_fail rose, and a
  duty time-out at about 6.3 us left every DAC code two steps into its search. Fix: a case runs on
  to DONE or FAIL.

Logic flow
----------

- **Routing that started from thousands of violations.** With CORE_UTILIZATION 50 and
  PLACE_DENSITY 0.60 the placer packed the cells in the middle of the core and left its corners
  empty; detailed routing started from about 3,200 violations, mostly on Metal2, and took about
  an hour of CI's critical path. Fix: utilisation 40 and density 0.45, which spread the cells over
  the core (see the README's CI section for the run). Utilisation 50 with density 0.55 left one
  violation that the router did not clear in 32 minutes.

- **Receive count missed 250 MHz at slow.** The checker, the byte's popcount and the 11-bit adder
  of each lane's counter sat in one rx_clk250 cycle, which missed setup by 1.35 ns at slow after
  placement. Fix: each byte's count is registered before it is added, and a window's last byte is
  added with the acknowledge.

Model
-----

- **Clock run settling.** The converter in the model's clock run took about 8 ns to settle
  because the line's mean stepped when the driver started. Fix: the driver is held parked until
  the clock starts.
- **A fault that crashed the bench.** A front-end fault stopped the clock lane toggling and the
  model bench failed on the clock run, which is no catch. Fix: the model bench runs only the data
  path.
- **Closed eye from unsettled responses.** A long-channel follower gave an eye of -237 mV, but its
  responses were still 21 % from their final level at the end of the window. Fix: the model
  refuses any response more than 1 % from settled, and the windows are 6 ns.
- **Skew without the stages.** The first skew left out the data's delay through the limiting
  stages (167 ps at typical). Fix: added.

Limiting stage layout
---------------------

- **Gate bar across two rows.** The tail's two 56-finger rows share one vbp poly bar, which at
  first touched both rows' Activ (Gat.d, Cnt.f). Fix: 0.66 um between the rows, so that the
  bar runs between them clear of both.
- **Implant gaps and notches.** Neighbouring PMOS left pSD gaps under 0.31 um (pSD.b), and the
  guard ring's corners left pSD notches. Fix: one pSD shape over each group of neighbouring PMOS,
  and one over each ring bar.
- **Plain capacitors refused by LVS.** The schematic's named wire estimates are plain C, which
  the match treats as ideal elements. Fix: the extraction replaces them, and the bias line's
  estimate (the route from rx_bias) moved to rx_bit and rx_clock, where pb is routed.
- **vdd shorted to vss.** The vss wire to the start-up PMOS's gate ran in Metal2 across Metal2
  columns over the vdd taps. Fix: those columns were dropped.
- **A source off its strap.** The constant-gm PMOS diode's 4 um fingers ended 6.2 um from the vdd
  strap, so its sources were open. Fix: the strap extended.
- **Supply joined only through the well.** The top vdd strap reached the row straps only through
  the n-well, which netgen matched and sign-off refused. Fix: Metal2 drops at both ends of the
  well join them.
- **Buried layer too close.** Two ntap rows' nBuLay stood 0.6 um apart on the same net (NBL.b).
  Fix: the top tap row overlaps the columns' nBuLay.
- **A flat netlist too slow for the lane.** Magic writes each of the 202 fingers of a stage as a
  device of its own, and the limiting stages' transient at slow ran over 14 minutes on it against
  about 3 on the schematic; the lane holds four stages. Fix: ``layout/merge_fingers.py`` merges
  fingers that share every terminal and size into one multiplied device with the fingers' junction
  totals, and keeps every extracted capacitance. The stage's gain at 1 GHz is the same to four
  digits on both netlists (2.619 at slow).
