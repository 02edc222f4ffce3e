* arbiter: matched tap inverters, one NAND latch for each edge polarity, and the qualified OR
.subckt arbiter S F CLR CATCH VDD VSS

* TAP INVERTERS
* SB and FB follow the taps inverted, S2 and F2 follow them.
xtap S F VDD VSS sb fb s2 f2 arbiter_tap

* RISING EDGES
* Requests S2 and F2; the hit also needs S high (SB low).
xrise s2 f2 sb fb clr_b VDD VSS hit_rise arbiter_latch

* FALLING EDGES
* Requests SB and FB; the hit also needs S low (S2 low).
xfall sb fb s2 f2 clr_b VDD VSS hit_fall arbiter_latch

* OUTPUT
xout CLR hit_rise hit_fall VDD VSS clr_b CATCH arbiter_out
.ends
