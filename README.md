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
converter, the clock spine and one switched-load delay line per bit. A 7-bit push-pull DAC at
each front-end input trims offset.

```
 d[7:0] 250 Mb/s -> 8:1 CMOS tree -> 2:1 half-rate mux -> SST driver (vddtx 0.6 V) -> pad
   -> 25 mm coupled RLGC line, aggressor on each side -> pad + ESD
   -> rx_fe (signal) --\
      replica driver (parked) -> 30 ohm -> rx_fe (dummy) --+-> rx_la_stage -> rx_la_stage
   rx_dac at the pad                                          -> rx_slicer even/odd -> rx_demux -> q[7:0]
                                                                 ^ cko/ckob from rx_delay (Gray code)
 forwarded clock: tx mux 1/0 -> driver -> guarded line -> rx_fe -> 2 x rx_la_stage
   -> rx_cml2cmos -> clk_spine (17 delay lines) -> rx_delay per bit
```

Results
-------

Every figure below is from the schematic (transistors, kit models, estimated wire loads) unless
it says model or extracted. No layout is extracted yet and the statistical model is not built.

| figure | value | run | kind |
|---|---|---|---|
| PRBS7 errors at 2 Gb/s | 0 / 0 / 0 in 254 bits each (typ / slow / fast) | lane bench in `signoff run` | schematic |
| front-end eye height | 184 / 130 / 224 mV | lane bench in `signoff run` | schematic |
| front-end eye width | 0.86 / 0.83 / 0.91 UI | lane bench in `signoff run` | schematic |
| energy per bit | 8.58 / 6.73 / 11.31 pJ/bit | lane bench in `signoff run` | schematic |
| delay code chosen (codes to spare below, above) | 25 (25, 6) / 26 (26, 5) / 8 (8, 23) | lane bench in `signoff run` | schematic |
| channel loss at 1 GHz | 4.01 dB | `benches/channel_ac.sp` | package model |
| far-end crosstalk at 1 GHz, left and right | -26.0 dB, -26.0 dB | `benches/channel_ac.sp` | package model |
| return loss at the pad, 10 MHz to 1 GHz, min | 22.7 / 15.2 / 22.7 dB (typ / slow / fast) | `benches/rl.sp` | schematic |
| DAC step, largest | 1.22 / 1.07 / 1.35 mV | `benches/dac.sp` | schematic |
| DAC range, smaller side | 71.9 / 62.4 / 80.7 mV | `benches/dac.sp` | schematic |
| deskew range, code 0 to 31 | 426 / 548 / 366 ps | `benches/deskew.sp` | schematic |
| deskew largest step | 16.3 / 20.0 / 14.3 ps, monotonic | `benches/deskew.sp` | schematic |
| R6 code stepping, divider edges lost or doubled | 0 of 149 | `benches/rx_delay_steps.sp`, typical | schematic |

The lane figures come from the lane bench of `signoff run signoff/baffle_link.toml`. The energy
limit (24 pJ/bit) and its stretch goal (14 pJ/bit) are held at typical. The slow and fast lanes
also carry the PRBS7 without error, but no limiting stage is drawn yet, so the rows that ask for
the extracted stage are met on the schematic only. The lane has one victim bit, both aggressor
lines driven by seeded PRBS7 bench sources behind 50 ohm, and the forwarded clock lane. Two runs of 127 compared bits each start
from reset, the second one bit past a whole PRBS7 period, so each slicer sees every pattern. A
run of 254 bits proves no low error rate. The logic does not exist yet, so the lane holds the
offset DAC at mid-code and takes the delay code from its own short sweep: a short lane run at
code 0 places the eye centre at the slicer input against the sampling clock, and a short run of
the spine and two delay lines gives the step.

Block figures at typical, from the block benches under `benches/`:

| block | figure | typical | bench |
|---|---|---|---|
| rx_fe | Rin, gain, bandwidth at the mean | 52 ohm, -1.60, 3.9 GHz | `rx_fe_ac.sp` |
| rx_fe | Vds - Vdsat at the mean, inverter PMOS (the worst device) | 218 mV | `rx_fe_op.sp` |
| rx_la_stage | gain at 1 GHz, stage 1 / stage 2, loaded | 2.62 / 5.46 | `rx_la_ac.sp` |
| rx_slicer | 5 mV resolved, clock to q | 304 ps | `rx_slicer.sp` |
| rx_cml2cmos | duty cycle | 49.9 % | `rx_cml2cmos.sp` |
| tx_driver | output resistance high / low | 49.4 / 49.7 ohm | `tx_driver.sp` |
| cmos cells | 10-90 % edges | 46 to 50 ps | `cmos_cells.sp` |
| io_pad | pad capacitance | 150 fF | `io_pad.sp` |

Sign-off
--------

The project needs the `signoff` command (version 1.6 or later) on the PATH, with ngspice 45 and
the IHP SG13G2 kit under `$PDK_ROOT`. `signoff run signoff/baffle_link.toml` judges every row of
the specification, and only its last line `SIGNOFF PASS` is signed off. While parts are missing
the run ends in `SIGNOFF OPEN`, and `signoff/pending` lists each row, cell and fault that is not
built or not met, with its reason.

Use
---

Two commands do all the set-up on a fresh machine:

```
make lane    # the whole lane at typical on transistors, prints its figures
make test    # the project's tests, then signoff run on every configuration in signoff/
```

`make bench DECK=benches/rx_fe_op.sp CORNER=slow` runs one block bench at one corner with the
same header and cells that sign-off uses. `python3 -m baffle.lane --behavioural` builds the
development lane on behavioural stand-ins (`benches/dev/`), which no row judges. It was used to
bring the lane script up to its code-0 probe. Its full comparison was not completed, because the
transistor blocks arrived first and the lane was closed on them directly.

| folder | contents |
|---|---|
| `spice/` | one leaf block a file, and the levels tx_bit, tx_clock, rx_bit, rx_clock and lane |
| `benches/` | block benches, the package channel (generated by `baffle/channel.py`) and its benches |
| `baffle/` | lane script, deck runner, channel generator, measurements and plots |
| `signoff/` | configuration, the locked limits' copy and the pending list |
| `doc/` | design review findings, design failures and plots |
| `tests/` | pytest |
