# Halsum DQ slice

PDK_ROOT ?= /opt/pdk
PYTHON_BASE ?= /usr/bin/python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CORNER ?= tt

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all venv netlists test lane bench signoff plots eye clean

all: netlists

# python for benches and tests
venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# leaf netlists from xschem
netlists: $(NETLISTS)

# top_is_subckt keeps the symbol's port order and the kit's junction areas
build/netlist/%.spice: cells/%.sch cells/%.sym
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(dir $@)) -N $(notdir $@) $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

# tests of the project's own measurements and generators
test: venv netlists
	$(PYTHON) -m pytest -q tests

# one bench at one corner
lane: venv netlists
	signoff sim signoff/halsum.toml lane --corner $(CORNER)

bench: venv netlists
	signoff sim signoff/halsum.toml $(BENCH) --corner $(CORNER)

signoff: venv netlists
	signoff run signoff/halsum.toml

plots: venv
	$(PYTHON) bench/channel.py --plot doc/plots/channel_loss.png

clean:
	rm -rf build

# eye of the slow-corner lane of the last whole run (signoff run)
eye: venv
	$(PYTHON) bench/plot_eye.py build/signoff/halsum/spec/lane/ss/both --vdd 1.71 \
	  --title "slicer input at ss, both directions, schematic lane" doc/plots/eye_ss.png
