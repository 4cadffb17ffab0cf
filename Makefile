# salvage-frontend

SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/salvage_frontend.toml
LOGIC := build/logic
export TMPDIR ?= /tmp

.PHONY: all build logic models test pytest signoff pending frontend calibrate clean

all: build

build: logic models

models: build/models/kit_junctions.spice

build/models/kit_junctions.spice: scripts/kit_junctions.py
	$(PYTHON) scripts/kit_junctions.py $@

logic: $(LOGIC)/test_controller.spice $(LOGIC)/test_controller_cosim.vvp

$(LOGIC)/test_controller.json: rtl/test_controller.sv scripts/synth.tcl
	@mkdir -p $(LOGIC)
	@echo "synth: test_controller to sky130_fd_sc_hd"
	yosys -q -l $(LOGIC)/synth.log -c scripts/synth.tcl

$(LOGIC)/test_controller.spice: $(LOGIC)/test_controller.json scripts/logic_spice.py
	$(PYTHON) scripts/logic_spice.py $< $@ --flops-at-one $(LOGIC)/flops_at_one.spice

$(LOGIC)/test_controller_cosim.vvp: rtl/test_controller.sv benches/cosim/test_controller_cosim.sv
	@mkdir -p $(LOGIC)
	iverilog -g2012 -o $@ $^

calibrate: build
	$(PYTHON) scripts/calibrate.py

frontend: build
	signoff sim $(CONFIG) frontend --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# print the pending list whatever the verdict, then pass the verdict on
test: build pytest
	@status=0; signoff run $(CONFIG) || status=$$?; $(MAKE) -s pending; exit $$status

clean:
	rm -rf build
