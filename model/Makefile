# Link model, its tests and the logic bench. Outputs go to build/model.
ROOT := $(abspath ..)
BUILD := $(ROOT)/build/model
CXX ?= g++
CXXFLAGS := -std=c++17 -O2 -Wall -Wextra -pedantic
VERILATOR ?= verilator

CORE := params.cpp link.cpp
CORE_OBJECTS := $(CORE:%.cpp=$(BUILD)/%.o)
HEADERS := $(wildcard *.hpp)

RTL := $(ROOT)/rtl
RX_SOURCES := $(wildcard $(RTL)/*.sv)
VERILATED := $(BUILD)/verilated

.PHONY: all core test logic study clean
all: core $(BUILD)/plux_model $(BUILD)/logic_bench
core: $(BUILD)/model_test

# CORE
$(BUILD)/%.o: %.cpp $(HEADERS) | $(BUILD)
	$(CXX) $(CXXFLAGS) -c $< -o $@

$(BUILD):
	mkdir -p $@

$(BUILD)/model_test: $(BUILD)/model_test.o $(CORE_OBJECTS)
	$(CXX) $(CXXFLAGS) $^ -o $@

test: $(BUILD)/model_test
	cd $(ROOT) && $(BUILD)/model_test

# CONTROLLERS
# Verilator makes one class a controller, each built with its own prefix.
$(VERILATED)/Vrx_ctrl__ALL.a: $(RX_SOURCES) | $(BUILD)
	@test -f $(RTL)/rx_ctrl.sv || { echo "rtl/rx_ctrl.sv is missing"; exit 1; }
	mkdir -p $(VERILATED)/rx
	$(VERILATOR) --cc --build -j 2 -Wno-fatal -O2 --top-module rx_ctrl --prefix Vrx_ctrl \
	    -Mdir $(VERILATED)/rx -CFLAGS "-O2 -std=c++17" $(RX_SOURCES)
	cp $(VERILATED)/rx/Vrx_ctrl__ALL.a $@

# Each transmitter of a neighbourhood starts its PRBS-7 at its own PHASE, 42 bits apart.
TX_PHASES := 0 42 84
TX_LIBRARIES := $(foreach phase,$(TX_PHASES),$(VERILATED)/Vtx_ctrl_p$(phase)__ALL.a)

$(VERILATED)/Vtx_ctrl_p%__ALL.a: $(RX_SOURCES) | $(BUILD)
	@test -f $(RTL)/tx_ctrl.sv || { echo "rtl/tx_ctrl.sv is missing"; exit 1; }
	mkdir -p $(VERILATED)/tx$*
	$(VERILATOR) --cc --build -j 2 -Wno-fatal -O2 --top-module tx_ctrl --prefix Vtx_ctrl_p$* -GPHASE=$* \
	    -Mdir $(VERILATED)/tx$* -CFLAGS "-O2 -std=c++17" $(RX_SOURCES)
	cp $(VERILATED)/tx$*/Vtx_ctrl_p$*__ALL.a $@

VERILATOR_ROOT := $(shell $(VERILATOR) --getenv VERILATOR_ROOT)
HARNESS_FLAGS := -I$(VERILATED)/rx $(foreach phase,$(TX_PHASES),-I$(VERILATED)/tx$(phase)) -isystem $(VERILATOR_ROOT)/include -isystem $(VERILATOR_ROOT)/include/vltstd
CONTROLLERS := $(VERILATED)/Vrx_ctrl__ALL.a $(TX_LIBRARIES)
RUNTIME := $(VERILATED)/rx/libverilated.a

$(BUILD)/harness.o: harness.cpp $(HEADERS) $(CONTROLLERS)
	$(CXX) $(CXXFLAGS) -Wno-unused-parameter $(HARNESS_FLAGS) -c $< -o $@

LOGIC_OBJECTS := $(BUILD)/harness.o $(BUILD)/training.o $(CORE_OBJECTS) $(CONTROLLERS) $(RUNTIME)

$(BUILD)/plux_model: $(BUILD)/plux_model.o $(LOGIC_OBJECTS)
	$(CXX) $(CXXFLAGS) $^ -pthread -o $@

$(BUILD)/logic_bench: $(BUILD)/logic_bench.o $(LOGIC_OBJECTS)
	$(CXX) $(CXXFLAGS) $^ -pthread -o $@

# The build log is kept apart, so the bench prints nothing but its cases and figures.
logic: | $(BUILD)
	$(MAKE) --no-print-directory all > $(BUILD)/build.log 2>&1 || { cat $(BUILD)/build.log; exit 1; }
	cd $(ROOT) && $(BUILD)/logic_bench

study: | $(BUILD)
	$(MAKE) --no-print-directory all > $(BUILD)/build.log 2>&1 || { cat $(BUILD)/build.log; exit 1; }
	cd $(ROOT) && $(BUILD)/logic_bench --study

clean:
	rm -rf $(BUILD)
