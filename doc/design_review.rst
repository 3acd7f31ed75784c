Design review findings
======================

The plan was reviewed before design started. Each finding below was shown with a failing case,
and the plan carries its fix. The last column names the bench or test that covers it now, or
says that the part is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Front-end levels left out the trace's DC resistance. On a low bit the FE output rose to
       0.79 to 0.98 V, the termination rose to about 130 ohm and the follower's sink cut off.
     - Serious
     - Levels derived from the pad with the trace. FE designed at pad low, mean and high with
       RF about 125 ohm, a longer-channel NMOS and an L of about 1 um follower on an rppd load.
     - The ``fe_op`` bench prints Vds minus Vdsat of every front-end transistor in the three line
       states. Row ``fe_headroom`` holds the parked line, the mean level at which the plan asks
       for 50 mV, at every corner. With the line held low the PMOS leaves saturation at typical,
       slow and fast (10.6, 48.8 and -45.9 mV, ``vov_margin_min_mv``), which the model's
       full-swing step responses include, so no row holds that state. The ``rl`` bench prints
       Rin and return loss in the three states, the return-loss rows hold the worst of them at every
       corner and crossing, and ``fe_rin`` holds Rin with the line parked. The model takes
       full-swing rising and falling step responses from transistor runs (``model`` bench).
   * - R2
     - A PRBS lock at code 16 before deskew sampled on the transition at slow, so every bit
       timed out.
     - Serious
     - No separate lock. The sweep counts errors at every code, and a bit with no passing run
       gets its deskew time-out.
     - The deskew sweep in ``rtl/deskew_sweep.sv``. The logic bench's ``no_pass`` case ends in
       the deskew flag, and the lane bench runs the logic on its corner's model before the
       transistor lane.
   * - R3
     - The out-of-range bit could not time out, because a seven-step search always ends.
     - Serious
     - The bit is counted once more at its final code, and an end code with every decision on
       one side sets the flag and returns the DAC to mid-code.
     - ``rtl/offset_cal.sv``. The logic bench's ``out_of_range`` case is flagged and
       ``inside_range`` is not (row ``logic_cal_timeout``). The offset bench runs the same search.
   * - R4
     - Training across two dies ran open loop under reset skew and with no forwarded clock.
     - Serious
     - Park forced by reset, sequencer on the local clock, a forwarded-clock detector starts
       both schedules, each pattern held for the far step plus a guard.
     - The logic bench's ``reset_skew`` case (resets 5 us apart) trains, and its ``no_clock`` case
       ends in the clock time-out flag.
   * - R5
     - Word alignment on a repeated training word was ambiguous when bits picked eyes one UI
       apart.
     - Serious
     - Alignment reads each bit's PRBS7 phase, and the slip covers 0 to 31 UI.
     - The logic bench's ``one_ui`` case (bits one and two UI late) aligns every word.
   * - R6
     - A binary delay code could swallow a clock pulse at the 15 to 16 step.
     - Serious
     - Gray code decoded inside rx_delay to 31 equal unit loads, changed one step at a time.
     - The ``delay_steps`` bench (``benches/rx_delay_steps.sp``) counts the divider's edges while the
       code steps through every value, row ``delay_steps_edges``. The logic bench counts every
       delay-code change that is not one Gray step.
   * - R7
     - At fast the sweep could centre at the edge of the eye.
     - Serious
     - D0 set from transistor runs, step of 11 to 12 ps at fast and at most 27 ps at slow, and
       the clipped-run bias in the timing budget.
     - The lane bench prints the chosen code and its margin to both ends at every corner, and
       ``benches/deskew.sp`` prints the delay of both slicer edges at every code. The lane's codes
       come from the logic run on the corner's model.
   * - M1
     - PRBS7's odd period gave each half-rate slicer only half the patterns.
     - Moderate
     - The lane compares 254 bits.
     - The lane bench.
   * - M2
     - Clock duty error of 26 to 66 ps against a 10 ps budget.
     - Moderate
     - Driver high and low resistances matched within 5 %. Untrimmed, the sampling clock was still
       12.7 ps off at slow and 21.0 ps at slow transistors and 0 C, so the duty detector (rx_duty)
       was built. It compares the spine's input with its complement, the logic trims the clock
       lane's DAC against it in the sense it finds first, and the spine is sized to centre what the
       delay lines add behind the trimmed input.
     - ``driver_balance`` rows at every corner and at both crossings. The ``clock_path`` bench
       trims the code as the logic does and reads the duty error at the slicers (row
       ``clock_duty_error``). The ``duty`` and ``duty_offset`` benches give the detector's
       threshold and its mismatch over 20 samples, and the logic bench's duty cases check the
       search in both senses and out of range. The detector, the trim and these covers went with
       V4's fix, and ``bit_clock`` (row ``slicer_residual``) holds each slicer's timing since.
   * - M3
     - Clock crosstalk onto its neighbours was a tone locked to sampling.
     - Moderate
     - Grounded guards beside the clock trace.
     - The package model has a separate guarded clock line (``benches/channel_ac.sp``).
   * - M4
     - Systematic offset of about 46 mV with mismatch against the DAC range.
     - Moderate
     - DAC range at least 55 mV with its unit current tracking the termination, measured with
       the lane's termination.
     - ``dac_range_budget`` row (at least 55 mV) at every corner, and the ``offset`` bench's 20
       mismatch samples at each corner.
   * - M5
     - Multi-bit codes through two-flop synchronisers could arrive as 0 or 31.
     - Moderate
     - Held data with one synchronised toggle.
     - ``rtl/rx_control.sv`` and ``rtl/apb_regs.sv``. Every logic bench case checks each delay-code
       change for a single Gray step.
   * - M6
     - An asynchronous divider release reached 17 lines spread by about 60 ps.
     - Moderate
     - rstb retimed in each demux, taken on the rising edge of its 1 GHz clock and then on the
       falling one, after the reference line launches it on its own 1 GHz clock (see V1).
     - Inside rx_demux and rx_release. The ``demux`` bench at every corner, and ``demux_ref``,
       the reference line beside one bit, at slow and fast.
   * - M7
     - Demux and serialiser handovers were timed nowhere.
     - Moderate
     - Constrained in the flow's SDC from block-bench figures.
     - Not built yet (flow). The demux word reaches the logic unregistered through the slip and
       needs its path constrained in the flow's SDC.
   * - M8
     - The timing budget mixed whole-eye and one-side terms.
     - Moderate
     - One side at a time.
     - Document only.
   * - M9
     - The flow's run time at 15,000 cells threatened CI.
     - Moderate
     - Logic held to 12,000 cells, flow started first, time recorded.
     - The logic maps to 11,753 cells in a quick Yosys run. The flow is not built yet.
   * - M10
     - The energy table left out the parked replica.
     - Moderate
     - Replica counted in the receive data path.
     - The lane bench supplies the replica from the receive data supply.
   * - M11
     - The spine drives 17 delay lines, not 16.
     - Moderate
     - clk_spine carries the 16 other lines' input stages as real loads.
     - ``benches/clk_spine.sp`` and the lane bench.

The first lane was reviewed in the same way after it landed. Its findings and their cover:

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The replica's trace resistor was 47 ohm with its rppd heads, so the dummy input sat 7 to
       11 mV above the signal pad's park level.
     - Serious
     - rppd w=8u l=0.65u, about 30 ohm with its heads, in rx_bit and rx_clock. Benches stand the
       package trace as a plain 30 ohm.
     - ``fe_op`` prints the resistor and the dummy input minus the park level, row
       ``fe_replica_level`` (within 3 mV at every corner).
   * - L2
     - With the line held low Rin rose to 75, 87 and 102 ohm (typical, slow, slow transistors at
       0 C), and return loss fell to 8.5 dB. The parked reading hid it.
     - Serious
     - A passive termination of about 180 ohm to 0.68 V beside the inverter, and an l=0.5u NMOS.
       The return-loss bench reads the worst of the line held low, parked and held high.
     - ``rl`` bench, locked row ``return_loss`` at every corner and the rows
       ``return_loss_slow_cold`` and ``return_loss_fast_hot_low``. ``make crossings`` runs it
       against the passives' corners.
   * - L3
     - Estimated wire loads were missing from most leaves.
     - Serious
     - Every leaf carries named wire estimates with their basis.
     - Every block bench and the lane run with them.
   * - L4
     - The lane took its transmit latency from a table keyed by corner name and tied both DAC
       codes, so it could not run at a crossing or on trained codes.
     - Serious
     - The latency is read from the lane's own probe run, and the DAC codes of both lanes and the
       delay code are inputs of the lane script.
     - The lane bench at every corner.
   * - L5
     - Offset trimmed against the parked line missed the data's threshold by 3 to 17 mV.
     - Serious
     - The front end is linear enough that the data's threshold sits within 3 mV of the park
       level, and offset is referred to that threshold.
     - ``fe_data_threshold`` rows, and the ``offset`` bench, which refers its trimmed and
       untrimmed figures to the data's threshold.
   * - L6
     - The project's tests repeated rows of the sign-off, with a corner header and figure parser
       of their own.
     - Serious
     - Block budgets are project rows in ``signoff/baffle_link.toml``, one-bench runs use
       ``signoff sim``, and the deck runner is gone.
     - ``signoff run``. The project's tests keep to its own Python.
   * - L7
     - The lane cost about 5.5 CPU seconds per simulated ns, and more runs were coming.
     - Serious
     - Source stepping straight away for the operating point, shorter preambles and tails, and a
       shorter probe with quiet aggressors.
     - One lane at typical took 3306 CPU s before and 1935 CPU s after on the same cells, with the
       same decisions and the front-end eye within 0.2 mV.
   * - LM1
     - The cross-coupled pairs ran on the reference current while the load is rppd, so the
       peaking pair reached a loop gain of 0.98 at fast transistors, 0 C and worst resistors.
     - Moderate
     - The cross-coupled tails come from a local constant-gm reference whose resistor is made of
       load-resistor units.
     - ``la_loop_gain`` rows (at most 0.9) at every corner and crossing, worst 0.84.
   * - LM2
     - The limiting-stage bench held both slicers in reset, which overstated stage 2's gain.
     - Moderate
     - The ``la_ac`` bench clocks the slicers and reads stage 2's gain from a 1 GHz tone.
     - ``la_gain_stage2`` rows at every corner and crossing.
   * - LM3
     - 5 mV at the slicer took 437 ps at slow and 493 ps at slow transistors and 0 C.
     - Moderate
     - The smallest pad-referred input resolved before the demux latch closes is shown.
     - ``slicer_resolved_at_pad`` rows, worst 0.60 mV at slow transistors and 0 C. The 250 ps
       budget is still missed and listed.
   * - LM4
     - Driver high and low resistances were 7.8 % apart at slow transistors and 0 C.
     - Moderate
     - Both devices wider with a rescaled pre-driver.
     - ``driver_balance`` rows at every corner and both crossings (worst 4.5 %).
   * - LN1
     - rx_dac's comment overstated the step at slow.
     - Minor
     - Comment rewritten.
     - ``dac`` bench.
   * - LN2
     - The spine bench loaded the lines with 9u/4.5u where the real load is 15u/7.5u, and the
       lane's delay-span run left out the demux's clock inverters.
     - Minor
     - The spine bench loads cko and ckob with two slicers and the real demux, and the lane's
       delay-span run and the model's clock run share one builder that loads each line with
       both slicers and the demux's clock inverters.
     - ``spine`` bench, lane bench and model.
   * - LN3
     - The deskew bench judged only rising edges of cko and printed at 20 ps.
     - Minor
     - Both slicer edges are judged, with a 10 ps time step.
     - ``deskew`` bench and its locked rows.

The drawn limiting stage's extraction was read net by net against the schematic's removed
estimates (``make layout``, then ``build/extracted/rx_la_stage.spice``). Its findings and their
cover:

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - LY1
     - Magic's netlist holds each of a stage's 202 fingers as a device of its own. The limiting
       stages' transient at slow ran over 14 minutes on it, against about 3 on the schematic, and
       did not end inside its 20-minute limit with CI loading the machine. The lane holds four
       stages.
     - Serious
     - ``layout/merge_fingers.py`` merges fingers with the same terminals and sizes into one
       multiplied device with their junction totals on each net, and keeps every extracted
       capacitance. The 32 merged devices match the schematic in sign-off's LVS.
     - ``tests/test_merge_fingers.py``, and the stage's gain at 1 GHz, which is 2.859 / 2.619 /
       3.160 on Magic's netlist and 2.8589 / 2.6192 / 3.1602 on the merged one (``stage_gain``).
   * - LY2
     - Nets that carry a well or a long gate bar hold far more than their estimates: tail 117.9 fF
       against 6, vbp 55.4 against 8, vbx 27.6 against 6, tbst 18.6 against 2. The signal nets
       were close: outp and outn 13.8 and 14.2 fF against 10, inp and inn 3.5 and 2.8 fF against
       8 (which held the route from the stage before).
     - Moderate
     - None needed in this stage: its rows are met on the extraction. The leaves not drawn yet
       keep their estimates, and the same kind of net in them is likely to be low in the same way.
     - The stage's rows on the extraction at every corner (``la_ac``, ``stage_gain``). Not covered
       for the leaves not drawn yet.
   * - LY3
     - The input pair's gates are not loaded alike: inp 3.5 fF and inn 2.8 fF, and each input
       couples to the output of its own sign by 0.26 fF (inp) and 0.09 fF (inn).
     - Minor
     - Left as drawn: the difference is 0.7 fF against the 6 um fingers' gate capacitance and the
       4 fF route estimate of the level above.
     - The offset bench, which runs the stage's extraction with mismatch at every corner.

The trained lane with the drawn stage was reviewed in the same way. Its findings and their cover:

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - One die restarted by START, or reset alone, while the other was trained and sending PRBS7.
       The far die stayed in DONE, so the restarting die calibrated on live decisions and walked
       its DAC codes toward 0 with no flag.
     - Serious
     - A restart holds the die's forwarded clock off for 1 us. Every state after the clock wait
       watches the far clock, and on its loss parks the line, holds the demux and waits for it
       again, so both dies train together from any state.
     - Logic bench cases ``restart_start`` (die 1 writes START) and ``restart_reset`` (die 0 reset
       alone), each after both dies are trained. Both must leave DONE, train again with no flag,
       match the nominal case's codes and pass PRBS7 on live data on both dies.
   * - T4
     - The stand-in applied the DAC code and offset to parked bits only, so a wrong trim passed on
       live data, and drew offsets with a fixed 3 mV sigma.
     - Moderate
     - DAC and offset act on every decision, a sent bit sitting half the model's pad-referred eye
       height from the threshold. The offset spread comes from the offset bench at the corner
       (3.15, 3.10 and 3.92 mV at tt, ss and ff).
     - The logic bench, whose restart cases fail on the old RTL, and ``tests/test_model.py``.
   * - T2
     - The clock path, the model and the stand-in trimmed the spine's input to zero shortfall,
       while the logic stops where the detector flips, about -4.4 ps at fast transistors, 105 C
       and 1.14 V, plus its mismatch offset. The lane's clock code came from the model's runs,
       which share no mismatch sample with the lane.
     - Serious
     - The detector compares the spine's input with a reference and has a chopper at its
       preamplifier's gates. The logic searches in both chop states and takes the mean, so the
       comparator's threshold and offset cancel. The clock path bench runs the detector's threshold
       search beside the path and trims where the logic's two searches would end. The model runs
       the same search, and the stand-in flips at its mean with a drawn offset in each chop state.
       The lane takes its clock lane's shortfall at mid-code from its own probe run.
     - ``clock_duty_error`` and ``duty_detector_threshold`` at every corner, from the clock path
       deck that the lane runs beside its segments on its model's threshold search, ``duty_detector_threshold_mismatch`` over 20 samples, the logic bench's
       ``detector_offset`` case, ``tests/test_clock_path.py``, and the clock path sections of
       ``crossings/results.md``, until the detector went with V4's fix.
   * - T3
     - The skewed MOS corners sf and fs were run nowhere.
     - Moderate
     - ``crossings/skewed.toml`` holds sf and fs at 27 C and 1.2 V and at 0 C and 105 C with
       1.14 V, and ``make crossings`` runs the block benches, the offset run, the clock path and
       the lane there. The parked search's code moves on by a calibration target of two codes,
       which centres the front end's park-to-data gap (sf to fs) in the trimmed offset. A step on
       live data would land on the pad's eye, not the front end's, and its edges lie past the
       DAC's reach (Design failures, Offset bench). The slicers' clocks miss 10 ps at sf and fs
       behind a detector that meets its own row; that stays pending with three attempts.
     - The skewed sections of ``crossings/results.md``, ``offset_trimmed`` over 20 samples,
       ``tests/test_offset_target.py`` and the logic bench's range cases.
   * - Minor
     - The duty bench's sweep ended at -4 ps, the crossings' block sections ran on the schematic
       stage, and this table said that ``fe_headroom`` holds the three line states.
     - Minor
     - The threshold search sweeps -6 to 6 ps in each chop state. The block sections were run
       again on the extraction. ``fe_headroom`` holds the parked line, which R1 now says.
     - The clock path bench and ``crossings/results.md``.

The flow, the chopped detector and the skewed corners were reviewed after they landed. Its
findings and their cover:

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - rx_clk250 came from the reference line's divider, which waited for demux_rstb, and the
       sequencer raised demux_rstb only after it had detected the far clock through beacons made
       on rx_clk250, so no die could train. A free-running reference divider would have let each
       bit's divider start on any of four 1 GHz edges, up to 3 ns from rx_clk250.
     - Serious
     - The reference divider runs from the die's reset alone. rx_control lowers demux_rstb when
       the first request of a training (release_bits) is taken and raises it once every delay
       code reads 16. The release leaf takes it on rx_clk250 and launches it again on the
       reference line's 1 GHz clock, so each bit's divider leaves reset in phase with the
       reference's (datasheet, Logic).
     - ``demux_ref`` at slow and fast with rows at codes 0, 16 and 31 and a missing count; the
       logic bench's stand-in, which makes rx_clk250 only after the die's reset and places each
       word at its modelled phase, with ``tests/cases/old_release.patch`` ending in the clock
       time-out; ``logic_short`` and the logic fault.
   * - V2
     - Each bit's delay line puts its two sampling edges tens of picoseconds off half a period
       under mismatch, and no trim reaches it.
     - Serious
     - Two delay lines a bit, each with its own code. The sweep steps both lines together, counts
       each slicer on its own bits and gives each slicer the middle of its own passing run. The
       odd slicer takes the run nearest the even slicer's code, so both stay in one eye.
     - ``bit_clock`` with 20 mismatch samples at each corner (row ``slicer_residual``), the
       logic bench's ``odd_apart``, ``odd_closed`` and ``wide_step`` cases, the lane's
       ``slicer_margin`` row, and ``make lane-mismatch`` (``crossings/lane_mismatch.md``).
   * - V3
     - CI ran 5,027 to 6,215 s against its hard limit of 7,200 s, with the flow on the critical path.
     - Serious
     - The lock lists the flow's rows first; the logic spread for routing; the logic fault on a
       short bench; one detector threshold search a corner, run by the lane; both configurations
       side by side; a larger step where the figures stay put.
     - The README's CI section, with each bench's wall and CPU time before and after.
   * - V4
     - The duty trim runs out of range at slow under mismatch, and train_fail rises.
     - Serious
     - V2's fix. The duty detector, the duty trim and their rows are gone, and the clock lane's
       DAC stays at mid-code.
     - As V2, and ``make lane-mismatch``, where neither sample raises a flag.
   * - Moderate
     - An aborted duty trim left the clock DAC at an end code; the SDC's rx_data hold bound took
       the fast corner's earliest arrival and tx_data was timed against the logic's clock tree;
       the README's flow figures came from an older commit; the logic bench read its codes
       mid-search after an early flag.
     - Moderate
     - An abort returns the code to 64, and the clock lane's toggles at codes 0 and 127 are
       counted. rx_data's minimum is 0.314 - 0.686 ns (slow) and tx_data is timed against clk250
       at the port. Every flow figure names its run. Cases run to DONE or FAIL.
     - ``flow/constraint.sdc`` and the README's flow table. The rows ``clock_toggles_code0`` and
       ``clock_toggles_code127`` and the ``restart_duty`` logic case covered the trim until it
       went with V4's fix.
