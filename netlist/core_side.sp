* core_side: the strobe, the rest detector and the counter clocks beside the drawn core
.subckt core_side CATCH6 CATCH5 CATCH4 CATCH3 CATCH2 CATCH1 CATCH0 STROBE
+ TS6 TS5 TS4 TS3 TS2 TS1 TS0 TF6 TF5 TF4 TF3 TF2 TF1 TF0 CLK_S CLK_F REST VDD VSS

* STROBE
xstrobe CATCH6 CATCH5 CATCH4 CATCH3 CATCH2 CATCH1 CATCH0 TS6 TS5 TS4 TS3 TS2 TS1 TS0 STROBE VDD VSS strobe

* REST DETECTOR
* REST is high when both rings hold their parked pattern, taps H L H L H L H. A running ring
* passes that pattern once a period, so the re-arm also asks for both EN inputs low. It loads
* the slow and the fast tap buffers alike.
xrs0 TS0 TS2 TS4 TS6 VSS VSS VDD VDD rest_s_even sky130_fd_sc_hd__nor4_1
xrs1 TS1 TS3 TS5 VSS VSS VDD VDD rest_s_odd sky130_fd_sc_hd__and3_1
xrf0 TF0 TF2 TF4 TF6 VSS VSS VDD VDD rest_f_even sky130_fd_sc_hd__nor4_1
xrf1 TF1 TF3 TF5 VSS VSS VDD VDD rest_f_odd sky130_fd_sc_hd__and3_1
xrs rest_s_even rest_s_odd VSS VSS VDD VDD rest_s sky130_fd_sc_hd__and2_1
xrf rest_f_even rest_f_odd VSS VSS VDD VDD rest_f sky130_fd_sc_hd__and2_1
xr rest_s rest_f VSS VSS VDD VDD REST sky130_fd_sc_hd__and2_1

* COUNTER CLOCKS
xcs TS6 VSS VSS VDD VDD CLK_S sky130_fd_sc_hd__clkbuf_2
xcf TF6 VSS VSS VDD VDD CLK_F sky130_fd_sc_hd__clkbuf_2

* ESTIMATED WIRE LOAD
* catch lines run about 150 um from the core to the strobe and the logic, tap samples about 100 um
cwc0 CATCH0 VSS 15f
cwc1 CATCH1 VSS 15f
cwc2 CATCH2 VSS 15f
cwc3 CATCH3 VSS 15f
cwc4 CATCH4 VSS 15f
cwc5 CATCH5 VSS 15f
cwc6 CATCH6 VSS 15f
cwt0 TS0 VSS 10f
cwt1 TS1 VSS 10f
cwt2 TS2 VSS 10f
cwt3 TS3 VSS 10f
cwt4 TS4 VSS 10f
cwt5 TS5 VSS 10f
cwt6 TS6 VSS 10f
cwf0 TF0 VSS 10f
cwf1 TF1 VSS 10f
cwf2 TF2 VSS 10f
cwf3 TF3 VSS 10f
cwf4 TF4 VSS 10f
cwf5 TF5 VSS 10f
cwf6 TF6 VSS 10f
.ends
