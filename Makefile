# boundswing

CONFIG := signoff/boundswing.toml
CORNER ?= tt
BENCHES := settle offset sleep wake stability startup
VENV := build/venv
PYTHON := $(VENV)/bin/python3
KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export TMPDIR ?= /tmp

.PHONY: all venv sequencer netlists layout lvs pex picture typ corners model wake crossings datasheet check test logic pending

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

netlists: sequencer layout pex

# Drawn cells: the OTA core and the sampling network
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_LAYERS := $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp
DRAWN := ota sc_network

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGIC_RC) $< > build/layout/$*.log 2>&1 \
		|| { tail -20 build/layout/$*.log; exit 1; }
	@test -s $@ || { echo "layout: magic wrote no $@"; tail -20 build/layout/$*.log; exit 1; }

layout: $(DRAWN:%=build/layout/%.gds)

# DRC and LVS match of each drawn cell (Magic, netgen and KLayout through signoff)
lvs: layout
	@for cell in $(DRAWN); do \
		echo "lvs: $$cell"; \
		signoff run signoff/$$cell.toml --only drc,lvs || exit 1; \
	done

# C-only extraction of each drawn cell into build/extracted/
# The model reads the drawn cells other than its own from here, because signoff gives a command
# bench only the cell that it names.
build/extracted/%.spice: build/layout/%.gds $(wildcard ip/*.spice) signoff/%.toml
	signoff extract signoff/$*.toml $*
	@test -s $@ || { echo "pex: signoff wrote no $@"; exit 1; }

pex: $(DRAWN:%=build/extracted/%.spice)

# Pictures of the drawn cells for the documents
picture: layout
	@for cell in $(DRAWN); do \
		klayout -zz -r scripts/layout_png.py -rd gds=build/layout/$$cell.gds \
			-rd png=doc/$${cell}_layout.png -rd lyp=$(KLAYOUT_LAYERS) || exit 1; \
	done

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

# Model bench at one corner, its figures and fitted parameters
model: netlists $(PYTHON)
	signoff sim $(CONFIG) model --corner $(CORNER) --out build/model/$(CORNER)
	$(PYTHON) model/summary.py build/model/$(CORNER)/spec/model/$(CORNER)/model.json

# Wake bench at every corner
wake: netlists $(PYTHON)
	@for corner in tt ss_cold ff_hot; do \
		echo "wake: $$corner"; \
		signoff sim $(CONFIG) wake --corner $$corner || exit 1; \
	done

# Runs outside CI at the crossings of the specification's ranges
# The crossing corners live in benches/crossings.toml, outside signoff/, because CI runs every
# configuration there whole. Every step runs even when an earlier one misses a row, and the
# target fails at the end if any did.
CROSSINGS := benches/crossings.toml
CROSSING_CORNERS := ss_hot_rc_low,ff_hot_1v62_rc_high,ff_cold,ss_cold_rc_low,ff_hot_rc_high

crossings: netlists $(PYTHON)
	@mkdir -p build/crossings
	@failed=""; \
	step() { name=$$1; shift; echo "crossings: $$name"; \
		{ signoff sim "$$@" --out build/crossings/$$name 2>&1; echo $$? > build/crossings/$$name.status; } \
			| tee build/crossings/$$name.log; \
		[ "$$(cat build/crossings/$$name.status)" = 0 ] || failed="$$failed $$name"; }; \
	step blocks $(CROSSINGS) startup switches phases --corner $(CROSSING_CORNERS) -j 4; \
	step stage $(CROSSINGS) settle wake --corner $(CROSSING_CORNERS) -j 4; \
	step sleep $(CROSSINGS) sleep --corner ss_hot_rc_low,ff_hot_1v62_rc_high -j 2; \
	step input_cm $(CONFIG) settle --corner ss_cold --at input_cm=0.85,0.95 -j 2; \
	step device_voltages $(CROSSINGS) device_voltages --corner ff_hot; \
	step offset_ss_cold $(CONFIG) offset --corner ss_cold -j 4; \
	step stability $(CROSSINGS) stability --corner $(CROSSING_CORNERS) -j 4; \
	if [ -n "$$failed" ]; then echo "crossings: missed or failed in$$failed"; exit 1; fi; \
	echo "crossings: every step met its rows"

# Datasheet tables and typical curves, from one sign-off run of the rows of every configuration
# The table names that run by its date and the commit of its sources.
DATASHEET_RUN = the sign-off rows of make datasheet on $(shell date -u +%Y-%m-%d), sources of commit \
	$(shell git describe --always --dirty)

datasheet: netlists picture $(PYTHON)
	signoff run signoff/ota.toml --only spec
	signoff run signoff/sc_network.toml --only spec
	signoff run $(CONFIG) --only spec
	$(PYTHON) scripts/datasheet_table.py --run "$(DATASHEET_RUN)" \
		--config $(CONFIG) --config signoff/ota.toml --config signoff/sc_network.toml \
		--values build/signoff/boundswing/spec/values.csv --values build/signoff/ota/spec/values.csv \
		--values build/signoff/sc_network/spec/values.csv \
		--run-folder build/signoff/boundswing --network-folder build/signoff/sc_network doc/characteristics.rst
	$(PYTHON) scripts/datasheet_curves.py build/signoff/boundswing doc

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
	signoff run signoff/ota.toml
	signoff run signoff/sc_network.toml
	signoff run $(CONFIG)
	@$(MAKE) --no-print-directory pending
