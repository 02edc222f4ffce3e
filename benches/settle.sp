settle: bias settling after a coarse and a fine step, and DAC start-up, with the rings' real load
.include $ROOT/build/kit/sc_hd.spice
.include $ROOT/netlist/dac_coarse.sp
.include $ROOT/netlist/dac_fine.sp
.include $ROOT/netlist/ring.sp
.include $ROOT/netlist/arbiter.sp
.include $ROOT/netlist/tdc_core.sp

* RUN SETTINGS
* MSB of each code before (c4a, f4a) and after (c4b, f4b) the step at tstep, rings running or
* parked, IREF on from the start or switched on at 1 us, CAL_DONE low throughout or falling at 0.2 us
.param c4a=1 c4b=1 f4a=1 f4b=1 en_on=0 iref_on=1 cal_low=1
.param tstep=100n

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
iref iref 0 pwl(0 {10u * iref_on} 1u {10u * iref_on} 1.01u 10u)
rref iref 0 100meg
* the pin's junction to VSS stops an ideal IREF from pulling the node below ground, which let
* one operating point at ss settle at -463 V
xpin 0 iref sky130_fd_pr__diode_pw2nd_05v5 area=1e-12 perim=4e-6

* CODE INPUTS
* coarse and fine codes 16 or 0, the MSB stepping at tstep
vc4 c4_s 0 pwl(0 {vdd * c4a} {tstep} {vdd * c4a} {tstep + 0.1n} {vdd * c4b})
vf4 f4_s 0 pwl(0 {vdd * f4a} {tstep} {vdd * f4a} {tstep + 0.1n} {vdd * f4b})
rc4 c4_s c4 1k
rc3 0 c3 1k
rc2 0 c2 1k
rc1 0 c1 1k
rc0 0 c0 1k
rf4 f4_s f4 1k
rf3 0 f3 1k
rf2 0 f2 1k
rf1 0 f1 1k
rf0 0 f0 1k
vcal cal_s 0 pwl(0 {vdd * (1 - cal_low)} 0.2u {vdd * (1 - cal_low)} 0.21u 0)
rcal cal_s cal_done 1k

* BIAS CHAIN
xdc iref c4 c3 c2 c1 c0 cal_done ic_s ic_f ic_copy vdd 0 dac_coarse
xdf ic_copy f4 f3 f2 f1 f0 if vdd 0 dac_fine
vsense_s ic_s in_s 0
vsense_f ic_f in_f 0
vsense_if if in_f 0
xbs in_s vbn_s vbp_s vdd 0 bias_gen
xbf in_f vbn_f vbp_f vdd 0 bias_gen

* RINGS
* the whole core loads the bias nodes; EN runs the rings for the frequency runs and parks them
* for the settling runs
ven en_s 0 pwl(0 0 1n 0 1.1n {vdd * en_on})
ren en_s en 1k
rclr 0 clr 1k
xcore en en clr vbn_s vbp_s vbn_f vbp_f
+ k6 k5 k4 k3 k2 k1 k0 ts6 ts5 ts4 ts3 ts2 ts1 ts0 tf6 tf5 tf4 tf3 tf2 tf1 tf0 vdd 0 tdc_core

* CONTROL-CURRENT SENSORS
* One stage of each ring held with its output at mid-rail reads the pull-down (IN high) and the
* pull-up (IN low) current that the stages see from VBN and VBP.
xsns_s vdd sns_s vbn_s vbp_s vdd 0 cs_inv
xsps_s 0 sps_s vbn_s vbp_s vdd 0 cs_inv
xsns_f vdd sns_f vbn_f vbp_f vdd 0 cs_inv
xsps_f 0 sps_f vbn_f vbp_f vdd 0 cs_inv
vsns_s sns_s 0 {vdd / 2}
vsps_s sps_s 0 {vdd / 2}
vsns_f sns_f 0 {vdd / 2}
vsps_f sps_f 0 {vdd / 2}

.control
set num_threads=1
let half = @vdd[dc] / 2
let f_slow16 = 0
let f_slow0 = 0
let f_fast16 = 0
let in16 = 0
let ip16 = 0
let in0 = 0
let ip0 = 0
let in_final = 0
let ip_final = 0
let ic_final = 0
let kappa = 1000
* the figures start at failing values, so a run that breaks off cannot pass
let coarse_count_error = 1000
let fine_beat_error = 1000
let startup_us = 1000

* RING FREQUENCY AGAINST CONTROL CURRENT
* Both rings run free at coarse codes 16 and 0 (fine code 16); kappa is d ln f over the mean
* d ln I of the two control currents, from the sensors' readings at the operating point.
save v(xcore.s3) v(xcore.f3) i(vsns_s) i(vsps_s)
alterparam en_on=1
alterparam c4a=1
alterparam c4b=1
reset
tran 50p 30n
meas tran period_s trig v(xcore.s3) val=$&half rise=2 targ v(xcore.s3) val=$&half rise=3
meas tran period_f trig v(xcore.f3) val=$&half rise=2 targ v(xcore.f3) val=$&half rise=3
meas tran isn find i(vsns_s) at=0.5n
meas tran isp find i(vsps_s) at=0.5n
let f_slow16 = 1 / period_s
let f_fast16 = 1 / period_f
let in16 = isn
let ip16 = isp
alterparam c4a=0
alterparam c4b=0
reset
tran 50p 30n
meas tran period_s trig v(xcore.s3) val=$&half rise=2 targ v(xcore.s3) val=$&half rise=3
meas tran isn find i(vsns_s) at=0.5n
meas tran isp find i(vsps_s) at=0.5n
let f_slow0 = 1 / period_s
let in0 = isn
let ip0 = isp
let kappa = ln(f_slow16 / f_slow0) / (0.5 * ln(in16 / in0) + 0.5 * ln(ip16 / ip0))
* a code-0 run that measured nothing leaves the ring no slower, and kappa then fails every row
if f_slow0 ge f_slow16
  let kappa = 1000
end
let f_slow16_mhz = f_slow16 / 1e6
let f_slow0_mhz = f_slow0 / 1e6
let f_fast16_mhz = f_fast16 / 1e6
print f_slow16_mhz f_slow0_mhz f_fast16_mhz kappa

* (A) COARSE MSB STEP, CODE 16 TO 0
* the slow count over 64 T_ref from 8 T_ref after the step, less the count at the final bias
save i(vsns_s) i(vsps_s)
alterparam en_on=0
alterparam c4a=0
alterparam c4b=0
reset
op
let in_final = i(vsns_s)
let ip_final = i(vsps_s)
alterparam c4a=1
reset
tran 2n 2.9u
* window from tstep + 8 T_ref to tstep + 72 T_ref, T_ref = 38.46 ns
let eps = kappa * 0.5 * (i(vsns_s) / in_final + i(vsps_s) / ip_final - 2)
meas tran eps_int integ eps from=407.7n to=2869.1n
let coarse_count_error = abs(f_slow0 * eps_int)
print coarse_count_error

* (B) FINE MSB STEP, CODE 0 TO 16 AT COARSE CODE 16
* the beat count over 128 T_ref from 8 T_ref after the step; the slow ring does not move
save i(vsns_f) i(vsps_f)
alterparam c4a=1
alterparam c4b=1
alterparam f4a=1
alterparam f4b=1
reset
op
let in_final = i(vsns_f)
let ip_final = i(vsps_f)
alterparam f4a=0
reset
tran 2n 5.35u
* window from tstep + 8 T_ref to tstep + 136 T_ref
let eps = kappa * 0.5 * (i(vsns_f) / in_final + i(vsps_f) / ip_final - 2)
meas tran eps_int integ eps from=407.7n to=5330.6n
let fine_beat_error = abs(f_fast16 * eps_int)
print fine_beat_error

* (C) START-UP
* CAL_DONE falls at 0.2 us as reset does, IREF switches on at 1 us; settled is IC_S within 0.1 %
save i(vsense_s)
alterparam f4a=1
reset
op
let ic_final = i(vsense_s)
alterparam iref_on=0
alterparam cal_low=0
reset
tran 5n 7u
let ic_err = abs(i(vsense_s) / ic_final - 1) * 100
meas tran t_settled when ic_err=0.1 fall=last
let startup_us = (t_settled - 1.01e-6) * 1e6
print startup_us
.endc
.end
