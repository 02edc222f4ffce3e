* chime_ring: converter top with the conversion logic as kit cells
.subckt chime_ring VDD VSS IREF REF STOP RST_N CAL_DONE
+ COARSE4 COARSE3 COARSE2 COARSE1 COARSE0 FINE4 FINE3 FINE2 FINE1 FINE0
+ CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VALID OVERFLOW

* DACS AND BIAS
* COARSE, FINE and CAL_DONE are ports until the calibration logic drives them.
xdc IREF COARSE4 COARSE3 COARSE2 COARSE1 COARSE0 CAL_DONE ic_s ic_f ic_copy VDD VSS dac_coarse
xdf ic_copy FINE4 FINE3 FINE2 FINE1 FINE0 ic_f VDD VSS dac_fine
xbs ic_s vbn_s vbp_s VDD VSS bias_gen
xbf ic_f vbn_f vbp_f VDD VSS bias_gen

* LAUNCH
* Matched input buffers and the matched launch pair, so a zero interval stays zero. The logic
* clears the pair on FIRE and arms it again once CLR has ended and REF and STOP are low.
xir REF VSS VSS VDD VDD ref_b sky130_fd_sc_hd__buf_2
xis STOP VSS VSS VDD VDD stop_b sky130_fd_sc_hd__buf_2
xlaunch ref_b stop_b arm_n en_s en_f vbn_s vbp_s vbn_f vbp_f VDD VSS launch

* CORE
xcore en_s en_f clr vbn_s vbp_s vbn_f vbp_f
+ catch6 catch5 catch4 catch3 catch2 catch1 catch0
+ ts6 ts5 ts4 ts3 ts2 ts1 ts0 tf6 tf5 tf4 tf3 tf2 tf1 tf0 VDD VSS tdc_core
xside catch6 catch5 catch4 catch3 catch2 catch1 catch0 strobe
+ ts6 ts5 ts4 ts3 ts2 ts1 ts0 tf6 tf5 tf4 tf3 tf2 tf1 tf0 clk_s clk_f rest VDD VSS core_side

* LOGIC
xlogic RST_N ref_b stop_b en_s en_f catch6 catch5 catch4 catch3 catch2 catch1 catch0 strobe
+ ts6 ts5 ts4 ts3 ts2 ts1 ts0 clk_s load load_late clr CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+ OVERFLOW VALID park fire arm_n VDD VSS tdc_logic

* RESULT TIMING
* FIRE to LOAD is twelve kit delay cells, which leave the decode 2.3 ns at ss; eleven left less
* than 2 ns. VALID is clocked by LOAD through four more, so CODE has settled about 1 ns before it.
xd1 fire VSS VSS VDD VDD fire_d1 sky130_fd_sc_hd__dlygate4sd3_1
xd2 fire_d1 VSS VSS VDD VDD fire_d2 sky130_fd_sc_hd__dlygate4sd3_1
xd3 fire_d2 VSS VSS VDD VDD fire_d3 sky130_fd_sc_hd__dlygate4sd3_1
xd4 fire_d3 VSS VSS VDD VDD fire_d4 sky130_fd_sc_hd__dlygate4sd3_1
xd5 fire_d4 VSS VSS VDD VDD fire_d5 sky130_fd_sc_hd__dlygate4sd3_1
xd6 fire_d5 VSS VSS VDD VDD fire_d6 sky130_fd_sc_hd__dlygate4sd3_1
xd7 fire_d6 VSS VSS VDD VDD fire_d7 sky130_fd_sc_hd__dlygate4sd3_1
xd8 fire_d7 VSS VSS VDD VDD fire_d8 sky130_fd_sc_hd__dlygate4sd3_1
xd9 fire_d8 VSS VSS VDD VDD fire_d9 sky130_fd_sc_hd__dlygate4sd3_1
xd10 fire_d9 VSS VSS VDD VDD fire_d10 sky130_fd_sc_hd__dlygate4sd3_1
xd11 fire_d10 VSS VSS VDD VDD fire_d11 sky130_fd_sc_hd__dlygate4sd3_1
xd12 fire_d11 VSS VSS VDD VDD load sky130_fd_sc_hd__dlygate4sd3_1
xv1 load VSS VSS VDD VDD load_d1 sky130_fd_sc_hd__dlygate4sd3_1
xv2 load_d1 VSS VSS VDD VDD load_d2 sky130_fd_sc_hd__dlygate4sd3_1
xv3 load_d2 VSS VSS VDD VDD load_d3 sky130_fd_sc_hd__dlygate4sd3_1
xv4 load_d3 VSS VSS VDD VDD load_late sky130_fd_sc_hd__dlygate4sd3_1

* RE-ARM
* CLR follows once both rings hold their parked pattern with EN low, so no delay has to cover the
* slowest flush. CLR clears PARK, and the two delay cells on PARK keep CLR high for another 1 ns
* (2 ns at ss), long enough for every arbiter latch to take its preset. Reset holds CLR, so the
* arbiters start preset.
xei en_s en_f VSS VSS VDD VDD en_idle sky130_fd_sc_hd__nor2_1
xp1 park VSS VSS VDD VDD park_d1 sky130_fd_sc_hd__dlygate4sd3_1
xp2 park_d1 VSS VSS VDD VDD park_d2 sky130_fd_sc_hd__dlygate4sd3_1
xrn RST_N VSS VSS VDD VDD rst sky130_fd_sc_hd__inv_1
xcl park_d2 en_idle rest VDD rst VSS VSS VDD VDD clr sky130_fd_sc_hd__a41o_4
.ends
