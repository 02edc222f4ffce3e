yosys -import

set root [file normalize [file join [file dirname [info script]] ..]]
set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set liberty $kit/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# CELLS TO AVOID
set avoid {*probe* *lpflow* *clkdly* *clkbuf* *clkinv* *_0 *fa_4 *mux4_4 *xor3* *xnor3* *buf_16}
set exclude [open $kit/../../libs.tech/openlane/sky130_fd_sc_hd/drc_exclude.cells]
foreach cell [split [read $exclude] "\n"] {
    if {$cell ne ""} { lappend avoid $cell }
}
close $exclude
set dont_use {}
foreach cell $avoid { lappend dont_use -dont_use $cell }

# SYNTHESIS
read_liberty -lib $liberty
read_slang $root/rtl/tdc_logic.sv --top tdc_logic
hierarchy -check -top tdc_logic
synth -top tdc_logic -flatten
dfflibmap -liberty $liberty {*}$dont_use
# Delay mapping with gate sizing, because the decode has to settle between FIRE and LOAD.
abc -liberty $liberty {*}$dont_use -script {+strash;dch,-f;map;topo;upsize;dnsize}
setundef -zero
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets
opt_clean -purge

# PORT BUFFERS
# An output that is a copy of another net gets a buffer, so every net of the SPICE netlist has exactly one name.
insbuf -buf sky130_fd_sc_hd__buf_1 A X

# CAPTURE FLOPS
# The only flops without a reset are the capture flops on STROBE, which start the decode. The strong
# version drives their fanout in half the time for the same clock pin load.
chtype -map sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__dfxtp_4
check -assert
stat -liberty $liberty

file mkdir $root/build/logic
write_verilog -noattr -noexpr -nohex -nodec $root/build/logic/tdc_logic.v
