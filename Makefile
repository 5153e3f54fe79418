# Zero-bias readout channel
CONFIG := signoff/channel.toml
CTIA_CONFIG := signoff/ctia.toml
CORNER ?= typical
PYTHON ?= python3
SIGNOFF_SIM = signoff sim $(CONFIG)

.PHONY: main setup gmid cosim test logic-test ci startup frame noise psrr power model ctia_loop buffer_loop \
        dac_loop bias_start ctia_ramp layout pex layout-picture ripple-phases block crossings reviews ramp-stops clkgen-ripple flow \
        calibration-statistics linearity noise-record plots clean
BLOCKS = signoff sim benches/blocks.toml
CROSSING_CORNERS = slow_hot fast_low_cold fast_low_hot ss_crossed ff_crossed
JOBS ?= 8

# Run the main job: calibration from power-up at one corner
main: setup cosim startup

# Install the Python packages the scripts import
setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# Build the gm/ID tables at the three corners
gmid:
	for corner in typical slow_cold fast_hot; do $(PYTHON) gmid/build_tables.py --corner $$corner; done

# Build the logic for d_cosim
cosim:
	$(MAKE) -C rtl cosim

# Run the tests
test: setup cosim
	$(PYTHON) -m pytest -v tests

logic-test:
	$(MAKE) -C rtl test

# Run the control logic through the stock OpenROAD flow and time its corners
flow:
	$(PYTHON) scripts/flow_bench.py

# Run one bench at one corner
startup frame noise psrr power ctia_loop buffer_loop dac_loop bias_start model: cosim pex
	$(SIGNOFF_SIM) $@ --corner $(CORNER)

# Draw the CTIA core
layout:
	$(PYTHON) layout/ctia.py

# Extract the drawn core and merge its parallel fingers for the channel benches
pex: layout
	signoff extract layout/magic.toml ctia
	$(PYTHON) layout/merge_fingers.py build/extracted/ctia.spice build/pex/ctia.spice

# Draw the README's picture of the core
layout-picture: layout
	$(PYTHON) layout/picture.py

# Draw the datasheet's plots from the run folders that signoff run leaves
PLOT_RUNS ?= build/signoff/channel/spec
PLOT_NETLIST ?= extracted CTIA core, schematic of the other blocks
plots:
	$(PYTHON) -m scripts.plot_frame $(PLOT_RUNS)/frame --run "$(PLOT_NETLIST), $(PLOT_RUNS)"
	$(PYTHON) -m scripts.plot_noise $(PLOT_RUNS)/noise/typical --run "typical, $(PLOT_NETLIST), $(PLOT_RUNS)"
	$(PYTHON) -m scripts.plot_loop $(PLOT_RUNS)/buffer_loop/typical --run "typical, $(PLOT_NETLIST), $(PLOT_RUNS)"
	$(PYTHON) scripts/plot_startup.py $(PLOT_RUNS)/startup/typical_sample_1 \
	  --title "Power-up calibration, typical, $(PLOT_NETLIST)"

# Run the CTIA alone at one corner
ctia_ramp: layout
	signoff sim $(CTIA_CONFIG) $@ --corner $(CORNER)

# Run one block bench of benches/blocks.toml at one corner
block:
	$(BLOCKS) $(BENCH) --corner $(CORNER) --out build/signoff/block/$(BENCH)_$(CORNER)

# Run each block's shortest bench at the crossings, outside CI
crossings: cosim pex
	for corner in $(CROSSING_CORNERS); do \
	  for bench in clkgen buffer trim_dac cds; do \
	    $(BLOCKS) $$bench --corner $$corner --out build/signoff/crossings/$$bench/$$corner || exit 1; \
	  done; \
	done
	for corner in sf_cold fs_cold; do \
	  for bench in level_up comparator; do \
	    $(BLOCKS) $$bench --corner $$corner --out build/signoff/crossings/$$bench/$$corner || exit 1; \
	  done; \
	done
	$(SIGNOFF_SIM) startup --corner typical --samples 0 --at ripple_period=0.990099u,1.010101u \
	  --out build/signoff/crossings/startup

# Run the review runs of the design review, outside CI
reviews: cosim
	$(BLOCKS) cds --corner typical --out build/signoff/reviews/cds_typical
	$(BLOCKS) cds --corner slow_cold --out build/signoff/reviews/cds_slow_cold
	$(BLOCKS) cds --corner fast_hot --out build/signoff/reviews/cds_fast_hot
	$(BLOCKS) bias_slice --corner fast_hot --out build/signoff/reviews/bias_slice
	$(BLOCKS) review_residual --corner slow_cold --at iphoto=0,2e-8 --at residual=-6.3e-9,6.3e-9 \
	  --out build/signoff/reviews/residual
	$(BLOCKS) review_bright_dark --corner typical --out build/signoff/reviews/bright_dark
	$(BLOCKS) review_bright_dark --corner slow_cold --out build/signoff/reviews/bright_dark_slow_cold
	$(BLOCKS) review_ripple_unlocked --corner typical --out build/signoff/reviews/ripple_unlocked
	$(BLOCKS) startup_reltol --corner typical --out build/signoff/reviews/startup_reltol

# Run a dark frame with clkgen's phases at both ripple polarities, outside CI
clkgen-ripple:
	for corner in typical slow_cold; do \
	  $(BLOCKS) review_clkgen_ripple --corner $$corner --at ripple_sign=1,-1 -j 2 \
	    --out build/signoff/reviews/clkgen_ripple_$$corner || exit 1; \
	done

# Run start-up with the ripple at several phases against clk
# Phase 0 puts the ripple's rising edge on clk's rising edge, and 144 puts its
# edges about 0.1 us after the CTIA's chopper flips.
RIPPLE_PHASES ?= 0,90,180,270
RIPPLE_SAMPLES ?= 0
ripple-phases: cosim pex
	$(SIGNOFF_SIM) startup --corner $(CORNER) --samples $(RIPPLE_SAMPLES) --at ripple_phase=$(RIPPLE_PHASES) \
	  -j $(JOBS) --out build/signoff/ripple

# Count the supply-ramp runs that stop, 8 seeds at slow_cold and typical, with and without the logic
ramp-stops: cosim
	$(PYTHON) scripts/ramp_stops.py --jobs $(JOBS)

# Record calibrations of the channel model over 4000 drawn offsets, outside CI
# The model's offsets are parameters, so a first program draws them into an
# include file of lanes, and the bench compiles with it.
MODEL_RECORDS := build/model
MODEL_LOGIC := $(addprefix rtl/,reset_sync.sv dual_edge_register.sv sar.sv frame_sequencer.sv channel_logic.sv) \
               model/channel_model.sv tests/logic/channel_pair.sv
calibration-statistics:
	mkdir -p $(MODEL_RECORDS)
	iverilog -g2012 -Wall -o $(MODEL_RECORDS)/calibration_draws.vvp tests/logic/calibration_draws.sv
	vvp -n $(MODEL_RECORDS)/calibration_draws.vvp +out=$(MODEL_RECORDS)/calibration_draws.svh
	iverilog -g2012 -Wall -I $(MODEL_RECORDS) -o $(MODEL_RECORDS)/calibration_statistics.vvp $(MODEL_LOGIC) \
	  tests/logic/calibration_statistics.sv
	vvp -n $(MODEL_RECORDS)/calibration_statistics.vvp +summary=$(MODEL_RECORDS)/calibration_statistics.txt \
	  | tee $(MODEL_RECORDS)/calibration_statistics.log
	@grep -q '^misses = 0$$' $(MODEL_RECORDS)/calibration_statistics.log || { echo "calibration-statistics: misses"; exit 1; }

# Record the channel model's out from 0 to 20 nA in 0.25 nA, outside CI
linearity:
	mkdir -p $(MODEL_RECORDS)
	iverilog -g2012 -Wall -o $(MODEL_RECORDS)/linearity.vvp $(MODEL_LOGIC) tests/logic/linearity.sv
	vvp -n $(MODEL_RECORDS)/linearity.vvp +summary=$(MODEL_RECORDS)/linearity.txt | tee $(MODEL_RECORDS)/linearity.log
	@grep -q '^misses = 0$$' $(MODEL_RECORDS)/linearity.log || { echo "linearity: misses"; exit 1; }

# Record 4000 frames of the channel model with the noise run's input-referred density on det, outside CI
# A first program writes the density as a table, fits a white level and first-order sources to it
# and draws seeded samples, which the bench plays into photocurrent on top of 10 nA.
NOISE_RUN ?= $(PLOT_RUNS)/noise/typical
NOISE_FRAMES ?= 4000
noise-record:
	mkdir -p $(MODEL_RECORDS)
	$(PYTHON) -m scripts.noise_record $(NOISE_RUN) --frames $(NOISE_FRAMES) --out $(MODEL_RECORDS)
	iverilog -g2012 -Wall -o $(MODEL_RECORDS)/noise_record.vvp $(MODEL_LOGIC) tests/logic/noise_record.sv
	vvp -n $(MODEL_RECORDS)/noise_record.vvp +expectation=$(MODEL_RECORDS)/noise_expected.txt \
	  +samples=$(MODEL_RECORDS)/noise_current.txt +summary=$(MODEL_RECORDS)/noise_record.txt \
	  | tee $(MODEL_RECORDS)/noise_record.log
	@grep -q '^misses = 0$$' $(MODEL_RECORDS)/noise_record.log || { echo "noise-record: misses"; exit 1; }

# Run the whole of CI
ci:
	bash .ci/run

clean:
	rm -rf build
