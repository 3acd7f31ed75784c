baffle-link
===========

baffle-link is one slice of a die-to-die link in IHP SG13G2 1.2 V CMOS (sg13_lv). A slice carries
16 single-ended, low-swing data bits at 2 Gb/s and a forwarded 1 GHz half-rate clock in each
direction across 25 mm of fine-line organic package trace. Both dies hold the same IP.

The transmitter serialises each bit with an 8:1 CMOS tree ending in a 2:1 half-rate mux and drives
the line from a source-series-terminated N-over-N driver on its own 0.6 V supply (vddtx). The
receiver uses inductorless active peaking. A shunt-feedback inverter at the pad is the termination
and drives a long-channel NMOS follower. An identical dummy front end, fed by a parked replica of
the driver through the trace's nominal resistance, gives the reference, so the front-end
differential output is the pair of follower outputs. Two PMOS-input limiting stages with
cross-coupled gain boost and cap_cmim peaking follow, then two StrongARM slicers at half rate and a
2:8 demux. The forwarded clock passes through the same front end and stages, a CML-to-CMOS
converter and the clock spine into two switched-load delay lines per bit, one for each slicer. The
training logic sweeps both lines of a bit together, counts each slicer's errors on its own bits and
places each slicer in the middle of its own passing run, so the forwarded clock's duty error and
the mismatch between a bit's lines stay off the timing path. A 7-bit push-pull DAC at each
front-end input trims offset. The clock lane's DAC stays at mid-code.

```
 d[7:0] 250 Mb/s -> 8:1 CMOS tree -> 2:1 half-rate mux -> SST driver (vddtx 0.6 V) -> pad
   -> 25 mm coupled RLGC line, aggressor on each side -> pad + ESD
   -> rx_fe (signal) --\
      replica driver (parked) -> 30 ohm -> rx_fe (dummy) --+-> rx_la_stage -> rx_la_stage
   rx_dac at the pad                                          -> rx_slicer even/odd -> rx_demux -> q[7:0]
                                          even slicer and demux ^ ck_even   ^ ck_odd odd slicer
 forwarded clock: tx mux 1/0 -> driver -> guarded line -> rx_fe -> 2 x rx_la_stage
   -> rx_cml2cmos -> clk_spine (33 delay lines) -> rx_delay even + rx_delay odd per bit (Gray codes)
                                                -> reference rx_delay at code 16 -> rx_clk250
 logic (125 MHz word clock): APB registers, clock detector, training sequencer, PRBS7/PRBS31,
   offset calibration, deskew sweep, word alignment, 16:8 and 8:16 gearboxes at 250 MHz
```

Results
-------

Every figure below comes from the sign-off run (`signoff run signoff/baffle_link.toml` and
`signoff run signoff/rx_la_stage.toml`) inside the clean-clone CI run of b463b43, unless the row
names another run. The kind says what was simulated:

- schematic: transistors with the kit's models and named wire estimates;
- schematic, extracted stage: the same, with both limiting stages of the data bit and of the clock
  lane taken from the drawn stage's capacitance extraction;
- extracted: the drawn limiting stage alone, from its extraction;
- model: the statistical model, built from transistor runs at the corner, or the package ladder.

The lane runs on the codes that the training logic found on that corner's model.

| figure | typical / slow / fast | bench, run | kind |
|---|---|---|---|
| PRBS7 errors at 2 Gb/s | 0 / 0 / 0 in 254 bits each | lane | schematic, extracted stage |
| front-end eye height | 189.08 / 129.42 / 228.54 mV | lane | schematic, extracted stage |
| front-end eye width | 0.859 / 0.828 / 0.891 UI | lane | schematic, extracted stage |
| each slicer's trained point to the nearer edge of its eye, worse slicer | 200.9 / 148.2 / 182.9 ps | lane | schematic, extracted stage |
| each slicer's shortest time to decide in the lane, worse slicer | 775.4 / 698.8 / 785.7 ps | lane | schematic, extracted stage |
| delay codes from the logic, even / odd (to spare below, above) | 18/18 (18, 13) / 25/25 (25, 6) / 17/17 (17, 14) | lane | logic on the model |
| energy per bit | 11.802 / 9.571 / 14.916 pJ | lane | schematic, extracted stage |
| energy per bit, the two front ends and replica of the bit (largest block) | 6.317 / 4.838 / 8.459 pJ | lane | schematic, extracted stage |
| model against transistors, eye height | 3.65 / 9.43 / 2.50 % | lane | model |
| model eye at 1e-12 at slow, read at the slicers' residual (22.15 ps off centre) | 96.94 mV, 0.631 UI (120.70 mV, 0.720 UI at the centre) | model | model, from the extracted stage |
| each slicer's sampling point against its eye's centre after its own training, worst of 20 mismatch samples, every code measured | 16.58 / 22.15 / 14.04 ps | bit_clock, signoff sim of 865705b | schematic |
| the same with runs cut off at an end of the code range | 33.75 / 35.09 / 39.77 ps | bit_clock, signoff sim of 865705b | schematic |
| each slicer's shortest time to decide, worst of 20 mismatch samples | 716.5 / 665.2 / 728.0 ps | bit_clock, signoff sim of 865705b | schematic |
| first release retimer's setup margin, 20 samples | slow 232.4 to 353.3 ps, fast 369.4 to 422.9 ps | release_path | schematic |
| training time, all 16 bits from reset, and again after a restart | 39.10 us, 39.32 us | logic (RTL against the typical model) | model |
| return loss, worst of line low, parked, high | 16.94 / 13.72 / 18.49 dB | rl | schematic |
| offset after trim, worst of 20 samples | 2.92 / 4.14 / 3.33 mV | offset | schematic, extracted stage |
| offset before trim, worst of 20 samples | 8.92 / 7.49 / 9.90 mV | offset | schematic, extracted stage |
| DAC step, largest, at the pad | 1.15 / 0.98 / 1.32 mV | dac | schematic |
| DAC range, smaller side, at the pad | 67.7 / 57.5 / 78.0 mV | dac | schematic |
| deskew range, code 0 to 31 | 477 / 651 / 359 ps | deskew | schematic |
| deskew largest step | 16.8 / 23.4 / 12.7 ps | deskew | schematic |
| bit's word change inside the rx_data window, codes 0, 16 and 31 | slow 236 / 570 / 465 ps, fast 289 / 472 / 646 ps | demux_ref | schematic |
| limiting stage gain at 1 GHz, loaded | 2.859 / 2.619 / 3.160 | stage_gain | extracted |
| channel loss at 1 GHz | 4.01 dB | channel | model (package ladder) |
| far-end crosstalk at 1 GHz, left and right | -26.0 dB, -26.0 dB | channel | model (package ladder) |

The energy limit (24 pJ/bit) and its stretch goal (14 pJ/bit) are held at typical. The lane has
one victim bit, both aggressor lines driven by seeded PRBS7 bench sources behind 50 ohm, and the
forwarded clock lane. Two runs of 127 compared bits each start from reset, the second one bit past
a whole PRBS7 period, so each slicer sees every pattern. A run of 254 bits proves no low error rate.
At 2.5 Gb/s (the stretch row, typical only) the lane made 0 errors in 254 bits (lane_2g5,
schematic with the extracted stage), with a front-end eye of 158.03 mV and 0.812 UI, slicer
margins of 158.9 and 152.7 ps on codes 20 and 20, and 10.102 pJ/bit. At slow the
transmit tree, the demux's retiming and the slicer's resolution fail at that rate in their own
benches (`make rate-2g5`), so the slice does not reach 2.5 Gb/s at slow. Those benches pass at
typical and fast, and the lane at 2.5 Gb/s was run at typical alone.

Three of the plan's block budgets, held as project rows of the sign-off, are missed in this run
and stand in `signoff/pending`, each with three recorded attempts: the front end's current at fast (6.14 mA
against 5.5), the slicers' input common mode at slow transistors and 0 C (0.293 V against 0.30)
and the slicer's resolution of 5 mV at slow (505 ps against 250).

At the crossings run earlier (`make crossings`, on the slicer clocking before this design) the lane
trained itself and made 0 errors in 254 bits at every crossing that was run. On the present
design the lane at slow with two mismatch samples (`make lane-mismatch` on 0ff1d61, seed 11)
trained with no flag, and the nominal run and one sample made 0 errors at codes 25/25 and 24/24.
The other sample made 2 errors in 254 bits: its eyes sat near both ends of the 32 codes, whose
span at slow (about 640 ps) is less than a UI and a passing run, and training left both slicers
65 and 52 ps off the eye's centre from runs cut off at code 0. That is open in `signoff/pending`
and the design failures. The bit clocking's crossings (`make crossings-clock
crossings-skewed-clock` on 865705b) meet every row except the residual at slow transistors and
0 C (25.82 ps against 24, one sample's 30 ps step) and the clipped residual at fs (41.43 ps
against 41), both open in the pending list. The datasheet gives these figures crossing by
crossing.

Use
---

Two commands set up and check a fresh machine:

```
make setup   # the Python packages of requirements.txt
make test    # the project's tests, then signoff run on every configuration in signoff/
```

`make lane` runs the whole lane at typical on trained codes and prints its figures. `make bench
BENCH=rl CORNER=slow` runs one bench at one corner through `signoff sim`, with the same header and
cells that sign-off uses. `make layout` draws the limiting stage into `build/layout/`, extracts it
and merges its fingers (`make test` does it first). `make crossings` runs each block's shortest
bench at the crossings, the drawn stage's gain, the bit clocking and the lane on it included, and
writes the crossings record. `make lane-mismatch` runs the lane at slow on two mismatch samples.
`make flow` runs the logic through the stock OpenROAD flow. `make plots` redraws the figures in
`doc/`, the margin scan from the last sign-off run's slow lane. The lane script takes
`--delay-code`, `--dac-bit` and `--dac-clock` to run on chosen codes in place of the logic's.

| folder | contents |
|---|---|
| `spice/` | one leaf block a file, and the levels tx_bit, tx_clock, rx_bit, rx_clock, rx_reference and lane |
| `rtl/`, `tb/` | training logic in SystemVerilog, one module a file, and its two-die Icarus bench |
| `layout/` | the limiting stage's KLayout script and the finger merger of its extraction |
| `flow/` | the logic's stock OpenROAD flow: its config, SDC, hooks and the script that prints its figures |
| `crossings/` | the crossing configurations and the records of `make crossings` and `make lane-mismatch` |
| `benches/` | block benches, the package channel (generated by `baffle/channel.py`) and its benches |
| `baffle/` | lane script, statistical model, channel generator and fit, logic bench runner, measurements and plots |
| `signoff/` | configuration, the locked limits' copy and the pending list |
| `doc/` | datasheet, design review findings, design failures and plots |
| `tests/` | pytest, its own cases and the planted faults |

Sign-off
--------

The project needs the `signoff` command (version 1.6 or later) on the PATH, with ngspice 45,
Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT`, KLayout's Python module in `$PYTHON_EXE`,
and OpenROAD, Yosys and the stock OpenROAD flow under `$FLOW_HOME` for the logic. `signoff run
signoff/baffle_link.toml` judges every row of the specification and every block budget, and
`signoff run signoff/rx_la_stage.toml` the drawn limiting stage's DRC, LVS, extraction, gain row
and layout fault. Only a last line `SIGNOFF PASS` is signed off. While a row is missed or a part
is missing the run ends in `SIGNOFF OPEN`, and `signoff/pending` lists each row, cell and fault
that is not built or not met, with its reason.

In the CI run of b463b43 the drawn stage ended `SIGNOFF PASS rx_la_stage` (no DRC error, LVS match
of 32 devices and 7 ports, its fault caught). The slice ended `SIGNOFF OPEN baffle_link (not
signed off)`: 130 of 133 rows passed, the three misses above are in the pending list, and its
three faults were caught. The lock check read N/A because the clone had nothing beside it, and the
limits' copy in `signoff/` is the lock's byte for byte. pytest passed 532 tests. The pending list
also holds the open crossings and the lane at slow on a mismatch sample that made 2 errors.

CI
--

`.ci/run` installs what it uses and runs `make test`: pytest with four workers beside `signoff
run` on each configuration in `signoff/`, all three side by side, each log printed when it ends.
signoff starts a configuration's benches in the order of its rows, the lock's first, eight at a
time. The lock lists the flow's rows first, so the flow, the longest single run, starts at once.

The clean-clone run of b463b43, with an empty HOME, took 3,901 s wall and 27,500 CPU s (about 7.1
cores on average), over the 30 minutes that CI aims at and the 60 minutes that it must stay under.
The table gives each bench's CPU seconds summed over its corners and samples, sampled from /proc
by `python3 -m baffle.ci_times --out CSV -- .ci/run`, which charges each process's CPU time to the
run folder that it works in. The run is bound by processor time, not by one chain: the flow on two
threads ended at 3,662 s and the last block benches at 3,811 s. Against the run of 3821e2a (2,499 s,
18,720 CPU s) the bit clocking on every code, the release path, the clock stop and the converter's
rest added about 6,000 CPU s, and the lanes about 550. Bringing it back under 60 minutes needs
about 2,500 CPU s less, which this run does not have.

| bench | what it measures | corners | CPU (s) |
|---|---|---|---|
| lane | PRBS7 through the whole bit and clock lane on trained codes: errors, eyes, slicer margins and windows, energy, model agreement | typical, slow, fast | 6,301 |
| bit_clock | spine and one bit's line, every code: each slicer's residual after training and time to decide | 20 samples at typical, slow, fast | 4,703 |
| flow | the logic through the stock OpenROAD flow on two threads: routing violations, setup and hold slack | its own slow and fast | 4,608 |
| release_path | the reference line's release into one bit's first retimer: its setup margin | 20 samples at slow, fast | 2,286 |
| lane_2g5 | the lane at 2.5 Gb/s | typical | 1,808 |
| demux_ref | reference line beside one bit: the word change inside the rx_data window at codes 0, 16, 31 | slow, fast | 1,505 |
| offset | offset before and after the logic's search, park-to-threshold gap | 20 samples at typical, slow, fast | 1,289 |
| deskew | both lines' delay at every code: range, step, monotonicity, power, clock pair skew | typical, slow, fast | 1,073 |
| logic | the two-die Icarus bench, 14 cases, on the typical model built from transistor runs | none (RTL) | 578 |
| delay_steps | divider edges while the Gray code steps through every value | typical, slow, fast | 426 |
| clock_stop | the forwarded clock stopped and restarted into the far clock lane | typical, slow, fast | 403 |
| tx_prbs | transmit bit from word inputs to pad | typical, slow, fast | 398 |
| cml2cmos_rest | the clock converter's margin at rest | 20 samples at typical, slow, fast | 396 |
| la_ac | limiting stages and the resolution at the pad 640 ps after the sample | typical, slow, fast and both crossings | 193 |
| far_divider | the far demux's first divider on narrowed pulses | slow | 188 |
| logic_short | staggered-reset and die-reset cases on committed numbers | none (RTL) | 186 |
| every other bench | block benches, model, pytest and the faults | as listed in the configuration | about 1,160 |

Limiting stage layout
---------------------

The stage is drawn by one KLayout script with the kit's PCells: the input pair split into halves
placed ABBA around a well tap, the tail as two 56-finger rows under one gate bar, the peaking
cap_cmim over the boost row, symmetric output straps and a substrate ring
(`doc/rx_la_stage_layout.png`, `python3 doc/plot_layout.py`). It is 39.32 um by 54.92 um,
2,159.5 um2, with 261.1 fF of extracted wiring. Magic's netlist holds each finger as a device, on
which the stages' transient at slow ran over 14 minutes against 3 on the merged netlist, so `make
layout` merges fingers that share every terminal and size into one multiplied device with their
junction totals, keeping every extracted capacitance (`layout/merge_fingers.py`). The stage's gain
is 2.859 / 2.619 / 3.160 on the extraction (CI run of 3821e2a) against 2.59 / 2.40 / 2.85 on the
schematic with its former estimates (stage_gain, runs recorded in 33bd15e). Which nets raised it
was not isolated. The datasheet gives the extracted capacitance net by net.

Training logic
--------------

The logic (`rtl/`) trains both dies against each other from reset, and again after a START or a
reset of either die. The logic bench (`tb/`, run by `baffle/logic.py` in Icarus against the
typical model's numbers, which it builds from transistor runs) has 14 cases, among them a bit past
the DAC's range, a bit with no open delay code, a bit whose odd slicer alone sees a closed eye,
odd eyes several codes either side of the even ones, a 27 ps step at which each slicer sees two
passing runs, odd runs cut off at either end of the range, a dead clock lane and the two restarts.
Every case ended with 0 failures in the CI run of b463b43. The short logic bench (`python3 -m baffle.logic --short`) runs the staggered-reset
and die-reset cases on the numbers committed in `tb/typical_numbers.json`, and catches the logic
fault.

The logic goes through the kit's stock OpenROAD flow (`flow/`, `make flow`) at the slow and fast
corners with a 5 % derate. In the CI run of b463b43 it routed 20,863 cells (fill left out) at
46.4 % utilisation with no violation, and its worst setup and hold slack were 0.0924 and
0.2094 ns at slow and 0.9386 and 0.0519 ns at fast, each corner read with its own Liberty alone.
The worst slow setup path runs on rx_clk250 into receive_control's slip, which the sweep's placing
of cut-off runs did not touch (0.2039 ns in the CI run of 3821e2a).
The flow's flat synthesis gives 18,492 cells (run of 871761e's logic), 54 % over the plan's
12,000, many of them buffers that ABC adds for speed. The second line of each bit added a code,
its stepping and its register, and the sweep tracks two slicers. None of the blocks was shrunk
yet. The routed logic is in `doc/logic_layout.png`.

Documents
---------

The baffle-link datasheet gives the ports, registers, training, operating conditions, every
figure at each corner and crossing, integration notes and the plots. Design review findings names
each review finding with the run that covers it, and Design failures the failures met while
designing. The crossings record is written by `make crossings-record`.
