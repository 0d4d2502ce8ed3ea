# ============================================================================
# Makefile                    segrid build, tests and benches
# ============================================================================

PYTHON  ?= python3
VENV    := build/venv
PY      := $(VENV)/bin/python
JOBS    ?= $(shell nproc)
CONFIG  := signoff/segrid.toml

ARRAY_INPUTS := layout/array_template.toml $(wildcard layout/*.py) cells/segrid_array_switches.inc

.PHONY: all netlist test gds joined plot compare rules whole bench signoff crossings chop-midpair chop-range model model-test model-records curves bias-table clean FORCE

all: netlist

# ---------------------------------------------------------------- python
$(VENV)/.ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

# ---------------------------------------------------------------- array netlist
# The committed cells/segrid_array.spice is checked against this rebuild.
build/cells/segrid_array.spice: $(ARRAY_INPUTS) $(VENV)/.ready
	mkdir -p build/cells
	$(PY) layout/make_array_netlist.py --output $@

# The committed benches/clkgen_nodes.inc is checked against this rebuild.
build/benches/clkgen_nodes.inc: benches/clkgen_nodes.py $(wildcard cells/*.spice) benches/fixture.inc $(VENV)/.ready
	mkdir -p build/benches
	$(PY) benches/clkgen_nodes.py --output $@

netlist: build/cells/segrid_array.spice build/benches/clkgen_nodes.inc

# ---------------------------------------------------------------- layouts
# The kit's PCells run only inside the klayout binary.  Each drawn block has
# its own script; the array's also reads the template and the switch row.
PDK_ROOT    ?= /opt/pdk
KLAYOUT     := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
DRAWN       := segrid_array segrid_ota segrid_booster segrid_cmfb
ARRAY_GDS   := build/gds/segrid_array.gds
DRAWN_GDS   := $(foreach cell,$(DRAWN),build/gds/$(cell).gds)
DRAWING     := layout/drawing.py layout/technology.py

$(ARRAY_GDS): $(ARRAY_INPUTS)
	mkdir -p build/gds
	$(KLAYOUT) -rd output=$@ -r layout/draw_array.py

build/gds/segrid_%.gds: layout/draw_%.py cells/segrid_%.spice $(DRAWING)
	mkdir -p build/gds
	$(KLAYOUT) -rd output=$@ -r $<

gds: $(DRAWN_GDS)

doc/segrid_%.png: build/gds/segrid_%.gds layout/plot_layout.py
	$(KLAYOUT) -rd input=$< -rd output=$@ -r layout/plot_layout.py

plot: $(foreach cell,$(DRAWN),doc/$(cell).png)

# ---------------------------------------------------------------- tests
test: $(VENV)/.ready netlist model-test
	$(PY) -m pytest -q tests

# ---------------------------------------------------------------- extraction
# The extracted array is written by signoff extract, which make does not run.
compare: build/extracted/segrid_array.spice $(VENV)/.ready
	$(PY) layout/compare_extraction.py build/extracted/segrid_array.spice

# ---------------------------------------------------------------- joined fingers
# Magic writes each finger of the drawn OTA and boosters as a device of its
# own (98 and 9 where the schematics have 13 and 5); the netlists that
# signoff/segrid.toml names as extracted have the parallel fingers joined.
JOINED := build/extracted/segrid_ota_merged.spice build/extracted/segrid_booster_merged.spice

build/extracted/%_merged.spice: build/gds/%.gds layout/merge_fingers.py $(VENV)/.ready
	signoff extract signoff/segrid_ota.toml $*
	$(PY) layout/merge_fingers.py build/extracted/$*.spice --output $@

joined: $(JOINED)

# ---------------------------------------------------------------- layout rules
# LU.b and the wide-metal spacing margins of every drawn block.

rules: $(DRAWN_GDS) $(VENV)/.ready
	status=0; for cell in $(DRAWN); do \
	    $(PY) layout/rule_margins.py build/gds/$$cell.gds --cell $$cell || status=1; \
	done; exit $$status

# ---------------------------------------------------------------- benches
# The whole-circuit bench at typical, with every figure it prints.
# signoff prints the figures only, so the judged samples come from the log.
WHOLE_LOG := build/signoff/segrid.sim.whole/spec/whole/tt/run.log

whole: netlist gds joined
	rm -f $(WHOLE_LOG)
	signoff sim $(CONFIG) whole --corner tt
	grep '^sample' $(WHOLE_LOG)

# One bench at one corner: make bench BENCH=settle CORNER=ss_hot
BENCH  ?= whole
CORNER ?= tt
bench: netlist gds joined
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: netlist gds joined
	signoff run $(CONFIG) -j $(JOBS)

# ---------------------------------------------------------------- crossings
# Each block's shortest bench at the crossings of the specification's ranges,
# outside CI.  Each bench runs its corners in turn in its own run folder, three
# benches at once, each signoff sim on CROSSING_JOBS cores.
CROSSING_BENCHES := loop_x4 loop_x8 loop_x16 booster noise startup range capture gain settle_x8 settle_long model
CROSSING_CORNERS := ff_hot_low ss_hot_bcs ff_cold_wcs ff_hot_high
CROSSING_JOBS    ?= $(JOBS)
CROSSING_LOGS    := $(foreach bench,$(CROSSING_BENCHES),build/crossings/$(bench).log)

build/crossings/%.log: FORCE
	mkdir -p build/crossings
	status=0; for corner in $(CROSSING_CORNERS); do \
	    signoff sim sweeps/crossings.toml $* --corner $$corner -j $(CROSSING_JOBS) || status=1; \
	done > $@ 2>&1; exit $$status

crossings: netlist gds joined
	status=0; $(MAKE) -k -j 3 $(CROSSING_LOGS) || status=1; \
	grep -h "^row" $(CROSSING_LOGS); exit $$status

# ---------------------------------------------------------------- chop records
# The offset bench with the range changed inside its pair, 30 mismatch draws
# at tt, outside CI.  Each draw's residual is the difference of the two
# ranges' offsets, which the channel avoids by changing GAIN between pairs.
CHOP_RECORDS := build/chop-records

chop-midpair: netlist gds joined
	mkdir -p build
	status=0; signoff sim $(CONFIG) offset --corner tt --at midpair=1 -j $(JOBS) \
	    --out $(CHOP_RECORDS)/midpair > $(CHOP_RECORDS)-midpair.log 2>&1 || status=1; \
	grep "^row\|^offset" $(CHOP_RECORDS)-midpair.log; exit $$status

# The gain bench at ss_cold with each range driven to full scale plus the
# worst plain offset of the 30 draws at tt, the output range that chopping
# leaves at the ADC, outside CI.
CHOP_LEVEL_X16 ?= 0.0683
CHOP_LEVEL_X4  ?= 0.2569

chop-range: netlist gds joined
	mkdir -p build
	status=0; signoff sim $(CONFIG) gain --corner ss_cold --samples 0 -j $(JOBS) \
	    --at d1=$(CHOP_LEVEL_X16) --at d2=-$(CHOP_LEVEL_X16) \
	    --at d3=$(CHOP_LEVEL_X4) --at d4=-$(CHOP_LEVEL_X4) \
	    --out $(CHOP_RECORDS)/range > $(CHOP_RECORDS)-range.log 2>&1 || status=1; \
	grep "^row\|^gain" $(CHOP_RECORDS)-range.log; exit $$status

# ---------------------------------------------------------------- stage model
# Real-number model of the sampled stage in Icarus Verilog. vvp -N exits 1 on
# $fatal, so a failed check or a rejected file fails the recipe.
IVERILOG     ?= iverilog -g2012 -Wall
VVP          ?= vvp -N
MODEL_DIR    := build/model
MODEL_DRIVER := $(MODEL_DIR)/segrid_stage_run.vvp
MODEL_TB     := $(MODEL_DIR)/segrid_stage_tb.vvp

$(MODEL_DRIVER): model/segrid_text_pkg.sv model/segrid_stage.sv model/segrid_stage_run.sv
	mkdir -p $(MODEL_DIR)
	$(IVERILOG) -o $@ $^

$(MODEL_TB): model/segrid_text_pkg.sv model/segrid_stage.sv model/segrid_stage_tb.sv
	mkdir -p $(MODEL_DIR)
	$(IVERILOG) -o $@ $^

model: $(MODEL_DRIVER) $(MODEL_TB)

# The testbench reads tests/cases/model_*.params; tests/model_cases.sh runs
# the driver on good files and on every garbled one.
model-test: model
	$(VVP) $(MODEL_TB)
	sh tests/model_cases.sh $(MODEL_DRIVER)

# ---------------------------------------------------------------- model records
# Records longer than CI allows, on the model bench's parameters at tt: gain
# error against input in both ranges, and spectra of 2^21 samples with two
# noise seeds in each range.
MODEL_PARAMS  := build/signoff/segrid.sim.model/spec/model/tt/model_params.txt
MODEL_CAPTION := model/records.py on the parameters of signoff sim $(CONFIG) model --corner tt, extracted array booster cmfb ota

model-records: netlist gds joined $(VENV)/.ready
	signoff sim $(CONFIG) model --corner tt
	mkdir -p $(MODEL_DIR)
	$(PY) model/records.py $(MODEL_PARAMS) --output $(MODEL_DIR) > $(MODEL_DIR)/records.log
	cat $(MODEL_DIR)/records.log

# ---------------------------------------------------------------- datasheet curves
# Typical curves from the benches and the model records at tt.
curve_run    = build/signoff/$(basename $(notdir $(CONFIG))).sim.$(1)/spec/$(1)/tt
PLOT_CURVES := $(PY) doc/plot_curves.py

curves: model-records
	signoff sim $(CONFIG) settle --corner tt
	signoff sim $(CONFIG) loop_x16 --corner tt
	signoff sim $(CONFIG) loop_x4 --corner tt
	signoff sim $(CONFIG) noise --corner tt
	$(PLOT_CURVES) settling $(call curve_run,settle) --config $(CONFIG)
	$(PLOT_CURVES) loop-gain $(call curve_run,loop_x16) $(call curve_run,loop_x4) --config $(CONFIG)
	$(PLOT_CURVES) noise $(call curve_run,noise) --config $(CONFIG)
	$(PLOT_CURVES) gain-error $(MODEL_DIR)/gain_error.csv --caption "$(MODEL_CAPTION)"
	$(PLOT_CURVES) spectrum $(MODEL_DIR)/spectrum_x16.csv $(MODEL_DIR)/spectrum_x4.csv --caption "$(MODEL_CAPTION)"

# ---------------------------------------------------------------- datasheet bias table
# The phase-2 operating point at x16, one corner after another.  Each corner
# gets its own --out folder, since signoff sim empties its folder first.
BIAS_CORNERS := tt ss_cold ss_hot ff_cold
BIAS_RUNS    := build/bias-table

bias-table: netlist gds joined $(VENV)/.ready
	rm -rf $(BIAS_RUNS)
	for corner in $(BIAS_CORNERS); do \
	    signoff sim sweeps/datasheet.toml bias --corner $$corner --out $(BIAS_RUNS)/$$corner || exit 1; \
	done
	$(PY) doc/bias_table.py $(BIAS_RUNS) --config sweeps/datasheet.toml --output doc/bias_table.rst

clean:
	rm -rf build
