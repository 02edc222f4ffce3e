# chime-ring build and benches
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM_HOME := $(CURDIR)/build/xschem-home

CELLS := $(patsubst cells/%.sch,%,$(wildcard cells/*.sch))
CELL_SPICE := $(patsubst %,build/cells/%.spice,$(CELLS))

KIT_LIBRARY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
KIT_CALLERS := $(wildcard netlist/*.sp) build/logic/tdc_logic.spice $(wildcard benches/*.py) $(wildcard benches/*.sp)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all cells logic setup demo test signoff pytest crossings sweep
all: cells logic build/kit/sc_hd.spice

# SET-UP
setup:
	python3 -m pip install --quiet --no-cache-dir -r requirements.txt

# MAIN JOB
# One typical-corner run of the whole converter on transistors: the trim by binary search on the
# free-running rings, then one 900 ps conversion.
demo: setup all
	signoff sim signoff/chime_ring.toml convert900 --corner tt

# TESTS
test: setup all
	$(MAKE) --no-print-directory logic-sim
	$(MAKE) --no-print-directory signoff
	$(MAKE) --no-print-directory pytest

# One whole-converter ngspice takes about 3.2 GB, so the parallel runs are capped by memory as well as cores.
MEMORY_JOBS := $(shell awk '/MemAvailable/ { n = int($$2 / 3500000); print (n > 0 ? n : 1) }' /proc/meminfo)
JOBS := $(shell n=$$(nproc); m=$(MEMORY_JOBS); echo $$(( n < m ? n : m )))

# build/trim holds the trim figures that the converter benches share within one run (benches/chime.py)
signoff: all
	@test -n "$(CONFIGS)" || { echo "no signoff configuration under signoff/"; exit 1; }
	rm -rf build/trim
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run -j $(JOBS) $$config || exit 1; done

pytest:
	python3 -m pytest -q tests

include mk/logic.mk
include mk/layout.mk

# NETLISTS
cells: $(CELL_SPICE)

build/cells/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/cells $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/cells $< > build/cells/$*.log 2>&1
	@grep -q '^.subckt $* ' $@ || { echo "xschem wrote no .subckt $* (see build/cells/$*.log)"; exit 1; }

# KIT CELLS
# Only the standard cells that the decks call, so ngspice parses a small file.
build/kit/sc_hd.spice: $(KIT_CALLERS) tools/kitcells.py
	@mkdir -p build/kit
	python3 tools/kitcells.py $(KIT_LIBRARY) $@ $(KIT_CALLERS)

# PLOTS
# The convert bench's codes against interval, from the last signoff run's folders.
transfer-plot:
	@mkdir -p build/doc
	python3 tools/plot_convert.py build/signoff/chime_ring/spec/convert build/doc/convert_transfer.png

# CROSSINGS
# The corners of the specification's ranges that CI does not run, for convert, offset and convert900.
CROSSINGS := ff_cold_low,ff_hot_low,ss_hot_high,ss_hot_low

crossings: all
	git describe --always --dirty > build/crossings.commit
	signoff sim signoff/crossings/chime_ring_crossings.toml convert offset convert900 \
	  --corner $(CROSSINGS) -j $(JOBS) --out build/crossings | tee build/crossings.log
	python3 tools/record_sim.py build/crossings "make crossings" "$$(cat build/crossings.commit)" > doc/crossings.md

# SWEEP
# Fourteen codes at quarter-LSB steps at tt, for the code widths, DNL and INL.
sweep: all
	git describe --always --dirty > build/sweep.commit
	signoff sim signoff/sweep/chime_ring_sweep.toml sweep --corner tt -j 1 --out build/sweep | tee build/sweep.log
	python3 tools/record_sim.py build/sweep "make sweep" "$$(cat build/sweep.commit)" > doc/sweep.md
