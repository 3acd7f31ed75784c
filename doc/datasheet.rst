baffle-link datasheet
=====================

baffle-link is a 16-bit die-to-die transmit-and-receive slice at 2 Gb/s per bit with a forwarded
1 GHz half-rate clock, in IHP SG13G2 1.2 V CMOS (sg13_lv), for 25 mm of fine-line organic
package trace. Both dies hold the same IP. The analog data and clock paths are hand-written
transistor cells, and the training logic is synthesisable SystemVerilog.

Every figure names the bench that printed it and says whether it is schematic (transistors with
kit models and estimated wire loads), model (the statistical model built from transistor runs) or
extracted. The limiting stage is drawn and capacitance-extracted, and every bench that holds a
limiting stage runs on its extraction: its figures say "extracted stage". The other blocks are
schematics. The lane, offset, return-loss, DAC and slow-corner model figures come from the sign-off run (``signoff run signoff/baffle_link.toml``) of commit d2b5345
in a clean clone. The other block figures come from ``signoff sim`` runs of the named bench at the
named corner on the same cells.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - VDDTX
     - Temperature
     - Resistors, capacitors
   * - typical
     - tt
     - 1.20 V
     - 0.60 V
     - 27 C
     - typical
   * - slow
     - ss
     - 1.14 V
     - 0.57 V
     - 105 C
     - worst case
   * - fast
     - ff
     - 1.26 V
     - 0.63 V
     - 0 C
     - best case

The crossings that these ranges allow are run once outside CI by ``make crossings``, and its
record is ``crossings/results.md``: slow transistors at 0 C, fast transistors at 105 C and
1.14 V, and the passives at their best case against slow transistors and at their worst against
fast ones. The kit's skewed transistors (sf and fs) are run at 27 C and 1.2 V, and at the ends
where their slow device is weakest: sf at 0 C and fs at 105 C, both at 1.14 V.

Lane
----

The lane bench runs one victim bit between two aggressor lines (bench sources behind 50 ohm),
and the forwarded clock lane, on transistors through the package model. At each corner it first
runs the block simulations and the statistical model, then runs the training logic in Icarus
against that model, and runs the transistor lane on the DAC code and the two delay codes that the
logic chose. The clock lane's DAC stays at mid-code (64).
It compares 254 bits in two runs of 127 from reset, so each slicer sees every pattern. A run of
254 bits proves no low error rate.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
     - Kind
   * - PRBS7 errors at 2 Gb/s, bits compared
     - 0 in 254
     - 0 in 254
     - 0 in 254
     - schematic, extracted stage
   * - Front-end eye height
     - 188.7 mV
     - 129.4 mV
     - 228.2 mV
     - schematic, extracted stage
   * - Front-end eye width
     - 0.859 UI
     - 0.828 UI
     - 0.891 UI
     - schematic, extracted stage
   * - Model eye height over the same bits, no noise or jitter
     - 196.0 mV (3.9 % off)
     - 141.6 mV (9.4 % off)
     - 234.4 mV (2.7 % off)
     - model
   * - Energy per bit
     - 11.42 pJ
     - 9.23 pJ
     - 14.48 pJ
     - schematic, extracted stage
   * - Delay code from the logic (codes to spare below, above)
     - 17 (17, 14)
     - 6 (6, 25)
     - 15 (15, 16)
     - schematic, extracted stage, logic on the model
   * - DAC code from the logic
     - 67
     - 70
     - 65
     - logic on the model
   * - Training time of the corner's logic run
     - 44.2 us
     - 44.4 us
     - 44.2 us
     - logic on the model

The table above is from before the second delay line of each bit and the removal of the duty
trim. On the present design the lane at typical (``signoff sim`` of 6abdffe) makes 0 errors in
254 bits with an eye of 188.67 mV and 0.859 UI, 11.69 pJ/bit, codes 18 and 18, training in
38.95 us, and each slicer 195 ps from the nearer edge of the eye at its input. At slow
(``make lane-mismatch``, ``crossings/lane_mismatch.md``) it makes 0 errors with 129.93 mV,
0.828 UI, 9.42 pJ/bit, codes 7 and 7 and 176 ps of slicer margin, and on two mismatch samples
(seed 11), each trained on its own numbers, 0 errors, codes 7 and 7 and 8 and 8, and margins of
186 to 191 ps, with no flag.

The energy covers the transmit and receive data path of one bit (tree, driver, pad, front end,
parked replica and dummy front end, DAC, bias, limiting stages, slicers and demux), its delay
lines, and one sixteenth of both clock paths, each from its own supply over the compared bits.
The serialiser's inputs are bench sources, so the logic's energy is not in it.

Statistical model
-----------------

The model takes rising and falling full-swing step responses at the front-end differential
output, and the crosstalk of both neighbours, from short transistor runs at the corner. The
channel is a scikit-rf vector fit of the RLGC ladder with its 87.5 ps delay taken out, and its
pulse is within 0.01 % rms of an FFT of the ladder's S21. The eye is built at full 16-bit width
with both neighbours switching and is read at 1e-12. It is an estimate, and it assumes 1.5 mV rms
noise referred to the pad and 6 ps rms random jitter.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
     - Bench, kind
   * - Eye height at 1e-12, front-end output
     - 170.1 mV
     - 120.7 mV
     - 202.4 mV
     - model, model from the extracted stage
   * - Eye width at 1e-12
     - 0.735 UI
     - 0.72 UI
     - 0.75 UI
     - model, model from the extracted stage

These are read at the eye's centre. The model bench now reads each bit's eye where a trained
slicer samples, the bit_clock bench's worst residual off the centre (17.39, 23.61 and 12.75 ps at
typical, slow and fast), taking the lower side's height and the width left about that point. At
slow that gives 96.44 mV and 0.626 UI (``signoff sim`` of the model bench on this change).

The statistical eye at slow is in ``doc/model_eye_slow.png`` (``python3 -m baffle.plots model``, drawn
from the model bench of the sign-off run of d2b5345), and the lane's eye at typical from the same
run in ``doc/fe_eye_typical.png``.

Receiver pad, front end and trim
--------------------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
     - Bench, kind
   * - Return loss, worst of line low, parked and high, 10 MHz to 1 GHz
     - 16.9 dB
     - 13.7 dB
     - 18.5 dB
     - rl, schematic, extracted stage
   * - Termination, line low / parked / high
     - 57.0 / 50.2 / 50.2 ohm
     - 65.6 / 59.6 / 60.2 ohm
     - 51.4 / 43.4 / 43.3 ohm
     - rl, schematic, extracted stage
   * - Front-end gain with the line parked
     - -1.63
     - -1.38
     - -1.79
     - fe_ac, schematic, extracted stage
   * - Front-end bandwidth
     - 2.81 GHz
     - 3.06 GHz
     - 2.91 GHz
     - fe_ac, schematic, extracted stage
   * - Front-end current, each of signal and dummy
     - 4.79 mA
     - 3.84 mA
     - 6.14 mA
     - fe_ac, schematic, extracted stage
   * - Data threshold minus park level at the pad
     - -1.54 mV
     - -2.94 mV
     - -0.20 mV
     - fe_op, schematic, extracted stage
   * - DAC step, largest, at the pad
     - 1.15 mV
     - 0.98 mV
     - 1.32 mV
     - dac, schematic
   * - DAC range, smaller side, at the pad
     - 67.7 mV
     - 57.5 mV
     - 78.0 mV
     - dac, schematic
   * - Offset before trim, worst of 20 mismatch samples
     - 8.92 mV
     - 7.49 mV
     - 9.90 mV
     - offset, schematic, extracted stage
   * - Offset after trim, worst of 20 mismatch samples
     - 4.93 mV
     - 5.80 mV
     - 3.32 mV
     - offset, schematic, extracted stage
   * - Driver output resistance, high / low
     - 48.9 / 49.5 ohm
     - 55.3 / 55.2 ohm
     - 43.7 / 45.1 ohm
     - driver, schematic

Offset is referred to the pad, against the data's threshold: the pad level whose front-end
output is the midpoint of its outputs with the line held high and held low. The offset bench
trims each mismatch sample with the same search as the logic.

Limiting stages, slicers and clocking
-------------------------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
     - Bench, kind
   * - Stage 1 gain at 1 GHz
     - 2.90
     - 2.66
     - 3.20
     - la_ac, schematic, extracted stage
   * - Stage 2 gain at 1 GHz, the lower of the slicers clocked and held
     - 4.71
     - 4.04
     - 5.34
     - la_ac, schematic, extracted stage
   * - Cross-coupled loop gain, worst pair
     - 0.77
     - 0.74
     - 0.82
     - la_ac, schematic, extracted stage
   * - Smallest input resolved before the demux latch closes, at the pad
     - under 0.001 mV
     - 0.27 mV
     - under 0.001 mV
     - la_ac, schematic, extracted stage
   * - Slicer, 5 mV resolved, clock to output
     - 333 ps
     - 480 ps
     - 232 ps
     - slicer, schematic
   * - Converter duty cycle, out / outb
     - 49.74 / 50.34 %
     - 49.62 / 49.82 %
     - 49.86 / 50.49 %
     - cml2cmos, schematic, extracted stage
   * - Deskew range, code 0 to 31, worse of the two slicer edges
     - 502 ps
     - 686 ps
     - 378 ps
     - deskew, schematic
   * - Deskew step, largest, worse of the two edges
     - 16.7 ps
     - 23.6 ps
     - 12.8 ps
     - deskew, schematic
   * - Each slicer's sampling point after its own training, against its eye's centre, worst of 20 mismatch samples
     - 17.39 ps
     - 23.61 ps
     - 12.75 ps
     - bit_clock, schematic
   * - The same, runs cut off at an end of the code range included
     - 34.31 ps
     - 29.85 ps
     - 35.82 ps
     - bit_clock, schematic
   * - The same with one line for both slicers, as before the second line
     - 41.00 ps
     - 76.33 ps
     - 32.40 ps
     - bit_clock, schematic
   * - Even-to-odd error of one line at code 16, worst of 20 samples
     - 49.86 ps
     - 91.03 ps
     - 33.45 ps
     - bit_clock, schematic

The deskew rows are from ``signoff sim`` of the deskew bench on e7e89ca, and the bit_clock rows
from its 20 samples at each corner on the same commit, signoff run's own draw, read again by
the present ``benches/slicer_residual.py``.

Bit clocking
------------

Each bit has two switched-load delay lines behind the clock spine, one for each slicer, each with
its own 5-bit Gray code. The even line's output clocks the even slicer and the demux, so the
demux's word timing and the release of the bit's dividers are those of a single line. The odd
line's complement clocks the odd slicer. A 12u/6u inverter on the even line's complement stands
in for the odd slicer's clock input, so the demux's clock pair stays balanced (delay_line_skew
1.53, 0.86 and 0.41 ps at typical, slow and fast).

The training logic steps both lines of a bit together through the 32 codes and counts each
slicer on its own bits. PRBS7 also obeys d[i] = d[i-12] ^ d[i-14], which reads only bits of one
parity, so each slicer has its own self-synchronising check. Each slicer takes the middle of its
own passing run, and the odd slicer takes the run whose middle lies nearer the even slicer's
code, so both sample the same eye where the 32 codes span more than one UI. A bit where either
slicer has no passing run gets its deskew time-out and both codes return to 16. This takes the
forwarded clock's duty error and the mismatch between the lines off the timing path, so the
clock lane carries no duty detector or trim, and its DAC stays at mid-code.

The bit_clock bench runs the spine and one bit's two lines with their loads at codes 0, 8, 16,
24 and 31, measured from the spine's input, on 20 mismatch samples at each corner. Its script
trains each slicer on an eye 236 ps wide (the timing budget at slow: half a UI, less half the ISI
and crosstalk and half the aperture) at every target between the even line's codes 8 and 24, as
the sweep does, and prints the worst distance from the eye's centre. The budget gives this 24 ps
(duty error 10 ps and half a code step 14 ps) where the passing run stays inside the range, and
41 ps with the clipped-run bias (17 ps) where it does not. The bench measures five codes and
takes the codes between them on a straight line, so the unevenness of single steps under
mismatch is not in the figure. On the deskew bench, without mismatch, the steps at slow run
from 19.4 to 23.6 ps against their 22.3 ps mean, about 2 ps either way, against the 0.4 ps
that the slow figure leaves under 24 ps. A run of all 32 codes on 20 samples would cost about
six times the bench's CPU time and was not made.

- The second line costs 0.54 to 0.62 mW at typical (deskew bench, code 31) and 0.26 pJ/bit in
  the lane (11.69 against 11.43 pJ/bit at typical), and 316 devices a bit. The duty detector's
  58 devices and its 20-sample bench are gone.
- Training ends after 39.10 us on the typical model's numbers, against 46.54 us with the duty
  trim, since the sweep serves both lines at once.
- The odd slicer's decision is taken by the demux on the even line's next rising edge, so an odd
  edge later than the even line's complement shortens the odd slicer's time to resolve, by up to
  the even line's own even-to-odd error (91 ps at slow in the worst sample). No bench holds this
  yet.

Limiting stage layout
---------------------

One limiting stage is drawn (``layout/rx_la_stage.py``, the kit's PCells) and signed off by
``signoff run signoff/rx_la_stage.toml``: no error in the kit's DRC deck, an LVS match of 32
devices and 7 ports, and Magic's capacitance extraction, whose parallel fingers ``make layout``
merges into multiplied devices for simulation. Both stages of the data bit and of the clock lane
are this extraction. The plot is ``doc/rx_la_stage_layout.png``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
     - Bench, kind
   * - Size
     - 39.32 um x 54.92 um, 2159.5 um2
     -
     -
     - lvs, extracted
   * - Extracted wiring capacitance, all nets
     - 261.1 fF
     -
     -
     - pex, extracted
   * - Smaller stage gain at 1 GHz, stage 1 loaded by stage 2, stage 2 by the clocked slicers
     - 2.86
     - 2.62
     - 3.16
     - stage_gain, extracted
   * - The same with the schematic's former wire estimates
     - 2.59
     - 2.40
     - 2.85
     - stage_gain, schematic

At the crossings the extracted stage's gain is 2.87 (slow transistors, 0 C), 2.66 (fast
transistors, 105 C, 1.14 V), 2.60 and 3.10 (passives at best case against slow transistors, at
worst against fast), against at least 2 (``make crossings-layout``).

.. list-table:: Extracted capacitance of the stage's nets against the schematic's former estimates
   :header-rows: 1

   * - Net
     - Estimate
     - Extracted, all
     - Of which to vdd and vss
   * - inp, inn
     - 8, 8 fF
     - 3.5, 2.8 fF
     - 0.6, 0.3 fF
   * - outp, outn
     - 10, 10 fF
     - 13.8, 14.2 fF
     - 1.3, 1.4 fF
   * - tail
     - 6 fF
     - 117.9 fF
     - 88.1 fF
   * - tbst
     - 2 fF
     - 18.6 fF
     - 10.1 fF
   * - tpk1, tpk2
     - 3, 3 fF
     - 9.9, 10.9 fF
     - 5.6, 5.6 fF
   * - vbp
     - 8 fF
     - 55.4 fF
     - 35.9 fF
   * - vbx
     - 6 fF
     - 27.6 fF
     - 18.1 fF
   * - pb
     - 20 fF
     - 0.9 fF
     - 0.7 fF

The input and pb estimates held the routes from the stage before and from rx_bias. Those routes
are wire estimates at the levels above now: 4 fF on each input and 40 fF for the two bias lines
in rx_bit and rx_clock.

Logic
-----

The logic holds the APB registers, the forwarded-clock detector, the training sequencer on the
local 125 MHz word clock, the 16-bit PRBS7 and PRBS31 generator and self-synchronising checkers,
offset calibration, the deskew sweep, word alignment, and the 16:8 serialiser and 8:16
deserialiser at 250 MHz. It goes through the kit's stock OpenROAD flow (``flow/``, ``python3
flow/run.py`` on the logic of 871761e, utilisation 40 and density 0.45) at the slow and fast
corners with a 5 % derate early and late: 18,492 cells after synthesis and 20,427 after routing
(fill left out), 46.5 % utilisation, no routing violation, and worst setup and hold slack of
0.2039 and 0.2061 ns at slow and 0.9362 and 0.0529 ns at fast, each corner read with its own
Liberty alone. The routed logic is in ``doc/logic_layout.png``.

.. list-table:: Clocks and port budgets of the flow's SDC
   :header-rows: 1

   * - Clock or ports
     - Period or budget
     - Basis
   * - clk250, clk125
     - 4 ns, 8 ns, one divider, timed together
     - transmit side
   * - rx_clk250
     - 4 ns
     - receive side: the reference line's ck250 through the release leaf's driver, running from
       the die's reset alone once the forwarded clock reaches the reference line
   * - rx_data, from the demux
     - launched on the falling edge of rx_clk250, arriving 0.314 - 0.686 ns early to
       0.369 + 0.686 ns late
     - demux clock to output and deskew range, both at slow, the corner that stretches each bound
   * - tx_data, to the tree's first latches
     - taken on the falling edge of clk250, the tree's own ck250, 0.340 ns setup
     - tree's data to latch output at slow
   * - demux_rstb, to the release flop
     - taken on the rising edge of rx_clk250, 0.3 ns setup, no hold beyond the flop's own
     - the release flop's setup and its wire
   * - crossings between the three groups
     - one period of the receiving clock, no hold check
     - two-flop synchronisers and held data behind a synchronised toggle

The receive word clock comes from the reference line (``spice/rx_reference.sp``): a delay line held
at code 16, two dummy slicers, a demux with its data tied, and the release leaf
(``spice/rx_release.sp``). Its demux retimes the die's asynchronous reset and its dividers run as
soon as the forwarded clock reaches it, so rx_clk250, its ck250 through a 6u/3u driver, runs before
the logic has detected the far clock. The bits' dividers stay in reset while demux_rstb is low.
When the sequencer first sees the far clock it asks rx_control to bring every delay code to 16 with
release_bits set; rx_control lowers demux_rstb as it takes the request and raises it once every
delay_gray_even and delay_gray_odd output reads 16. The release leaf takes demux_rstb on the rising edge of rx_clk250 and
launches it again on the reference line's own 1 GHz clock, on the rising edge where ck250 is high
and ck500 low, two cycles before ck250 rises, and drives it to the 16 bits over 1 mm. Each bit's
demux retimes it on the rising and then the falling edge of its 1 GHz clock, so every bit's divider
leaves reset on the same 1 GHz edge relative to the reference divider, and its word changes inside
the SDC's rx_data window at every delay code (``demux_ref`` bench, rows
``demux_ref_margin_code*``). The release flop misses demux_rstb only when it arrives less than 80
ps (slow) or 55 ps (fast) before the rising edge, which the SDC's 0.3 ns holds.

After reset each die parks its data bits and holds its forwarded clock off for 1 us. Training
starts when each die's detector has seen the other's forwarded clock for two 1 us windows. Each
die holds every transmit pattern for the far die's step plus a 2 us guard. The receive side then
runs:

- for all 16 bits at once, offset calibration, a seven-step binary search on the parked line, counting both slicers over
  64 words a step, then one more count at the final code (a bit that ends at code 0 or 127 with
  every decision on one side returns to code 64 and sets its calibration time-out). A bit in range
  then moves on by the calibration target, two codes (2.0 to 2.5 mV at the pad), stopping at code
  127: the parked line sits off the data's threshold by the front end's curvature, from 6.6 mV above
  it at fs, 105 C and 1.14 V to 4.2 mV below it at sf (offset bench, 20 samples, schematic with the
  extracted stage), and the target puts the threshold in the middle of that spread;
- for all 16 bits at once, the deskew sweep over all 32 codes of both lines together under PRBS7,
  dropping 8 and counting 64 words a code, each slicer checked on its own bits. The even slicer
  takes the middle of its longest error-free run, and the odd slicer the middle of the one of its
  two longest runs that lies nearer the even slicer's code. A bit where either slicer has no run
  sets its deskew time-out, and both its codes return to 16;
- for all 16 bits at once, word alignment from each bit's PRBS7 phase, with a slip of 0 to 31 UI.

A bit with its calibration time-out set cannot be trimmed, so it carries no data. Its delay code
stays at 16, it takes no part in alignment, and its deskew flag is not set on top.

Both dies train again together after a restart of either one, from any state, DONE and FAILED
included:

- A write of CONTROL.START, or a reset of one die alone, stops that die's forwarded clock for
  1 us and parks its data bits. Its training then starts again as after reset.
- Once the far clock has been detected, every state watches it. A clock that shows no beacon edge
  for 32 word clocks (256 ns), or a 1 us window outside 14 to 17 edges, is lost. The die then parks
  its data bits, holds its demux in reset, drops DONE, clears its time-out flags, sets
  STATUS.CLOCK_LOST and waits for the far clock again, with its own clock running.
- A die that has timed out for want of a clock (CLOCK_TIMEOUT) trains as soon as a clock arrives.
- A request still open in the receive domain when the far clock stopped is answered once the clock
  runs again, and no new request goes out before that.

So the far die is back in its clock wait within about 0.3 us of the restart, both detectors see
each other's clock within 3 us after the 1 us pause, and calibration never runs on live data.

Codes reach the receive domain as held data with one synchronised toggle, and delay codes are
Gray-coded and moved one step at a time. A step waits at most 256 word clocks (about 2 us) for
its answer, and training as a whole times out 48 us after detection. With no forwarded clock the
detector times out after 20 us. The logic bench trains all 16 bits in 39.10 us from the later
reset, and in 39.30 us after a START or a reset of either die (logic bench cases on the typical
model's numbers under ``tb/``, RTL of 871761e), against 50 us. Each die parks its line for 7 us.

.. list-table:: Registers (APB, 32-bit, word addresses)
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Bits
   * - 0x00
     - CONTROL
     - RW
     - 0 START (write 1 restarts training on both dies, reads 0), 1 PRBS31 (send and check
       PRBS31 after training), 2 ERRORS_CLEAR (write 1, reads 0)
   * - 0x04
     - STATUS
     - RO
     - 0 DONE, 1 BUSY, 2 FAILED, 3 CLOCK_TIMEOUT, 4 STEP_TIMEOUT, 5 TRAIN_TIMEOUT,
       6 ALIGN_TIMEOUT, 7 reads 0, 11:8 sequencer state,
       12 CLOCK_LOST (the far clock stopped after it was detected and training started again;
       cleared by reset and START)
   * - 0x08
     - CAL_TIMEOUT
     - RO
     - 15:0 one calibration time-out flag per bit
   * - 0x0C
     - DESKEW_TIMEOUT
     - RO
     - 15:0 one deskew time-out flag per bit
   * - 0x10
     - CLOCK_DAC
     - RW
     - 6:0 DAC code of the clock lane, 64 from reset. A write applies at once.
   * - 0x40 + 4n
     - DAC_CODE n
     - RW
     - 6:0 DAC code of bit n. A write applies while calibration is not running.
   * - 0x80 + 4n
     - DELAY n
     - RW, RO
     - 4:0 even slicer's delay code of bit n, 12:8 slip (read only), 20:16 odd slicer's delay
       code. A write sets both codes while training is idle, and each steps one code at a time.
   * - 0xC0 + 4n
     - ERRORS n
     - RO
     - 7:0 checker errors of bit n since ERRORS_CLEAR, saturating at 255

The logic bench's training trace is in ``doc/training_trace.png``
(``python3 -m baffle.logic --plot``).

Package model
-------------

The 25 mm trace is a coupled RLGC ladder with skin-effect and dielectric-loss branches
(``baffle/channel.py``), with the victim between two aggressors and a separate guarded clock
line. Between 50 ohm ports it loses 4.01 dB at 1 GHz, far-end crosstalk from each aggressor is
-26.0 dB, and its DC resistance is 30 ohm (``benches/channel_ac.sp``). No compliance with a
standard is claimed.
