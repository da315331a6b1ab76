# Halsum DQ slice

PDK_ROOT ?= /opt/pdk
PYTHON_BASE ?= /usr/bin/python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CORNER ?= tt

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all venv netlists layout extracted layout-plots test lane bench signoff plots eye clean model byte model_eye model_params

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

# drawn blocks, one Magic script each
DRAWN := tia tia_copy s2d
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= /opt/eda/bin/python3

layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl $(wildcard layout/*_unit.tcl)
	@mkdir -p $(dir $@)
	@rm -f $@
	cd $(dir $@) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) > $*.log 2>&1 \
	  || { tail -20 $*.log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; tail -20 $(dir $@)$*.log; exit 1; }

# Magic's extraction of each drawn block by its own configuration, with parallel fingers
# merged for the slice's benches
extracted: layout netlists venv
	for cell in $(DRAWN); do \
	  signoff extract signoff/$$cell.toml $$cell || exit 1; \
	  $(PYTHON) bench/reduce_extracted.py build/extracted/$$cell.spice build/extracted/reduced/$$cell.spice || exit 1; \
	done

layout-plots: layout
	for cell in $(DRAWN); do \
	  $(PYTHON_EXE) layout/plot.py build/layout/$$cell.gds doc/plots/layout_$$cell.png || exit 1; \
	done

# tests of the project's own measurements, generators and logic
test: venv netlists rtl logic-unit
	$(PYTHON) -m pytest -q tests

# one bench at one corner, the model bench training the byte too
lane: venv netlists model byte extracted
	signoff sim signoff/halsum.toml lane --corner $(CORNER)

bench: venv netlists model byte extracted
	signoff sim signoff/halsum.toml $(BENCH) --corner $(CORNER)

signoff: venv netlists model byte extracted
	signoff run signoff/halsum.toml

plots: venv model
	$(PYTHON) bench/channel.py --plot doc/plots/channel_loss.png
	@mkdir -p build/plots
	$(MODEL_DIR)/halsum_tb +params=tests/cases/model/tt.params +trace_file=build/plots/trace_tt.txt \
	  +eye_file=build/plots/eye_tt.txt > build/plots/model_tt.log
	$(PYTHON) model/plot_training.py build/plots/trace_tt.txt doc/plots/training_tt.png \
	  --title "training on the model, stated tt parameters"
	$(PYTHON) model/eye.py build/plots/eye_tt.txt --plot doc/plots/bathtub_tt.png

clean:
	rm -rf build

# eye of the slow-corner lane of the last whole run (signoff run)
eye: venv
	$(PYTHON) bench/plot_eye.py build/signoff/halsum/spec/lane/ss/both --vdd 1.71 \
	  --title "slicer input at ss, both directions, schematic lane" doc/plots/eye_ss.png

# slice logic
RTL_PKG := rtl/halsum_pkg.sv
RTL := $(RTL_PKG) $(filter-out $(RTL_PKG),$(sort $(wildcard rtl/*.sv)))
UNIT_BENCHES := $(basename $(notdir $(sort $(wildcard tb/unit/*_tb.sv))))

.PHONY: rtl rtl-byte reset-test logic-unit flow

# lint and synthesis check of the logic
# read_slang needs the top named, because the byte's top also instantiates halsum_logic.
rtl:
	@mkdir -p build/rtl
	verilator --lint-only -Wall --top-module halsum_logic $(RTL)
	yosys -q -l build/rtl/yosys.log -p 'read_slang --top halsum_logic $(RTL); hierarchy -top halsum_logic; synth -top halsum_logic; check -assert; tee -o build/rtl/stat.txt stat'
	@grep -E '^ +[0-9]+ +cells' build/rtl/stat.txt

# logic through the kit's stock OpenROAD flow, reports in build/flow
flow:
	$(MAKE) -f flow/Makefile WORK=build/flow

# the same for the byte, eight times the slice's logic and slower, so outside make test
rtl-byte:
	@mkdir -p build/rtl
	verilator --lint-only -Wall --top-module halsum_byte_logic $(RTL)
	yosys -q -l build/rtl/yosys_byte.log -p 'read_slang --top halsum_byte_logic $(RTL); hierarchy -top halsum_byte_logic; synth -top halsum_byte_logic; check -assert; tee -o build/rtl/stat_byte.txt stat'
	@grep -E '^ +[0-9]+ +cells' build/rtl/stat_byte.txt

# reset test in Icarus, which keeps X and Z
reset-test:
	@mkdir -p build/reset
	iverilog -g2012 -o build/reset/reset_tb.vvp -s reset_tb $(RTL) tb/reset_tb.sv
	vvp -n build/reset/reset_tb.vvp

# unit benches of the logic in Verilator, built four at a time
UNIT_BUILD := verilator --binary --timing --no-sched-zero-delay -j 2 --timescale 1ps/1ps -Itb/unit

logic-unit:
	@mkdir -p build/unit
	@printf '%s\n' $(UNIT_BENCHES) | xargs -P 4 -I{} sh -c '\
	  echo "logic-unit: building {}"; \
	  $(UNIT_BUILD) --top-module {} -Mdir build/unit/{} -o {} $(RTL) tb/unit/{}.sv \
	    >build/unit/{}.log 2>&1 || { cat build/unit/{}.log; echo "logic-unit: {} did not build"; exit 1; }'
	@status=0; \
	for bench in $(UNIT_BENCHES); do \
	  build/unit/$$bench/$$bench +verilator+quiet || { echo "logic-unit: $$bench failed"; status=1; }; \
	done; \
	exit $$status

# real-number model around the logic, built by Verilator from source
MODEL_DIR := build/model
MODEL_SOURCES := $(sort $(wildcard model/*_pkg.sv)) $(filter-out %_pkg.sv,$(sort $(wildcard model/*.sv)))
VERILATOR_FLAGS := --binary --timing -j 2 --timescale 1ps/1fs -Wno-fatal -Wno-BLKSEQ -Wno-ZERODLY -Itb

model: $(MODEL_DIR)/halsum_tb

$(MODEL_DIR)/halsum_tb: $(RTL) $(MODEL_SOURCES) tb/halsum_tb.sv tb/bench_clocks.svh
	@mkdir -p $(MODEL_DIR)
	verilator $(VERILATOR_FLAGS) --top-module halsum_tb -Mdir $(MODEL_DIR)/obj \
	  -o $(abspath $(MODEL_DIR))/halsum_tb -MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O1" \
	  $(RTL) $(MODEL_SOURCES) tb/halsum_tb.sv

# byte logic around eight slices of the model
BYTE_DIR := build/byte

byte: $(BYTE_DIR)/halsum_byte_tb

$(BYTE_DIR)/halsum_byte_tb: $(RTL) $(MODEL_SOURCES) tb/halsum_byte_tb.sv tb/bench_clocks.svh
	@mkdir -p $(BYTE_DIR)
	verilator $(VERILATOR_FLAGS) --top-module halsum_byte_tb -Mdir $(BYTE_DIR)/obj \
	  -o $(abspath $(BYTE_DIR))/halsum_byte_tb -MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O1" \
	  $(RTL) $(MODEL_SOURCES) tb/halsum_byte_tb.sv

# two adjacent bits of the byte on transistors, trained on the model, outside CI
PAIR_CORNER ?= tt

.PHONY: byte-pair

byte-pair: venv netlists byte extracted
	$(PYTHON) bench/pair.py --corner $(PAIR_CORNER) --dir $(abspath build/byte_pair/$(PAIR_CORNER))

# model at the stated parameters of a corner, with its eye and timing margin
model_eye: model venv
	$(MODEL_DIR)/halsum_tb +params=tests/cases/model/$(CORNER).params \
	  +eye_file=$(MODEL_DIR)/eye_$(CORNER).txt | tee $(MODEL_DIR)/run_$(CORNER).log
	$(PYTHON) model/eye.py $(MODEL_DIR)/eye_$(CORNER).txt --plot $(MODEL_DIR)/bathtub_$(CORNER).png

# stated parameters from block runs at tt, ss and ff, two ngspice runs at a time
model_params: venv netlists
	for corner in tt ss ff; do \
	  $(PYTHON) model/params.py build/runs/model_$$corner --run $$corner --jobs 2 \
	    --out tests/cases/model/$$corner.params || exit 1; \
	done

# every deskew code stepped on a running strobe, about 25 CPU minutes a corner
deskew-sweep: venv netlists
	for corner in $(CORNERS); do \
	  $(PYTHON) bench/deck.py bench/deskew_sweep.sp --corner $$corner \
	    --dir $(abspath $(RUNS))/deskew_sweep_$$corner || exit 1; \
	done

# Sweeps outside CI, two simulations at a time unless JOBS says otherwise
JOBS ?= 2
RUNS ?= build/runs
.PHONY: crossed phase-sweep deskew-sweep

# short benches at the crossings of process, supply, temperature and res and cap,
# and the whole lane at CROSSED_LANE when it names one of them
CROSSED_CORNERS ?= ss_cold ff_hot_low_vdd tt_cold tt_hot ss_rc_low ff_rc_high
CROSSED_LANE ?=
CROSSED_TABLE ?= build/crossed/table.txt

crossed: venv netlists model byte extracted
	$(PYTHON) bench/lane.py --crossed --corners "$(CROSSED_CORNERS)" \
	  $(if $(CROSSED_LANE),--lane-at $(CROSSED_LANE)) --jobs $(JOBS) \
	  --dir $(RUNS)/crossed --table $(CROSSED_TABLE)

# lane with the memory's read data and DQS_R shifted against the local transmit clocks
CORNERS ?= tt
PHASES ?= 0.25 0.5 0.75

phase-sweep: venv netlists model byte extracted
	$(PYTHON) bench/lane.py --phase-sweep "$(PHASES)" --corners "$(CORNERS)" --jobs $(JOBS) \
	  --dir $(RUNS)/phase --table build/phase/table.txt
