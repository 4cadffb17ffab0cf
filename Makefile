# salvage-frontend

SHELL := /bin/bash
PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIG := signoff/salvage_frontend.toml
DRAWN := $(filter-out $(CONFIG) %.limits.toml,$(wildcard signoff/*.toml))
CONFIGS := $(CONFIG) $(DRAWN)
LOGIC := build/logic
export TMPDIR ?= /tmp

.PHONY: all build logic models layout extraction pictures test pytest signoff pending frontend calibrate crossings pie_stream clean

all: build

build: logic models layout extraction

models: build/models/kit_junctions.spice

build/models/kit_junctions.spice: scripts/kit_junctions.py
	$(PYTHON) scripts/kit_junctions.py $@

logic: $(LOGIC)/test_controller.spice $(LOGIC)/test_controller_cosim.vvp $(LOGIC)/test_controller_routed.spice

$(LOGIC)/test_controller.json: rtl/test_controller.sv scripts/synth.tcl
	@mkdir -p $(LOGIC)
	@echo "synth: test_controller to sky130_fd_sc_hd"
	yosys -q -l $(LOGIC)/synth.log -c scripts/synth.tcl

$(LOGIC)/test_controller.spice: $(LOGIC)/test_controller.json scripts/logic_spice.py
	$(PYTHON) scripts/logic_spice.py $< $@ --flops-at-one $(LOGIC)/flops_at_one.spice

# the routed controller with its junction areas and wire loads, for the benches without a carrier
ROUTED := build/logic_flow/results/sky130hd/test_controller/base
$(ROUTED)/6_final.spef: rtl/test_controller.sv flow/config.mk flow/constraint.sdc scripts/logic_flow.py
	$(PYTHON) scripts/logic_flow.py

$(LOGIC)/test_controller_routed.spice: $(ROUTED)/6_final.spef $(LOGIC)/test_controller.json scripts/logic_parasitics.py scripts/logic_spice.py
	$(PYTHON) scripts/logic_parasitics.py $(ROUTED) $@ --ports-from $(LOGIC)/test_controller.json \
	    --flops-at-one $(LOGIC)/flops_at_one_routed.spice

$(LOGIC)/test_controller_cosim.vvp: rtl/test_controller.sv benches/cosim/test_controller_cosim.sv
	@mkdir -p $(LOGIC)
	iverilog -g2012 -o $@ $^

# the drawn core; PYTHON_EXE is a Python with the klayout module
layout:
	$(PYTHON_EXE) layout/core.py build/gds

# the drawn rectifier as Magic extracts it, with its parallel fingers merged into one device each so
# that the carrier benches cost no more than on the schematic
extraction: layout
	signoff extract layout/extract.toml rectifier
	$(PYTHON) scripts/merge_fingers.py build/extracted/rectifier.spice build/merged/rectifier.spice

pictures: layout
	$(PYTHON_EXE) layout/pictures.py build/gds

calibrate: build
	$(PYTHON) scripts/calibrate.py

frontend: build
	signoff sim $(CONFIG) frontend --corner tt

# crossings of the specification's ranges, outside CI; one configuration a corner keeps the runs apart
CROSSING_CORNERS := ss_hot ff_cold ff_hot_low sf_cold sf_hot fs_cold fs_hot ff_rc_high ss_rc_low
CROSSING_BENCHES := rectifier_budget limiter_clamp limiter_loop slicer_offset testpin quiescent powerup backscatter

crossings: $(CROSSING_CORNERS:%=build/crossings/%.log) build/crossings/critical.log

build/crossings/%.log: build records/records.toml
	@mkdir -p build/crossings
	@printf 'include = "records/records.toml"\n' > build/crossings/$*.toml
	@rm -f $@.part
	@for bench in $(CROSSING_BENCHES); do \
	    echo "crossings: $$bench at $*"; \
	    signoff sim build/crossings/$*.toml $$bench --corner $* >> $@.part 2>&1; echo "exit $$?" >> $@.part; \
	done
	@echo "crossings: notch at $*, drive 1"
	@signoff sim build/crossings/$*.toml notch --corner $* --at drive=1 >> $@.part 2>&1; echo "exit $$?" >> $@.part
	@mv $@.part $@

build/crossings/critical.log: build records/records.toml records/supply_low_critical.spice
	@mkdir -p build/crossings
	@printf 'include = "records/records.toml"\n' > build/crossings/critical.toml
	@rm -f $@.part
	@for corner in tt ss_cold ff_hot; do \
	    echo "crossings: supply_low_critical at $$corner"; \
	    signoff sim build/crossings/critical.toml supply_low_critical --corner $$corner >> $@.part 2>&1; \
	    echo "exit $$?" >> $@.part; \
	done
	@mv $@.part $@

# six PIE symbols at drive 1 from cold, at ss_cold and ff_hot at once, outside CI
pie_stream: build
	@mkdir -p build/records
	@printf 'include = "records/records.toml"\n' > build/records/pie.toml
	@pids=""; for corner in ss_cold ff_hot; do \
	    signoff sim build/records/pie.toml pie_stream --corner $$corner --out build/records/pie_$$corner \
	        > build/records/pie_stream_$$corner.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid; done; \
	cat build/records/pie_stream_ss_cold.log build/records/pie_stream_ff_hot.log

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# run the drawn blocks' configurations beside the front end's, print the pending list whatever the
# verdicts, then pass them on
test: build pytest
	@mkdir -p build/logs; status=0; pids=""; \
	for config in $(DRAWN); do \
	    signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	echo "test: signoff run $(CONFIG)"; signoff run $(CONFIG) || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(DRAWN); do \
	    echo "test: signoff run $$config"; cat build/logs/$$(basename $$config .toml).log; \
	done; \
	$(MAKE) -s pending; exit $$status

clean:
	rm -rf build

# the controller through the stock OpenROAD flow, and its picture
.PHONY: logic_flow controller_picture
logic_flow: $(ROUTED)/6_final.spef

controller_picture: logic_flow
	$(PYTHON_EXE) scripts/controller_picture.py

# the datasheet's curves and tables from a finished sign-off run and the records; RUN_NAME names that run
.PHONY: datasheet
datasheet:
	@test -n "$(RUN_NAME)" || { echo "datasheet: set RUN_NAME, the run that build/signoff holds"; exit 1; }
	$(PYTHON) scripts/datasheet_plots.py --run build/signoff/salvage_frontend --records build/records
	$(PYTHON) scripts/datasheet_tables.py --run build/signoff --run-name "$(RUN_NAME)"

# model records outside CI: the dynamic-range sweep, the six-symbol decode and the reply limits at each
# corner, written into doc/model.md and doc/model_sweep.png
.PHONY: model
model: build
	$(PYTHON) -m model.records --workers 3
