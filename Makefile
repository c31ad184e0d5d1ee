# Meanta build and checks

CELLS := mirror_trim trim_unit gate_filter bias_cascode dac_unit switch_driver
LEAVES := mirror_trim gate_filter bias_cascode switch_driver
NETLISTS := $(CELLS:%=build/cells/%.spice)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3

.PHONY: all setup netlists array model codes test pytest signoff clean

all: codes

# Install the Python packages that the benches and tests import
setup: build/.setup

build/.setup: requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p build && touch $@

netlists: setup $(NETLISTS) build/cells/mirror_trim_units.spice build/cells/meanta_macro.spice array

# Netlist each leaf cell as a real .subckt; xschem exits non-zero on an open pin
build/cells/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/cells $(HOME)/.xschem
	cd cells && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/build/cells $*.sch
	@test -s $@

# The trim unit's subcircuit is written into the mirror's netlist too
build/cells/mirror_trim.spice: cells/trim_unit.sch cells/trim_unit.sym

# The drawn mirror's LVS netlist, with each trim unit on its own, typed from the schematic's
build/cells/mirror_trim_units.spice: build/cells/mirror_trim.spice spice/mirror_trim_units.py
	$(PYTHON) spice/mirror_trim_units.py $< $@

# The whole macro's LVS netlist: the top level over every leaf, the trim mirror unit by unit as drawn
MACRO_LEAVES := build/cells/mirror_trim_units.spice build/cells/gate_filter.spice build/cells/bias_cascode.spice \
	build/cells/switch_driver.spice build/cells/dac_array.spice

build/cells/meanta_macro.spice: spice/meanta.spice $(MACRO_LEAVES)
	cat $^ > $@

# Type the array from its generator and fail if the committed copy differs
array:
	$(PYTHON) spice/dac_array.py build/dac_array.spice
	cmp build/dac_array.spice spice/dac_array.spice

# Compile the behavioural model for ngspice's OSDI loader
model: build/model/meanta.osdi

build/model/meanta.osdi: model/meanta.va
	@mkdir -p build/model
	openvaf $< -o $@

codes: netlists layout model
	signoff sim signoff/meanta.toml codes --corner tt

pytest: setup netlists layout model
	$(PYTHON) -m pytest -v tests

# Sign off every configuration in two streams that share the cores and stay within 20 GB: the macro
# on four cores, and beside it the flat macro and then the drawn leaves one after another on two. Each
# flat run sets up the whole extracted macro in about 5 GB, so the flat macro and the macro's four runs
# never meet a third heavy run. Each run's output is kept whole in its log and printed when it ends.
LEAF_CONFIGS := meanta_macro mirror_trim dac_array gate_filter bias_cascode switch_driver
SIGNOFF_LOGS := build/signoff-logs
SIGNOFF_RUN = mkdir -p $(SIGNOFF_LOGS); signoff run signoff/$(1).toml -j $(2) > $(SIGNOFF_LOGS)/$(1).log 2>&1; \
	result=$$?; cat $(SIGNOFF_LOGS)/$(1).log; echo "signoff: signoff/$(1).toml exit $$result"; test $$result -eq 0

.PHONY: signoff-macro signoff-leaves

signoff: netlists layout model
	$(MAKE) -j 2 signoff-macro signoff-leaves

signoff-macro:
	@$(call SIGNOFF_RUN,meanta,4)

signoff-leaves:
	@status=0; for config in $(LEAF_CONFIGS); do \
	  $(call SIGNOFF_RUN,$$config,2) || status=1; \
	done; exit $$status

test: pytest signoff check-capm check-antenna

clean:
	rm -rf build

# Corner crossings, outside CI: each block's shortest testbench at each crossing corner, and the
# headroom testbench at the configured corners. Each run's log keeps its command, output and time.
CROSSING_CORNERS := ss_hot ff_hot_1v62 ff_cold ss_cold_low_rc ff_hot_high_rc
CROSSING_BENCHES := trim_block compliance headroom noise step fullscale
CROSSING_OUT := build/signoff/crossings
CROSSING_RUNS := $(foreach corner,$(CROSSING_CORNERS),$(CROSSING_BENCHES:%=%/$(corner))) $(addprefix headroom/,tt ss_cold ff_hot)

.PHONY: crossings

crossings: netlists layout model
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
# The layout picture needs a Python with the klayout module
PYTHON_EXE ?= $(PYTHON)

.PHONY: layout layout-plot

# Each leaf's script writes its cells into a folder of its own, because the kit's device
# generators name their cells alike in every script
LEAF_LAYOUTS := $(foreach leaf,$(LEAVES),build/layout/$(leaf)/$(leaf).mag)

MACRO_LAYOUT := build/layout/meanta/meanta.mag

layout: build/layout/dac_array.mag $(LEAF_LAYOUTS) $(MACRO_LAYOUT) build/cells/dac_array.spice

# Magic echoes every box command, so its output goes to a log beside the cells, and only the
# script's own summary, whose lines begin with the cell's name, is printed
DRAW = magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(basename $@).log 2>&1 \
	|| { tail -n 40 $(basename $@).log; echo "magic: $< failed, log in $(basename $@).log"; exit 1; }; \
	grep '^$(notdir $(basename $@)): ' $(basename $@).log || { echo "magic: $< printed no summary"; exit 1; }; \
	test -s $@

build/layout/dac_array.mag: layout/dac_array.tcl layout/draw.tcl
	@mkdir -p $(@D)
	@echo "magic: $<"
	@$(DRAW)

.SECONDEXPANSION:
$(LEAF_LAYOUTS): layout/$$(notdir $$(basename $$@)).tcl layout/draw.tcl
	@mkdir -p $(@D)
	@echo "magic: $<"
	@$(DRAW)

# The macro's top cell places the drawn leaves, so it is drawn after them. Its script reads the
# leaves' pins from their .mag files and writes the LEF beside the cell.
$(MACRO_LAYOUT): layout/meanta.tcl layout/draw.tcl build/layout/dac_array.mag $(LEAF_LAYOUTS)
	@mkdir -p $(@D)
	@echo "magic: $<"
	@$(DRAW)
	@test -s $(@D)/meanta.lef || { echo "magic: $< wrote no LEF"; exit 1; }

build/cells/dac_array.spice: build/cells/dac_unit.spice spice/dac_array.spice
	cat build/cells/dac_unit.spice spice/dac_array.spice > $@

layout-plot: doc/layout.png doc/leaves.png doc/macro.png

doc/layout.png: build/layout/dac_array.mag doc/plot_layout.py
	$(PYTHON_EXE) doc/plot_layout.py $@ build/layout/dac_array.gds

# The four leaves side by side at one scale
doc/leaves.png: $(LEAF_LAYOUTS) doc/plot_layout.py
	$(PYTHON_EXE) doc/plot_layout.py $@ $(foreach leaf,$(LEAVES),build/layout/$(leaf)/$(leaf).gds)

# The whole macro from the GDS that its drawing script writes
doc/macro.png: $(MACRO_LAYOUT) doc/plot_layout.py
	$(PYTHON_EXE) doc/plot_layout.py --macro $@ build/layout/meanta/meanta.gds

# Layout checks that signoff's decks leave out: the kit's capm.10 on every drawn GDS, and Magic's
# antenna rules on the top cell, where every gate meets the wiring that drives it. The antenna entry
# names the cell and then its folders, the cell's own folder first, with commas between them. The
# extraction is written to build/antenna.
CAPM_GDS := build/layout/dac_array.gds $(foreach leaf,$(LEAVES),build/layout/$(leaf)/$(leaf).gds)
CAPM_GDS += build/layout/meanta/meanta.gds
ANTENNA_CELLS := meanta:build/layout/meanta,build/layout/mirror_trim,build/layout/gate_filter,build/layout/bias_cascode,build/layout/switch_driver,build/layout

.PHONY: check-capm check-antenna

check-capm: layout
	$(PYTHON_EXE) layout/capm_check.py $(CAPM_GDS)

check-antenna: layout
	@status=0; for entry in $(ANTENNA_CELLS); do \
	  sh layout/antenna.sh build/antenna $${entry%%:*} $$(echo $${entry#*:} | tr , ' ') || status=1; \
	done; exit $$status

# Trim yield, outside CI: the trim mirror over 300 mismatch samples at tt, recorded in
# doc/trim-yield.md. signoff exits non-zero when a sample misses a row, which the record
# lists, so its status is not checked; the script fails on a missing or unread figure.
TRIM_YIELD_SAMPLES := 300
TRIM_YIELD_JOBS ?= 3
TRIM_YIELD_OUT := build/signoff/trim-yield
TRIM_YIELD_RUN := signoff sim signoff/meanta.toml trim_block --corner tt --samples $(TRIM_YIELD_SAMPLES) --out $(TRIM_YIELD_OUT) -j $(TRIM_YIELD_JOBS)

.PHONY: trim-yield

trim-yield: netlists layout model
	rm -rf $(TRIM_YIELD_OUT)
	-$(TRIM_YIELD_RUN)
	$(PYTHON) -m meanta.trim_yield --samples $(TRIM_YIELD_SAMPLES) --command "$(TRIM_YIELD_RUN)" $(TRIM_YIELD_OUT)/spec/values.csv doc/trim-yield.md

# Noise split by block, outside CI: the noise_split testbench at tt and ff_hot on a configuration
# that adds it to the macro's, recorded in doc/noise-split.md. A corner that fails stops the
# target, because the record is written from whichever corners hold a run.
NOISE_SPLIT_CONFIG := build/noisesplit.toml
NOISE_SPLIT_OUT := build/signoff/noisesplit-record
NOISE_SPLIT_RUN := signoff sim $(NOISE_SPLIT_CONFIG) noise_split --corner tt,ff_hot --samples 0 --out $(NOISE_SPLIT_OUT) -j 2

# Gate line and power-up, outside CI: the gate_line testbench at each corner and the power-up
# transient at ss_cold, recorded in doc/power-up.md, which is not generated and follows their logs
GATE_LINE_CONFIG := build/gateline.toml
GATE_LINE_CORNERS := tt ss_cold ff_hot
POWER_UP_LOG := build/signoff/power-up.log
POWER_UP_RUN := signoff sim $(GATE_LINE_CONFIG) power_up --corner ss_cold --samples 0 --out build/signoff/gateline-power-up -j 2

# The command benches take the noise bench's cells
BENCH_CELLS := cell = ["gate_filter", "dac_array", "mirror_trim", "bias_cascode", "switch_driver"]
WRITE_GATE_LINE_CONFIG := printf '%s\n' '\# Written by make gate-line and make power-up' 'include = "signoff/meanta.toml"' '' \
	'[[bench]]' 'name = "gate_line"' 'command = "python3 benches/gate_line.py"' '$(BENCH_CELLS)' '' \
	'[[bench]]' 'name = "power_up"' 'deck = "benches/power_up.sp"' > $(GATE_LINE_CONFIG)

.PHONY: noise-split gate-line power-up

noise-split: netlists layout model
	printf '%s\n' '# Written by make noise-split' 'include = "signoff/meanta.toml"' '' \
	  '[[bench]]' 'name = "noise_split"' 'command = "python3 benches/noise_split.py"' '$(BENCH_CELLS)' > $(NOISE_SPLIT_CONFIG)
	rm -rf $(NOISE_SPLIT_OUT)
	$(NOISE_SPLIT_RUN)
	$(PYTHON) benches/noise_split.py --record doc/noise-split.md "$(NOISE_SPLIT_RUN)" $(NOISE_SPLIT_OUT)

gate-line: netlists layout model
	$(WRITE_GATE_LINE_CONFIG)
	@for corner in $(GATE_LINE_CORNERS); do \
	  command="signoff sim $(GATE_LINE_CONFIG) gate_line --corner $$corner --samples 0 --out build/signoff/gateline-$$corner -j 2"; \
	  echo "gate-line: $$command"; \
	  $$command || exit 1; \
	done

# Keep the transient's command, output and wall time in its log, which the record quotes
power-up: netlists layout model
	$(WRITE_GATE_LINE_CONFIG)
	@mkdir -p $(dir $(POWER_UP_LOG))
	@echo "power-up: $(POWER_UP_RUN) (about 5 minutes)"
	@printf '$$ %s\n' "$(POWER_UP_RUN)" > $(POWER_UP_LOG); \
	start=$$(date +%s); \
	$(POWER_UP_RUN) >> $(POWER_UP_LOG) 2>&1; status=$$?; \
	echo "elapsed $$(( $$(date +%s) - start )) s, exit $$status" >> $(POWER_UP_LOG); \
	cat $(POWER_UP_LOG); \
	exit $$status

# Datasheet plots, outside CI: each plot from its own run at tt on a configuration that adds the
# plot-only decks to the macro's. Every PNG names its generator and its run in its metadata.
PLOTS_CONFIG := build/plots.toml
PLOTS_FULL_SCALE_RUN := signoff sim $(PLOTS_CONFIG) trim --corner tt --at iref=0.8u,1u,1.2u --out build/signoff/plots-full_scale -j 2
PLOTS_NOISE_RUN := signoff sim $(PLOTS_CONFIG) noise --corner tt --out build/signoff/plots-noise -j 2
PLOTS_COMPLIANCE_RUN := signoff sim $(PLOTS_CONFIG) compliance_curve --corner tt --out build/signoff/plots-compliance -j 2
PLOTS_STEP_RUN := signoff sim $(PLOTS_CONFIG) step_wave --corner tt --out build/signoff/plots-step -j 2

# The linearity plot takes the model's mismatch samples from a whole sign-off run
LINEARITY_RUN_DIR ?= build/signoff/meanta
LINEARITY_RUN ?= signoff run signoff/meanta.toml

.PHONY: plots

plots: netlists layout model
	printf '%s\n' '# Written by make plots' 'include = "signoff/meanta.toml"' '' \
	  '[[bench]]' 'name = "compliance_curve"' 'deck = "benches/compliance_curve.sp"' '' \
	  '[[bench]]' 'name = "step_wave"' 'deck = "benches/step_wave.sp"' 'may_fail = ["high_exit", "low_exit"]' > $(PLOTS_CONFIG)
	$(PLOTS_FULL_SCALE_RUN)
	$(PYTHON) doc/plot_full_scale.py build/signoff/plots-full_scale doc/full_scale.png --command "$(PLOTS_FULL_SCALE_RUN)"
	$(PLOTS_NOISE_RUN)
	$(PYTHON) doc/plot_noise.py build/signoff/plots-noise doc/noise.png --command "$(PLOTS_NOISE_RUN)"
	$(PLOTS_COMPLIANCE_RUN)
	$(PYTHON) doc/plot_compliance.py build/signoff/plots-compliance doc/compliance.png --command "$(PLOTS_COMPLIANCE_RUN)"
	$(PLOTS_STEP_RUN)
	$(PYTHON) doc/plot_step.py build/signoff/plots-step doc/step.png --command "$(PLOTS_STEP_RUN)"

doc/linearity.png: $(LINEARITY_RUN_DIR)/spec/values.csv doc/plot_linearity.py doc/plot_common.py
	$(PYTHON) doc/plot_linearity.py $(LINEARITY_RUN_DIR) $@ --command "$(LINEARITY_RUN)"
