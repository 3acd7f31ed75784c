baffle-link datasheet
=====================

baffle-link is a 16-bit die-to-die transmit-and-receive slice at 2 Gb/s per bit with a forwarded
1 GHz half-rate clock, in IHP SG13G2 1.2 V CMOS (sg13_lv), for 25 mm of fine-line organic
package trace. Both dies hold the same slice: 16 transmit bits and a transmit clock, 16 receive
bits, a receive clock lane with its spine, a reference delay line that makes the receive word
clock, and the training logic. The analog blocks are hand-written transistor cells, and the logic
is synthesisable SystemVerilog.

Every figure names the run that made it and its kind:

- A schematic figure is simulated on transistors with the kit's models and named wire estimates.
- Schematic, extracted stage, is the same with both limiting stages of the data bit and of the
  clock lane taken from the drawn stage's capacitance extraction.
- An extracted figure is the drawn limiting stage alone, from its extraction.
- A model figure comes from the statistical model, built from transistor runs at the corner, from
  the package ladder, or from the logic in Icarus against the model's numbers (model, RTL).

Unless a table says otherwise, a figure comes from the sign-off run inside the clean-clone CI run
of 3821e2a (``signoff run signoff/baffle_link.toml`` and ``signoff run
signoff/rx_la_stage.toml``). Where no run gives a figure, the table says that it is not measured.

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

VDD is 1.2 V within 5 % either way, VDDTX moves with it, and the junction runs from 0 to 105 C.
The crossings that these ranges allow are run outside CI by ``make crossings``: slow transistors
at 0 C, fast transistors at 105 C and 1.14 V, and the passives at their best case against slow
transistors and at their worst against fast ones. The kit's skewed transistors (sf and fs) are run
at 27 C and 1.2 V, and where their slow device is weakest: sf at 0 C and fs at 105 C, both at
1.14 V. The sign-off run itself holds the front end, driver, limiting stages, converter and CMOS
cells at the first two crossings.

Ports
-----

The slice is six blocks and the logic. The instance counts are those of one die.

.. list-table:: Logic (``baffle_logic``, one)
   :header-rows: 1
   :widths: 22 8 14 56

   * - Port
     - Dir
     - Domain
     - Connects to, use
   * - clk250
     - in
     - 250 MHz
     - tx_clock ck250. The transmit gearbox and tx_data run on it.
   * - clk125
     - in
     - 125 MHz
     - clk250 divided by two, from the same divider. The word clock of the registers, sequencer
       and time-outs. tx_clock has no 125 MHz output, so this divider is not in the analog blocks.
   * - rst_n
     - in
     - async
     - Die reset, low active. Each clock domain releases it on its own clock.
   * - pclk, presetn
     - in
     - APB
     - APB clock (timed at 100 MHz) and its reset.
   * - psel, penable, pwrite, paddr[7:0], pwdata[31:0]
     - in
     - pclk
     - APB access. paddr is a byte address.
   * - prdata[31:0], pready, pslverr
     - out
     - pclk
     - APB read data and ready. pslverr is always 0.
   * - tx_data[15:0][7:0]
     - out
     - clk250
     - d0 to d7 of each tx_bit, bit 0 sent first. Taken on the falling edge of the tree's ck250.
   * - tx_park
     - out
     - clk125
     - park of every tx_bit. High from reset until 7 us after the far clock is detected.
   * - tx_clock_run
     - out
     - clk125
     - Low for 1 us after reset or START. tx_clock stops its pad low while it is low, and
       starts it again on a whole cycle (Integration).
   * - rx_clk250
     - in
     - 250 MHz
     - rx_reference rx_clk250, the receive word clock.
   * - rx_data[15:0][7:0]
     - in
     - rx_clk250
     - q0 to q7 of each rx_bit, bit 0 received first. Changes in the window that the flow's SDC
       gives (falling edge of rx_clk250, -0.372 to +1.055 ns).
   * - demux_rstb
     - out
     - rx_clk250
     - rx_reference demux_rstb. Holds the bits' dividers while their codes move to 16.
   * - dac_code[15:0][6:0]
     - out
     - clk125
     - c0 (LSB) to c6 of each rx_bit. Static between calibration steps.
   * - dac_clock[6:0]
     - out
     - clk125
     - c0 to c6 of rx_clock, 64 from reset.
   * - delay_gray_even[15:0][4:0], delay_gray_odd[15:0][4:0]
     - out
     - rx_clk250
     - ge0 to ge4 and go0 to go4 of each rx_bit, Gray-coded, one step at a time.
   * - rx_word[15:0][15:0], rx_word_valid
     - out
     - rx_clk250
     - Each bit's aligned 16-bit word, valid every other rx_clk250 cycle.
   * - train_done, train_fail
     - out
     - clk125
     - Training finished, and any flag or the FAIL state.

Every logic port is a CMOS level between vss and VDD.

.. list-table:: Analog blocks
   :header-rows: 1
   :widths: 16 26 8 16 34

   * - Block
     - Pin
     - Dir
     - Domain, level
     - Connects to, use
   * - tx_bit (16)
     - d0 to d7
     - in
     - 250 Mb/s each, CMOS
     - tx_data of its bit.
   * -
     - ck1g, ck1gb, ck500, ck500b, ck250, ck250b
     - in
     - transmit clocks, CMOS
     - tx_clock's outputs, shared by the 16 bits.
   * -
     - park
     - in
     - static, CMOS
     - tx_park. High holds the driver at mid-level.
   * -
     - pad
     - out
     - 2 Gb/s, 0 to VDDTX through about 50 ohm
     - Package line of the bit.
   * - tx_clock (1)
     - ckin
     - in
     - 1 GHz, CMOS
     - The SoC's transmit clock, 50 % duty.
   * -
     - rstb
     - in
     - async, low active
     - Divider reset, released inside a low phase of ckin.
   * -
     - ck1g to ck250b
     - out
     - 1 GHz, 500 MHz, 250 MHz, CMOS
     - The 16 tx_bits, and ck250 to the logic's clk250.
   * -
     - pad
     - out
     - 1 GHz, 0 to VDDTX through about 50 ohm
     - Guarded package clock line.
   * - rx_bit (16)
     - pad
     - in
     - 2 Gb/s, about 50 ohm to the front end's level
     - Package line of the bit.
   * -
     - ck
     - in
     - 1 GHz, CMOS
     - rx_clock ck, the spine.
   * -
     - ge0 to ge4, go0 to go4
     - in
     - static, CMOS
     - delay_gray_even and delay_gray_odd of its bit.
   * -
     - c0 to c6
     - in
     - static, CMOS
     - dac_code of its bit.
   * -
     - rstb
     - in
     - 1 GHz phase, CMOS
     - rx_reference release, shared by the 16 bits.
   * -
     - iref
     - in
     - 50 uA into the pin
     - Reference current of its DAC, bias and limiting stages.
   * -
     - q0 to q7
     - out
     - 250 MHz word, CMOS
     - rx_data of its bit.
   * -
     - ck250
     - out
     - 250 MHz, CMOS
     - The bit's own word clock. The logic times rx_data on rx_clk250, so it needs no connection.
   * -
     - fe_sig, fe_ref
     - out
     - analog
     - Front-end outputs for probing, left open.
   * - rx_clock (1)
     - pad
     - in
     - 1 GHz, about 50 ohm
     - Guarded package clock line.
   * -
     - c0 to c6
     - in
     - static, CMOS
     - dac_clock, mid-code 64.
   * -
     - iref
     - in
     - 50 uA into the pin
     - Reference current of the clock lane.
   * -
     - ck
     - out
     - 1 GHz, CMOS
     - The spine, to the 32 delay lines of the bits and the reference line.
   * - rx_reference (1)
     - ck
     - in
     - 1 GHz, CMOS
     - rx_clock ck.
   * -
     - rstb
     - in
     - async, low active
     - Die reset. Its dividers run from this alone.
   * -
     - demux_rstb
     - in
     - rx_clk250
     - The logic's demux_rstb.
   * -
     - rx_clk250
     - out
     - 250 MHz, CMOS
     - The logic's rx_clk250.
   * -
     - release
     - out
     - 1 GHz phase, CMOS
     - rstb of the 16 rx_bits, over about 1 mm.

Supplies, one set per block:

.. list-table::
   :header-rows: 1
   :widths: 18 16 66

   * - Supply
     - Level
     - Feeds
   * - vdd
     - VDD
     - Every block's core. Where a block brings its core out on more than one pin, one for each
       block group (the receive bit's front ends, its DAC, bias and limiting stages, and its
       slicers and demux), every such pin is at VDD and they are tied together at the slice.
   * - vddtx
     - VDDTX (0.6 V)
     - The transmit drivers of tx_bit and tx_clock, and the parked replica drivers of rx_bit and
       rx_clock.
   * - vdd_dly
     - VDD
     - The delay lines of rx_bit and rx_reference.
   * - vss
     - 0 V
     - Every block.

Integration
-----------

The SoC must provide:

- VDD and VDDTX on every block, with VDDTX at half of VDD (0.57 to 0.63 V).
- A 50 uA reference current into iref of each rx_bit and of rx_clock, 17 in all, before training
  starts. The pin is the drain of an NMOS diode (2u/1u) whose gate line is filtered by an RC
  low-pass, so the current is sourced from the supply side (the lane bench takes it from the
  block's own vdd).
- ckin, a 1 GHz CMOS clock with 50 % duty. The benches drive it through 50 ohm with 30 ps edges.
  The two dies' clocks need not be locked, since each receive side runs on the forwarded clock
  (the logic bench runs the dies 500 ppm apart).
- clk125, clk250 divided by two in phase with it.
- rst_n to the logic, rstb to tx_clock and rx_reference, and pclk with presetn. The two dies'
  resets need not be aligned (the logic bench resets them 5 us apart).
- The APB master. Training needs no access: it starts from reset. train_done and train_fail can
  serve as interrupts.

After reset each die parks its data lines, holds its forwarded clock off for 1 us, then sends it
and waits to detect the far die's. Training then takes about 39 us (Training). The received words
are on rx_word while train_done is high. Note that the logic sends its own PRBS7 (or PRBS31) after
training and has no transmit word input for the SoC, so a data path for mission traffic is not
built yet.

The forwarded clock leaves the transmit die edge-aligned with the data, through the same final
mux and driver, on a line with grounded guards. The receive die needs nothing of its own for it
beyond the clock lane: its spine clocks every delay line, and the reference line makes rx_clk250
from it as soon as it arrives.

The restart that retrains both dies (a START, or a reset of one die alone) stops the restarting
die's forwarded clock for 1 us through tx_clock_run. tx_clock retimes it with two flops on the
rising edge of ck1g onto its final mux, so the pad stops low after a whole high pulse, holds a
static low, and starts again with a whole pulse. The far clock lane's AC-coupled converter rests
low through the pause, held by its keepers. The clock-stop bench (tx_clock through the package
line into rx_clock and its spine, pause of 65.5 ns) saw 0 edges at the spine while stopped, every
cycle after the restart, and no pulse under 473.3 ps at any corner (479.5, 473.3 and 489.7 ps at
typical, slow and fast), against the 371.1 ps at slow that the far demux's first divider behind
its line can count. The converter's rest holds against an input step of 207.3 mV at least over 20
samples at each corner (CI run of b463b43, schematic).

Supply currents are the mean over the lane's compared bits at each corner, from the lane's
supplies (lane bench). The slice column adds 16 bits and one clock path of these figures. It is
arithmetic, not a simulation of a whole slice, and the reference line, which the lane does not
hold, is not in it. Peak currents are not measured.

.. list-table:: Mean supply current, lane at 2 Gb/s (schematic, extracted stage)
   :header-rows: 1

   * - Supply
     - Typical
     - Slow
     - Fast
   * - Transmit bit, vdd / vddtx
     - 2.17 / 0.30 mA
     - 1.97 / 0.37 mA
     - 2.43 / 0.24 mA
   * - Transmit clock, vdd / vddtx
     - 8.28 / 0.55 mA
     - 7.56 / 0.66 mA
     - 9.14 / 0.46 mA
   * - Receive bit, vdd (iref included) / vddtx
     - 13.83 / 2.03 mA
     - 11.49 / 1.74 mA
     - 17.13 / 2.33 mA
   * - Receive bit's two delay lines, vdd_dly
     - 0.90 mA
     - 0.78 mA
     - 0.97 mA
   * - Receive clock lane and spine, vdd / vddtx
     - 13.19 / 2.03 mA
     - 10.91 / 1.74 mA
     - 16.47 / 2.33 mA
   * - Slice of one die, VDD / VDDTX
     - 292 / 40 mA
     - 246 / 36 mA
     - 354 / 44 mA
   * - Slice of one die, power
     - 374 mW
     - 301 mW
     - 474 mW

Registers
---------

The registers sit on the APB behind a toggle handshake to the word clock, so an access ends a few
pclk and clk125 cycles after it starts. Addresses are byte addresses of 32-bit words. Addresses
not listed read 0 and ignore writes.

.. list-table:: Registers
   :header-rows: 1
   :widths: 10 14 8 40 14 14

   * - Address
     - Name
     - Access
     - Bits
     - Reset
     - START or lost far clock
   * - 0x00
     - CONTROL
     - RW
     - 0 START (write 1 restarts training on both dies, reads 0), 1 PRBS31 (send and check
       PRBS31 after training), 2 ERRORS_CLEAR (write 1, reads 0)
     - 0
     - PRBS31 kept
   * - 0x04
     - STATUS
     - RO
     - 0 DONE, 1 BUSY, 2 FAILED, 3 CLOCK_TIMEOUT, 4 STEP_TIMEOUT, 5 TRAIN_TIMEOUT,
       6 ALIGN_TIMEOUT, 7 reads 0, 11:8 sequencer state, 12 CLOCK_LOST
     - BUSY, state 0
     - DONE and the four time-outs cleared. START clears CLOCK_LOST, a lost clock sets it.
   * - 0x08
     - CAL_TIMEOUT
     - RO
     - 15:0 one calibration time-out flag per bit
     - 0
     - cleared
   * - 0x0C
     - DESKEW_TIMEOUT
     - RO
     - 15:0 one deskew time-out flag per bit
     - 0
     - kept until the new sweep starts
   * - 0x10
     - CLOCK_DAC
     - RW
     - 6:0 DAC code of the clock lane. A write applies at once.
     - 64
     - kept
   * - 0x40 + 4n
     - DAC_CODE n
     - RW
     - 6:0 DAC code of bit n. A write applies while calibration is not running.
     - 64
     - kept until the new calibration sets 64
   * - 0x80 + 4n
     - DELAY n
     - RW, RO
     - 4:0 even slicer's delay code of bit n, 12:8 slip (read only), 20:16 odd slicer's delay
       code. A write sets both codes while training is idle (DONE or FAIL), and each steps one
       code at a time.
     - 16, slip 0
     - slips cleared, codes to 16 once the far clock is seen
   * - 0xC0 + 4n
     - ERRORS n
     - RO
     - 7:0 checker errors of bit n since ERRORS_CLEAR, counted while DONE, saturating at 255
     - 0
     - kept

FAILED reads 1 in the FAIL state. A bit with its calibration time-out set cannot be trimmed, so it
carries no data: its delay codes stay at 16, it takes no part in alignment, and its deskew flag is
not set on top.

Training
--------

Training runs on the local word clock, so its time-outs run whether or not a far clock arrives.
After reset each die parks its data bits and holds its forwarded clock off for 1 us. Training
starts when each die's detector has seen the other's forwarded clock for two 1 us windows, each
with 14 to 17 beacon edges that the receive domain makes every 16 cycles of rx_clk250. The first
request then brings every delay code to 16 with the bits' dividers held, and releases them there
(Receive word clock). Each die holds every transmit pattern for the far die's step plus a guard:
its data lines stay parked until 7 us after detection, and its sweep starts 9 us after detection.
The receive side then runs, for all 16 bits at once:

- Offset calibration on the parked line: a seven-step binary search of the DAC code, counting
  both slicers' decisions over 64 words (1,024 decisions) a step, then one more count at the
  final code. A bit that ends at code 0 or 127 with every decision on one side returns to code 64
  and sets its calibration time-out. A bit in range then moves on by the calibration target, two
  codes (2.0 to 2.5 mV at the pad), stopping at code 127. The parked line sits off the data's
  threshold by the front end's curvature, from 6.6 mV above it at fs, 105 C and 1.14 V to 4.2 mV
  below it at sf (offset bench, 20 samples, schematic with the extracted stage, crossings of
  fa1ebb6), and the target puts the threshold in the middle of that spread.
- The deskew sweep over all 32 codes of both lines together under PRBS7, dropping 8 words after
  each step and counting 64 words a code. PRBS7 also obeys d[i] = d[i-12] ^ d[i-14], which reads
  only bits of one parity, so each slicer is checked on its own bits. The even slicer takes the
  middle of its longest error-free run, and the odd slicer the middle of the one of its two
  longest runs that lies nearer the even slicer's code, so both sample the same eye where the 32
  codes span more than one UI. A run cut off by code 0 or 31 leans inward by half of what was
  cut, so a slicer whose run touches an end is placed from the run's inner end by the other
  slicer's run length, where the other run touches neither end and is longer. A bit where either
  slicer has no run sets its deskew time-out, and both its codes return to 16.
- Word alignment from each bit's PRBS7 phase, with a slip of 0 to 31 UI, then a second pass that
  checks that every bit agrees.

.. list-table:: Time-outs, in word clocks of 8 ns
   :header-rows: 1

   * - Event
     - Time
     - Result
   * - No far clock after the detector starts
     - 2,500 (20 us)
     - CLOCK_TIMEOUT and FAIL. Training starts as soon as a clock arrives.
   * - No answer to a receive-domain request
     - 256 (about 2 us)
     - STEP_TIMEOUT and FAIL
   * - Training not finished after detection
     - 6,000 (48 us)
     - TRAIN_TIMEOUT and FAIL
   * - Far clock lost after detection: no beacon edge, or a 1 us window outside 14 to 17 edges
     - 32 (256 ns) without an edge, or one window
     - CLOCK_LOST, park, wait for the clock again
   * - A bit's offset past the DAC's range
     - end of the search
     - CAL_TIMEOUT bit, DAC code 64
   * - A slicer of a bit with no error-free code
     - end of the sweep
     - DESKEW_TIMEOUT bit, codes 16
   * - A bit whose PRBS7 phase is not found
     - end of alignment
     - ALIGN_TIMEOUT, the other bits align

Both dies train again together after a restart of either one, from any state, DONE and FAIL
included:

- A write of CONTROL.START, or a reset of one die alone, stops that die's forwarded clock for
  1 us and parks its data bits. Its training then starts again as after reset.
- Once the far clock has been detected, every state watches it. On its loss the die parks its
  data bits, holds its demux in reset, drops DONE, clears its time-out flags, sets CLOCK_LOST and
  waits for the far clock again, with its own clock running.
- A request still open in the receive domain when the far clock stopped is answered once the
  clock runs again, and no new request goes out before that.

So the far die is back in its clock wait within about 0.3 us of the restart, both detectors see
each other's clock within 3 us after the 1 us pause, and calibration never runs on live data.

.. list-table:: Training time (CI run of b463b43)
   :header-rows: 1

   * - Figure
     - Value
     - Run, kind
   * - All 16 bits trained from the later reset, worst of the 14 logic bench cases
     - 39.10 us
     - logic, model (RTL on the typical model built in the same run)
   * - Trained again after a reset of one die
     - 39.32 us
     - logic, model (RTL)
   * - Codes after the restart against the nominal case
     - equal (0 DAC and 0 delay codes apart)
     - logic, model (RTL)
   * - Training in each lane's own logic run, typical / slow / fast
     - 38.97 / 38.83 / 38.95 us
     - lane, model (RTL on that corner's model)
   * - Unknown outputs after reset
     - 0
     - logic, model (RTL)

The specification holds training within 50 us. The logic bench's 14 cases (nominal, out of range,
just inside the range, resets 5 us apart, no clock, no passing code, bits one and two UI late,
PRBS31, the odd slicer alone closed, odd eyes apart, a 27 ps step, odd runs cut off at either end
of the range, START and a one-die reset)
ended with 0 failures.

.. figure:: training_trace.png

   Training trace of the receiving die, logic bench nominal case in the CI run of 3821e2a (model,
   RTL on the typical model's numbers): four bits' DAC codes through the search and their checker
   errors at each delay code of the sweep.

Receive word clock
------------------

The receive word clock comes from the reference line (``spice/rx_reference.sp``): a delay line
held at code 16 with a bit's two slicers and demux as its load, a demux with its data tied, and
the release leaf (``spice/rx_release.sp``). The reference demux retimes the die's asynchronous
reset on the rising and then the falling edge of its 1 GHz clock, and its dividers run as soon as
the forwarded clock reaches it, so rx_clk250, its ck250 through a 6u/3u driver, runs before the
logic has detected the far clock. The bits' dividers stay in reset while demux_rstb is low.

When the sequencer first sees the far clock it asks the receive control to bring every delay
code to 16 with release_bits set. demux_rstb falls as the request is taken and rises once every
delay_gray_even and delay_gray_odd output reads 16. The release leaf takes demux_rstb on the
rising edge of rx_clk250 and launches it again on the reference line's own 1 GHz clock, on the
rising edge where ck250 is high and ck500 low, two cycles before ck250 rises, and drives it to the
16 bits over 1 mm. Each bit's demux retimes it on the rising and then the falling edge of its own
1 GHz clock k1. A release reaches a bit 0.17 ns (fast) to 0.44 ns (slow) after a rising edge of
that bit's k1, while k1 is high, so the first retimer's master opens on the falling edge with the
release already at its input and passes it well ahead of the next rising edge. Every bit's divider
then leaves reset on the same 1 GHz edge relative to the reference divider, and its word changes
inside the SDC's rx_data window at every delay code. The release flop misses demux_rstb only when it
arrives less than 80 ps (slow) or 55 ps (fast) before the rising edge, which the SDC's 0.3 ns
holds.

.. list-table:: Bit's word change inside the rx_data window, smaller side over every word bit's edges in two words (CI run of b463b43)
   :header-rows: 1

   * - Delay code
     - Slow
     - Fast
     - Run, kind
   * - 0
     - 235.6 ps
     - 289.0 ps
     - demux_ref, schematic
   * - 16
     - 570.1 ps
     - 472.2 ps
     - demux_ref, schematic
   * - 31
     - 465.1 ps
     - 646.2 ps
     - demux_ref, schematic
   * - Edges not measured
     - 0
     - 0
     - demux_ref, schematic

demux_ref runs at slow and fast only, the corners that set the window. The release path bench
(``release_path``) runs the reference line's release leaf and one bit's even line, slicer and
demux at code 16 on the real spine, with the rstb pins of the other 15 demuxes as load, on 20
mismatch samples at slow and at fast. The row release_setup_margin holds the first retimer's
master at mid-rail at least 100 ps ahead of the edge that takes the release, on every sample. In
the CI run of b463b43 it read 232.4 to 353.3 ps at slow and 369.4 to 422.9 ps at fast. Before
the release driver lost its two slow inverters the same bench read -106.9 to 5.3 ps on 14 slow
samples, and the other 6 took the release a cycle late.

The demux takes the odd slicer's decision on the next falling edge of k1, which the even line
makes, a period after the odd sample. The odd slicer's time to decide is therefore set by where training puts the
two sampling instants, and the even line's own even-to-odd error shortens or lengthens it. The
bit_clock bench reads it over every training of the two codes (Bit clocking).

Lane
----

The lane bench runs one victim bit between two aggressor lines (seeded PRBS7 bench sources behind
50 ohm) and the forwarded clock lane, on transistors through the package model. At each corner
it runs the block simulations and the statistical model, runs the training logic in Icarus
against that model, and runs the transistor lane on the DAC code and the two delay codes that
the logic chose. The clock lane's DAC stays at mid-code (64). It compares 254 bits in two runs of
127 from reset, the second one bit past a whole PRBS7 period, so each slicer sees every pattern.
A run of 254 bits proves no low error rate.

.. list-table:: Lane at 2 Gb/s (lane bench in the clean-clone CI run of b463b43, schematic with the extracted stage)
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - PRBS7 errors, bits compared
     - 0 in 254
     - 0 in 254
     - 0 in 254
   * - Front-end eye height
     - 189.08 mV
     - 129.42 mV
     - 228.54 mV
   * - Front-end eye width
     - 0.859 UI
     - 0.828 UI
     - 0.891 UI
   * - Eye width at the slicers' input
     - 0.844 UI
     - 0.797 UI
     - 0.859 UI
   * - Even / odd slicer's sampling point from its eye's centre
     - -10.1 / -9.5 ps
     - -33.8 / -51.0 ps
     - -32.0 / -27.6 ps
   * - Even / odd slicer's margin to the nearer edge of its eye
     - 200.9 / 201.5 ps
     - 165.4 / 148.2 ps
     - 182.9 / 187.3 ps
   * - Even / odd slicer's shortest time to decide
     - 800.8 / 775.4 ps
     - 762.7 / 698.8 ps
     - 785.7 / 792.7 ps
   * - Delay codes, even / odd (codes to spare below, above)
     - 18 / 18 (18, 13)
     - 25 / 25 (25, 6)
     - 17 / 17 (17, 14)
   * - Delay step
     - 15.48 ps
     - 21.19 ps
     - 11.62 ps
   * - DAC code of the bit (clock lane)
     - 68 (64)
     - 68 (64)
     - 66 (64)
   * - Training time in the lane's own logic run
     - 38.97 us
     - 38.83 us
     - 38.95 us
   * - Energy per bit
     - 11.802 pJ
     - 9.571 pJ
     - 14.916 pJ
   * - Model's eye height over the same bits, no noise or jitter, against the lane's
     - 195.98 mV (3.65 %)
     - 141.63 mV (9.43 %)
     - 234.27 mV (2.50 %)

A slicer's shortest time to decide in the lane runs from each sample to the earlier of its next
reset and the demux edge that takes it, less the capture latch's 250 ps of setup, over both runs.
At slow the eye sits near the top of the codes, where the even slicer's passing run is cut off at
code 31, so training leaves both slicers 34 and 51 ps before the eye's centre.

The specification holds the front-end eye at slow (at least 80 mV and 0.5 UI), the energy at
typical (at most 24 pJ/bit, stretch goal 14 pJ/bit) and the model's agreement at every corner
(within 20 %). The slicer margin is held against 62 ps, half the aperture and the random jitter
at 1e-12 of the timing budget.

The energy covers the transmit and receive data path of one bit (tree, driver, pad, front end,
parked replica and dummy front end, DAC, bias, limiting stages, slicers and demux), its two delay
lines, and one sixteenth of both clock paths, each from its own supply over the compared bits.
The serialiser's inputs are bench sources, so the logic's energy is not in it. The table below
splits it by block group at typical, slow and fast beside the total, each group read from a
supply of its own in the lane (lane bench, schematic with the extracted stage). The groups are:

- the transmit tree and driver
- the replica and both front ends
- the DAC, bias and limiting stages
- the slicers and demux
- the delay lines
- the clock path's sixteenth and its bias

.. list-table:: Energy per bit by block (lane bench in the CI run of b463b43 at each corner, schematic, extracted stage)
   :header-rows: 1

   * - Block
     - typical
     - slow
     - fast
   * - Transmit tree and driver
     - 1.393 pJ (2.787 mW)
     - 1.229 pJ (2.458 mW)
     - 1.613 pJ (3.225 mW)
   * - Replica and both front ends
     - 6.317 pJ (12.633 mW)
     - 4.838 pJ (9.676 mW)
     - 8.459 pJ (16.919 mW)
   * - DAC, bias and limiting stages
     - 1.683 pJ (3.366 mW)
     - 1.417 pJ (2.835 mW)
     - 2.011 pJ (4.023 mW)
   * - Slicers and demux
     - 0.846 pJ (1.693 mW)
     - 0.740 pJ (1.480 mW)
     - 0.963 pJ (1.925 mW)
   * - Delay lines (both, with the slicers' clock gates)
     - 0.707 pJ (1.414 mW)
     - 0.644 pJ (1.288 mW)
     - 0.803 pJ (1.606 mW)
   * - Clock path, one sixteenth
     - 0.856 pJ
     - 0.703 pJ
     - 1.067 pJ
   * - of which the transmit clock
     - 0.322 pJ
     - 0.282 pJ
     - 0.371 pJ
   * - of which the clock's front end and replica
     - 0.398 pJ
     - 0.304 pJ
     - 0.532 pJ
   * - of which the clock's DAC, bias, stages and converter
     - 0.110 pJ
     - 0.094 pJ
     - 0.136 pJ
   * - of which the spine
     - 0.025 pJ
     - 0.022 pJ
     - 0.029 pJ
   * - Total (``energy_pj``)
     - 11.802 pJ
     - 9.571 pJ
     - 14.916 pJ

The powers are the mean over the compared bits, and the clock rows are one sixteenth of the clock
path's supplies. Each reference current is counted with the bias that it feeds. Against the CI
run of 7bf0dfb the delay lines rose by 0.17 pJ at typical with each line's slicer clock gates,
and the slicers fell by 0.06 pJ with the balance inverter gone, 0.11 pJ more in all. More than half of the
energy goes to the two front ends of each bit (the signal front end and the dummy that sets the
data threshold, with the parked replica driver), whose followers hold the pad near 0.5 V against
the parked driver. The fast corner is above the 14 pJ/bit stretch goal, which the specification
holds at typical only.

At 2.5 Gb/s, the specification's stretch row, the lane at typical gives:

.. list-table:: Lane at 2.5 Gb/s (lane_2g5 bench in the CI run of b463b43 at typical, schematic, extracted stage)
   :header-rows: 1

   * - Figure
     - typical
   * - PRBS7 errors (stretch row prbs7_2g5, at most 0)
     - 0 in 254 bits
   * - Front-end eye
     - 158.03 mV, 0.812 UI
   * - Eye at the slicers' input
     - 0.797 UI
   * - Slicer points from the eye's centre, even and odd
     - +0.4 ps, -6.7 ps
   * - Slicer margin, even and odd
     - 158.9 ps, 152.7 ps
   * - Shortest time to decide, even and odd
     - 598.7 ps, 581.2 ps
   * - Delay codes from the logic on the model at 2.5 Gb/s
     - 20 and 20
   * - DAC codes, bit and clock
     - 68 and 64
   * - Training time (logic on the model's numbers, word clock at 312.5 MHz)
     - 31.15 us
   * - Energy
     - 10.102 pJ/bit
   * - Delay step
     - 15.38 ps
   * - Model's eye over the same bits against the lane's
     - 176.96 mV (11.98 %)

Only typical is held at 2.5 Gb/s. The block benches at 2.5 Gb/s (``make rate-2g5``, each the
2 Gb/s deck with every time scaled by 0.8, signoff sim of 37a7df7, schematic) pass at typical and
fast and fail at slow in three places, which set the rate that the slice reaches over corners:

- The transmit tree gives 35 errors in 128 bits. The 4:2 stage's outputs reach the half-rate
  latches 95 ps ahead of the 1.25 GHz edge that takes them, against 328 ps at typical.
- The demux gives 7 errors in 48 bits. The second flop of each bit's retiming chain gets its
  input 174 to 192 ps ahead of its edge in a 400 ps half period, and its clock to output spreads
  from 164 to 371 ps.
- The slicer takes 478 ps to resolve 5 mV against 406 ps of clock-high time.

The release path, the reference demux and the converter were not run at 2.5 Gb/s. The logic's
flow was not run at a 3.2 ns word clock. Scaling its periods on the routed paths of the CI run of
3821e2a leaves about -0.6 ns of setup slack at slow (``receive_control.slip`` on rx_clk250) and
about +0.14 ns at fast, an estimate and not a timing run.

.. figure:: fe_eye_typical.png

   Front-end differential output of both compared runs at typical, lane bench in the CI run of
   3821e2a (schematic, extracted stage).

The lane at slow with two fixed-seed mismatch samples (``make lane-mismatch`` on 0ff1d61, seed
11, ``crossings/lane_mismatch.md``, schematic with the extracted stage) trained the nominal run and each sample on its own numbers,
with no flag. The nominal run and one sample trained at 25/25 and 24/24 and made 0 errors in 254
bits, with slicer points 28.6 to 51.0 ps before their eyes' centres, margins of 148.2 to
170.6 ps and shortest times to decide of 685.0 to 765.1 ps. The other sample made 2 errors in
254 bits. Its eyes sat at about 3.5 and 28.5 codes, both slicers' passing runs were cut off at
code 0, and training left them 65.1 and 52.3 ps after the eye's centre at codes 6/6, with 130.2
ps of margin. At slow the 32 codes span about 640 ps, less than a UI and a passing run, so some
skews leave no whole run. This is open (design failures, Eyes at both ends of the range at slow).

Statistical model
-----------------

The model takes rising and falling full-swing step responses at the front-end differential
output, and the crosstalk of both neighbours, from short transistor runs at the corner. The
channel is a scikit-rf vector fit of the RLGC ladder with its 87.5 ps delay taken out, and its
pulse is within 0.01 % rms of an FFT of the ladder's S21. The eye is built at full 16-bit width
with both neighbours switching and is read at 1e-12. It is an estimate, and it assumes 1.5 mV rms
noise referred to the pad and 6 ps rms random jitter.

.. list-table:: Model at slow (model bench in the CI run of b463b43, model from the extracted stage)
   :header-rows: 1

   * - Figure
     - Value
   * - Eye height at 1e-12, read 22.15 ps off the centre (the slicers' residual at slow)
     - 96.94 mV (bit 8)
   * - Eye width at 1e-12, left about that point
     - 0.631 UI
   * - The same at the eye's centre
     - 120.70 mV, 0.720 UI (bit 10)
   * - Front-end gain, swing, delay
     - -0.776, 176.5 mV, 300.1 ps

The specification holds the estimate at slow against 25 mV and 0.30 UI. The model bench runs at
slow only, so the estimate at typical and fast is not measured in this run.

.. figure:: model_eye_slow.png

   Statistical eye of the worst bit at slow over the noise-free PRBS7 eye, model bench in the CI
   run of 3821e2a (model).

.. figure:: margin_scan_slow.png

   Margin scan at slow: the eye height at the front-end output of the bit that sets the model's
   row, against the sampling phase, at 1e-6, 1e-9 and 1e-12 (model bench in the CI run of
   3821e2a, model). The two lines are the even and odd slicers' trained sampling points in the
   slow lane of the same run (schematic, extracted stage), placed at their distance from the eye's
   centre at the slicers' input, and the grey band is the bit_clock bench's worst residual at slow
   of that run (23.61 ps). The model read 99 mV and 97 mV at the two points, and 96.44 mV at the
   band's edge. The plot was not redrawn for the present design.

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
     - 16.94 dB
     - 13.72 dB
     - 18.49 dB
     - rl, schematic
   * - Termination, line low / parked / high
     - 57.0 / 50.2 / 50.2 ohm
     - 65.6 / 59.6 / 60.2 ohm
     - 51.4 / 43.4 / 43.3 ohm
     - rl, schematic
   * - Pad and ESD capacitance at 1 GHz
     - 150.1 fF
     - 152.6 fF
     - 148.8 fF
     - pad, schematic
   * - Front-end gain with the line parked
     - -1.63
     - -1.38
     - -1.79
     - fe_ac, schematic
   * - Front-end bandwidth
     - 2.81 GHz
     - 3.06 GHz
     - 2.91 GHz
     - fe_ac, schematic
   * - Front-end current, follower included, each of signal and dummy
     - 4.79 mA
     - 3.84 mA
     - 6.14 mA (limit 5.5, missed)
     - fe_ac, schematic
   * - PMOS Vds - Vdsat with the line low / parked
     - 10.6 / 268.5 mV
     - 48.8 / 279.0 mV
     - -45.9 / 228.8 mV
     - fe_op, schematic
   * - Data threshold minus park level at the pad
     - -1.54 mV
     - -2.94 mV
     - -0.20 mV
     - fe_op, schematic
   * - Dummy input minus the signal pad's park level
     - -0.12 mV
     - 1.17 mV
     - -1.88 mV
     - fe_op, schematic
   * - DAC step, largest / mean, at the pad
     - 1.15 / 1.10 mV
     - 0.98 / 0.93 mV
     - 1.32 / 1.26 mV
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
     - 2.92 mV
     - 4.14 mV
     - 3.33 mV
     - offset, schematic, extracted stage
   * - Data threshold against the parked pad, worst of 20 samples (stretch, 3 mV)
     - 2.88 mV
     - 4.44 mV
     - 1.62 mV
     - offset, schematic, extracted stage
   * - Driver output resistance, high / low
     - 48.9 / 49.5 ohm
     - 55.3 / 55.2 ohm
     - 43.7 / 45.1 ohm
     - driver, schematic
   * - Driver high and low resistances apart
     - 1.11 %
     - 0.26 %
     - 3.26 %
     - driver, schematic

Offset is referred to the pad, against the data's threshold: the pad level whose front-end
output is the midpoint of its outputs with the line held high and held low. The offset bench
trims each mismatch sample with the same search and calibration target as the logic. With the
line held low the front end's PMOS leaves saturation, which the model's full-swing step
responses include. The front end's current at fast misses its budget of 5.5 mA, and stands in
the pending list with three recorded attempts.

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
   * - Cross-coupled loop gain, worse stage
     - 0.77
     - 0.74
     - 0.82
     - la_ac, schematic, extracted stage
   * - Stage 1 / stage 2 current
     - 1.21 / 1.15 mA
     - 1.10 / 1.03 mA
     - 1.40 / 1.34 mA
     - la_ac, schematic, extracted stage
   * - Slicers' input common mode
     - 0.341 V
     - 0.333 V
     - 0.366 V
     - la_ac, schematic, extracted stage
   * - Smallest input resolved before the demux latch closes, at the pad
     - under 0.001 mV
     - 0.27 mV
     - under 0.001 mV
     - la_ac, schematic, extracted stage
   * - PRBS7 errors through the stages and slicers at 20 mV and 0.6 V
     - 0 / 0 in 254
     - 0 / 0 in 254
     - 0 / 0 in 254
     - la_tran, schematic, extracted stage
   * - Slicer, 5 mV resolved, clock to output
     - 350 ps
     - 505 ps (limit 250, missed)
     - 244 ps
     - slicer, schematic
   * - Converter duty cycle, out / outb
     - 49.70 / 50.30 %
     - 49.57 / 49.78 %
     - 49.83 / 50.46 %
     - cml2cmos, schematic, extracted stage
   * - Spine duty cycle, rise, fall
     - 50.47 %, 99.9 ps, 85.5 ps
     - 50.49 %, 128.1 ps, 109.3 ps
     - 50.07 %, 82.0 ps, 72.5 ps
     - spine, schematic
   * - Deskew range, code 0 to 31, worse line
     - 477 ps
     - 651 ps
     - 359 ps
     - deskew, schematic
   * - Deskew step, largest, worse line
     - 16.8 ps
     - 23.4 ps
     - 12.7 ps
     - deskew, schematic
   * - Delay line power at code 31, with its slicer clock gates, even / odd line
     - 0.76 / 0.73 mW
     - 0.67 / 0.65 mW
     - 0.87 / 0.84 mW
     - deskew, schematic
   * - Skew of the demux's clock pair
     - 0.36 ps
     - 2.49 ps
     - 1.77 ps
     - deskew, schematic
   * - Divider edges lost while the code steps through every value
     - 0
     - 0
     - 0
     - delay_steps, schematic
   * - Demux clock to output, latest / earliest
     - 260.0 / 223.7 ps
     - 368.8 / 314.0 ps
     - 189.3 / 162.1 ps
     - demux, schematic
   * - Each slicer's sampling point against its eye's centre after its own training, worst of 20 mismatch samples
     - 16.58 ps
     - 22.15 ps
     - 14.04 ps
     - bit_clock, schematic
   * - The same, runs cut off at an end of the code range included
     - 33.75 ps
     - 35.09 ps
     - 39.77 ps
     - bit_clock, schematic
   * - Each slicer's shortest time to decide, worst of 20 mismatch samples
     - 716.5 ps
     - 665.2 ps
     - 728.0 ps
     - bit_clock, schematic

The slicer's 5 mV resolution runs at slow alone in sign-off. Its typical and fast figures are
``signoff sim`` of 59c2098, listed in the pending list with three recorded attempts. The 3u
resets that clear the slicer in its short reset added about 25 ps at slow. The slicer still turns
over the smallest pad input that matters within 640 ps of its sample, the slice's shortest time
to decide, which the resolution-at-pad rows hold. The
slicers' common mode at slow transistors and 0 C misses its 0.30 V (Crossings).

Bit clocking
------------

Each bit has two switched-load delay lines behind the clock spine, one for each slicer, each with
its own 5-bit Gray code. The even line's output pair clocks the demux, so the demux's word timing
and the release of the bit's dividers are those of a single line. Each line also makes its
slicer's clock, cks on the even line and ckbs on the odd one. It rises with the line's own output
(ckob falling for cks, cko falling for ckbs) and falls when a tap behind the line's node 15 sees
the next edge coming, through two inverters for cks and one for ckbs. A slicer therefore samples
on its line's edge, resets for the last few stages' delay before each sample, and decides for the
rest of the period, whatever the line's duty. The training logic steps both lines together and
places each slicer on its own (Training). This takes the forwarded clock's duty error and the
mismatch between a bit's lines off both the sampling point and the slicers' time to decide, so
the clock lane carries no duty trim, and its DAC stays at mid-code.

The demux takes the even decision on the next rising edge of k1, a period after the even sample,
and the odd one on the next falling edge of k1, a period after the odd sample. k1 comes from the
even line, so the odd slicer's time to decide follows where training puts the two sampling
instants, and the even line's own even-to-odd error moves the odd capture edge against the odd
sample. A slicer's time to decide runs from its sample to the earlier of its own next reset and
the capturing edge less the capture latch's setup (250 ps, latch_setup bench).

The bit_clock bench runs the spine and one bit's line with its loads (each slicer's clock input,
and the demux's clock pair and the gates it drives) on 20 mismatch samples at each corner. XSPICE
flops sense the line's own nodes and step the Gray code one unit a clock cycle, each unit just
after an edge has passed it, so all 32 codes are measured in one 39 ns run. A bit's two lines are
the same cell, and each slicer is trained on its own curve, so one line a sample gives both
curves. The bench's script trains each slicer as the sweep does on an eye 236 ps wide (the timing
budget at slow: half a UI, less half the ISI and crosstalk and half the aperture) at every target
between the even line's codes 8 and 24, and prints the worst distance from the eye's centre, the
shortest time to decide and the spread between the two codes. The budget gives the distance 24 ps
(duty error 10 ps and half a code step 14 ps) where the passing runs stay inside the range, and
41 ps with the bias of a run cut off at an end (17 ps) where they do not.

.. list-table:: Bit clocking, worst of 20 mismatch samples (bit_clock, signoff sim of 865705b, schematic)
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - Sampling point off its eye's centre after training, worse slicer
     - 16.58 ps
     - 22.15 ps
     - 14.04 ps
   * - The same, runs cut off at an end of the range included
     - 33.75 ps
     - 35.09 ps
     - 39.77 ps
   * - Shortest time to decide, worse slicer (the odd one at every corner)
     - 716.5 ps
     - 665.2 ps
     - 728.0 ps
   * - Odd code less even code over the targets
     - -3 to 4
     - -5 to 6
     - -4 to 4
   * - Slicer reset before each sample
     - 128 to 232 ps
     - 178 to 312 ps
     - 90 to 172 ps
   * - Largest step of either slicer's instant
     - 17.4 ps
     - 24.6 ps
     - 13.2 ps

The limiting-stage bench reads its resolution slicer 640 ps after the sample, the bound that the
row slicer_decide holds, so the rows on the smallest input resolved at the pad judge the slice's
own clocking. With one line for both slicers and the slicers resetting while their clock was low,
the high time that set each slicer's window ran from 404 to 548 ps at slow on eight samples.
The second line costs one more rx_delay a bit, 0.73 mW at typical at code 31 (deskew bench).

Transmitter and CMOS cells
--------------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
     - Bench, kind
   * - PRBS7 errors from word inputs to pad
     - 0 in 128
     - 0 in 128
     - 0 in 128
     - tx_prbs, schematic
   * - Tree input to first-latch output
     - 162.7 ps
     - 340.0 ps
     - 123.1 ps
     - tx_prbs, schematic
   * - Forwarded clock period
     - 1.00012 ns
     - 1.00005 ns
     - 0.99996 ns
     - tx_prbs, schematic
   * - Latch output rise / fall, 10-90 %
     - 34.4 / 33.1 ps
     - 45.8 / 45.0 ps
     - 27.4 / 26.7 ps
     - cells, schematic
   * - Mux output rise / fall
     - 39.3 / 35.8 ps
     - 52.1 / 47.4 ps
     - 30.7 / 29.1 ps
     - cells, schematic
   * - Divider output rise / fall
     - 43.1 / 36.7 ps
     - 57.0 / 49.5 ps
     - 33.7 / 30.5 ps
     - cells, schematic

Crossings
---------

The sign-off run holds the line blocks and the core cells at slow transistors and 0 C and at fast
transistors, 105 C and 1.14 V. The rest of each crossing comes from ``make crossings``, recorded in
``crossings/results.md``. Its block tables are ``signoff sim`` runs of 3821e2a, which has both delay
lines of each bit. The lanes at the four crossings ran on b956058, which differs from 3821e2a only
in split supply nets, the rate's single source and a retry of the first operating point. The
reference line ran at every crossing on a590ce5, before the release and the slicers' clocks
changed, and was not run again at the crossings. The bit clocking ran on the
present lines and slicer clocks (``make crossings-clock crossings-skewed-clock`` on 865705b,
``crossings/bit_clock.md``), and the slicer's 5 mV time is ``signoff sim`` of ``slicer`` on
59c2098. Those two rows and the bit clocking's are of the present design, and the passives
crossing leaves the bit clocking's figures where slow and fast put them, since the line has no
resistor or capacitor of the kit. The lanes at the crossings are older runs, on the slicer
clocking before the slicers' window was set by the rising edge (Bit clocking).

.. list-table:: Crossings (schematic, extracted stage where the stage is in the bench)
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - slow, 0 C
     - fast, 105 C, 1.14 V
     - passives
     - sf, fs (27 C)
     - sf 0 C, fs 105 C
   * - Return loss, worst line state
     - 13.18 dB
     - 16.90 dB
     - 14.13 dB
     - 15.35 dB
     - 15.62 dB
   * - Data threshold minus park level (within 3 mV)
     - 0.72 mV
     - -0.36 mV
     - -3.37 mV (missed)
     - -4.82 mV (missed)
     - -5.61 mV (missed)
   * - Front-end current (at most 5.5 mA)
     - 3.50 mA
     - 5.56 mA (missed)
     - 5.34 mA
     - 4.92 mA
     - 4.49 mA
   * - Offset after trim, worst of the samples (at most 8 mV)
     - 1.97 mV (4)
     - 3.17 mV (4)
     - not measured
     - 5.39 mV (20)
     - 7.04 mV (20)
   * - Driver high and low resistances apart (at most 5 %)
     - 4.13 %
     - 4.55 %
     - 2.63 %
     - 2.17 %
     - 3.24 %
   * - Loop gain, worse stage (at most 0.9)
     - 0.71
     - 0.80
     - 0.84
     - 0.77
     - 0.76
   * - Stage 1 / stage 2 gain at 1 GHz (at least 2)
     - 2.91 / 4.23
     - 2.70 / 4.46
     - 2.64 / 3.73
     - 2.87 / 4.64
     - 2.60 / 4.17
   * - Slicers' input common mode (0.30 to 0.45 V)
     - 0.293 V (missed)
     - 0.361 V
     - 0.301 V
     - 0.329 V
     - 0.324 V
   * - Smallest pad input resolved in time (at most 0.9 mV)
     - 0.55 mV
     - under 0.001 mV
     - 0.33 mV
     - under 0.001 mV
     - under 0.001 mV
   * - Drawn stage's gain at 1 GHz (at least 2)
     - 2.87
     - 2.66
     - 2.60
     - not measured
     - not measured
   * - Each slicer's residual, 20 samples (at most 24 ps)
     - 25.82 ps (missed)
     - 17.69 ps
     - 22.15 ps
     - 17.86 ps
     - 20.54 ps
   * - The same with clipped runs (at most 41 ps)
     - 28.89 ps
     - 38.62 ps
     - 39.77 ps
     - 41.43 ps (missed, fs)
     - 27.67 ps
   * - Each slicer's shortest time to decide, 20 samples (at least 640 ps)
     - 646.6 ps
     - 725.7 ps
     - 665.2 ps
     - 703.6 ps
     - 699.9 ps
   * - Slicer, 5 mV resolved (at most 250 ps)
     - 557 ps (missed)
     - 298 ps (missed)
     - not measured
     - 337 ps, 364 ps (missed)
     - 392 ps, 401 ps (missed)
   * - Reference line, word change in the rx_data window at codes 0, 16, 31 (at least 0)
     - 227, 565, 454 ps
     - 251, 491, 657 ps
     - 209 to 283, 475 to 561, 438 to 658 ps
     - sf 253, 506, 616 ps; fs 261, 519, 623 ps
     - sf 243, 521, 570 ps; fs 238, 531, 560 ps
   * - Reference line, edges not measured (at most 0)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Lane, errors in 254 bits
     - 0
     - 0
     - not run
     - 0, 0
     - not run
   * - Lane delay codes, even / odd
     - 8 / 9
     - 24 / 24
     - not run
     - sf 18 / 19, fs 17 / 17
     - not run
   * - Lane front-end eye, slicer margin, energy
     - 137.0 mV, 0.828 UI, 193.5 ps, 8.87 pJ
     - 161.8 mV, 0.891 UI, 130.3 ps, 12.29 pJ
     - not run
     - sf 191.1 mV, 0.891 UI, 194.4 ps, 11.85 pJ; fs 183.1 mV, 0.828 UI, 190.9 ps, 11.50 pJ
     - not run

The slow 0 C and fast 105 C columns of return loss, data threshold, driver balance, loop gain,
stage gains, common mode and resolution at the pad are from the CI run of 3821e2a. Where a
skewed column gives one figure it is the worse of sf and fs. The slicers' common mode also misses
its 0.30 V with the passives at best case against slow transistors at 0 C (0.264 V) and at fs,
0 C and 1.14 V (0.2998 V). Each miss stands in the pending list with its reason and three recorded attempts. The lane's first operating point at slow transistors
and 0 C needs 100 Tohm node shunts in place of 1 Tohm on two lines a bit, which the lane script
tries by itself after 1 and 10 Tohm. The reference line's sections cover its three codes at each
crossing in one run, and the passives and skewed columns give the range over the corners of each
run.

Limiting stage layout
---------------------

One limiting stage is drawn (``layout/rx_la_stage.py``, the kit's PCells) and signed off by
``signoff run signoff/rx_la_stage.toml``: no error in the kit's DRC deck, an LVS match of 32
devices and 7 ports, and Magic's capacitance extraction, whose parallel fingers ``make layout``
merges into multiplied devices for simulation. Both stages of the data bit and of the clock lane
are this extraction. Density and antenna rules were not run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
     - Run, kind
   * - Size
     - 39.32 um x 54.92 um, 2,159.5 um2
     -
     -
     - lvs, extracted
   * - Extracted wiring capacitance, all nets
     - 261.1 fF
     -
     -
     - pex, extracted
   * - Smaller stage gain at 1 GHz, stage 1 loaded by stage 2, stage 2 by the clocked slicers
     - 2.859
     - 2.619
     - 3.160
     - stage_gain, extracted
   * - The same with the schematic's former wire estimates
     - 2.59
     - 2.40
     - 2.85
     - stage_gain, schematic (runs recorded in 33bd15e)

.. list-table:: Extracted capacitance of the stage's nets against the schematic's former estimates (extraction of 33bd15e)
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
are wire estimates at the levels above: 4 fF on each input and 40 fF for the two bias lines in
rx_bit and rx_clock.

.. figure:: rx_la_stage_layout.png

   The drawn limiting stage (``python3 doc/plot_layout.py`` on the GDS of ``make gds``).

Logic flow
----------

The logic goes through the kit's stock OpenROAD flow (``flow/``, utilisation 40 and placement
density 0.45) at the slow and fast corners with a 5 % derate early and late, each corner's slack
read with its own Liberty alone.

.. list-table:: Flow (flow bench in the CI run of 3821e2a)
   :header-rows: 1

   * - Figure
     - Value
   * - Routing violations
     - 0
   * - Worst setup / hold slack at slow
     - 0.2039 / 0.2061 ns
   * - Worst setup / hold slack at fast
     - 0.9362 / 0.0529 ns
   * - Cells after routing, fill left out
     - 20,427
   * - Utilisation
     - 46.5 %
   * - Flow wall time beside the rest of CI
     - 2,130 s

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
     - receive side: the reference line's ck250 through the release leaf's driver
   * - pclk
     - 10 ns
     - APB, inputs and outputs 2.5 ns outside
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
   * - Other word-clock and receive outputs
     - 2.0 ns (clk125) and 1.0 ns (rx_clk250) outside
     - a quarter of the period
   * - crossings between the three groups
     - one period of the receiving clock, no hold check
     - two-flop synchronisers and held data behind a synchronised toggle

.. figure:: logic_layout.png

   The routed logic, routing layers only (``$PYTHON_EXE doc/plot_logic_layout.py`` on the GDS of
   the flow bench in the CI run of 3821e2a).

Package model
-------------

The 25 mm trace is a coupled RLGC ladder with skin-effect and dielectric-loss branches
(``baffle/channel.py``), with the victim between two aggressors and a separate guarded clock
line. Its DC resistance is 30 ohm. No compliance with a standard is claimed.

.. list-table:: Package model (channel bench, model)
   :header-rows: 1

   * - Figure
     - Value
   * - Loss at 1 GHz between 50 ohm ports
     - 4.01 dB
   * - Far-end crosstalk at 1 GHz, left and right aggressor
     - -26.0 dB, -26.0 dB
   * - Far-end crosstalk from two lines over
     - -48.2 dB
   * - Delay
     - 87.5 ps

.. figure:: channel_loss.png

   Victim loss and far-end crosstalk of the package ladder between 50 ohm ports, from its line
   constants (``python3 -m baffle.plots channel``, model).
