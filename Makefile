SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/clema.toml
RUNS := build/signoff/clema.sim
COSIM := build/cosim/clema_column_source.vvp

.PHONY: all column build test unit rtl signoff pending trim dac leakage tgres pedestal clean

all: column

# BUILD
build: $(COSIM)

$(COSIM): rtl/clema_sequencer.sv benches/cosim/clema_column_source.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -s clema_column_source -o $@ $^

rtl:
	yosys -q -p "read_slang rtl/clema_sequencer.sv; synth -top clema_sequencer; check -assert"

# COLUMN AT TYPICAL
column: build
	$(SIGNOFF) sim $(CONFIG) column --corner tt
	@echo "row code stored_v"
	@cat $(RUNS).column/spec/column/tt/frame.txt

# TRIM AND DESIGN SWEEPS
trim: build
	$(SIGNOFF) sim $(CONFIG) trim --corner tt
	$(PYTHON) scripts/trim.py $(RUNS).trim/spec/trim/tt/trim.txt spice/clema_trim.spice

dac:
	for corner in tt ss_cold ff_hot sf_cold fs_cold; do \
	  $(SIGNOFF) sim $(CONFIG) dac_dc --corner $$corner --at temp=-20,85 || exit 1; done

leakage:
	$(PYTHON) scripts/leakage.py

tgres:
	for corner in tt ss_cold ff_hot sf_cold fs_cold; do \
	  $(SIGNOFF) sim $(CONFIG) tgres --corner $$corner --at temp=-20,85 || exit 1; done

pedestal:
	for corner in tt ss_cold ff_hot; do $(SIGNOFF) sim $(CONFIG) pedestal --corner $$corner || exit 1; done

# CHECKS
test: build unit rtl signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: build
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
