* ring: launch stage and six starved stages, one tap each
.subckt ring EN TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 VBN VBP VDD VSS

* STAGES
* Every tap drives four switch gates. The launch stage takes EN on an extra switch beside its
* output, and its park pull-up adds about 1 fF of drain to TAP0, which every cs_inv matches.
x0 TAP6 EN TAP0 VBN VBP VDD VSS cs_nand
x1 TAP0 TAP1 VBN VBP VDD VSS cs_inv
x2 TAP1 TAP2 VBN VBP VDD VSS cs_inv
x3 TAP2 TAP3 VBN VBP VDD VSS cs_inv
x4 TAP3 TAP4 VBN VBP VDD VSS cs_inv
x5 TAP4 TAP5 VBN VBP VDD VSS cs_inv
x6 TAP5 TAP6 VBN VBP VDD VSS cs_inv

* ESTIMATED WIRE LOAD
* about 60 um of local metal per tap in the planned floorplan, at 0.1 fF/um
cw0 TAP0 VSS 6f
cw1 TAP1 VSS 6f
cw2 TAP2 VSS 6f
cw3 TAP3 VSS 6f
cw4 TAP4 VSS 6f
cw5 TAP5 VSS 6f
cw6 TAP6 VSS 6f
.ends
