PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/plux.toml

.PHONY: lane lane-taps-off test unit signoff codes plots channel clean

# MAIN JOB
lane:
	PLUX_CORNER=tt $(PYTHON) bench/lane.py

lane-taps-off:
	PLUX_CORNER=tt $(PYTHON) bench/lane.py --taps-off

# TESTS
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@echo "== signoff/pending"; cat signoff/pending
	$(SIGNOFF) run $(CONFIG)

# GENERATED FILES AND PLOTS
codes:
	PLUX_CORNER=tt $(PYTHON) bench/lane_codes.py

plots:
	PLUX_CORNER=tt $(PYTHON) bench/plot_channel.py
	PLUX_CORNER=tt $(PYTHON) bench/plot_eyes.py

channel:
	PLUX_CORNER=tt $(PYTHON) bench/channel.py

clean:
	rm -rf build
