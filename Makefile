PYTHON ?= python3
CORNER ?= typical
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup test gds layout flow lane lane-mismatch channel plots bench crossings crossings-blocks crossings-clock crossings-demux-ref crossings-offset crossings-layout crossings-skewed crossings-skewed-clock crossings-skewed-lane crossings-record crossings-clock-record rate-2g5 signoff clean

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

# The project's tests and the sign-off of every configuration run side by side. Each writes its own
# log, printed whole as soon as it ends, and any failure fails the target.
TEST_LOGS := build/test
test: setup layout
	@mkdir -p $(TEST_LOGS)
	@for job in pytest $(CONFIGS); do \
	  name=$$(basename $$job .toml); \
	  if [ $$job = pytest ]; then command="$(PYTHON) -m pytest -q -n 4 --dist loadfile tests"; \
	  else command="signoff run $$job"; fi; \
	  ( $$command > $(TEST_LOGS)/$$name.log 2>&1; echo $$? > $(TEST_LOGS)/$$name.status; \
	    echo "== $$command"; cat $(TEST_LOGS)/$$name.log ) & \
	done; wait; \
	status=0; \
	for name in pytest $(notdir $(basename $(CONFIGS))); do \
	  [ "$$(cat $(TEST_LOGS)/$$name.status 2>/dev/null)" = 0 ] || { echo "$$name failed"; status=1; }; \
	done; exit $$status

# the limiting stage's GDS alone, from the kit's PCells, needing the klayout module of $PYTHON_EXE
PYTHON_EXE ?= $(PYTHON)
gds:
	PYTHONPYCACHEPREFIX=build/pycache $(PYTHON_EXE) layout/rx_la_stage.py

# the GDS, then Magic's capacitance extraction with its parallel fingers merged into one
# multiplied device each for the lane's transient (layout/merge_fingers.py says why)
layout: gds
	signoff extract signoff/rx_la_stage.toml rx_la_stage -D la_extracted= --out build/extract
	$(PYTHON) layout/merge_fingers.py build/extracted/rx_la_stage.spice build/extracted/rx_la_stage.merged.spice

# the logic through the stock OpenROAD flow into build/flow, with its figures (about 40 minutes)
flow: setup
	$(PYTHON) flow/run.py

# the whole lane at one corner, through the same header and cells as sign-off
lane: setup layout
	signoff sim signoff/baffle_link.toml lane --corner $(CORNER)

# one bench at one corner, as sign-off runs it: make bench BENCH=rl CORNER=slow
bench: setup layout
	signoff sim signoff/baffle_link.toml $(BENCH) --corner $(CORNER) --out build/bench/$(BENCH)/$(CORNER)

# each block's shortest bench once at the crossings that the specification's ranges allow
JOBS ?= 8
LINE_BENCHES ?= rl dac fe_op fe_ac driver la_ac
CORE_BENCHES ?= pad slicer cml2cmos cells spine demux
COLD := --corner slow --at temp=0
HOT := --corner fast --at temp=105 --at vdd=1.14
# vddtx moves with vdd, and only the benches with a line take it
HOT_LINE := $(HOT) --at vddtx=0.57
PASSIVES := --corner slow_mos_low_rc,fast_mos_high_rc
SKEWED := --corner sf,fs
SKEWED_ENDS := --corner sf_cold,fs_hot
CLOCK_RUNS := clock_slow_cold="Bit clocking, slow transistors at 0 C, 20 samples" \
	clock_fast_hot_low="Bit clocking, fast transistors at 105 C and 1.14 V, 20 samples" \
	clock_passives="Bit clocking, passives against transistors, 20 samples" \
	clock_skewed="Bit clocking, sf and fs at 27 C and 1.2 V, 20 samples" \
	clock_skewed_ends="Bit clocking, sf at 0 C and fs at 105 C, both at 1.14 V, 20 samples"
CROSSING_RUNS := slow_cold="Slow transistors at 0 C" fast_hot_low="Fast transistors at 105 C and 1.14 V, blocks on the line" \
	fast_hot_low_core="Fast transistors at 105 C and 1.14 V, core blocks" \
	passives="Passives at best case with slow transistors, at worst case with fast ones" \
	$(CLOCK_RUNS) \
	demux_ref_slow_cold="Reference line, slow transistors at 0 C" \
	demux_ref_fast_hot_low="Reference line, fast transistors at 105 C and 1.14 V" \
	demux_ref_passives="Reference line, passives against transistors" \
	demux_ref_sf="Reference line, sf at 27 C and 1.2 V" \
	demux_ref_skewed="Reference line, fs at 27 C and 1.2 V, sf at 0 C and fs at 105 C at 1.14 V" \
	offset_slow_cold="Offset, slow transistors at 0 C, 4 samples" \
	offset_fast_hot_low="Offset, fast transistors at 105 C and 1.14 V, 4 samples" \
	stage_slow_cold="Extracted limiting stage's gain, slow transistors at 0 C" \
	stage_fast_hot_low="Extracted limiting stage's gain, fast transistors at 105 C and 1.14 V" \
	stage_passives="Extracted limiting stage's gain, passives against transistors" \
	lane_slow_cold="Lane with the extracted stage, slow transistors at 0 C" \
	lane_fast_hot_low="Lane with the extracted stage, fast transistors at 105 C and 1.14 V" \
	skewed="Skewed transistors at 27 C and 1.2 V" \
	skewed_ends="Skewed transistors, sf at 0 C and fs at 105 C, both at 1.14 V" \
	offset_skewed="Offset, skewed transistors at 27 C and 1.2 V, 20 samples" \
	offset_skewed_ends="Offset, sf at 0 C and fs at 105 C, both at 1.14 V, 20 samples" \
	lane_sf="Lane with the extracted stage, sf at 27 C and 1.2 V" lane_fs="Lane with the extracted stage, fs at 27 C and 1.2 V"
SIM := signoff sim -j $(JOBS)

crossings: crossings-blocks crossings-clock crossings-demux-ref crossings-offset crossings-layout \
	crossings-skewed crossings-skewed-clock crossings-skewed-lane
	$(MAKE) crossings-record

# the record of the last runs, without running them again
crossings-record:
	crossings/record.sh $(CROSSING_RUNS) > crossings/results.md

# the bit clocking's crossings alone, from the last crossings-clock and crossings-skewed-clock
crossings-clock-record:
	crossings/record.sh $(CLOCK_RUNS) > crossings/bit_clock.md

crossings-blocks: setup layout
	-$(SIM) signoff/baffle_link.toml $(LINE_BENCHES) $(CORE_BENCHES) $(COLD) --samples 0 --out build/crossings/slow_cold
	-$(SIM) signoff/baffle_link.toml $(LINE_BENCHES) $(HOT_LINE) --samples 0 --out build/crossings/fast_hot_low
	-$(SIM) signoff/baffle_link.toml $(CORE_BENCHES) $(HOT) --samples 0 --out build/crossings/fast_hot_low_core
	-$(SIM) crossings/passives.toml $(LINE_BENCHES) $(CORE_BENCHES) $(PASSIVES) --samples 0 --out build/crossings/passives

# each slicer's residual after its own training, on 20 mismatch samples
crossings-clock: setup layout
	-$(SIM) signoff/baffle_link.toml bit_clock $(COLD) --samples 20 --out build/crossings/clock_slow_cold
	-$(SIM) signoff/baffle_link.toml bit_clock $(HOT) --samples 20 --out build/crossings/clock_fast_hot_low
	-$(SIM) crossings/clock_passives.toml bit_clock $(PASSIVES) --samples 20 --out build/crossings/clock_passives

# the reference line beside one bit at every crossing
crossings-demux-ref: setup layout
	-$(SIM) signoff/baffle_link.toml demux_ref $(COLD) --samples 0 --out build/crossings/demux_ref_slow_cold
	-$(SIM) signoff/baffle_link.toml demux_ref $(HOT) --samples 0 --out build/crossings/demux_ref_fast_hot_low
	-$(SIM) crossings/passives.toml demux_ref $(PASSIVES) --samples 0 --out build/crossings/demux_ref_passives
	-$(SIM) crossings/skewed.toml demux_ref --corner sf --samples 0 --out build/crossings/demux_ref_sf
	-$(SIM) crossings/skewed.toml demux_ref --corner fs,sf_cold,fs_hot --samples 0 --out build/crossings/demux_ref_skewed

crossings-offset: setup layout
	-$(SIM) signoff/baffle_link.toml offset $(COLD) --samples 4 --out build/crossings/offset_slow_cold
	-$(SIM) signoff/baffle_link.toml offset $(HOT_LINE) --samples 4 --out build/crossings/offset_fast_hot_low

# the drawn limiting stage's gain, and the lane on it, which trains itself at each crossing
crossings-layout: setup layout
	-$(SIM) signoff/rx_la_stage.toml stage_gain $(COLD) --out build/crossings/stage_slow_cold
	-$(SIM) signoff/rx_la_stage.toml stage_gain $(HOT_LINE) --out build/crossings/stage_fast_hot_low
	-$(SIM) crossings/passives_stage.toml stage_gain $(PASSIVES) --out build/crossings/stage_passives
	-$(SIM) signoff/baffle_link.toml lane $(COLD) --out build/crossings/lane_slow_cold
	-$(SIM) signoff/baffle_link.toml lane $(HOT_LINE) --out build/crossings/lane_fast_hot_low

# the kit's skewed sf and fs transistors (crossings/skewed.toml), the offset on sign-off's own draw
crossings-skewed: setup layout
	-$(SIM) crossings/skewed.toml $(LINE_BENCHES) $(CORE_BENCHES) $(SKEWED) --samples 0 --out build/crossings/skewed
	-$(SIM) crossings/skewed.toml $(LINE_BENCHES) $(CORE_BENCHES) $(SKEWED_ENDS) --samples 0 --out build/crossings/skewed_ends
	-$(SIM) crossings/skewed.toml offset $(SKEWED) --samples 20 --out build/crossings/offset_skewed
	-$(SIM) crossings/skewed.toml offset $(SKEWED_ENDS) --samples 20 --out build/crossings/offset_skewed_ends

crossings-skewed-clock: setup layout
	-$(SIM) crossings/clock_skewed.toml bit_clock $(SKEWED) --samples 20 --out build/crossings/clock_skewed
	-$(SIM) crossings/clock_skewed.toml bit_clock $(SKEWED_ENDS) --samples 20 --out build/crossings/clock_skewed_ends

# the lane at sf and fs only, since each lane takes most of an hour
crossings-skewed-lane: setup layout
	-$(SIM) crossings/skewed.toml lane --corner sf --out build/crossings/lane_sf
	-$(SIM) crossings/skewed.toml lane --corner fs --out build/crossings/lane_fs

# the transmit tree, demux and slicer at 2.5 Gb/s at each corner, to find what limits the faster rate
rate-2g5: setup layout
	-$(SIM) crossings/rate_2g5.toml tx_prbs_2g5 demux_2g5 slicer_2g5 --corner typical,slow,fast --out build/rate_2g5

# the lane at slow with two fixed-seed mismatch samples, each trained on its own sample's numbers
lane-mismatch: setup layout
	-$(SIM) signoff/baffle_link.toml lane --corner slow --samples 2 --seed 11 --out build/crossings/lane_mismatch
	crossings/record.sh lane_mismatch="Lane at slow, two mismatch samples, seed 11" > crossings/lane_mismatch.md

channel: setup
	$(PYTHON) -m baffle.channel

# the margin scan marks the sampling points of the last sign-off run's slow lane (make test)
plots: setup gds
	$(PYTHON) doc/plot_layout.py
	$(PYTHON_EXE) doc/plot_logic_layout.py
	$(PYTHON) -m baffle.plots channel
	$(PYTHON) -m baffle.plots eye
	$(PYTHON) -m baffle.plots model
	$(PYTHON) -m baffle.plots margin

clean:
	rm -rf build
