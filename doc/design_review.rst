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
     - ``benches/rx_fe_op.sp`` prints every FE and follower transistor's Vds minus Vdsat and the
       FE's Rin and gain at the three pad levels. ``tests/test_fe.py`` holds it at typical and
       holds Rin and gain at slow and fast, where Rin at slow (64 ohm) is a listed miss. The
       model's full-swing step responses are not built yet.
   * - R2
     - A PRBS lock at code 16 before deskew sampled on the transition at slow, so every bit
       timed out.
     - Serious
     - No separate lock. The sweep counts errors at every code, and a bit with no passing run
       gets its deskew time-out.
     - Not built yet. The logic and its bench come later. The lane picks its code from its own
       short sweep until then.
   * - R3
     - The out-of-range bit could not time out, because a seven-step search always ends.
     - Serious
     - The bit is counted once more at its final code, and an end code with every decision on
       one side sets the flag and returns the DAC to mid-code.
     - Not built yet (logic).
   * - R4
     - Training across two dies ran open loop under reset skew and with no forwarded clock.
     - Serious
     - Park forced by reset, sequencer on the local clock, a forwarded-clock detector starts
       both schedules, each pattern held for the far step plus a guard.
     - Not built yet (logic).
   * - R5
     - Word alignment on a repeated training word was ambiguous when bits picked eyes one UI
       apart.
     - Serious
     - Alignment reads each bit's PRBS7 phase, and the slip covers 0 to 31 UI.
     - Not built yet (logic).
   * - R6
     - A binary delay code could swallow a clock pulse at the 15 to 16 step.
     - Serious
     - Gray code decoded inside rx_delay to 31 equal unit loads, changed one step at a time.
     - ``benches/rx_delay_steps.sp`` steps the code through every value with the clock running
       and counts the divider's edges (``tests/test_clk.py``), at typical.
   * - R7
     - At fast the sweep could centre at the edge of the eye.
     - Serious
     - D0 set from transistor runs, step of 11 to 12 ps at fast and at most 27 ps at slow, and
       the clipped-run bias in the timing budget.
     - The lane bench prints the chosen code and its margin to both ends at every corner, and
       ``benches/deskew.sp`` prints the delay at every code. The codes come from the lane's own
       short sweep until the logic exists, and the plan's 5 codes to spare hold at every corner
       in the sign-off run.
   * - M1
     - PRBS7's odd period gave each half-rate slicer only half the patterns.
     - Moderate
     - The lane compares 254 bits.
     - The lane bench.
   * - M2
     - Clock duty error of 26 to 66 ps against a 10 ps budget.
     - Moderate
     - Driver high and low resistances matched within 5 %, and a duty detector trims the clock
       lane's DAC.
     - ``benches/tx_driver.sp`` prints both resistances. The duty detector is not built yet.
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
     - ``benches/dac.sp`` at typical. The mismatch run is not built yet.
   * - M5
     - Multi-bit codes through two-flop synchronisers could arrive as 0 or 31.
     - Moderate
     - Held data with one synchronised toggle.
     - Not built yet (logic).
   * - M6
     - An asynchronous divider release reached 17 lines spread by about 60 ps.
     - Moderate
     - rstb retimed on the spine clock's falling edge.
     - Inside rx_demux. ``benches/rx_demux.sp`` runs it at typical.
   * - M7
     - Demux and serialiser handovers were timed nowhere.
     - Moderate
     - Constrained in the flow's SDC from block-bench figures.
     - Not built yet (logic and flow).
   * - M8
     - The timing budget mixed whole-eye and one-side terms.
     - Moderate
     - One side at a time.
     - Document only.
   * - M9
     - The flow's run time at 15,000 cells threatened CI.
     - Moderate
     - Logic held to 12,000 cells, flow started first, time recorded.
     - Not built yet (flow).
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
