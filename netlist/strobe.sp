* strobe: the first slow tap edge four stages after the catch, enabled by the catch lines
.subckt strobe CATCH6 CATCH5 CATCH4 CATCH3 CATCH2 CATCH1 CATCH0
+ TS6 TS5 TS4 TS3 TS2 TS1 TS0 STROBE VDD VSS

* TAP WINDOWS
* W_k rises only on a falling tap sample: at the rising slow tap k + 3 when slow tap k - 1 is high,
* and at the rising tap k + 4 when it is low. A catch on tap k comes one to three stages after its
* slow edge, while W_k is low, and the next rising W_k is the fourth or fifth stage after the catch,
* always an even stage, so STROBE takes its timing from the ring and never from the arbiter. The
* tap samples rise later than they fall, so one polarity keeps the strobe phase in one place. The
* select is the tap before the catching one, whose sample moves a stage earlier, so the window is
* low well before the catch line rises.
* The strobe phase moves about 10 ps per fF on a tap sample, so the selects, which are not timed,
* take the samples through an inv_1 (2.3 fF) in place of a mux select pin (4.7 fF).
xsel0 TS0 VSS VSS VDD VDD select0 sky130_fd_sc_hd__inv_1
xsel1 TS1 VSS VSS VDD VDD select1 sky130_fd_sc_hd__inv_1
xsel2 TS2 VSS VSS VDD VDD select2 sky130_fd_sc_hd__inv_1
xsel3 TS3 VSS VSS VDD VDD select3 sky130_fd_sc_hd__inv_1
xsel4 TS4 VSS VSS VDD VDD select4 sky130_fd_sc_hd__inv_1
xsel5 TS5 VSS VSS VDD VDD select5 sky130_fd_sc_hd__inv_1
xsel6 TS6 VSS VSS VDD VDD select6 sky130_fd_sc_hd__inv_1
xw0 TS4 TS3 select6 VSS VSS VDD VDD w0 sky130_fd_sc_hd__mux2i_1
xw1 TS5 TS4 select0 VSS VSS VDD VDD w1 sky130_fd_sc_hd__mux2i_1
xw2 TS6 TS5 select1 VSS VSS VDD VDD w2 sky130_fd_sc_hd__mux2i_1
xw3 TS0 TS6 select2 VSS VSS VDD VDD w3 sky130_fd_sc_hd__mux2i_1
xw4 TS1 TS0 select3 VSS VSS VDD VDD w4 sky130_fd_sc_hd__mux2i_1
xw5 TS2 TS1 select4 VSS VSS VDD VDD w5 sky130_fd_sc_hd__mux2i_1
xw6 TS3 TS2 select5 VSS VSS VDD VDD w6 sky130_fd_sc_hd__mux2i_1

* CATCH ENABLE
* Every window passes the same gates, and every active edge passes one device or a parallel set,
* so the strobe phase does not depend on the catching tap.
xe0 w0 CATCH0 VSS VSS VDD VDD fire0 sky130_fd_sc_hd__nand2_1
xe1 w1 CATCH1 VSS VSS VDD VDD fire1 sky130_fd_sc_hd__nand2_1
xe2 w2 CATCH2 VSS VSS VDD VDD fire2 sky130_fd_sc_hd__nand2_1
xe3 w3 CATCH3 VSS VSS VDD VDD fire3 sky130_fd_sc_hd__nand2_1
xe4 w4 CATCH4 VSS VSS VDD VDD fire4 sky130_fd_sc_hd__nand2_1
xe5 w5 CATCH5 VSS VSS VDD VDD fire5 sky130_fd_sc_hd__nand2_1
xe6 w6 CATCH6 VSS VSS VDD VDD fire6 sky130_fd_sc_hd__nand2_1
xfl fire0 fire1 fire2 fire3 VSS VSS VDD VDD fired_low sky130_fd_sc_hd__nand4_1
xfh fire4 fire5 fire6 hold VSS VSS VDD VDD fired_high sky130_fd_sc_hd__nand4_1
xfn fired_low fired_high VSS VSS VDD VDD idle sky130_fd_sc_hd__nor2_2
xs idle VSS VSS VDD VDD STROBE sky130_fd_sc_hd__inv_8

* HOLD
* STROBE holds itself high while any catch line is high, so the park that follows cannot give a
* second rising edge; CLR clears the catch lines and with them STROBE.
xnl CATCH0 CATCH1 CATCH2 CATCH3 VSS VSS VDD VDD none_low sky130_fd_sc_hd__nor4_1
xnh CATCH4 CATCH5 CATCH6 VSS VSS VDD VDD none_high sky130_fd_sc_hd__nor3_1
xany none_low none_high VSS VSS VDD VDD any sky130_fd_sc_hd__nand2_1
xhold STROBE any VSS VSS VDD VDD hold sky130_fd_sc_hd__nand2_1

* ESTIMATED WIRE LOAD
* STROBE runs about 200 um to the capture flops
cws STROBE VSS 20f
.ends
