# Zero-bias readout channel
CONFIG := signoff/channel.toml
CORNER ?= typical
PYTHON ?= python3
SIGNOFF_SIM = signoff sim $(CONFIG)

.PHONY: main setup gmid cosim test logic-test ci startup frame noise psrr power ctia_loop buffer_loop \
        bias_start ripple-phases clean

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

# Run one bench at one corner
startup frame noise psrr power ctia_loop buffer_loop bias_start: cosim
	$(SIGNOFF_SIM) $@ --corner $(CORNER)

# Run start-up with the ripple at four phases against clk
ripple-phases: cosim
	$(SIGNOFF_SIM) startup --corner $(CORNER) --samples 0 --at ripple_phase=0,90,180,270 --out build/signoff/ripple

# Run the whole of CI
ci:
	bash .ci/run

clean:
	rm -rf build
