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
# The model is built ahead of signoff because the model, canceller and lane benches call it.
test: unit model-test rtl-lint signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: model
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

# LOGIC
RTL_RX := rtl/rx_ctrl.sv rtl/rx_edge.sv rtl/rx_regs.sv rtl/rx_seq.sv rtl/rx_cal.sv rtl/rx_align.sv rtl/rx_lms.sv rtl/prbs7_check.sv
RTL_TX := rtl/tx_ctrl.sv rtl/prbs7_gen.sv

.PHONY: reset rtl-lint rtl-synth

reset:
	sh bench/reset/run.sh

rtl-lint:
	verilator --lint-only -Wall --top-module rx_ctrl $(RTL_RX)
	verilator --lint-only -Wall --top-module tx_ctrl $(RTL_TX)
	iverilog -g2012 -o /dev/null -s rx_ctrl $(RTL_RX)
	iverilog -g2012 -o /dev/null -s tx_ctrl $(RTL_TX)

rtl-synth:
	mkdir -p build/rtl
	yosys -q -l build/rtl/yosys_rx.log -p 'read_slang $(RTL_RX) --top rx_ctrl; synth -top rx_ctrl; check -assert; select -assert-none t:$$_DLATCH_*'
	yosys -q -l build/rtl/yosys_tx.log -p 'read_slang $(RTL_TX) --top tx_ctrl; synth -top tx_ctrl; check -assert; select -assert-none t:$$_DLATCH_*'

# MODEL
.PHONY: model model-test logic model-study
model:
	$(MAKE) -C model all

model-test:
	$(MAKE) -C model test

logic:
	$(MAKE) -s --no-print-directory -C model logic

model-study:
	$(MAKE) -s --no-print-directory -C model study
