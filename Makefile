SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/clema.toml
RUNS := build/signoff/clema.sim
COSIM := build/cosim/clema_column_source.vvp
ARRAY_CONFIG := signoff/clema_array.toml
MAGIC ?= magic
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT := build/layout/clema_array.gds
CORNERS := tt ss_cold ff_hot sf_cold fs_cold
PEDESTAL_CORNERS := tt ss_cold ff_hot
CROSSINGS := benches/crossings.toml
CROSSING_BENCHES ?= dac_dc tgres pedestal settle linearity column

.PHONY: all column build test unit rtl signoff pending trim dac tailcap leakage tgres pedestal layout layout-png crossings datasheet clean

all: column

# BUILD
build: $(COSIM)

$(COSIM): rtl/clema_sequencer.sv benches/cosim/clema_column_source.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -s clema_column_source -o $@ $^

rtl:
	yosys -q -p "read_slang rtl/clema_sequencer.sv; synth -top clema_sequencer; check -assert"
	yosys -q -p "read_slang -G COLUMNS=16 rtl/clema_sequencer.sv; synth -top clema_sequencer; check -assert"

# COLUMN AT TYPICAL
column: build layout
	$(SIGNOFF) sim $(CONFIG) column --corner tt
	@echo "row code stored_v"
	@cat $(RUNS).column/spec/column/tt/frame.txt

# TRIM AND DESIGN SWEEPS
trim: build layout
	$(SIGNOFF) sim $(CONFIG) trim --corner tt
	$(PYTHON) scripts/trim.py $(RUNS).trim/spec/trim/tt/trim.txt spice/clema_trim.spice

dac:
	for corner in $(CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) dac_dc --schematic --corner $$corner --at temp=-20,85 || exit 1; done

tailcap: layout
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) tail_cap --corner $$corner --at temp=-20,85 || exit 1; done

leakage:
	$(PYTHON) scripts/leakage.py

tgres:
	for corner in $(CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) tgres --corner $$corner --at temp=-20,85 || exit 1; done

pedestal:
	for corner in $(PEDESTAL_CORNERS); do $(SIGNOFF) sim $(CONFIG) pedestal --corner $$corner || exit 1; done

# CROSSINGS
# Shortest benches of each block, on the schematic, at the corners that cross the
# specification's ranges. Benches run side by side; the corners of one bench run in turn,
# because each bench has one run folder. A missed row (exit 1) is a result and the sweep
# goes on; anything worse stops it.
crossings: build
	pids=; for bench in $(CROSSING_BENCHES) hold; do \
	  ( if [ $$bench = hold ]; then temps=85; else temps=-20,85; fi; \
	    for corner in ff_low_hot ss_rc_low ff_rc_high; do \
	      if [ $$corner = ff_low_hot ]; then at=85; else at=$$temps; fi; \
	      $(SIGNOFF) sim $(CROSSINGS) $$bench --schematic --corner $$corner --at temp=$$at; \
	      [ $$? -le 1 ] || exit 1; \
	    done \
	  ) > build/crossings.$$bench.log 2>&1 & pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	cat build/crossings.*.log; exit $$status

# LAYOUT
# After an error in the script Magic reads stdin and still exits 0, so stdin is closed and
# the GDS, which the script writes last, is what shows success.
layout: $(LAYOUT)

$(LAYOUT): layout/clema_array.tcl
	mkdir -p $(dir $@)
	rm -f $@
	cd $(dir $@) && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< < /dev/null > magic.log 2>&1
	@test -s $@ || { tail -20 $(dir $@)magic.log; echo "layout: $@ was not written"; exit 1; }

layout-png: $(LAYOUT)
	@test -n "$(PYTHON_EXE)" || { echo "layout-png: PYTHON_EXE must name a Python with the klayout module"; exit 1; }
	$(PYTHON_EXE) scripts/layout_png.py $(LAYOUT) doc/clema_array.png --width 600

# DATASHEET
# Plots of the last `make signoff` into doc/, with the run folder and commit in each footnote
datasheet:
	$(PYTHON) scripts/datasheet.py build/signoff/clema --output doc

# CHECKS
test: build unit rtl layout signoff datasheet

unit:
	$(PYTHON) -m pytest -q tests

signoff: build layout
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run $(ARRAY_CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
