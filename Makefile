SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/clema.toml
RUNS := build/signoff/clema.sim
COSIM := build/cosim/clema_column_source.vvp
CONFIGS := $(filter-out %.limits.toml,$(sort $(wildcard signoff/*.toml)))
MAGIC ?= magic
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT := build/layout/clema_array.gds
LAYOUTS := $(LAYOUT) build/layout/clema_cell.gds build/layout/clema_load.gds build/layout/clema_bias.gds
CORNERS := tt ss_cold ff_hot sf_cold fs_cold
PEDESTAL_CORNERS := tt ss_cold ff_hot
CROSSINGS := benches/crossings.toml
CROSSING_BENCHES ?= dac_dc tgres pedestal settle linearity column

.PHONY: all column build test unit rtl signoff pending trim trim-codes trim-column dac tailcap leakage tgres pedestal layout layout-png crossings datasheet datasheet-check clean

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

# Per-column codes: the gain_trim bench searches each mismatch sample's code at tt without a
# table, against the span without mismatch, and the table is written from those runs. The
# search prints no temperature ends, so the sweep reports the spread rows unmeasured and exits
# with 1, which is expected here; anything worse stops the target.
TRIM_SEED ?= 0
TRIM_SAMPLES ?= 30
TRIM_CODES ?= tests/cases/trim_codes.txt
TRIM_RUNS := build/signoff/trim_codes

trim-codes: build layout
	$(SIGNOFF) sim $(CONFIG) gain_trim --corner tt --samples 0 -D "trim_codes=1 --search" --out $(TRIM_RUNS).target
	target=$$(sed -n 's/^target_span_v = //p' $(TRIM_RUNS).target/spec/gain_trim/tt/command.log); \
	  test -n "$$target" || { echo "trim-codes: no target span"; exit 1; }; \
	  seed=; [ "$(TRIM_SEED)" = 0 ] || seed="--seed $(TRIM_SEED)"; \
	  $(SIGNOFF) sim $(CONFIG) gain_trim --corner tt --samples $(TRIM_SAMPLES) $$seed -D "trim_codes=$$target --search" \
	    --out $(TRIM_RUNS).search; [ $$? -le 1 ]
	$(PYTHON) scripts/trim_codes.py $(TRIM_RUNS).target/spec/gain_trim/tt/command.log $(TRIM_RUNS).search/spec/gain_trim $(TRIM_CODES)

# The fine code searched in the column deck, on the bit line's DC span as a production test
# does and on the written span, for the first TRIM_COLUMN_SAMPLES mismatch samples.
TRIM_COLUMN_SAMPLES ?= 4

trim-column: build layout
	$(SIGNOFF) sim $(CONFIG) trim_column --corner tt --samples $(TRIM_COLUMN_SAMPLES) -j $(TRIM_COLUMN_SAMPLES) \
	  -D trim_codes=$(TRIM_CODES) --out $(TRIM_RUNS).column

dac: layout
	$(SIGNOFF) sim $(CONFIG) dac_dc --corner $$(echo $(CORNERS) | tr ' ' ,) --at temp=-20,85
	$(SIGNOFF) sim $(CONFIG) dac_margin --schematic --corner $$(echo $(CORNERS) | tr ' ' ,) --at temp=-20,85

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
# Shortest benches of each block, with the drawn blocks extracted, at the corners that cross
# the specification's ranges. The margins of dac_margin need device probes, so that bench
# runs on the schematic. Benches run side by side, each corner in a run folder of its own. A
# missed row (exit 1) is a result and the sweep goes on; anything worse stops it.
crossings: build layout
	pids=; for bench in $(CROSSING_BENCHES) dac_margin hold cell_hold; do \
	  ( if [ $$bench = hold ] || [ $$bench = cell_hold ]; then temps=85; else temps=-20,85; fi; \
	    if [ $$bench = dac_margin ]; then view=--schematic; else view=; fi; \
	    if [ $$bench = cell_hold ]; then corners=sf_cap_low; else corners="ff_low_hot ss_rc_low ff_rc_high"; fi; \
	    for corner in $$corners; do \
	      if [ $$corner = ff_low_hot ]; then at=85; else at=$$temps; fi; \
	      $(SIGNOFF) sim $(CROSSINGS) $$bench $$view --corner $$corner --at temp=$$at \
	        --out build/signoff/crossings.$$bench.$$corner; \
	      [ $$? -le 1 ] || exit 1; \
	    done \
	  ) > build/crossings.$$bench.log 2>&1 & pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	cat build/crossings.*.log; exit $$status

# LAYOUT
# After an error in a script Magic reads stdin and still exits 0, so stdin is closed and
# the GDS, which each script writes last, is what shows success.
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	mkdir -p $(dir $@)
	rm -f $@
	cd $(dir $@) && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< < /dev/null > magic.$*.log 2>&1
	@test -s $@ || { tail -20 $(dir $@)magic.$*.log; echo "layout: $@ was not written"; exit 1; }

layout-png: $(LAYOUTS)
	@test -n "$(PYTHON_EXE)" || { echo "layout-png: PYTHON_EXE must name a Python with the klayout module"; exit 1; }
	$(PYTHON_EXE) scripts/layout_png.py $(LAYOUT) doc/clema_array.png --width 600
	$(PYTHON_EXE) scripts/layout_png.py build/layout/clema_patch.gds doc/clema_patch.png --width 400
	$(PYTHON_EXE) scripts/layout_png.py build/layout/clema_load.gds doc/clema_load.png --width 160
	$(PYTHON_EXE) scripts/layout_png.py build/layout/clema_bias.gds doc/clema_bias.png --width 500

# DATASHEET
# Plots of the last `make signoff` into doc/, with the run folder and commit in each footnote.
# The checks draw the same plots under build/, so a test run leaves doc/ as committed.
datasheet:
	$(PYTHON) scripts/datasheet.py build/signoff/clema --bias build/signoff/clema_bias --output doc

datasheet-check:
	mkdir -p build/datasheet
	$(PYTHON) scripts/datasheet.py build/signoff/clema --bias build/signoff/clema_bias --output build/datasheet

# CHECKS
test: build unit rtl layout signoff datasheet-check

unit:
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/ runs whole, and a failed one does not stop the others. The
# column's configuration holds the longest path and takes all cores but SIDE_CORES. The drawn
# blocks' configurations run one after another beside it on SIDE_CORES, so no more runs start
# than there are cores: runs that wait for a core lengthen every run's time, and with every
# block beside the column at two cores each, the blocks' runs were starved until the column
# ended. Each log is printed once all have ended.
CORES ?= $(shell nproc)
SIDE_CORES ?= 2
COLUMN_CORES := $(shell n=$$(( $(CORES) - $(SIDE_CORES) )); [ $$n -ge 1 ] || n=1; echo $$n)
SIDE_CONFIGS := $(filter-out $(CONFIG),$(CONFIGS))

signoff: build layout
	mkdir -p build/logs
	status=0; \
	$(SIGNOFF) run -j $(COLUMN_CORES) $(CONFIG) > build/logs/$$(basename $(CONFIG) .toml).log 2>&1 & column=$$!; \
	( side=0; for config in $(SIDE_CONFIGS); do \
	    $(SIGNOFF) run -j $(SIDE_CORES) $$config > build/logs/$$(basename $$config .toml).log 2>&1 || side=1; \
	  done; exit $$side ) & blocks=$$!; \
	wait $$column || status=1; wait $$blocks || status=1; \
	for config in $(CONFIGS); do cat build/logs/$$(basename $$config .toml).log; done; exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
