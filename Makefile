PYTHON ?= python3
CORNER ?= typical
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup test lane channel plots bench signoff clean

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

# project tests, then the sign-off of every configuration
test: setup
	$(PYTHON) -m pytest -q -n 8 --dist loadfile tests
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

# the whole lane at one corner, through the same header and cells as sign-off
lane: setup
	signoff sim signoff/baffle_link.toml lane --corner $(CORNER)

# one bench at one corner, as sign-off runs it: make bench BENCH=rl CORNER=slow
bench: setup
	signoff sim signoff/baffle_link.toml $(BENCH) --corner $(CORNER) --out build/bench/$(BENCH)/$(CORNER)

channel: setup
	$(PYTHON) -m baffle.channel

plots: setup
	$(PYTHON) -m baffle.plots channel
	$(PYTHON) -m baffle.plots eye
	$(PYTHON) -m baffle.plots model

clean:
	rm -rf build
