LOGIC_DIR   := build/logic
LOGIC_KIT   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LOGIC_RTL   := rtl/tdc_logic.sv
LOGIC_BENCH := tb/tb_tdc_logic.sv

.PHONY: logic logic-sim logic-sim-gates

logic: $(LOGIC_DIR)/tdc_logic.v $(LOGIC_DIR)/tdc_logic.spice

$(LOGIC_DIR)/tdc_logic.v: $(LOGIC_RTL) flow/synth.tcl
	mkdir -p $(LOGIC_DIR)
	yosys -q -c flow/synth.tcl -l $(LOGIC_DIR)/synth.log

$(LOGIC_DIR)/tdc_logic.spice: $(LOGIC_DIR)/tdc_logic.v tools/gates2spice.py
	python3 tools/gates2spice.py $< $@

# The bench ends in $$fatal when a check fails, and vvp then exits with 1, so the target fails.
logic-sim:
	mkdir -p $(LOGIC_DIR)
	iverilog -g2012 -o $(LOGIC_DIR)/tb_tdc_logic.vvp $(LOGIC_BENCH) $(LOGIC_RTL)
	vvp -n $(LOGIC_DIR)/tb_tdc_logic.vvp

# The kit's Verilog models with zero delay, on the same bench. The gate netlist has no capture registers
# by name, so GATES leaves out the counter disturbance.
logic-sim-gates: $(LOGIC_DIR)/tdc_logic.v
	iverilog -g2012 -DGATES -DFUNCTIONAL -DUNIT_DELAY= -o $(LOGIC_DIR)/tb_tdc_gates.vvp $(LOGIC_BENCH) $< \
	    $(LOGIC_KIT)/verilog/primitives.v $(LOGIC_KIT)/verilog/sky130_fd_sc_hd.v
	vvp -n $(LOGIC_DIR)/tb_tdc_gates.vvp
