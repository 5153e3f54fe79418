# Channel logic: Icarus tests and the d_cosim library
#   make -C rtl test    run the SAR and reset tests (Icarus iverilog -g2012)
#   make -C rtl cosim   build build/cosim/channel_logic.so with ngspice's vlnggen
ROOT := $(abspath ..)
BUILD := $(ROOT)/build
SOURCES := reset_sync.sv dual_edge_register.sv sar.sv frame_sequencer.sv channel_logic.sv
COSIM_DIR := $(BUILD)/cosim
LOGIC_DIR := $(BUILD)/logic

.PHONY: all test cosim lint clean

all: test cosim

# check with Verilator lint
lint:
	verilator --lint-only -Wall -sv --top-module channel_cosim channel_cosim.sv $(SOURCES)

# run Icarus tests
test: $(LOGIC_DIR)/sar_test.vvp $(LOGIC_DIR)/reset_test.vvp
	vvp -n $(LOGIC_DIR)/sar_test.vvp | tee $(LOGIC_DIR)/sar_test.log
	@tail -n 2 $(LOGIC_DIR)/sar_test.log | grep -q '^[0-9]* passed, 0 failed'
	vvp -n $(LOGIC_DIR)/reset_test.vvp | tee $(LOGIC_DIR)/reset_test.log
	@grep -q '^reset_unknowns = 0$$' $(LOGIC_DIR)/reset_test.log
	@tail -n 2 $(LOGIC_DIR)/reset_test.log | grep -q '^[0-9]* passed, 0 failed'

$(LOGIC_DIR)/%.vvp: $(ROOT)/tests/logic/%.sv $(SOURCES)
	mkdir -p $(LOGIC_DIR)
	iverilog -g2012 -Wall -o $@ $(SOURCES) $<

# build cosimulation library
# vlnggen names its output after the first .v file, so a generated stub
# includes the sources. --x-initial-edge lets the rst_n level seen at the
# first evaluation reset the flops, as an event simulator would.
cosim: $(COSIM_DIR)/channel_logic.so

$(COSIM_DIR)/channel_logic.so: channel_cosim.sv $(SOURCES)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	for f in $(SOURCES) channel_cosim.sv; do echo "\`include \"$(CURDIR)/$$f\""; done > $(COSIM_DIR)/channel_logic.v
	cd $(COSIM_DIR) && ngspice -b vlnggen -- -sv --top-module channel_cosim --x-initial-edge channel_logic.v > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	@test -f $@ || { cat $(COSIM_DIR)/vlnggen.log; echo "vlnggen made no $@"; exit 1; }

clean:
	rm -rf $(COSIM_DIR) $(LOGIC_DIR)
