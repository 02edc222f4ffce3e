* stage pair: slow and fast stages at their own operating point, slow minus fast delay per edge
.include bench.inc
vdd vdd 0 {vdd}

* BIAS
* Currents into the two replicas, set between runs by the search below
is vdd in_s dc {i_start}
rs in_s vdd 100meg
if vdd in_f dc {i_start}
rf in_f vdd 100meg
xbs in_s vbn_s vbp_s vdd 0 bias_gen
xbf in_f vbn_f vbp_f vdd 0 bias_gen

* DRIVE
* One rising and one falling edge through two stages that shape them like tap edges
vin src 0 pwl(0 0 2n 0 2.1n {vdd} 6n {vdd} 6.1n 0)
rin src drive 1k
vclr clrs 0 pwl(0 {vdd} 0.8n {vdd} 0.9n 0)
rclr clrs clr 1k

* PAIR ON ONE BIAS
* Both stages on the slow ring's bias, so the difference holds the stages' own mismatch,
* which calibration cannot trim.
xds drive a_s vbn_s vbp_s vdd 0 cs_inv
xdf drive a_f vbn_s vbp_s vdd 0 cs_inv
xs a_s y_s vbn_s vbp_s vdd 0 cs_inv
xf a_f y_f vbn_s vbp_s vdd 0 cs_inv
xns y_s z_s vbn_s vbp_s vdd 0 cs_inv
xnf y_f z_f vbn_s vbp_s vdd 0 cs_inv

* FAST STAGE ON ITS OWN BIAS
* The fast ring's stage behind its own replica at the fast current, so slow minus this one
* is the LSB and holds the replica mismatch between the rings, which the fine DAC trims.
xdg drive a_g vbn_f vbp_f vdd 0 cs_inv
xg a_g y_g vbn_f vbp_f vdd 0 cs_inv
xng y_g z_g vbn_f vbp_f vdd 0 cs_inv

* TAP LOADS
* Each measured output sees what a tap sees in the core: one arbiter input, the tap buffer and
* the wire. The arbiters are preset by CLR before the first edge.
xarb y_s y_f clr catch vdd 0 arbiter
xarg y_g 0 clr catch_g vdd 0 arbiter
xts y_s 0 0 vdd vdd b_s sky130_fd_sc_hd__inv_1
xtf y_f 0 0 vdd vdd b_f sky130_fd_sc_hd__inv_1
xtg y_g 0 0 vdd vdd b_g sky130_fd_sc_hd__inv_1
cws y_s 0 6f
cwf y_f 0 6f
cwg y_g 0 6f
* the inputs of the measured stages, loaded alike
xas a_s 0 clr ka_s vdd 0 arbiter
xaf a_f 0 clr ka_f vdd 0 arbiter
xag a_g 0 clr ka_g vdd 0 arbiter
xtas a_s 0 0 vdd vdd c_s sky130_fd_sc_hd__inv_1
xtaf a_f 0 0 vdd vdd c_f sky130_fd_sc_hd__inv_1
xtag a_g 0 0 vdd vdd c_g sky130_fd_sc_hd__inv_1
cwas a_s 0 6f
cwaf a_f 0 6f
cwag a_g 0 6f

.control
set num_threads=1
save v(a_s) v(a_f) v(a_g) v(y_s) v(y_f) v(y_g) v(vdd)
let high = @vdd[dc]
let half = high / 2
let i_a = @is[dc]
let i_b = 1.1 * i_a
let keep_tau_a = 0
let keep_i_slow = 0
let keep_i_fast = 0
let keep_power = 0

* SEARCH: TWO RUNS FOR THE SLOW CURRENT
* The delay goes as a power of the current near the target, so two runs give the current for a
* 350 ps slow stage and the current that makes the fast stage one LSB shorter.
tran 10p 9n
meas tran rise_a trig v(a_s) val=$&half fall=1 targ v(y_s) val=$&half rise=1
meas tran fall_a trig v(a_s) val=$&half rise=1 targ v(y_s) val=$&half fall=1
let keep_tau_a = (rise_a + fall_a) / 2

alter is dc=$&i_b
alter if dc=$&i_b
tran 10p 9n
meas tran rise_b trig v(a_s) val=$&half fall=1 targ v(y_s) val=$&half rise=1
meas tran fall_b trig v(a_s) val=$&half rise=1 targ v(y_s) val=$&half fall=1
let tau_b = (rise_b + fall_b) / 2
let keep_power = ln(keep_tau_a / tau_b) / ln(1.1)
let keep_i_slow = i_a * (keep_tau_a / 350e-12) ^ (1 / keep_power)
let keep_i_fast = keep_i_slow * (350e-12 / (350e-12 - lsb_target)) ^ (1 / keep_power)

* FAST CURRENT, SECOND STEP
* One run at the estimate corrects the fast current for the LSB the fast stage really gave.
alter is dc=$&keep_i_slow
alter if dc=$&keep_i_fast
tran 10p 9n
meas tran rise_c trig v(a_s) val=$&half fall=1 targ v(y_s) val=$&half rise=1
meas tran fall_c trig v(a_s) val=$&half rise=1 targ v(y_s) val=$&half fall=1
meas tran rise_d trig v(a_g) val=$&half fall=1 targ v(y_g) val=$&half rise=1
meas tran fall_d trig v(a_g) val=$&half rise=1 targ v(y_g) val=$&half fall=1
let tau_c = (rise_c + fall_c) / 2
let tau_d = (rise_d + fall_d) / 2
let keep_i_fast = keep_i_fast * (tau_d / (tau_c - lsb_target)) ^ (1 / keep_power)

* OPERATING POINT
alter if dc=$&keep_i_fast
tran 10p 9n
meas tran rise_s trig v(a_s) val=$&half fall=1 targ v(y_s) val=$&half rise=1
meas tran rise_f trig v(a_f) val=$&half fall=1 targ v(y_f) val=$&half rise=1
meas tran rise_g trig v(a_g) val=$&half fall=1 targ v(y_g) val=$&half rise=1
meas tran fall_s trig v(a_s) val=$&half rise=1 targ v(y_s) val=$&half fall=1
meas tran fall_f trig v(a_f) val=$&half rise=1 targ v(y_f) val=$&half fall=1
meas tran fall_g trig v(a_g) val=$&half rise=1 targ v(y_g) val=$&half fall=1
let power = keep_power
let i_slow_ua = keep_i_slow * 1e6
let i_fast_ua = keep_i_fast * 1e6
print power i_slow_ua i_fast_ua
.endc
.end
