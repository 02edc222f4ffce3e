bias_mc: ring-to-ring LSB spread of the whole bias chain, and the fine code a bracketing trim picks
.include $ROOT/build/kit/sc_hd.spice
.include $ROOT/netlist/dac_coarse.sp
.include $ROOT/netlist/dac_fine.sp
.include $ROOT/netlist/ring.sp
.include $ROOT/netlist/arbiter.sp
.include $ROOT/netlist/tdc_core.sp

* CODES AND RUN SETTINGS
.param c4=1 c3=0 c2=0 c1=0 c0=0 f4=1 f3=0 f2=0 f1=0 f0=0 fast_on=1

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
iref iref 0 10u
rref iref 0 100meg
* the pin's junction to VSS stops an ideal IREF from pulling the node below ground, which let
* one operating point at ss settle at -463 V
xpin 0 iref sky130_fd_pr__diode_pw2nd_05v5 area=1e-12 perim=4e-6

* CODE INPUTS
vc4 c4_s 0 {vdd * c4}
vc3 c3_s 0 {vdd * c3}
vc2 c2_s 0 {vdd * c2}
vc1 c1_s 0 {vdd * c1}
vc0 c0_s 0 {vdd * c0}
vf4 f4_s 0 {vdd * f4}
vf3 f3_s 0 {vdd * f3}
vf2 f2_s 0 {vdd * f2}
vf1 f1_s 0 {vdd * f1}
vf0 f0_s 0 {vdd * f0}
rc4 c4_s c4 1k
rc3 c3_s c3 1k
rc2 c2_s c2 1k
rc1 c1_s c1 1k
rc0 c0_s c0 1k
rf4 f4_s f4 1k
rf3 f3_s f3 1k
rf2 f2_s f2 1k
rf1 f1_s f1 1k
rf0 f0_s f0 1k
rcal 0 cal_done 1k

* BIAS CHAIN
xdc iref c4 c3 c2 c1 c0 cal_done ic_s ic_f ic_copy vdd 0 dac_coarse
xdf ic_copy f4 f3 f2 f1 f0 ic_f vdd 0 dac_fine
xbs ic_s vbn_s vbp_s vdd 0 bias_gen
xbf ic_f vbn_f vbp_f vdd 0 bias_gen

* RINGS
* Both rings run free from 1 ns and each run measures the first full period of tap 3 (12 ns holds
* its second rise at the slowest trial, coarse code 1: about 3 ns to the first rise and a 6.6 ns
* period at ff, the slowest corner at that code; 11 and 15 ns gave the same figures at tt); the coarse
* search runs the fast ring only where its period is needed.
ven_s en_s_src 0 pwl(0 0 1n 0 1.1n {vdd})
ven_f en_f_src 0 pwl(0 0 1n 0 1.1n {vdd * fast_on})
ren_s en_s_src en_s 1k
ren_f en_f_src en_f 1k
rclr 0 clr 1k
xcore en_s en_f clr vbn_s vbp_s vbn_f vbp_f
+ k6 k5 k4 k3 k2 k1 k0 ts6 ts5 ts4 ts3 ts2 ts1 ts0 tf6 tf5 tf4 tf3 tf2 tf1 tf0 vdd 0 tdc_core

.control
set num_threads=1
save v(xcore.s3) v(xcore.f3)
let half = @vdd[dc] / 2
let slow_target = 14 * 350e-12
* the converter benches take the same target from LSB_TARGET in benches/chime.py
let lsb_target = 15.9e-12
* every vector that lives across runs is made here, before the first run; the figures start at
* failing values, so a run that breaks off cannot pass
let coarse_code = 0
let trial = 0
let step = 16
let rest = 0
let bit = 0
let t_slow = 0
let lsb_free_ps = 1000
let lsb_fine3_ps = 0
let lsb_fine28_ps = 0
let fine_code = 0
let coarse_out_of_range = 0

* COARSE SEARCH
* Successive approximation from the top bit with the fine code at 16: a bit is kept while the slow
* period is still longer than 14 x 350 ps. The first trial, coarse and fine 16, gives the LSB.
while step ge 1
  let trial = coarse_code + step
  let rest = trial
  let bit = rest - 2 * floor(rest / 2)
  let rest = floor(rest / 2)
  alterparam c0=$&bit
  let bit = rest - 2 * floor(rest / 2)
  let rest = floor(rest / 2)
  alterparam c1=$&bit
  let bit = rest - 2 * floor(rest / 2)
  let rest = floor(rest / 2)
  alterparam c2=$&bit
  let bit = rest - 2 * floor(rest / 2)
  let rest = floor(rest / 2)
  alterparam c3=$&bit
  let bit = rest - 2 * floor(rest / 2)
  alterparam c4=$&bit
  if trial eq 16
    alterparam fast_on=1
  else
    alterparam fast_on=0
  end
  reset
  tran 50p 12n
  meas tran period_s trig v(xcore.s3) val=$&half rise=1 targ v(xcore.s3) val=$&half rise=2
  if trial eq 16
    meas tran period_f trig v(xcore.f3) val=$&half rise=1 targ v(xcore.f3) val=$&half rise=2
    let lsb_free_ps = (period_s - period_f) / 14 * 1e12
  end
  let t_slow = period_s
  if t_slow gt slow_target
    let coarse_code = trial
  end
  let step = step / 2
end
if coarse_code eq 31
  let coarse_out_of_range = 1
end

* FINE BRACKET
* Runs at fine codes 3 and 28 at the coarse code found; the target must lie between them, and the
* code is read off the line between the two runs, never beyond them.
let rest = coarse_code
let bit = rest - 2 * floor(rest / 2)
let rest = floor(rest / 2)
alterparam c0=$&bit
let bit = rest - 2 * floor(rest / 2)
let rest = floor(rest / 2)
alterparam c1=$&bit
let bit = rest - 2 * floor(rest / 2)
let rest = floor(rest / 2)
alterparam c2=$&bit
let bit = rest - 2 * floor(rest / 2)
let rest = floor(rest / 2)
alterparam c3=$&bit
let bit = rest - 2 * floor(rest / 2)
alterparam c4=$&bit
alterparam fast_on=1
alterparam f4=0
alterparam f3=0
alterparam f2=0
alterparam f1=1
alterparam f0=1
reset
tran 50p 12n
meas tran period_s trig v(xcore.s3) val=$&half rise=1 targ v(xcore.s3) val=$&half rise=2
meas tran period_f trig v(xcore.f3) val=$&half rise=1 targ v(xcore.f3) val=$&half rise=2
let lsb_fine3_ps = (period_s - period_f) / 14 * 1e12
alterparam f4=1
alterparam f3=1
alterparam f2=1
alterparam f1=0
alterparam f0=0
reset
tran 50p 12n
meas tran period_s trig v(xcore.s3) val=$&half rise=1 targ v(xcore.s3) val=$&half rise=2
meas tran period_f trig v(xcore.f3) val=$&half rise=1 targ v(xcore.f3) val=$&half rise=2
let lsb_fine28_ps = (period_s - period_f) / 14 * 1e12
let target_ps = lsb_target * 1e12
if target_ps le lsb_fine3_ps
  let fine_code = 2
else
  if target_ps gt lsb_fine28_ps
    let fine_code = 29
  else
    let fine_code = floor(3 + 25 * (target_ps - lsb_fine3_ps) / (lsb_fine28_ps - lsb_fine3_ps) + 0.5)
  end
end
print coarse_code coarse_out_of_range lsb_free_ps lsb_fine3_ps lsb_fine28_ps fine_code
.endc
.end
