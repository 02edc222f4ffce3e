* launch: matched launch pair, REF sets EN_S and STOP sets EN_F through equal latches and starved stages
.subckt launch REF STOP ARM_N EN_S EN_F VBN_S VBP_S VBN_F VBP_F VDD VSS

* LATCHES
* Equal devices on both edges; drawn side by side, common-centroid
xls REF ARM_N qb_s VDD VSS launch_latch
xlf STOP ARM_N qb_f VDD VSS launch_latch

* EN STAGES
* One starved stage on the slow ring's bias for each EN, so the EN edge has a tap's slope at
* every corner and the launch stage sees the input a ring stage sees
xes qb_s EN_S VBN_S VBP_S VDD VSS cs_inv
xef qb_f EN_F VBN_S VBP_S VDD VSS cs_inv

* BIAS BALANCE
* The same two stages on the fast ring's bias. Each EN edge moves the gate charge of its stage's
* control devices, and with both stages on the slow bias alone a 900 ps conversion gained 16.6 ps a
* stage against 15.0 ps free-running at tt. With a copy on each bias both rings take the same kick.
xbs qb_s en_s_dummy VBN_F VBP_F VDD VSS cs_inv
xbf qb_f en_f_dummy VBN_F VBP_F VDD VSS cs_inv
cwbs en_s_dummy VSS 10f
cwbf en_f_dummy VSS 10f

* OFFSET TRIM
* The launch stage gains about 0.6 of a ring stage's LSB, not one (fast edge of EN, no previous
* stage's slope), which left a zero-interval offset of -0.41 LSB at every corner. This gate, with
* its source, drain and body on VDD, adds about 1.5 fF to EN_S alone, so the slow ring starts about
* 0.25 LSB later. The delay is a share of the EN stage's starved delay on the slow bias, which the
* trim holds at every corner, as it holds the LSB. Launch bench, no mismatch: W = 0.42, 0.5, 0.6 and
* 0.7 um gave -0.13, -0.08, -0.01 and +0.05 LSB at tt, -0.17, -0.12, -0.06 and -0.01 at ss, and
* -0.16, -0.11, -0.04 and +0.02 at ff. At 0.7 um the converter read 480 ps at tt on a code edge and
* the supply bench gave 600.4 uA against 600 (596.4 uA at 0.42 um), so the gate stays at 0.42 um
* until the supply has margin (doc/failures/stage.md).
xmskew VDD EN_S VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ESTIMATED WIRE LOAD
* EN runs about 100 um to its ring and the logic
cws EN_S VSS 10f
cwf EN_F VSS 10f
.ends
