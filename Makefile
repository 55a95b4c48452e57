VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export HOME ?= $(CURDIR)/build/home

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))
CONFIG := signoff/loctapline.toml

.PHONY: all setup netlist lint test lane lane-standins model model-params logic budget signoff code-sweep plots margins spacing crossings crossing-codes design-note trained-weights deser-stimulus deser-timing flow weight-step clean

all: netlist

setup: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

netlist: $(NETLISTS)

# xschem needs its own folder in HOME, and runs started together share undo files
build/netlist/%.spice: cells/%.sch xschem/xschemrc $(wildcard xschem/symbols/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' -o $(@D) $<
	@test -s $@

lint: setup
	$(PYTHON) -m loctapline.logic_lint

test: setup netlist lint
	$(PYTHON) -m pytest -q tests

lane: setup netlist
	signoff sim $(CONFIG) lane --corner tt

lane-standins: setup
	$(PYTHON) -m loctapline.benches.lane --corner tt --standins --clock-path-ps 3

model: setup netlist
	signoff sim $(CONFIG) model --corner tt

# the committed parameter sets that the logic bench runs on
model-params: setup netlist
	for corner in tt ss_hot ss_cold ff_cold; do \
		$(PYTHON) -m loctapline.model.measure --corner $$corner --out model/params/$$corner.txt || exit 1; \
	done

logic: setup
	$(PYTHON) -m loctapline.benches.logic

budget: setup
	$(PYTHON) -m loctapline.budget

signoff: setup netlist
	signoff run $(CONFIG)

code-sweep: setup netlist
	$(PYTHON) -m loctapline.benches.code_sweep

# weights trained on the recorded parameters, for the mismatch benches
trained-weights: setup
	$(PYTHON) -m loctapline.model.weights

deser-stimulus: setup
	$(PYTHON) -m loctapline.benches.deser_stimulus

# the deserialiser's launch window and ck625 offset at every locked corner, for the flow's SDC
deser-timing: setup netlist
	$(PYTHON) -m loctapline.deser_timing

# the logic through the kit's OpenROAD flow in build/runs/flow, and its picture
flow: setup
	$(PYTHON) -m loctapline.benches.flow --folder build/runs/flow
	$(PYTHON) -m loctapline.plots.flow_layout build/runs/flow

# every margin at wire scale 1 and 2, about an hour on 8 cores; doc/margins.rst records the run.
# SIGNOFF_RUN=build/signoff/loctapline of a signoff run of the same commit lends its bench logs.
margins: setup netlist
	$(PYTHON) -m loctapline.margins $(if $(SIGNOFF_RUN),--signoff $(SIGNOFF_RUN)); status=$$?; \
		$(PYTHON) -m loctapline.plots.margins && exit $$status

# the tap-spacing study on the model at tt and the slow corners, into data/tap_spacing.json
# and doc/img/tap_spacing.png, about 20 minutes on two cores
spacing: setup
	$(PYTHON) -m loctapline.spacing
	$(PYTHON) -m loctapline.plots.spacing

# each block's shortest bench at the locked corners and the crossings X1 to X4, into
# doc/crossings.rst; CROSSINGS_RUNS=DIR keeps the runs outside the tree, and
# CROSSINGS_SIMULATIONS=N runs N simulations at once (3 unless given)
crossings: setup netlist
	$(PYTHON) -m loctapline.crossings $(if $(CROSSINGS_RUNS),--folder $(CROSSINGS_RUNS)) $(if $(CROSSINGS_SIMULATIONS),--simulations $(CROSSINGS_SIMULATIONS))

# operating points at ss_hot and tt and the loop gains of doc/design_note.rst, into
# data/design_note.json; the tap margins at full scale come from a sign-off run's taps bench
# (SIGNOFF_RUN=build/signoff/loctapline of the same commit)
design-note: setup netlist
	$(PYTHON) -m loctapline.design_note $(if $(SIGNOFF_RUN),--signoff $(SIGNOFF_RUN))

# the delay-cell codes at the crossings, into data/crossing_codes.json
crossing-codes: setup netlist
	$(PYTHON) -m loctapline.crossings --sweep-codes $(if $(CROSSINGS_RUNS),--folder $(CROSSINGS_RUNS))

# tap 2 stepped by one code under PRBS7 at the locked corners, into data/weight_step.json and
# doc/img/weight_step.png (ss_hot, or the first corner run); WEIGHT_STEP_CORNERS="tt ss_hot" runs
# a few. Five runs a corner, two at once, about 6 minutes a corner.
weight-step: setup netlist
	$(PYTHON) -m loctapline.weight_step $(if $(WEIGHT_STEP_CORNERS),--corners $(WEIGHT_STEP_CORNERS)) --commit $$(git rev-parse --short HEAD)
	$(PYTHON) -m loctapline.plots.weight_step --corner $(if $(filter ss_hot,$(WEIGHT_STEP_CORNERS)),ss_hot,$(or $(firstword $(WEIGHT_STEP_CORNERS)),ss_hot))

plots: setup
	$(PYTHON) -m loctapline.plots.channel
	$(PYTHON) -m loctapline.plots.eye
	$(PYTHON) -m loctapline.plots.training
	$(PYTHON) -m loctapline.plots.bathtub

clean:
	rm -rf build
