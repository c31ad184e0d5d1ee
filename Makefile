# Meanta build and checks

CELLS := mirror_trim trim_unit gate_filter bias_cascode dac_unit switch_driver
NETLISTS := $(CELLS:%=build/cells/%.spice)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3

.PHONY: all setup netlists array codes test pytest signoff clean

all: codes

# Install the Python packages that the benches and tests import
setup: build/.setup

build/.setup: requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p build && touch $@

netlists: setup $(NETLISTS) array

# Netlist each leaf cell as a real .subckt; xschem exits non-zero on an open pin
build/cells/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/cells $(HOME)/.xschem
	cd cells && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/build/cells $*.sch
	@test -s $@

# The trim unit's subcircuit is written into the mirror's netlist too
build/cells/mirror_trim.spice: cells/trim_unit.sch cells/trim_unit.sym

# Type the array from its generator and fail if the committed copy differs
array:
	$(PYTHON) spice/dac_array.py build/dac_array.spice
	cmp build/dac_array.spice spice/dac_array.spice

codes: netlists layout
	signoff sim signoff/meanta.toml codes --corner tt

pytest: setup netlists layout
	$(PYTHON) -m pytest -v tests

# Sign off every configuration: the drawn array alone, then the macro
signoff: netlists layout
	signoff run signoff/dac_array.toml
	signoff run signoff/meanta.toml

test: pytest signoff

clean:
	rm -rf build

# Corner crossings, outside CI: each block's shortest testbench at each crossing corner, and the
# headroom testbench at the configured corners. Each run's log keeps its command, output and time.
CROSSING_CORNERS := ss_hot ff_hot_1v62 ff_cold ss_cold_low_rc ff_hot_high_rc
CROSSING_BENCHES := trim_block compliance headroom noise step fullscale
CROSSING_OUT := build/signoff/crossings
CROSSING_RUNS := $(foreach corner,$(CROSSING_CORNERS),$(CROSSING_BENCHES:%=%/$(corner))) $(addprefix headroom/,tt ss_cold ff_hot)

.PHONY: crossings

crossings: netlists layout
	rm -rf $(CROSSING_OUT)
	@for run in $(CROSSING_RUNS); do \
	  bench=$${run%/*}; corner=$${run#*/}; \
	  case $$bench in \
	    trim_block) benches="trim_block --samples 0";; \
	    headroom) benches="headroom --schematic";; \
	    step) benches="settle supply";; \
	    *) benches=$$bench;; \
	  esac; \
	  command="signoff sim crossings/meanta.toml $$benches --corner $$corner --out $(CROSSING_OUT)/$$run -j 2"; \
	  echo "crossings: $$command"; \
	  mkdir -p $(CROSSING_OUT)/$$bench; \
	  printf '$$ %s\n' "$$command" > $(CROSSING_OUT)/$$run.log; \
	  start=$$(date +%s); \
	  $$command >> $(CROSSING_OUT)/$$run.log 2>&1; status=$$?; \
	  echo "elapsed $$(( $$(date +%s) - start )) s, exit $$status" >> $(CROSSING_OUT)/$$run.log; \
	done
	$(PYTHON) crossings/report.py --runs "$(CROSSING_RUNS)" $(CROSSING_OUT) doc/crossings.md

# Drawn current array: Magic draws the .mag cells, the LVS schematic joins the unit cell and the
# typed array, and the plot renders the GDS that the drawing script writes
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-plot

layout: build/layout/dac_array.mag build/cells/dac_array.spice

build/layout/dac_array.mag: layout/dac_array.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/dac_array.tcl < /dev/null
	@test -s $@

build/cells/dac_array.spice: build/cells/dac_unit.spice spice/dac_array.spice
	cat build/cells/dac_unit.spice spice/dac_array.spice > $@

layout-plot: doc/layout.png

doc/layout.png: build/layout/dac_array.mag doc/plot_layout.py
	$(PYTHON_EXE) doc/plot_layout.py build/layout/dac_array.gds $@

# Trim yield, outside CI: the trim mirror over 300 mismatch samples at tt, recorded in
# doc/trim-yield.md. signoff exits non-zero when a sample misses a row, which the record
# lists, so its status is not checked; the script fails on a missing or unread figure.
TRIM_YIELD_SAMPLES := 300
TRIM_YIELD_JOBS ?= 3
TRIM_YIELD_OUT := build/signoff/trim-yield
TRIM_YIELD_RUN := signoff sim signoff/meanta.toml trim_block --corner tt --samples $(TRIM_YIELD_SAMPLES) --out $(TRIM_YIELD_OUT) -j $(TRIM_YIELD_JOBS)

.PHONY: trim-yield

trim-yield: netlists
	rm -rf $(TRIM_YIELD_OUT)
	-$(TRIM_YIELD_RUN)
	$(PYTHON) -m meanta.trim_yield --samples $(TRIM_YIELD_SAMPLES) --command "$(TRIM_YIELD_RUN)" $(TRIM_YIELD_OUT)/spec/values.csv doc/trim-yield.md
