Design review findings
======================

The plan was reviewed before design started, and the design again after the first lane, after the
trained lane with the drawn stage, after the flow and the skewed corners, and after the two lines
a bit. The plan's addition for the data port, the clock stop and lane repair was reviewed before
any design work on it. Each finding was shown with a failing case. The tables give what was done
and the run that covers it now.

Unless a row names another run, the cover is the sign-off run inside the clean-clone CI run of
3821e2a (``signoff run`` on both configurations), written "CI of 3821e2a" below. Crossing records
name the commit whose runs they hold. Where nothing covers a finding, the row says so.

Plan
----

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Id
     - Failing case
     - Severity
     - What was done
     - Covered by
   * - R1
     - Front-end levels left out the trace's DC resistance. On a low bit the front-end output rose
       to 0.79 to 0.98 V, the termination rose to about 130 ohm and the follower's sink cut off.
     - Serious
     - Levels derived from the pad with the trace. The front end is designed at pad low, mean and
       high, with a passive termination beside the inverter, a longer-channel NMOS and an L of
       about 1 um follower on an rppd load (4b07770). The model takes full-swing rising and
       falling step responses.
     - ``fe_op`` at every corner and both crossings, CI of 3821e2a: with the line parked every
       front-end device keeps at least 228.8 mV (``fe_headroom``, fast). With the line held low
       the PMOS leaves saturation (10.6, 48.8 and -45.9 mV at typical, slow, fast), which the
       model's step responses include, so no row holds that state. ``rl`` holds return loss in
       the three line states, worst 13.72 dB. The front-end eye (129.93 mV at slow) and the
       model's agreement (8.97 % at worst) in the lane.
   * - R2
     - A PRBS lock at code 16 before deskew sampled on the transition at slow, so every bit timed
       out.
     - Serious
     - No separate lock. The sweep counts errors at every code, and a bit with no passing run gets
       its deskew time-out.
     - Logic bench case ``no_pass`` (deskew flag), CI of 3821e2a. Each lane runs the logic on its
       corner's model and trains codes 18, 7 and 16 at typical, slow, fast (CI of 3821e2a).
   * - R3
     - The out-of-range bit could not time out, because a seven-step search always ends.
     - Serious
     - The bit is counted once more at its final code, and an end code with every decision on one
       side sets the flag and returns the DAC to mid-code.
     - Logic bench cases ``out_of_range`` (flagged) and ``inside_range`` (not flagged), row
       ``logic_cal_timeout``, CI of 3821e2a. The offset bench runs the same search on 20 samples
       a corner.
   * - R4
     - Training across two dies ran open loop under reset skew and with no forwarded clock.
     - Serious
     - Park forced by reset, sequencer and time-outs on the local clock, a forwarded-clock
       detector starts both schedules, each pattern held for the far step plus a guard.
     - Logic bench cases ``reset_skew`` (resets 5 us apart, trains) and ``no_clock`` (clock
       time-out), CI of 3821e2a. RTL only: no transistor bench runs two dies.
   * - R5
     - Word alignment on a repeated training word was ambiguous when bits picked eyes one UI
       apart.
     - Serious
     - Alignment reads each bit's PRBS7 phase, and the slip covers 0 to 31 UI.
     - Logic bench case ``one_ui`` (bits one and two UI late), CI of 3821e2a.
   * - R6
     - A binary delay code could swallow a clock pulse at the 15 to 16 step.
     - Serious
     - Gray code decoded inside rx_delay to 31 equal unit loads, changed one step at a time.
     - ``delay_steps`` at every corner, 0 divider edges lost, CI of 3821e2a. Every logic bench
       case fails on a delay-code change that is not one Gray step.
   * - R7
     - At fast the sweep could centre at the edge of the eye.
     - Serious
     - D0 set from transistor runs, step of 11 to 12 ps at fast and at most 27 ps at slow, and
       the clipped-run bias in the timing budget.
     - Lane at every corner, CI of 3821e2a: codes to spare 18 and 13, 7 and 24, 16 and 15.
       ``deskew``: 378 ps at fast, largest step 23.58 ps at slow. ``slicer_residual_clipped``
       holds the clipped-run bias (35.82 ps against 41).
   * - M1
     - PRBS7's odd period gave each half-rate slicer only half the patterns.
     - Moderate
     - The lane compares 254 bits in two runs, the second one bit past a period.
     - Lane at every corner, 254 bits, CI of 3821e2a.
   * - M2
     - Clock duty error of 26 to 66 ps against a 10 ps budget.
     - Moderate
     - Driver high and low resistances matched within 5 %. The duty detector and trim that
       followed went with V4's fix: each slicer is trained on its own line, which takes the duty
       error off the timing path.
     - ``driver_balance`` at every corner and both crossings (4.55 % at worst), and
       ``slicer_residual`` on 20 samples a corner (23.615 ps at slow against 24), CI of 3821e2a.
       The bit clocking at every clock crossing (recorded in bb53ddf).
   * - M3
     - Clock crosstalk onto its neighbours was a tone locked to sampling.
     - Moderate
     - Grounded guards beside the clock trace.
     - Not covered. The guarded clock line is a ladder of its own in the package model, with no
       coupling to the data lines, so the clock's crosstalk onto them is neither modelled nor
       measured.
   * - M4
     - Systematic offset of about 46 mV with mismatch against the DAC range.
     - Moderate
     - DAC range at least 55 mV with its unit current tracking the termination, measured with the
       lane's termination.
     - ``dac_range_budget`` at every corner (57.51 mV at slow) and ``offset`` on 20 samples a
       corner (4.14 mV at worst after trim), CI of 3821e2a.
   * - M5
     - Multi-bit codes through two-flop synchronisers could arrive as 0 or 31.
     - Moderate
     - Held data with one synchronised toggle.
     - Every logic bench case checks each delay-code change for a single Gray step, CI of
       3821e2a. The flow's SDC bounds the crossings to one period of the receiving clock.
   * - M6
     - An asynchronous divider release reached 17 lines spread by about 60 ps.
     - Moderate
     - The release is retimed in each demux on the rising and then the falling edge of its 1 GHz
       clock, after the reference line launches it on its own 1 GHz clock (see V1).
     - ``demux`` at every corner and ``demux_ref`` at slow and fast (0 edges unmeasured, 209 ps
       at least), signoff sim of a590ce5. At every crossing on the bench's present stimulus 0 edges
       unmeasured (a590ce5, crossings record). Row ``release_setup_margin``: the bit's first
       release retimer passes the release 209.19 ps or more ahead of its edge on 20 samples at
       slow and fast, signoff sim of 0a28dce (Design failures, Release in the low half of k1 at
       slow).
   * - M7
     - Demux and serialiser handovers were timed nowhere.
     - Moderate
     - Both are constrained in the flow's SDC from the block benches' clock-to-output figures at
       slow and fast, which are rows.
     - Rows ``demux_ck_to_q_*`` and ``tree_d_to_q`` and the flow's slack (0.2039 ns setup,
       0.0529 ns hold at worst), CI of 3821e2a.
   * - M8
     - The timing budget mixed whole-eye and one-side terms.
     - Moderate
     - One side at a time.
     - The residual rows read one side (24 ps, and 41 ps with the clipped-run bias). The budget
       itself is not a run.
   * - M9
     - The flow's run time at 15,000 cells threatened CI.
     - Moderate
     - The flow starts first and its time is recorded. The logic fault is caught on the Icarus
       bench. The plan's 12,000 cells were not held.
     - Flow in CI of 3821e2a: 2,151 s wall, the critical path of a 2,499 s run, 0 violations.
       The logic routes 20,427 cells, 70 % over the plan, and nothing shrinks it yet.
   * - M10
     - The energy table left out the parked replica.
     - Moderate
     - The replica is counted in the receive data path.
     - The lane takes the replica from the receive bit's supplies: 11.694 pJ/bit at typical, CI of
       3821e2a.
   * - M11
     - The spine drives 17 delay lines, not 16.
     - Moderate
     - clk_spine carries the other lines' input stages as real loads, now 33 lines with two a
       bit.
     - ``spine`` at every corner (rise 128.1 ps at slow against 150) and the lane, CI of 3821e2a.

First lane
----------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Id
     - Failing case
     - Severity
     - What was done
     - Covered by
   * - L1
     - The replica's trace resistor was 47 ohm with its rppd heads, so the dummy input sat 7 to
       11 mV above the signal pad's park level.
     - Serious
     - rppd w=8u l=0.65u, about 30 ohm with its heads, in rx_bit and rx_clock (4b07770).
       Benches stand the package trace as a plain 30 ohm.
     - ``fe_op`` prints the resistor (29.8, 31.7, 27.9 ohm) and ``fe_replica_level`` holds the
       dummy input within 3 mV of the park level (-1.88 mV at worst), CI of 3821e2a.
   * - L2
     - With the line held low Rin rose to 75, 87 and 102 ohm, and return loss fell to 8.5 dB at
       slow transistors and 0 C. The parked reading hid it.
     - Serious
     - A passive termination of about 180 ohm to 0.68 V beside the inverter, and an l=0.5u NMOS
       (4b07770). The return-loss bench reads the worst of the line low, parked and high.
     - ``return_loss`` at every corner (13.72 dB at worst) and at both crossings (13.18 and
       16.90 dB), CI of 3821e2a. Passives against transistors 14.13 dB and the skewed corners
       15.35 dB at worst (crossings record of 3821e2a).
   * - L3
     - Estimated wire loads were missing from most leaves.
     - Serious
     - Every leaf carries named wire estimates with their basis (io_pad its pad metal, the drawn
       stage its extraction).
     - Every bench and the lane run with them. That each leaf has them was read in the netlists
       of 3821e2a. No check enforces it.
   * - L4
     - The lane took its transmit latency from a table keyed by corner name and tied both DAC
       codes, so it could not run at a crossing or on trained codes.
     - Serious
     - The latency is read from the lane's own probe run, and both lanes' DAC codes and the delay
       codes are inputs of the lane script.
     - Lane at every corner on trained codes (latency 4.97, 5.24, 4.79 ns), CI of 3821e2a. Lanes
       at four crossings on two lines a bit (b956058, crossings record) and with two mismatch samples at slow
       (recorded in ee138cb).
   * - L5
     - Offset trimmed against the parked line missed the data's threshold by 3 to 17 mV.
     - Serious
     - The front end keeps the data's threshold within 3 mV of the park level at the locked
       corners, offset is referred to that threshold, and calibration moves on by a target of two
       codes (fa1ebb6).
     - ``fe_data_threshold`` at every corner and both crossings (-2.94 mV at worst) and
       ``offset_trimmed`` (4.14 mV at worst), CI of 3821e2a. Not met with the passives against
       slow transistors (-3.37 mV) and at fs (-4.82 and -5.61 mV), in the pending list. The
       trimmed offset still meets 8 mV there (7.04 mV at worst, crossings record of 3821e2a).
   * - L6
     - The project's tests repeated rows of the sign-off, with a corner header and figure parser
       of their own.
     - Serious
     - Block budgets are project rows of the sign-off configuration, one-bench runs use
       ``signoff sim``, and the deck runner is gone.
     - ``signoff run`` holds 123 rows, CI of 3821e2a. pytest (422 tests) keeps to the project's
       own Python.
   * - L7
     - The lane cost about 5.5 CPU seconds per simulated ns, and more runs were coming.
     - Serious
     - Source stepping straight away for the operating point, shorter preambles and tails, a
       shorter probe with quiet aggressors, and CI's wall time recorded at every landing.
     - CI of 3821e2a: 2,499 s wall, each lane 1,541 to 1,914 s at 7.0 to 8.8 CPU s a simulated
       ns (its own figure, ``cpu_per_ns_s``).
   * - LM1
     - The cross-coupled pairs ran on the reference current while the load is rppd, so the
       peaking pair reached a loop gain of 0.98 at fast transistors, 0 C and worst resistors.
     - Moderate
     - Cross-coupled tails from a local constant-gm reference whose resistor is made of
       load-resistor units (424d82b).
     - ``la_loop_gain`` at every corner and both crossings (0.82 at worst), CI of 3821e2a.
       Passives against transistors 0.84 (crossings record of 3821e2a).
   * - LM2
     - The limiting-stage bench held both slicers in reset, which overstated stage 2's gain.
     - Moderate
     - ``la_ac`` clocks the slicers and reads stage 2's gain from a 1 GHz tone (424d82b).
     - ``la_gain_stage2`` at every corner and both crossings (4.04 at worst), CI of 3821e2a.
   * - LM3
     - 5 mV at the slicer took 437 ps at slow and 493 ps at slow transistors and 0 C.
     - Moderate
     - The smallest pad-referred input resolved before the demux latch closes is held as a row.
       The slicer itself was not made faster.
     - ``slicer_resolved_at_pad`` at every corner and both crossings (0.55 mV at worst), CI of
       3821e2a. The 250 ps row is missed (480 ps at slow) and stands in the pending list with
       three attempts.
   * - LM4
     - Driver high and low resistances were 7.8 % apart at slow transistors and 0 C.
     - Moderate
     - Both devices wider with a rescaled pre-driver (4b07770).
     - ``driver_balance`` at every corner and both crossings (4.55 % at worst), CI of 3821e2a.
   * - LN1
     - rx_dac's comment overstated the step at slow.
     - Minor
     - Comment rewritten.
     - ``dac`` (mean step 0.93 mV at slow), CI of 3821e2a.
   * - LN2
     - The spine bench loaded the lines with 9u/4.5u where the real load is 15u/7.5u, and the
       lane's delay-span run left out the demux's clock inverters.
     - Minor
     - The spine bench loads its lines with the slicers and the real demux, and the lane and the
       model load each line alike.
     - ``spine`` and the lane, CI of 3821e2a.
   * - LN3
     - The deskew bench judged only rising edges of cko and printed at 20 ps.
     - Minor
     - Both slicer edges, and now both lines, are judged with a 10 ps time step.
     - ``deskew`` at every corner, CI of 3821e2a.

Drawn limiting stage
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Id
     - Failing case
     - Severity
     - What was done
     - Covered by
   * - LY1
     - Magic's netlist holds each of a stage's 202 fingers as a device. The limiting stages'
       transient at slow ran over 14 minutes on it, against about 3 on the schematic.
     - Serious
     - ``layout/merge_fingers.py`` merges fingers with the same terminals and sizes into one
       multiplied device with their junction totals, and keeps every extracted capacitance
       (7a5f08c).
     - ``make layout`` merged 202 devices to 32, and LVS matched 32 devices, CI of 3821e2a.
       ``tests/test_merge_fingers.py`` in its pytest. The stage's gain agreed to four digits on
       both netlists when the merger landed.
   * - LY2
     - Nets that carry a well or a long gate bar hold far more than their estimates (tail
       117.9 fF against 6, vbp 55.4 against 8).
     - Moderate
     - None in this stage, whose rows are met on the extraction.
     - ``la_ac`` and ``stage_gain`` on the extraction, CI of 3821e2a. Not covered for the leaves
       that are not drawn, which keep their estimates.
   * - LY3
     - The input pair's gates are not loaded alike (3.5 and 2.8 fF).
     - Minor
     - Left as drawn.
     - ``offset`` with the extraction and 20 samples a corner, CI of 3821e2a.

Trained lane
------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Id
     - Failing case
     - Severity
     - What was done
     - Covered by
   * - T1
     - One die restarted by START, or reset alone, while the other was trained and sending PRBS7.
       The far die stayed in DONE, so the restarting die calibrated on live decisions and walked
       its DAC codes toward 0 with no flag.
     - Serious
     - A restart holds the die's forwarded clock off for 1 us (tx_clock_run). Every state after
       the clock wait watches the far clock, and on its loss parks the line, holds the demux and
       waits for it again, so both dies train together from any state (f54700f).
     - Logic bench cases ``restart_start`` and ``restart_reset``: both dies train again with no
       flag, the codes equal the nominal case's, retraining 39.30 us, CI of 3821e2a.
       ``logic_short`` runs ``restart_reset`` on committed numbers. Not covered on transistors:
       tx_clock has no input that stops the forwarded clock (its driver's park is tied low), so
       tx_clock_run drives nothing and the pause that the far die must see is not built.
   * - T2
     - The clock path, the model and the stand-in trimmed the spine's input to zero shortfall,
       while the logic stops where the duty detector flips. The lane's clock code came from the
       model's runs, which share no mismatch sample with the lane.
     - Serious
     - A chopped detector came first and met its rows at the locked corners, but missed at the
       skewed corners and the passives crossing. V2's fix then removed the detector and the trim
       (f8e569b): each slicer is trained on its own line, so the forwarded clock's duty error
       does not reach the timing path. The lane takes each slicer's code-0 phase from its own
       probe run.
     - ``slicer_residual`` on 20 samples at every corner (17.40, 23.62 and 12.75 ps against 24),
       CI of 3821e2a. The bit clocking at every clock crossing, 23.62 ps at worst (recorded in
       bb53ddf).
   * - T3
     - The skewed MOS corners sf and fs were run nowhere. At fs the data threshold sat -4.8 mV
       from the park level, and the trimmed offset reached 7.20 mV.
     - Moderate
     - ``crossings/skewed.toml`` holds sf and fs at 27 C and 1.2 V and at 0 C and 105 C with
       1.14 V (57047dc). ``make crossings`` runs the block benches, the offset run, the bit
       clocking and the lane there. Calibration moves on by a target of two codes (fa1ebb6).
     - Crossings record (blocks and offset on 3821e2a): offset after trim 5.39 and 7.04 mV on
       20 samples. Lanes at sf and fs on b956058, two lines a bit, 0 errors in 254 bits with
       slicer margins of 194.4 and 190.9 ps. Bit clocking recorded in bb53ddf (18.78 and
       20.26 ps). Missed and pending: the data threshold at fs (-4.82, -5.61 mV) and the slicer's
       5 mV resolution (346, 380 ps).
   * - T4
     - The stand-in applied the DAC code and offset to parked bits only, so a wrong trim passed on
       live data, and drew offsets with a fixed 3 mV sigma.
     - Moderate
     - DAC and offset act on every decision, and the offset spread comes from the offset bench at
       the corner (f54700f).
     - The logic bench on the typical model, 13 cases and 0 failures, CI of 3821e2a, and
       ``tests/test_model.py`` in its pytest.
   * - TN1
     - The duty bench's sweep ended at -4 ps, the crossings' block sections ran on the schematic
       stage, and this table said that ``fe_headroom`` holds the three line states.
     - Minor
     - The block sections ran again on the extraction. ``fe_headroom`` holds the parked line,
       which R1 says. The duty bench went with the detector.
     - Crossings record of 3821e2a, and ``fe_op``, CI of 3821e2a.

Flow, detector and skewed corners
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Id
     - Failing case
     - Severity
     - What was done
     - Covered by
   * - V1
     - rx_clk250 came from the reference line's divider, which waited for demux_rstb, and the
       sequencer raised demux_rstb only after it had detected the far clock through beacons made
       on rx_clk250, so no die could train.
     - Serious
     - The reference divider runs from the die's reset alone. demux_rstb falls when the first
       request of a training is taken and rises once every delay code reads 16. The release leaf
       takes it on rx_clk250 and launches it again on the reference line's 1 GHz clock, so each
       bit's divider leaves reset in phase with the reference's (9ec0fcb, 1e10b24).
     - ``demux_ref`` at slow and fast, codes 0, 16 and 31, 209 ps at least and 0 edges
       unmeasured, signoff sim of a590ce5. The logic bench's stand-in makes rx_clk250 only after the die's
       reset, and ``tests/cases/old_release.patch`` on a copy ends in the clock time-out.
       ``logic_short`` and the logic fault (``gray_shift``, 200 failures), CI of 3821e2a. At every
       crossing 0 edges unmeasured on the bench's present stimulus (a590ce5, crossings record).
   * - V2
     - Each bit's delay line put its two sampling edges tens of picoseconds off half a period
       under mismatch (worst 81.2 ps at slow), and no trim reached it.
     - Serious
     - Two delay lines a bit, each with its own code. The sweep steps both together, counts each
       slicer on its own bits and gives each slicer the middle of its own passing run. The odd
       slicer takes the run nearer the even slicer's code (f8e569b, 27e81a8, aaf9ce6).
     - ``slicer_residual`` on 20 samples a corner (23.62 ps at worst against 24) and
       ``slicer_margin`` in the lane (176.0 ps at slow against 62), CI of 3821e2a. Logic bench
       cases ``odd_apart``, ``odd_closed`` and ``wide_step``, CI of 3821e2a. The lane at slow on
       two mismatch samples (recorded in ee138cb). bit_clock interpolates between five codes, so
       single steps' unevenness under mismatch (about 2 ps at slow) is not in the residual, whose
       slow figure is 0.4 ps under its row.
   * - V3
     - CI ran 5,027 to 6,215 s against its hard limit of 7,200 s, with the flow on the critical
       path.
     - Serious
     - The lock lists the flow's rows first (4e20ac9), the logic is spread for routing
       (ca0a8e4), the logic fault runs on a short bench, both configurations and pytest run side
       by side, and a larger step where the figures stay put.
     - CI of 3821e2a: 2,499 s wall, 18,720 CPU s, with every bench's CPU time in the README.
   * - V4
     - The duty trim ran out of range at slow under mismatch, and train_fail rose.
     - Serious
     - V2's fix. The duty detector, the trim and their rows are gone, and the clock lane's DAC
       stays at mid-code (f8e569b).
     - As V2. The lane at slow on two mismatch samples trained with no flag (recorded in
       ee138cb).
   * - VM1
     - The clock DAC's trim was weak at slow (0.091 ps a code) and timed out with the passives at
       best case against slow transistors.
     - Moderate
     - The trim went with V4's fix.
     - No longer applies. The lane runs the clock lane at code 64 at every corner, CI of 3821e2a.
   * - VM2
     - An aborted duty trim left the clock DAC at an end code.
     - Moderate
     - The trim went with V4's fix. CLOCK_DAC keeps 64 or its written value through a restart.
     - No longer applies.
   * - VM3
     - The SDC's rx_data hold bound took the fast corner's earliest arrival, and tx_data was timed
       against the logic's clock tree.
     - Moderate
     - rx_data's minimum is 0.314 - 0.686 ns (slow), and tx_data is timed against clk250 at the
       port (f32fcc0).
     - Flow in CI of 3821e2a: hold slack 0.2061 ns at slow and 0.0529 ns at fast.
   * - VM4
     - The README's flow slack came from an older commit.
     - Moderate
     - Every flow figure names its run.
     - The README and the datasheet quote the flow in CI of 3821e2a.
   * - VM5
     - The logic bench ended a case as soon as train_fail rose, so a case with an early flag read
       its codes mid-search.
     - Moderate
     - Each case runs until both dies leave training, in DONE or FAIL.
     - The logic bench's 13 cases, CI of 3821e2a.
   * - VM6
     - Training took 46.55 us against 50, so any added step needed time found elsewhere.
     - Moderate
     - The duty trim's 7.7 us went with V4's fix, and the sweep serves both lines at once.
     - ``training_time`` 39.10 us, CI of 3821e2a.
   * - VM7
     - The calibration target centres the spread of all corners (-4.0 to +8.8 mV), not each
       corner's.
     - Moderate
     - Left as it is, since the trimmed offset meets 8 mV on 20 samples everywhere it was run.
     - ``offset_trimmed`` (4.14 mV at worst), CI of 3821e2a. The skewed crossings 7.04 mV at worst
       (crossings record of 3821e2a). The passives crossing has no offset run.

Two lines a bit, receive word clock and 2.5 Gb/s
------------------------------------------------

The review ran the bit clocking bench at slow on eight mismatch samples with each slicer clock's
high time measured, the limiting-stage bench with a shortened clock-high phase, and the reference
bench at slow on three samples with the first release retimer's timing measured. The rows below
cover each finding on the design that followed.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Id
     - Failing case
     - Severity
     - What was done
     - Covered by
   * - W1
     - Each slicer's time to decide was its own line's high phase (404 to 548 ps at slow on eight
       samples), which nothing trims, and at 409 ps the limiting-stage bench resolved none of its
       steps.
     - Serious
     - Each line makes a clock for its slicer that rises with the line's own output and falls at
       a tap behind n15, so a slicer resets only for the last stages' delay before its sample and
       decides until then, whatever the line's duty. Resets 3u. The demux takes the even decision
       on the next rising k1 and the odd one on k1 falling a period after its sample (ef3f2e8,
       b11054e). The limiting-stage bench reads its resolution slicer 640 ps after the sample.
     - ``slicer_decide`` (at least 640 ps) on 20 samples at each corner, 716.5, 665.2 and 728.0 ps at typical, slow and fast (signoff sim of 865705b), 646.6 ps at slow transistors and 0 C (crossings record), and
       ``slicer_resolved_at_pad`` with its crossing rows read at 640 ps, 0.0166 mV at slow, 0.0890 mV at slow transistors and 0 C, CI of
       b463b43. The lane prints each slicer's shortest window (775.4, 698.8 and 785.7 ps for the worse slicer at typical, slow and fast).
   * - W2
     - At slow the release reached a bit's first retimer with about 5 ps to spare, and on
       mismatch samples some bits left reset a 1 GHz cycle late.
     - Serious
     - The release driver's two slow inverters are gone, so the release reaches each bit
       0.17 to 0.44 ns after a rising edge of its own k1, while k1 is high (0a28dce).
     - ``release_setup_margin`` (at least 100 ps) on 20 samples at slow and fast, 232.4 to 353.3 ps at slow and 369.4 to 422.9 ps at fast, against -106.9 to 5.3 ps at slow before the fix, CI
       of b463b43. ``demux_ref`` at codes 0, 16 and 31, 235.6, 570.1 and 465.1 ps at slow and 289.0, 472.2 and 646.2 ps at fast, 0 edges missing.
   * - W3
     - The slice has no transmit word port, and its receive words no clock for the SoC.
     - Serious
     - Not built. It belongs to the data port's issue, which the plan now carries.
     - Not covered. The datasheet says so under Integration.
   * - W4
     - A restart relied on stopping the forwarded clock, which tx_clock could not do.
     - Serious
     - tx_clock takes tx_clock_run through two flops on ck1g into its final mux, so the pad
       stops low after a whole pulse and restarts with one (c6debf8). The clock lane's converter
       couples each input through 50 fF and 11 kohm (about 0.7 ns), so the first cycle after a
       restart reaches the spine, and its keepers hold it low at rest (d201cf8).
     - ``clock_stop_pause_edges`` (0 edges in a pause of at least 60 ns),
       ``clock_stop_restart_missing`` (0) and ``clock_stop_shortest_pulse`` (at least 400 ps) at
       every corner, 65.5 ns of pause with 0 edges, 0 cycles missing and 479.5, 473.3 and 489.7 ps at shortest, ``far_divider_narrowest_pulse`` at slow, 371.1 ps, and
       ``conv_rest_margin`` on 20 samples at each corner, 207.3 mV at least (fast sample 7), CI of b463b43. The logic bench's
       ``restart_start`` and ``restart_reset`` cases.
   * - WM1
     - The residual rows joined five codes with straight lines.
     - Moderate
     - The bit clocking bench measures all 32 codes on every sample, one code a clock cycle, and
       trains on the measured curves. The sweep places a run cut off by an end of the range from
       its inner end by the other slicer's run length (23b6577).
     - ``slicer_residual`` 16.58, 22.15 and 14.04 ps and ``slicer_residual_clipped`` 33.75, 35.09 and 39.77 ps at typical, slow and fast (signoff sim of 865705b), against 57.51 ps at slow before the sweep placed cut-off runs, 20 samples a
       corner, CI of b463b43. Training's spread between the two codes runs from -3 to 4, -5 to 6 and -4 to 4 codes. The logic bench's
       ``clipped_run`` case. Open: the slow lane trains at codes 6 and 24 to 25, outside the
       rows' targets of 8 to 24, and one slow mismatch sample made 2 errors from runs cut off
       at code 0 (``lane_mismatch_slow`` in the pending list); the crossings at slow and 0 C and
       at fs miss the residual rows by 1.8 and 0.4 ps (pending list).
   * - WM2
     - The datasheet had the odd slicer's time to resolve shortened by the even line's
       even-to-odd error.
     - Moderate
     - Put right in the datasheet (Bit clocking).
     - Read in the datasheet.
   * - WM3
     - The 2.5 Gb/s block benches are copies of the 2 Gb/s decks with their times scaled by hand.
     - Moderate
     - Not done.
     - Open. The decks are run by ``make rate-2g5`` and by no row.
   * - WM4
     - The logic bench's committed numbers were converted by hand.
     - Moderate
     - Not done.
     - Open. ``logic_short`` runs on them.
   * - WM5
     - At 2.5 Gb/s the model and the transistors differ by 11.86 %.
     - Moderate
     - Not done.
     - Open. No row holds the model at 2.5 Gb/s (11.98 % in the CI of b463b43).

Plan for the data port, the clock stop and lane repair
------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Id
     - Failing case
     - Severity
     - What was done
     - Covered by
   * - P1
     - Received words have no word boundary, so every rx_word holds parts of two transmit words.
     - Serious
     - Not built. The framing word belongs to the data port's issue.
     - Not covered.
   * - P2
     - The spare either never trains or retrains through a stale shift.
     - Serious
     - Not built. It belongs to the lane repair's issue.
     - Not covered.
   * - PM1
     - The odd slicer has at most the time between the two trained sampling instants.
     - Moderate
     - Each slicer's time to decide runs from its own sample to the edge that captures it, over
       every training of the two codes (W1).
     - ``slicer_decide``, as W1.
   * - PM2
     - The clock lane's AC-coupled converter rests at its trip point while the clock is stopped.
     - Moderate
     - The keepers hold it low at rest with a measured margin (W4).
     - ``conv_rest_margin``, as W4.
