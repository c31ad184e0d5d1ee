# Meanta build and checks

CELLS := mirror_trim gate_filter bias_cascode dac_unit switch_driver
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

# Type the array from its generator and fail if the committed copy differs
array:
	$(PYTHON) spice/dac_array.py build/dac_array.spice
	cmp build/dac_array.spice spice/dac_array.spice

codes: netlists
	signoff sim signoff/meanta.toml codes --corner tt

pytest: setup netlists
	$(PYTHON) -m pytest -v tests

signoff: netlists
	signoff run signoff/meanta.toml

test: pytest signoff

clean:
	rm -rf build
