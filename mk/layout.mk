# LAYOUT OF THE CORE
# Magic draws tdc_core from layout/tdc_core.tcl; DRC, LVS and extraction run on the saved .mag.
LAYOUT_DIR    := build/layout
MAGIC_RC      := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC         := magic -dnull -noconsole -rcfile $(MAGIC_RC)
NETGEN_SETUP  := $(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl
CORE_CELLS    := cs_inv cs_nand arbiter_tap arbiter_latch arbiter_out
CORE_SPICE    := $(patsubst %,build/cells/%.spice,$(CORE_CELLS))

.PHONY: layout layout-drc layout-lvs layout-ext layout-caps layout-png

layout: $(LAYOUT_DIR)/tdc_core.gds

$(LAYOUT_DIR)/tdc_core.gds: layout/tdc_core.tcl
	@mkdir -p $(LAYOUT_DIR)
	LAYOUT_DIR=$(LAYOUT_DIR) $(MAGIC) layout/tdc_core.tcl > $(LAYOUT_DIR)/layout.log 2>&1
	@test -s $@ || { echo "no GDS written (see $(LAYOUT_DIR)/layout.log)"; exit 1; }

# Magic's full rule deck; any error fails the target
layout-drc: $(LAYOUT_DIR)/tdc_core.gds
	cd $(LAYOUT_DIR) && printf '%s\n' 'load tdc_core' 'select top cell' 'drc euclidean on' \
	  'drc style drc(full)' 'drc check' 'drc catchup' \
	  'puts "drc errors: [drc list count total]"' \
	  'foreach {why boxes} [drc listall why] { puts "  [llength $$boxes] x $$why" }' 'quit -noprompt' \
	  | $(MAGIC) > drc.log 2>&1
	@grep -A50 '^drc errors:' $(LAYOUT_DIR)/drc.log
	@grep -q '^drc errors: 0$$' $(LAYOUT_DIR)/drc.log

# Schematic for LVS: the core's SPICE over the xschem leaves and the kit inverter. The ring's
# estimated wire capacitors are left out, because the drawn wires replace them.
$(LAYOUT_DIR)/tdc_core.schematic.spice: netlist/tdc_core.sp netlist/ring.sp netlist/arbiter.sp $(CORE_SPICE) tools/kitcells.py
	@mkdir -p $(LAYOUT_DIR)
	python3 tools/kitcells.py $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice \
	  $(LAYOUT_DIR)/kit_cells.spice netlist/tdc_core.sp
	{ cat $(LAYOUT_DIR)/kit_cells.spice $(CORE_SPICE) netlist/arbiter.sp; \
	  sed '/^cw/d' netlist/ring.sp; cat netlist/tdc_core.sp; } > $@

# The common-centroid dummies have every pin on one supply and are not in the schematic. Their
# instances (all nodes equal) are dropped from the layout netlist before the match.
$(LAYOUT_DIR)/tdc_core.lvs.spice: $(LAYOUT_DIR)/tdc_core.gds mk/layout.mk
	cd $(LAYOUT_DIR) && printf '%s\n' 'load tdc_core' 'select top cell' 'extract do local' 'extract all' \
	  'ext2spice lvs' 'ext2spice -o tdc_core.extracted.spice' 'quit -noprompt' | $(MAGIC) > lvs_extract.log 2>&1
	@test -s $(LAYOUT_DIR)/tdc_core.extracted.spice || { echo "no LVS netlist (see $(LAYOUT_DIR)/lvs_extract.log)"; exit 1; }
	awk '/^X/ { shorted = NF > 3; for (i = 3; i < NF; i++) if ($$i != $$2) shorted = 0; \
	  if (shorted) { dropped++; next } } { print } END { print "* " dropped+0 " shorted dummies dropped" }' \
	  $(LAYOUT_DIR)/tdc_core.extracted.spice > $@

# netgen exits 0 on a mismatch, so the verdict is read from its report
layout-lvs: $(LAYOUT_DIR)/tdc_core.lvs.spice $(LAYOUT_DIR)/tdc_core.schematic.spice
	cd $(LAYOUT_DIR) && netgen -batch lvs "tdc_core.lvs.spice tdc_core" "tdc_core.schematic.spice tdc_core" \
	  $(NETGEN_SETUP) lvs.report > lvs.log 2>&1
	@tail -5 $(LAYOUT_DIR)/lvs.report
	@grep -q '^Final result: Circuits match uniquely\.$$' $(LAYOUT_DIR)/lvs.report || { echo "LVS: netlists do not match (see $(LAYOUT_DIR)/lvs.report)"; exit 1; }

# Capacitance only: no resistance extraction, every coupling capacitor kept. The core is flattened
# first: hierarchical extraction gave mirrored instances different overlap corrections, up to 1.5 fF
# on a tap, where the flat extraction of the same drawing gives mirror images equal values.
layout-ext: $(LAYOUT_DIR)/tdc_core.gds
	cd $(LAYOUT_DIR) && printf '%s\n' 'load tdc_core' 'select top cell' 'flatten tdc_core_flat' 'load tdc_core_flat' \
	  'extract do local' 'extract do capacitance' 'extract do coupling' 'extract no resistance' 'extract all' \
	  'ext2spice cthresh 0' 'ext2spice subcircuit top on' 'ext2spice -o tdc_core.ext.spice' 'quit -noprompt' \
	  | $(MAGIC) > ext.log 2>&1
	sed -i 's/^\.subckt tdc_core_flat /.subckt tdc_core /' $(LAYOUT_DIR)/tdc_core.ext.spice
	@grep -q '^\.subckt tdc_core EN_S EN_F CLR VBN_S VBP_S VBN_F VBP_F CATCH6' $(LAYOUT_DIR)/tdc_core.ext.spice \
	  || { echo "extraction: no .subckt tdc_core with the core's ports (see $(LAYOUT_DIR)/ext.log)"; exit 1; }

# Wiring capacitance of the taps and arbiter inputs (a report, no limits); a missing net fails
layout-caps: layout-ext
	python3 tools/tap_caps.py $(LAYOUT_DIR)/tdc_core.ext.spice

# The picture in the docs, from the GDS
layout-png: $(LAYOUT_DIR)/tdc_core.gds
	$(PYTHON_EXE) tools/layout_png.py $< doc/layout_tdc_core.png 1600
