* trim: coarse and fine codes by binary search on the free-running rings
.include bench.inc

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
iref iref 0 10u
rref iref 0 100meg
* the pin's junction to VSS keeps the ideal source from pulling IREF below ground, where one
* operating point at ss settled at -463 V
xpin 0 iref sky130_fd_pr__diode_pw2nd_05v5 area=1e-12 perim=4e-6

* CODE INPUTS
vc0 c0_s 0 0
vc1 c1_s 0 0
vc2 c2_s 0 0
vc3 c3_s 0 0
vc4 c4_s 0 0
rc0 c0_s c0 1k
rc1 c1_s c1 1k
rc2 c2_s c2 1k
rc3 c3_s c3 1k
rc4 c4_s c4 1k
vf0 f0_s 0 0
vf1 f1_s 0 0
vf2 f2_s 0 0
vf3 f3_s 0 0
vf4 f4_s 0 0
rf0 f0_s f0 1k
rf1 f1_s f1 1k
rf2 f2_s f2 1k
rf3 f3_s f3 1k
rf4 f4_s f4 1k
vdone done_s 0 0
rdone done_s cal_done 1k

* BOTH RINGS RUN FREE
ven en_s 0 pwl(0 0 1n 0 1.1n {vdd})
xen en_s 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
* CLR low, so the arbiters load the taps as they do in a conversion; held preset they took 1 % off the LSB
vclr clr_s 0 0
rclr clr_s clr 1k
xdc iref c4 c3 c2 c1 c0 cal_done ic_s ic_f ic_copy vdd 0 dac_coarse
xdf ic_copy f4 f3 f2 f1 f0 ic_f vdd 0 dac_fine
xbs ic_s vbn_s vbp_s vdd 0 bias_gen
xbf ic_f vbn_f vbp_f vdd 0 bias_gen
xcore en en clr vbn_s vbp_s vbn_f vbp_f k6 k5 k4 k3 k2 k1 k0
+ ts6 ts5 ts4 ts3 ts2 ts1 ts0 tf6 tf5 tf4 tf3 tf2 tf1 tf0 vdd 0 tdc_core

.control
set num_threads=1
save v(xcore.s0) v(xcore.s1) v(xcore.s2) v(xcore.s3) v(xcore.s4) v(xcore.s5) v(xcore.s6)
+ v(xcore.f0) v(xcore.f1) v(xcore.f2) v(xcore.f3) v(xcore.f4) v(xcore.f5) v(xcore.f6)
let high = @vdd[dc]
let half = high / 2
let slow_target = 14 * stage_target
let ring_period_slow = 0
let ring_period_fast = 0
let coarse_code = 0
let fine_code = 0
let ring_mhz_code16 = 0
* every vector that lives across runs is made here, before the first run, since each run's own vectors
* go with its plot
let step = 16
let trial = 0
let rest = 0
let bit = 0
let below = 0
let above = 0
let coarse_out_of_range = 0
let lsb_low = 0
let lsb_high = 0
let lsb_run = 0
let fine_out_of_range = 0
* a failed measure leaves the vector it feeds unchanged, so each one starts at -1 and is counted
let missed = 0

* COARSE SEARCH
* Successive approximation from the top bit, as the calibration does: a bit is kept while the slow ring is
* still slower than its target. The runs then hold the periods at the code and at the code + 1, and the
* nearer of the two is kept. Only code 0 needs a run of its own. A search run measures the second full
* period of tap 3, after the start has passed; the trimmed run measures two.
let step = 16
while step ge 1
  let trial = coarse_code + step
  let rest = trial
  let bit = rest - 2 * floor(rest / 2)
  let rest = floor(rest / 2)
  alter vc0 dc=$&bit*$&high
  let bit = rest - 2 * floor(rest / 2)
  let rest = floor(rest / 2)
  alter vc1 dc=$&bit*$&high
  let bit = rest - 2 * floor(rest / 2)
  let rest = floor(rest / 2)
  alter vc2 dc=$&bit*$&high
  let bit = rest - 2 * floor(rest / 2)
  let rest = floor(rest / 2)
  alter vc3 dc=$&bit*$&high
  let bit = rest - 2 * floor(rest / 2)
  alter vc4 dc=$&bit*$&high
  let ring_period_slow = -1
  let ring_period_fast = -1
  tran 50p 19n
  meas tran period_s trig v(xcore.s3) val=$&half rise=2 targ v(xcore.s3) val=$&half rise=3
  meas tran period_f trig v(xcore.f3) val=$&half rise=2 targ v(xcore.f3) val=$&half rise=3
  let ring_period_slow = period_s
  let ring_period_fast = period_f
  let missed = missed + (ring_period_slow lt 0) + (ring_period_fast lt 0)
  if trial eq 16
    let ring_mhz_code16 = 1e-6 / ring_period_fast
  end
  print trial ring_period_slow
  if ring_period_slow gt slow_target
    let coarse_code = trial
    let below = ring_period_slow
  else
    let above = ring_period_slow
  end
  let step = step / 2
end
if coarse_code eq 0
  alter vc0 dc=0
  alter vc1 dc=0
  alter vc2 dc=0
  alter vc3 dc=0
  alter vc4 dc=0
  let below = -1
  tran 50p 19n
  meas tran period_s trig v(xcore.s3) val=$&half rise=2 targ v(xcore.s3) val=$&half rise=3
  let below = period_s
  let missed = missed + (below lt 0)
  if below le slow_target
    let coarse_out_of_range = 1
  end
end
if coarse_code eq 31
  let coarse_out_of_range = 1
end
if coarse_out_of_range eq 0
  if (below - slow_target) gt (slow_target - above)
    let coarse_code = coarse_code + 1
  end
end
print coarse_code coarse_out_of_range

* FINE SEARCH
* The LSB is the period difference over 14 stages, with the slow period from the same run, as the calibration
* takes its beat target from the slow count of the same window.
let rest = coarse_code
let bit = rest - 2 * floor(rest / 2)
let rest = floor(rest / 2)
alter vc0 dc=$&bit*$&high
let bit = rest - 2 * floor(rest / 2)
let rest = floor(rest / 2)
alter vc1 dc=$&bit*$&high
let bit = rest - 2 * floor(rest / 2)
let rest = floor(rest / 2)
alter vc2 dc=$&bit*$&high
let bit = rest - 2 * floor(rest / 2)
let rest = floor(rest / 2)
alter vc3 dc=$&bit*$&high
let bit = rest - 2 * floor(rest / 2)
alter vc4 dc=$&bit*$&high
let step = 16
while step ge 1
  let trial = fine_code + step
  let rest = trial
  let bit = rest - 2 * floor(rest / 2)
  let rest = floor(rest / 2)
  alter vf0 dc=$&bit*$&high
  let bit = rest - 2 * floor(rest / 2)
  let rest = floor(rest / 2)
  alter vf1 dc=$&bit*$&high
  let bit = rest - 2 * floor(rest / 2)
  let rest = floor(rest / 2)
  alter vf2 dc=$&bit*$&high
  let bit = rest - 2 * floor(rest / 2)
  let rest = floor(rest / 2)
  alter vf3 dc=$&bit*$&high
  let bit = rest - 2 * floor(rest / 2)
  alter vf4 dc=$&bit*$&high
  let lsb_run = -1
  tran 50p 19n
  meas tran period_s trig v(xcore.s3) val=$&half rise=2 targ v(xcore.s3) val=$&half rise=3
  meas tran period_f trig v(xcore.f3) val=$&half rise=2 targ v(xcore.f3) val=$&half rise=3
  let lsb_run = (period_s - period_f) / 14
  let missed = missed + (lsb_run lt 0)
  print trial lsb_run
  if lsb_run lt lsb_target
    let fine_code = trial
    let lsb_low = lsb_run
  else
    let lsb_high = lsb_run
  end
  let step = step / 2
end
if fine_code eq 0
  alter vf0 dc=0
  alter vf1 dc=0
  alter vf2 dc=0
  alter vf3 dc=0
  alter vf4 dc=0
  let lsb_low = -1
  tran 50p 19n
  meas tran period_s trig v(xcore.s3) val=$&half rise=2 targ v(xcore.s3) val=$&half rise=3
  meas tran period_f trig v(xcore.f3) val=$&half rise=2 targ v(xcore.f3) val=$&half rise=3
  let lsb_low = (period_s - period_f) / 14
  let missed = missed + (lsb_low lt 0)
  if lsb_low ge lsb_target
    let fine_out_of_range = 1
  end
end
if fine_code eq 31
  let fine_out_of_range = 1
end
if fine_out_of_range eq 0
  if (lsb_target - lsb_low) gt (lsb_high - lsb_target)
    let fine_code = fine_code + 1
  end
end
print fine_code fine_out_of_range

* TRIMMED RINGS
let rest = fine_code
let bit = rest - 2 * floor(rest / 2)
let rest = floor(rest / 2)
alter vf0 dc=$&bit*$&high
let bit = rest - 2 * floor(rest / 2)
let rest = floor(rest / 2)
alter vf1 dc=$&bit*$&high
let bit = rest - 2 * floor(rest / 2)
let rest = floor(rest / 2)
alter vf2 dc=$&bit*$&high
let bit = rest - 2 * floor(rest / 2)
let rest = floor(rest / 2)
alter vf3 dc=$&bit*$&high
let bit = rest - 2 * floor(rest / 2)
alter vf4 dc=$&bit*$&high
tran 50p 26n
meas tran period_s trig v(xcore.s3) val=$&half rise=2 targ v(xcore.s3) val=$&half rise=4
meas tran period_f trig v(xcore.f3) val=$&half rise=2 targ v(xcore.f3) val=$&half rise=4

* stage delays per edge, stages 1 to 6 in the second lap
meas tran rise_s1 trig v(xcore.s0) val=$&half fall=3 targ v(xcore.s1) val=$&half rise=3
meas tran rise_s2 trig v(xcore.s1) val=$&half fall=3 targ v(xcore.s2) val=$&half rise=3
meas tran rise_s3 trig v(xcore.s2) val=$&half fall=3 targ v(xcore.s3) val=$&half rise=3
meas tran rise_s4 trig v(xcore.s3) val=$&half fall=3 targ v(xcore.s4) val=$&half rise=3
meas tran rise_s5 trig v(xcore.s4) val=$&half fall=3 targ v(xcore.s5) val=$&half rise=3
meas tran rise_s6 trig v(xcore.s5) val=$&half fall=3 targ v(xcore.s6) val=$&half rise=3
meas tran fall_s1 trig v(xcore.s0) val=$&half rise=3 targ v(xcore.s1) val=$&half fall=3
meas tran fall_s2 trig v(xcore.s1) val=$&half rise=3 targ v(xcore.s2) val=$&half fall=3
meas tran fall_s3 trig v(xcore.s2) val=$&half rise=3 targ v(xcore.s3) val=$&half fall=3
meas tran fall_s4 trig v(xcore.s3) val=$&half rise=3 targ v(xcore.s4) val=$&half fall=3
meas tran fall_s5 trig v(xcore.s4) val=$&half rise=3 targ v(xcore.s5) val=$&half fall=3
meas tran fall_s6 trig v(xcore.s5) val=$&half rise=3 targ v(xcore.s6) val=$&half fall=3
meas tran rise_f1 trig v(xcore.f0) val=$&half fall=3 targ v(xcore.f1) val=$&half rise=3
meas tran rise_f2 trig v(xcore.f1) val=$&half fall=3 targ v(xcore.f2) val=$&half rise=3
meas tran rise_f3 trig v(xcore.f2) val=$&half fall=3 targ v(xcore.f3) val=$&half rise=3
meas tran rise_f4 trig v(xcore.f3) val=$&half fall=3 targ v(xcore.f4) val=$&half rise=3
meas tran rise_f5 trig v(xcore.f4) val=$&half fall=3 targ v(xcore.f5) val=$&half rise=3
meas tran rise_f6 trig v(xcore.f5) val=$&half fall=3 targ v(xcore.f6) val=$&half rise=3
meas tran fall_f1 trig v(xcore.f0) val=$&half rise=3 targ v(xcore.f1) val=$&half fall=3
meas tran fall_f2 trig v(xcore.f1) val=$&half rise=3 targ v(xcore.f2) val=$&half fall=3
meas tran fall_f3 trig v(xcore.f2) val=$&half rise=3 targ v(xcore.f3) val=$&half fall=3
meas tran fall_f4 trig v(xcore.f3) val=$&half rise=3 targ v(xcore.f4) val=$&half fall=3
meas tran fall_f5 trig v(xcore.f4) val=$&half rise=3 targ v(xcore.f5) val=$&half fall=3
meas tran fall_f6 trig v(xcore.f5) val=$&half rise=3 targ v(xcore.f6) val=$&half fall=3

* FIGURES
let slow_stage_ps = period_s / 2 / 14 * 1e12
let lsb_free_ps = (period_s - period_f) / 2 / 14 * 1e12
let lsb_rise_ps = (rise_s1 + rise_s2 + rise_s3 + rise_s4 + rise_s5 + rise_s6
+ - rise_f1 - rise_f2 - rise_f3 - rise_f4 - rise_f5 - rise_f6) / 6 * 1e12
let lsb_fall_ps = (fall_s1 + fall_s2 + fall_s3 + fall_s4 + fall_s5 + fall_s6
+ - fall_f1 - fall_f2 - fall_f3 - fall_f4 - fall_f5 - fall_f6) / 6 * 1e12
print missed coarse_code fine_code slow_stage_ps lsb_free_ps lsb_rise_ps lsb_fall_ps ring_mhz_code16
.endc
.end
