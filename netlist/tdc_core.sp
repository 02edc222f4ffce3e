* tdc_core: both rings, seven arbiters and the tap buffers, the block that is drawn
.subckt tdc_core EN_S EN_F CLR VBN_S VBP_S VBN_F VBP_F
+ CATCH6 CATCH5 CATCH4 CATCH3 CATCH2 CATCH1 CATCH0
+ TS6 TS5 TS4 TS3 TS2 TS1 TS0 TF6 TF5 TF4 TF3 TF2 TF1 TF0 VDD VSS

* RINGS
xslow EN_S S0 S1 S2 S3 S4 S5 S6 VBN_S VBP_S VDD VSS ring
xfast EN_F F0 F1 F2 F3 F4 F5 F6 VBN_F VBP_F VDD VSS ring

* ARBITERS
xa0 S0 F0 CLR CATCH0 VDD VSS arbiter
xa1 S1 F1 CLR CATCH1 VDD VSS arbiter
xa2 S2 F2 CLR CATCH2 VDD VSS arbiter
xa3 S3 F3 CLR CATCH3 VDD VSS arbiter
xa4 S4 F4 CLR CATCH4 VDD VSS arbiter
xa5 S5 F5 CLR CATCH5 VDD VSS arbiter
xa6 S6 F6 CLR CATCH6 VDD VSS arbiter

* TAP BUFFERS
* Every tap of both rings drives one buffer, so the loads match. The slow ring's outputs are the
* logic's tap samples, and both rings' outputs feed the rest detector and the counter clocks.
xbs0 S0 VSS VSS VDD VDD TS0 sky130_fd_sc_hd__inv_1
xbs1 S1 VSS VSS VDD VDD TS1 sky130_fd_sc_hd__inv_1
xbs2 S2 VSS VSS VDD VDD TS2 sky130_fd_sc_hd__inv_1
xbs3 S3 VSS VSS VDD VDD TS3 sky130_fd_sc_hd__inv_1
xbs4 S4 VSS VSS VDD VDD TS4 sky130_fd_sc_hd__inv_1
xbs5 S5 VSS VSS VDD VDD TS5 sky130_fd_sc_hd__inv_1
xbs6 S6 VSS VSS VDD VDD TS6 sky130_fd_sc_hd__inv_1
xbf0 F0 VSS VSS VDD VDD TF0 sky130_fd_sc_hd__inv_1
xbf1 F1 VSS VSS VDD VDD TF1 sky130_fd_sc_hd__inv_1
xbf2 F2 VSS VSS VDD VDD TF2 sky130_fd_sc_hd__inv_1
xbf3 F3 VSS VSS VDD VDD TF3 sky130_fd_sc_hd__inv_1
xbf4 F4 VSS VSS VDD VDD TF4 sky130_fd_sc_hd__inv_1
xbf5 F5 VSS VSS VDD VDD TF5 sky130_fd_sc_hd__inv_1
xbf6 F6 VSS VSS VDD VDD TF6 sky130_fd_sc_hd__inv_1
.ends
