VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export HOME ?= $(CURDIR)/build/home

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))
CONFIG := signoff/loctapline.toml

.PHONY: all setup netlist test lane lane-standins signoff code-sweep plots clean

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

test: setup netlist
	$(PYTHON) -m pytest -q tests

lane: setup netlist
	signoff sim $(CONFIG) lane --corner tt

lane-standins: setup
	$(PYTHON) -m loctapline.benches.lane --corner tt --standins --clock-path-ps 3

signoff: setup netlist
	signoff run $(CONFIG)

code-sweep: setup netlist
	$(PYTHON) -m loctapline.benches.code_sweep

plots: setup
	$(PYTHON) -m loctapline.plots.channel
	$(PYTHON) -m loctapline.plots.eye

clean:
	rm -rf build
