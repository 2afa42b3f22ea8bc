# boundswing

CONFIG := signoff/boundswing.toml
CORNER ?= tt
BENCHES := settle offset sleep wake stability startup
VENV := build/venv
PYTHON := $(VENV)/bin/python3
KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export TMPDIR ?= /tmp

.PHONY: all venv sequencer netlists typ corners wake crossings check test logic pending

all: netlists

# Python environment for the measurements and tests
$(PYTHON): requirements.txt
	/usr/bin/python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $(PYTHON)

venv: $(PYTHON)

# Sequencer netlist from the RTL
build/sequencer/sequencer.spice: rtl/sequencer.sv scripts/synth_sequencer.ys scripts/sequencer_spice.py
	mkdir -p build/sequencer
	cp $(KIT_CELLS)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib build/sequencer/cells.lib
	yosys -q -l build/sequencer/synth.log -s scripts/synth_sequencer.ys
	/usr/bin/python3 scripts/sequencer_spice.py build/sequencer/sequencer.json \
		$(KIT_CELLS)/spice/sky130_fd_sc_hd.spice $@

sequencer: build/sequencer/sequencer.spice

# OTA copy that the stability bench splits at its control nodes
build/stability/ota_split.spice: ip/ota.spice ip/ota_stage1.spice ip/ota_stage2.spice ip/cmfb_sc.spice scripts/split_ota.py
	mkdir -p build/stability
	/usr/bin/python3 scripts/split_ota.py ip/ota.spice $@

netlists: sequencer build/stability/ota_split.spice

# Main job at the typical corner
typ: netlists $(PYTHON)
	signoff sim $(CONFIG) settle --corner tt
	@cat build/signoff/boundswing.sim.settle/spec/table.md

# Every bench at one corner
corners: netlists $(PYTHON)
	@for bench in $(BENCHES); do \
		echo "corners: $$bench at $(CORNER)"; \
		signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; \
	done

# Wake bench at every corner
wake: netlists $(PYTHON)
	@for corner in tt ss_cold ff_hot; do \
		echo "wake: $$corner"; \
		signoff sim $(CONFIG) wake --corner $$corner || exit 1; \
	done

# Runs outside CI at the crossings of the specification's ranges
# The settle bench at ss_cold with the input common mode 50 mV off VCM, then at 85 C with
# the slow process, and at 1.62 V and 85 C with the fast one.
crossings: netlists $(PYTHON)
	mkdir -p build/crossings
	signoff sim $(CONFIG) settle --corner ss_cold --at input_cm=0.85,0.95 --out build/crossings/input_cm \
		| tee build/crossings/input_cm.log
	signoff sim $(CONFIG) settle --corner ss_cold --at temp=85 --out build/crossings/slow_hot \
		| tee build/crossings/slow_hot.log
	signoff sim $(CONFIG) settle --corner ff_hot --at vdd=1.62 --out build/crossings/fast_low \
		| tee build/crossings/fast_low.log

# Logic bench in Icarus
logic: sequencer
	sh tb/run_sequencer.sh build/tb

# Unit tests of the project's own code
test: $(PYTHON)
	$(PYTHON) -m pytest -q tests

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Everything that CI runs
check: netlists test logic
	signoff run $(CONFIG)
	@$(MAKE) --no-print-directory pending
