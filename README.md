baffle-link
===========

baffle-link is one slice of a die-to-die link in IHP SG13G2 1.2 V CMOS (sg13_lv). A slice carries
16 single-ended, low-swing data bits at 2 Gb/s and a forwarded 1 GHz half-rate clock in each
direction across 25 mm of fine-line organic package trace. Both dies hold the same IP.

The receiver uses inductorless active peaking. A shunt-feedback inverter at the pad is the
termination and drives a long-channel NMOS follower. An identical dummy front end, fed by a parked
replica of the driver through the trace's nominal resistance, gives the reference, so the
front-end differential output is the pair of follower outputs. Two PMOS-input limiting stages with
cross-coupled gain boost and cap_cmim peaking follow, then two StrongARM slicers at half rate and a
2:8 demux. The forwarded clock passes through the same front end and stages, a CML-to-CMOS
converter, the clock spine and two switched-load delay lines per bit, one for each slicer. The
training logic sweeps both lines of a bit together, counts each slicer's errors on its own bits and
places each slicer's sampling phase in the middle of its own passing run, so the forwarded clock's
duty error and the mismatch between a bit's lines stay off the timing path. A 7-bit push-pull DAC
at each front-end input trims offset. The clock lane's DAC stays at mid-code.

```
 d[7:0] 250 Mb/s -> 8:1 CMOS tree -> 2:1 half-rate mux -> SST driver (vddtx 0.6 V) -> pad
   -> 25 mm coupled RLGC line, aggressor on each side -> pad + ESD
   -> rx_fe (signal) --\
      replica driver (parked) -> 30 ohm -> rx_fe (dummy) --+-> rx_la_stage -> rx_la_stage
   rx_dac at the pad                                          -> rx_slicer even/odd -> rx_demux -> q[7:0]
                                          even slicer and demux ^ ck_even   ^ ck_odd odd slicer
 forwarded clock: tx mux 1/0 -> driver -> guarded line -> rx_fe -> 2 x rx_la_stage
   -> rx_cml2cmos -> clk_spine (33 delay lines) -> rx_delay even + rx_delay odd per bit (Gray codes)
                                                -> reference rx_delay -> rx_clk250
```

Results
-------

Every figure below is from the schematic (transistors, kit models, estimated wire loads) unless
it says model or extracted. The limiting stage is drawn (`layout/rx_la_stage.py`) and
capacitance-extracted, and every bench that holds a limiting stage runs on its extraction, both
instances in the data bit and in the clock lane: those figures are marked "schematic, extracted
stage". The other blocks are schematics with wire estimates. Every figure in this table comes from
the sign-off run (`signoff run signoff/baffle_link.toml`) inside the clean-clone CI run of ecb1860
(see CI below), except the rows marked with a later run, which changed with the second delay line
of each bit. The lane runs on the codes that the training logic found on that corner's
statistical model.

| figure | typical / slow / fast | bench | kind |
|---|---|---|---|
| PRBS7 errors at 2 Gb/s | 0 / 0 / 0 in 254 bits each | lane | schematic, extracted stage |
| front-end eye height | 188.25 / 130.15 / 227.88 mV | lane | schematic, extracted stage |
| front-end eye width | 0.859 / 0.828 / 0.891 UI | lane | schematic, extracted stage |
| model against transistors, eye height | 4.10 / 8.81 / 2.86 % | lane | model |
| energy per bit | 11.43 / 9.23 / 14.49 pJ | lane | schematic, extracted stage |
| delay code from the logic (to spare below, above) | 17 (17, 14) / 7 (7, 24) / 15 (15, 16) | lane | logic on the model |
| model eye at 1e-12, 1.5 mV rms pad noise, 6 ps rms jitter, read at the slicers' residual | 96.44 mV, 0.626 UI at slow, 23.61 ps off centre (120.7 mV, 0.720 UI at the centre) | model, signoff sim at slow of this change | model estimate, from the extracted stage |
| each slicer's sampling point after its own training, against its eye's centre, worst of 20 mismatch samples (runs inside the range; all runs) | 17.39 / 23.61 / 12.75 ps; 34.31 / 29.85 / 35.82 ps | bit_clock, signoff sim of e7e89ca | schematic |
| the same with one line for both slicers, as before | 41.00 / 76.33 / 32.40 ps | bit_clock, same runs | schematic |
| typical lane after the change: errors, eye, energy, training, slicer margin | 0 in 254, 188.67 mV, 0.859 UI, 11.69 pJ, 38.95 us, 195.1 ps (codes 18 and 18) | lane, signoff sim at typical of 6abdffe | schematic, extracted stage |
| training time, all 16 bits from reset, and again after a restart | 39.10 us, 39.30 us (typical model numbers under `tb/`) | logic bench cases, 871761e | RTL against the model |
| return loss, worst of line low, parked, high | 16.9 / 13.7 / 18.5 dB | rl | schematic, extracted stage |
| offset after trim, worst of 20 samples | 2.92 / 4.14 / 3.33 mV | offset | schematic, extracted stage |
| offset before trim, worst of 20 samples | 8.92 / 7.49 / 9.90 mV | offset | schematic, extracted stage |
| DAC step, largest | 1.15 / 0.98 / 1.32 mV | dac | schematic |
| DAC range, smaller side | 67.7 / 57.5 / 78.0 mV | dac | schematic |
| deskew range, code 0 to 31 | 502 / 687 / 378 ps | deskew | schematic |
| deskew largest step | 16.7 / 23.4 / 12.8 ps | deskew | schematic |
| bit's word change inside the rx_data window of rx_clk250, codes 0, 16 and 31 | slow 215 / 554 / 430 ps, fast 284 / 474 / 657 ps | demux_ref | schematic |
| channel loss at 1 GHz | 4.01 dB | channel | package model |
| far-end crosstalk at 1 GHz, left and right | -26.0 dB, -26.0 dB | channel | package model |

The energy limit (24 pJ/bit) and its stretch goal (14 pJ/bit) are held at typical. The lane
has one victim bit, both aggressor lines driven by seeded PRBS7 bench sources behind 50 ohm, and
the forwarded clock lane. Two runs of 127 compared bits each start from reset, the second one bit
past a whole PRBS7 period, so each slicer sees every pattern. A run of 254 bits proves no low
error rate. The stretch row at 2.5 Gb/s is not run yet.

At the crossings (`make crossings-layout`, `crossings/results.md`) the lane on the extracted stage
trains itself and makes 0 errors in 254 bits at slow transistors and 0 C (front-end eye 137.2 mV,
0.812 UI, energy 8.62 pJ/bit) and at fast transistors, 105 C and 1.14 V (162.1 mV, 0.891 UI,
12.00 pJ/bit). The probe run at slow transistors and 0 C found its first operating point only on
the second try, with 10 Tohm node shunts in place of 1 Tohm, which the lane script now does by
itself; the schematic stage stopped at the same point.

The offsets before and after trim were 14.62 / 12.14 / 16.17 and 5.59 / 6.95 / 4.03 mV with the
schematic stage. The extraction lists the stage's devices in another order than the schematic, so
the same seed gives its transistors other mismatch draws; that this is the whole cause was not
checked sample by sample.

At the kit's skewed corners (`crossings/skewed.toml`, fa1ebb6, schematic with the extracted stage)
the lane trains itself and makes 0 errors in 254 bits at sf (front-end eye 190.85 mV, 0.891 UI,
11.60 pJ/bit, model agreement 3.41 %) and at fs (183.36 mV, 0.828 UI, 11.24 pJ/bit, 5.47 %). The
offset after trim, 20 samples with the calibration target of two codes, is at most 5.39 mV at sf
and fs and 7.04 mV at sf, 0 C and fs, 105 C, both at 1.14 V.

Each slicer's residual after its own training (bit_clock, 20 mismatch samples at each crossing,
`make crossings-clock crossings-skewed-clock`, record in `crossings/bit_clock.md`) stays within
24 ps at every clock crossing: 19.18 ps at slow transistors and 0 C, 17.00 at fast transistors,
105 C and 1.14 V, 23.62 with the passives against the transistors, 18.78 at sf and fs, and 20.26
at sf, 0 C and fs, 105 C. With runs cut off at an end of the range it stays within 41 ps (38.36
at worst, sf). The earlier duty detector's misses at these crossings went with the detector.
`crossings/results.md` still holds the detector's clock path sections from before.

Limiting stage layout
---------------------

The stage is drawn by one KLayout script with the kit's PCells: the input pair split into halves
placed ABBA around a well tap, the tail as two 56-finger rows under one gate bar, the peaking
cap_cmim over the boost row, symmetric output straps and a substrate ring
(`doc/rx_la_stage_layout.png`, `python3 doc/plot_layout.py`). `signoff run signoff/rx_la_stage.toml`
gives no DRC error in the kit's deck, an LVS match of 32 devices and 7 ports, and the stage's gain
row on the extraction. It is 39.32 um by 54.92 um, 2159.5 um2, with 261.1 fF of extracted wiring.
Magic's netlist holds each finger as a device, on which the stages' transient at slow ran over
14 minutes against 3 on the merged netlist (and about 2 on the schematic). So `make layout`
merges fingers that share every terminal and size into one multiplied device with their junction
totals, keeping every extracted capacitance (`layout/merge_fingers.py`), and the gain below agrees
to four digits on both netlists.

| figure | typical / slow / fast | bench | kind |
|---|---|---|---|
| smaller stage gain at 1 GHz, stage 1 loaded by stage 2, stage 2 by the clocked slicers | 2.59 / 2.40 / 2.85 | stage_gain | schematic with its estimates |
| the same | 2.86 / 2.62 / 3.16 | stage_gain | extracted |
| the same, slow transistors at 0 C; fast at 105 C and 1.14 V; passives against slow, fast | 2.87; 2.66; 2.60, 3.10 | stage_gain | extracted |

The schematic figure is the stage with the estimates that it carried before the layout, in the
same bench, whose 4 fF route estimate at each input comes on top of the schematic's own 8 fF,
which already held that route. The extraction raised the gain by 9 to 11 %; which nets did it was
not isolated. The peaking nets, for one, hold 9.9 and 10.9 fF beside the 96 fF capacitor against
an estimated 3 fF.

| net | estimate (fF) | extracted, all (fF) | of which to vdd and vss (fF) |
|---|---|---|---|
| inp, inn | 8, 8 | 3.5, 2.8 | 0.6, 0.3 |
| outp, outn | 10, 10 | 13.8, 14.2 | 1.3, 1.4 |
| tail | 6 | 117.9 | 88.1 |
| tbst | 2 | 18.6 | 10.1 |
| tpk1, tpk2 | 3, 3 | 9.9, 10.9 | 5.6, 5.6 |
| vbp | 8 | 55.4 | 35.9 |
| vbx | 6 | 27.6 | 18.1 |
| pb | 20 | 0.9 | 0.7 |

The input estimates held the route from the stage before, and pb's the bias line from rx_bias:
those routes are now wire estimates at the levels above (rx_bit, rx_clock), 4 fF an input and
40 fF for the two bias lines.

Training logic
--------------

The logic (`rtl/`) trains both dies against each other from reset, and again after a START or a
reset of either die: a restarting die holds its forwarded clock off for 1 us, and the far die
parks its line and waits for the clock as soon as it sees it stop. The logic bench (`tb/`, run by
`baffle/logic.py` in Icarus against the typical model's numbers, which it builds from transistor
runs) has 13 cases, among them a bit past the DAC's range, a bit with no open delay code, a bit
whose odd slicer alone sees a closed eye, odd eyes several codes either side of the even ones, a
27 ps step at which each slicer sees two passing runs, a dead clock lane and the two restarts.
Each case runs until
both dies leave training, in DONE or FAIL. Every decision of its stand-in sees the bit's offset,
its DAC code and 1.5 mV rms of noise, so a wrong trim fails on live data.

The stand-in makes rx_clk250 as the reference line does: from the far clock, only after the die's
reset and a two-edge retime, whatever demux_rstb does. demux_rstb passes the release leaf's two
flops, and each bit's word changes at its modelled phase, the demux's clock to output plus its
delay code's step from code 16; a word released off that phase lands outside the window that the
flow times and is garbled. With the old release, in which the reference divider waited for
demux_rstb (`tests/cases/old_release.patch`, a deliberate test bug applied to a copy), the bench
ends in the clock time-out. The short logic bench (`python3 -m baffle.logic --short`, bench
`logic_short`) runs the staggered-reset and die-reset cases on the typical model's numbers
committed in `tb/typical_numbers.json`, and the logic fault is caught there.

The logic goes through the kit's stock OpenROAD flow (`flow/`, `make flow`) at the slow and fast
corners with a 5 % derate. The figures below are from a run of `python3 flow/run.py` on the logic
of 871761e, which holds two delay codes a bit (utilisation 40, density 0.45, NUM_CORES=4, with
little else on the machine). Each corner's slack
is read on the routed logic with that corner's Liberty alone. The review's run of 4d20724's logic
at utilisation 50 and density 0.60 began detailed routing with 3,224 violations and took about an
hour in it.

| figure | value |
|---|---|
| routing violations | 0 |
| worst setup slack, slow / fast | 0.2039 / 0.9362 ns |
| worst hold slack, slow / fast | 0.2061 / 0.0529 ns |
| cells after routing, fill left out | 20,427 (16,062 with one code a bit, CI run of ecb1860) |
| utilisation | 46.5 % |
| flow wall time | 1,242 s |

The flow's flat synthesis gives 18,492 cells (14,496 with one code a bit), 54 % over the plan's
12,000. The second line of each bit adds a code, its stepping and its register, and the sweep
tracks two slicers and the odd slicer's two longest runs, which outweighs the duty trim's removal. Many
of them buffers that ABC adds for speed (about 2,000 in an earlier count). A Yosys count with the hierarchy kept, on the typical Liberty and
the logic before the restart mend, gave 11,819 cells: 4,175 in the 16 receive lanes, 1,622 in the
sequencer's own logic, 1,332 in the deskew sweep, 1,318 in the receive control, 932 in offset
calibration and 888 in word alignment. The sequencer's and the sweep's 16-way indexed reads and
write decoders are the likeliest savings. None of them was shrunk yet. The routed logic is in
`doc/logic_layout.png` (`$PYTHON_EXE doc/plot_logic_layout.py` on the run above).

Block budgets of the plan are project rows in `signoff/baffle_link.toml`, so every block bench
runs at every corner inside `signoff run`. The budgets still missed, with their figures, stand in
`signoff/pending`. The datasheet (`doc/datasheet.rst`) gives the block figures at each corner
and the register map, `crossings/results.md` the crossings, `doc/design_review.rst` the review
findings with the run that covers each, and `doc/failures.rst` the design failures met.

Sign-off
--------

The project needs the `signoff` command (version 1.6 or later) on the PATH, with ngspice 45, Icarus Verilog,
the IHP SG13G2 kit under `$PDK_ROOT`, KLayout's Python module in `$PYTHON_EXE`, and OpenROAD,
Yosys and the stock OpenROAD flow under `$FLOW_HOME` for the logic.
`signoff run signoff/baffle_link.toml` judges every row of the specification, and
`signoff run signoff/rx_la_stage.toml` the drawn limiting stage's DRC, LVS, extraction, gain row
and layout fault, and only its last line `SIGNOFF PASS` is signed off. While parts are missing
the run ends in `SIGNOFF OPEN`, and `signoff/pending` lists each row, cell and fault that is not
built or not met, with its reason.

CI
--

`.ci/run` installs what it uses and runs `make test`: pytest with four workers beside `signoff
run` on each configuration in `signoff/`, all three side by side, each log printed when it ends.
signoff starts a configuration's benches in the order of its rows, the lock's first, eight at a
time. The lock lists the flow's rows first, so the flow, the longest single run, starts at once.

The table below gives every bench's wall time and CPU seconds at each corner in two clean-clone
runs of `.ci/run` with an empty HOME on this machine (8 cores), sampled from /proc by
`python3 -m baffle.ci_times --out CSV -- .ci/run`, which charges each process's CPU time to the
run folder that it works in. `python3 -m baffle.ci_times --compare BEFORE AFTER` prints it. A
bench's wall time runs from its first process to its last, so mismatch samples that waited for a
core count their wait.

- Before: commit 4e20ac9 (the lock's copy, ahead of every cut), 3,166 s wall and
  17,137 CPU s. Other work shared the machine for its first 45 minutes (a 4-thread
  flow run and block benches, about 12 jobs), so its wall times are long; its CPU seconds are not.
- After: commit ecb1860, 2,326 s wall and 17,372 CPU s, with nothing else on the machine.

The review's runs on another machine took 5,027 to 6,215 s; there a lane's segments cost 11 to 15
CPU s a simulated nanosecond, against 5.5 to 7.6 here, so this machine runs the same decks about
twice as fast.

The after run's wall time is 38.8 minutes, its critical path the flow (34 minutes, detailed
routing 23 of them) beside the three lanes (30 to 35 minutes each). Its CPU time did not fall:
the demux_ref bench (919 CPU s), the clock lane's end codes in the lanes and the short logic
bench came in, and the clock path deck now runs inside each lane, where it runs beside the
segments instead of after the lanes. So the wall time fell by moving work off the critical path
and shortening the flow, not by doing less.

Figures that moved between the two runs, all from changes to the design rather than to a bench's
options: the slow front-end eye 129.82 to 130.15 mV (0.828 UI both), the model's agreement at
slow 9.08 to 8.81 %, energy at typical 11.430 to 11.432 pJ/bit, the fast lane's trained DAC code
67 to 66, training time 46.55 to 46.542 us, the demux's clock to output 162.07 to 162.11 ps
(fast) and 368.86 to 368.82 ps (slow), and the flow's slacks (0.0936 to 0.1648 ns setup and
0.2116 to 0.2061 ns hold at slow, 0.5446 to 1.0265 and 0.0508 to 0.0536 ns at fast) with the
new placement. Lane errors stayed 0 of 254 at each corner and the flow at 0 violations. The
lanes' netlists changed in the demux (the release's first retimer flop on the rising edge, and
the ck500b inverter); which of these moved the eye was not isolated. The row `project/lane`
below is the sampler's own test inside pytest.

The cuts, each chosen by measurement:

- The flow spreads its cells (utilisation 40, density 0.45; `flow/config.mk`): detailed routing
  no longer starts from thousands of violations, and the flow fell from 2,631 s wall and 3,620 CPU s to
  2,038 s wall and 2,988 CPU s.
- One detector threshold search a corner: the lane runs the clock path deck beside its segments,
  on the thresholds of its own model's search, and prints the clock path's figures, so the
  clock_path bench, which ran the same search again after the lanes, has no rows left in CI. It
  stays for the crossings and `make bench`.
- The logic fault is caught by the short logic bench (`logic_short`, Icarus on the committed
  stand-in numbers), while the logic bench itself still builds its model from transistor runs.
- Both configurations and pytest run side by side.
- The lane's probe takes the delay step from its model's clock run (a117ce9) and no longer runs
  the spine and two lines apart.
- la_tran takes a largest step of 20 ps: the same counts at the three corners.

Added since the before run: the demux_ref bench at slow and fast, the clock lane's toggles at
codes 0 and 127 in the lane, and logic_short.

Tried and not taken, in hand runs at typical of the commits before the cuts (logs not kept): on
the lane's segments, whose time goes 91 % to loading the matrix at about four iterations a time
point, a 50 ps largest step, Gear, and looser vntol and abstol gained nothing; trtol 10 and 14 cut
8 and 15 % of the time points but moved the eye by -0.15 and +0.5 mV. A 2 ps largest step halved
the converter bench and moved its fall time by 0.1 ps; a 6 ps one cut the clock path deck by 15 %
and moved its figures by up to 0.08 ps, and in the detector's threshold search moved the
threshold from -0.362 to -0.341 ps; the offset
bench's trtol, a 20 ps step in the deskew bench and 200 ps or more in the duty offset bench moved
their figures. None of these went in, since each moves a figure.

| run | corner | samples | wall before (s) | CPU before (s) | wall after (s) | CPU after (s) |
|---|---|---|---|---|---|---|
| baffle_link/flow | typical |  | 2631 | 3620 | 2038 | 2988 |
| baffle_link/lane | fast |  | 2373 | 2144 | 2075 | 3010 |
| baffle_link/lane | typical |  | 2073 | 1871 | 1923 | 2742 |
| baffle_link/lane | slow |  | 1914 | 1684 | 1793 | 2461 |
| baffle_link/logic | typical |  | 668 | 694 | 721 | 818 |
| baffle_link/clock_path | fast |  | 819 | 747 | - | - |
| baffle_link/clock_path | typical |  | 820 | 723 | - | - |
| baffle_link/clock_path | slow |  | 778 | 704 | - | - |
| faults:run/logic | typical |  | 244 | 649 | - | - |
| baffle_link/demux_ref | fast |  | - | - | 703 | 497 |
| baffle_link/demux_ref | slow |  | - | - | 701 | 422 |
| baffle_link/offset | typical | 20 | 165 | 300 | 237 | 386 |
| baffle_link/offset | fast | 20 | 219 | 324 | 141 | 338 |
| baffle_link/duty_offset | slow | 20 | 132 | 290 | 67 | 306 |
| baffle_link/duty_offset | typical | 20 | 280 | 293 | 120 | 301 |
| baffle_link/duty_offset | fast | 20 | 112 | 279 | 58 | 291 |
| baffle_link/offset | slow | 20 | 227 | 277 | 143 | 289 |
| baffle_link/delay_steps | fast |  | 395 | 159 | 223 | 138 |
| baffle_link/tx_prbs | fast |  | 388 | 150 | 309 | 152 |
| baffle_link/delay_steps | typical |  | 364 | 144 | 264 | 142 |
| baffle_link/delay_steps | slow |  | 338 | 141 | 232 | 133 |
| baffle_link/deskew | fast |  | 271 | 122 | 283 | 133 |
| baffle_link/deskew | typical |  | 283 | 120 | 267 | 124 |
| baffle_link/tx_prbs | typical |  | 310 | 120 | 263 | 124 |
| baffle_link/deskew | slow |  | 272 | 116 | 261 | 122 |
| baffle_link/la_tran | slow |  | 295 | 114 | 89 | 40 |
| baffle_link/la_tran | fast |  | 294 | 110 | 132 | 52 |
| baffle_link/la_tran | typical |  | 273 | 109 | 95 | 42 |
| baffle_link/tx_prbs | slow |  | 264 | 101 | 231 | 108 |
| pytest |  |  | 21 | 54 | 61 | 64 |
| baffle_link/logic_short | typical |  | - | - | 62 | 61 |
| baffle_link/demux | fast |  | 140 | 57 | 125 | 59 |
| baffle_link/demux | typical |  | 130 | 54 | 117 | 56 |
| faults:run/logic_short | typical |  | - | - | 56 | 56 |
| baffle_link/demux | slow |  | 117 | 50 | 106 | 52 |
| faults:run/model | slow |  | 47 | 46 | 38 | 38 |
| baffle_link/la_ac | slow |  | 79 | 34 | 121 | 45 |
| baffle_link/la_ac | typical |  | 84 | 36 | 116 | 45 |
| baffle_link/model | slow |  | 87 | 45 | 69 | 43 |
| baffle_link/la_ac | fast |  | 86 | 36 | 108 | 44 |
| run |  |  | 3166 | 43 | 2326 | 24 |
| baffle_link/la_ac | slow_temp_0 |  | 76 | 34 | 84 | 38 |
| baffle_link/spine | typical |  | 86 | 38 | 46 | 29 |
| baffle_link/la_ac | fast_temp_105_vdd_1.14_vddtx_0.57 |  | 78 | 35 | 82 | 37 |
| baffle_link/cml2cmos | fast |  | 83 | 33 | 93 | 35 |
| baffle_link/cml2cmos | fast_temp_105_vdd_1.14 |  | 69 | 28 | 83 | 35 |
| baffle_link/cml2cmos | typical |  | 98 | 35 | 82 | 33 |
| baffle_link/spine | fast |  | 84 | 34 | 37 | 30 |
| baffle_link/spine | slow |  | 82 | 34 | 43 | 30 |
| baffle_link/cml2cmos | slow |  | 76 | 31 | 96 | 33 |
| baffle_link/cml2cmos | slow_temp_0 |  | 75 | 32 | 85 | 33 |
| rx_la_stage/stage_gain | fast |  | 24 | 24 | 62 | 31 |
| rx_la_stage/stage_gain | slow |  | 28 | 28 | 62 | 31 |
| rx_la_stage/stage_gain | typical |  | 26 | 26 | 59 | 30 |
| signoff |  |  | - | - | 2319 | 20 |
| baffle_link/cells | fast |  | 18 | 8 | 26 | 12 |
| baffle_link/cells | slow |  | 18 | 8 | 26 | 12 |
| baffle_link/dac | typical |  | 15 | 9 | 12 | 10 |
| baffle_link/driver | slow_temp_0 |  | 22 | 9 | 24 | 10 |
| baffle_link/cells | slow_temp_0 |  | 17 | 7 | 18 | 9 |
| baffle_link/cells | typical |  | 23 | 8 | 20 | 9 |
| baffle_link/dac | fast |  | 11 | 8 | 13 | 9 |
| baffle_link/driver | fast_temp_105_vdd_1.14_vddtx_0.57 |  | 20 | 8 | 23 | 9 |
| baffle_link/driver | slow |  | 24 | 9 | 17 | 8 |
| baffle_link/cells | fast_temp_105_vdd_1.14 |  | 18 | 7 | 16 | 8 |
| baffle_link/dac | slow |  | 14 | 8 | 11 | 8 |
| baffle_link/driver | fast |  | 19 | 8 | 23 | 8 |
| faults:run/cells | typical |  | 8 | 8 | 7 | 7 |
| baffle_link/driver | typical |  | 19 | 7 | 18 | 7 |
| faults:run/cells | fast |  | 7 | 7 | 7 | 7 |
| faults:run/cells | slow |  | 7 | 7 | 7 | 7 |
| baffle_link/fe_op | slow |  | 11 | 4 | 13 | 5 |
| baffle_link/fe_op | slow_temp_0 |  | 9 | 4 | 11 | 5 |
| baffle_link/fe_op | typical |  | 11 | 4 | 11 | 5 |
| baffle_link/fe_op | fast |  | 9 | 4 | 11 | 4 |
| baffle_link/fe_op | fast_temp_105_vdd_1.14_vddtx_0.57 |  | 10 | 4 | 10 | 4 |
| baffle_link/slicer | slow |  | 6 | 3 | 6 | 3 |
| baffle_link/rl | fast |  | 2 | 2 | 3 | 2 |
| baffle_link/rl | fast_temp_105_vdd_1.14_vddtx_0.57 |  | 4 | 2 | 4 | 1 |
| baffle_link/rl | slow |  | 2 | 1 | 4 | 2 |
| baffle_link/rl | slow_temp_0 |  | 4 | 2 | 3 | 1 |
| baffle_link/rl | typical |  | 2 | 1 | 4 | 2 |
| project/lane | typical |  | - | - | 3 | 2 |
| /work/ci_after/build/signoff/rx_la_stage/faults/cap_plate_via/run/cells/rx_la_stage |  |  | - | - | 1 | 1 |
| /work/ci_before/build/signoff/baffle_link/faults/rx_fe_wire_unit/run/cells/rx_la_stage |  |  | 0 | 1 | - | - |
| baffle_link/fe_ac | fast |  | 2 | 1 | 3 | 1 |
| baffle_link/fe_ac | slow |  | 2 | 1 | 3 | 1 |
| baffle_link/fe_ac | typical |  | 2 | 1 | 3 | 1 |
| /work/ci_after/build/signoff/baffle_link/faults/rx_fe_wire_unit/run/cells/rx_la_stage |  |  | - | - | 0 | 0 |
| /work/ci_before/build/signoff/baffle_link/faults/gray_shift/run/cells/rx_la_stage |  |  | 0 | 0 | - | - |
| /work/ci_before/build/signoff/rx_la_stage/faults/cap_plate_via/run/cells/rx_la_stage |  |  | 0 | 0 | - | - |
| baffle_link/channel | typical |  | 0 | 0 | 0 | 0 |
| baffle_link/pad | fast |  | 0 | 0 | 0 | 0 |
| baffle_link/pad | slow |  | 0 | 0 | 0 | 0 |
| baffle_link/pad | typical |  | 0 | 0 | 0 | 0 |
| baffle_link/tx_clock_load | typical |  | 0 | 0 | 0 | 0 |
| project/lane | slow |  | - | - | 1 | 0 |
| total | | | 3166 | 17137 | 2326 | 17372 |

Use
---

Two commands do all the set-up on a fresh machine:

```
make lane    # the whole lane at typical on trained codes, prints its figures
make test    # the project's tests, then signoff run on every configuration in signoff/
```

`make layout` draws the limiting stage into `build/layout/`, extracts it and merges its fingers
(`make test` does it first). `make bench BENCH=rl CORNER=slow` runs one bench at one corner through
`signoff sim`, with the same header and cells that sign-off uses. `make crossings` runs each block's shortest bench at
the crossings, the drawn stage's gain and the lane on it included, and writes
`crossings/results.md`. `make plots` redraws the figures in `doc/`.
The lane script takes `--delay-code`, `--dac-bit` and `--dac-clock` to run on chosen codes in
place of the logic's.

| folder | contents |
|---|---|
| `spice/` | one leaf block a file, and the levels tx_bit, tx_clock, rx_bit, rx_clock and lane |
| `rtl/`, `tb/` | training logic in SystemVerilog, one module a file, and its two-die Icarus bench |
| `layout/` | the limiting stage's KLayout script and the finger merger of its extraction |
| `flow/` | the logic's stock OpenROAD flow: its config, SDC, hooks and the script that prints its figures |
| `crossings/` | the crossing configurations of the passives and of the skewed transistors, and the record of `make crossings` |
| `benches/` | block benches, the package channel (generated by `baffle/channel.py`) and its benches |
| `baffle/` | lane script, statistical model, channel generator and fit, logic bench runner, measurements and plots |
| `signoff/` | configuration, the locked limits' copy and the pending list |
| `doc/` | design review findings, design failures and plots |
| `tests/` | pytest, its own cases and the planted faults |
