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

# one block bench at one corner: make bench DECK=benches/rx_fe_ac.sp CORNER=typical
bench: setup
	$(PYTHON) -m baffle.spice $(DECK) --corner $(CORNER)

channel: setup
	$(PYTHON) -m baffle.channel

plots: setup
	$(PYTHON) -m baffle.plots channel
	$(PYTHON) -m baffle.plots eye

clean:
	rm -rf build
