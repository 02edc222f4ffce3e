* stage delay against coarse code: the delay must follow the control current
.include $ROOT/netlist/dac_coarse.sp
.include $ROOT/netlist/arbiter.sp
.include $ROOT/build/kit/sc_hd.spice
vdd vdd 0 {vdd}
iref iref 0 10u
rref iref 0 100meg
* the pin's junction to VSS keeps the ideal source from pulling IREF below ground, where one
* operating point at ss settled at -463 V
xpin 0 iref sky130_fd_pr__diode_pw2nd_05v5 area=1e-12 perim=4e-6

* CODE LINES
* alter sets them between the runs; calibration holds CAL_DONE low
vc4 c4s 0 0
vc3 c3s 0 0
vc2 c2s 0 {vdd}
vc1 c1s 0 0
vc0 c0s 0 0
vcal cals 0 0
rc4 c4s d4 1k
rc3 c3s d3 1k
rc2 c2s d2 1k
rc1 c1s d1 1k
rc0 c0s d0 1k
rcal cals cal_done 1k

* BIAS
xdac iref d4 d3 d2 d1 d0 cal_done ic_s ic_f ic_copy vdd 0 dac_coarse
vsense ic_s ic_sm 0
xbias ic_sm vbn vbp vdd 0 bias_gen
* the other outputs load as in the converter
xbf ic_f vbn_f vbp_f vdd 0 bias_gen
xcopy ic_copy ic_copy 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CHAIN
* Stage x3 (tap b to tap c) is measured; the stages before it shape its input edge.
vin src 0 pwl(0 0 3n 0 3.1n {vdd} 8n {vdd} 8.1n 0)
rin src drive 1k
x1 drive a vbn vbp vdd 0 cs_inv
x2 a b vbn vbp vdd 0 cs_inv
x3 b c vbn vbp vdd 0 cs_inv
x4 c d vbn vbp vdd 0 cs_inv
x5 d e vbn vbp vdd 0 cs_inv

* TAP LOADS
* As in the core: arbiter input, tap buffer and wire on every tap. CLR presets the arbiters
* before the first measured edge.
vclr clrs 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
rclr clrs clr 1k
xaa a 0 clr ka vdd 0 arbiter
xab b 0 clr kb vdd 0 arbiter
xac c 0 clr kc vdd 0 arbiter
xad d 0 clr kd vdd 0 arbiter
xta a 0 0 vdd vdd ta sky130_fd_sc_hd__inv_1
xtb b 0 0 vdd vdd tb sky130_fd_sc_hd__inv_1
xtc c 0 0 vdd vdd tc sky130_fd_sc_hd__inv_1
xtd d 0 0 vdd vdd td sky130_fd_sc_hd__inv_1
cwa a 0 6f
cwb b 0 6f
cwc c 0 6f
cwd d 0 6f

.control
set num_threads=1
save v(b) v(c) v(vdd) i(vsense)
let high = @vdd[dc]
let half = high / 2
let keep_rise4 = 0
let keep_fall4 = 0
let keep_current4 = 0

* CODE 4
* Each run measures under its own names, so a failed measure leaves an unknown vector and voids the run.
alter vc4 dc=0
alter vc3 dc=0
alter vc2 dc=$&high
tran 10p 14n
meas tran rise4 trig v(b) val=$&half fall=1 targ v(c) val=$&half rise=1
meas tran fall4 trig v(b) val=$&half rise=1 targ v(c) val=$&half fall=1
meas tran current4 find i(vsense) at=2.5n
let keep_rise4 = rise4
let keep_fall4 = fall4
let keep_current4 = current4

* CODE 28
alter vc4 dc=$&high
alter vc3 dc=$&high
alter vc2 dc=$&high
tran 10p 14n
meas tran rise28 trig v(b) val=$&half fall=1 targ v(c) val=$&half rise=1
meas tran fall28 trig v(b) val=$&half rise=1 targ v(c) val=$&half fall=1
meas tran current28 find i(vsense) at=2.5n

* FIGURES
* A delay that follows the current gives 1; switch resistance and charge sharing pull it toward 0.
let delay_code4_ps = (keep_rise4 + keep_fall4) / 2 * 1e12
let delay_code28_ps = (rise28 + fall28) / 2 * 1e12
let current_code4_ua = keep_current4 * 1e6
let current_code28_ua = current28 * 1e6
let gain = current_code28_ua / current_code4_ua - 1
let tracking = (delay_code4_ps / delay_code28_ps - 1) / gain
let tracking_rise = (keep_rise4 / rise28 - 1) / gain
let tracking_fall = (keep_fall4 / fall28 - 1) / gain
print delay_code4_ps delay_code28_ps current_code4_ua current_code28_ua tracking tracking_rise tracking_fall
.endc
.end
