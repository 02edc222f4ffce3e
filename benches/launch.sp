* launch: matched launch pair into both rings, EN skew, launch-stage gain and the bias moves
.include $ROOT/netlist/ring.sp
.include $ROOT/netlist/arbiter.sp
.include $ROOT/netlist/launch.sp
.include $ROOT/build/kit/sc_hd.spice
.param interval=0
vdd vdd 0 {vdd}

* BIAS
* Replica currents of 18.7, 21.4 and 24.1 uA at ss, tt and ff, a slow stage of 375 to 385 ps with
* these cells, and 4.7 % more for the fast ring, about one LSB; the figures are ratios to the LSB
.param i_slow={21.4u + (vdd - 1.8) * 13.5u}
is vdd in_s dc {i_slow}
rs in_s vdd 100meg
if vdd in_f dc {1.047 * i_slow}
rf in_f vdd 100meg
xbs in_s vbn_s vbp_s vdd 0 bias_gen
xbf in_f vbn_f vbp_f vdd 0 bias_gen

* EDGES
* Two conversions: the first from the operating point, the second, which is measured, from the
* state the first one parked. ARM_N clears and re-arms, REF and STOP follow, ARM_N parks both
* rings 12 ns after REF; the logic drives them through kit cells, so 200 ohm and 100 ps edges.
varm arms 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 17n 0 17.1n {vdd} 25n {vdd} 25.1n 0 39n 0 39.1n {vdd})
rarm arms arm_n 200
vref refs 0 pwl(0 0 5n 0 5.1n {vdd} 15n {vdd} 15.1n 0 27n 0 27.1n {vdd})
rref refs ref 200
vstop stops 0 pwl(0 0 {5n + interval} 0 {5.1n + interval} {vdd} 15n {vdd} 15.1n 0 {27n + interval} 0 {27.1n + interval} {vdd})
rstop stops stop 200
vclr clrs 0 pwl(0 {vdd} 4n {vdd} 4.1n 0)
rclr clrs clr 1k

* LAUNCH PAIR AND RINGS
xlaunch ref stop arm_n en_s en_f vbn_s vbp_s vbn_f vbp_f vdd 0 launch
xslow en_s s0 s1 s2 s3 s4 s5 s6 vbn_s vbp_s vdd 0 ring
xfast en_f f0 f1 f2 f3 f4 f5 f6 vbn_f vbp_f vdd 0 ring

* TAP LOADS
* as in the core: one arbiter between each tap pair and a tap buffer on every tap
xa0 s0 f0 clr k0 vdd 0 arbiter
xa1 s1 f1 clr k1 vdd 0 arbiter
xa2 s2 f2 clr k2 vdd 0 arbiter
xa3 s3 f3 clr k3 vdd 0 arbiter
xa4 s4 f4 clr k4 vdd 0 arbiter
xa5 s5 f5 clr k5 vdd 0 arbiter
xa6 s6 f6 clr k6 vdd 0 arbiter
xbs0 s0 0 0 vdd vdd ts0 sky130_fd_sc_hd__inv_1
xbs1 s1 0 0 vdd vdd ts1 sky130_fd_sc_hd__inv_1
xbs2 s2 0 0 vdd vdd ts2 sky130_fd_sc_hd__inv_1
xbs3 s3 0 0 vdd vdd ts3 sky130_fd_sc_hd__inv_1
xbs4 s4 0 0 vdd vdd ts4 sky130_fd_sc_hd__inv_1
xbs5 s5 0 0 vdd vdd ts5 sky130_fd_sc_hd__inv_1
xbs6 s6 0 0 vdd vdd ts6 sky130_fd_sc_hd__inv_1
xbf0 f0 0 0 vdd vdd tf0 sky130_fd_sc_hd__inv_1
xbf1 f1 0 0 vdd vdd tf1 sky130_fd_sc_hd__inv_1
xbf2 f2 0 0 vdd vdd tf2 sky130_fd_sc_hd__inv_1
xbf3 f3 0 0 vdd vdd tf3 sky130_fd_sc_hd__inv_1
xbf4 f4 0 0 vdd vdd tf4 sky130_fd_sc_hd__inv_1
xbf5 f5 0 0 vdd vdd tf5 sky130_fd_sc_hd__inv_1
xbf6 f6 0 0 vdd vdd tf6 sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(ref) v(stop) v(en_s) v(en_f) v(s0) v(f0) v(s6) v(f6) v(vbn_s) v(vbp_s) v(vdd)
tran 10p 50n
let half = v(vdd)[0] / 2

* EDGES AT THE SECOND LAUNCH
meas tran t_ref when v(ref)=$&half rise=2
meas tran t_stop when v(stop)=$&half rise=2
meas tran t_en_s when v(en_s)=$&half rise=2
meas tran t_en_f when v(en_f)=$&half rise=2
meas tran t_s0 when v(s0)=$&half td=27n fall=1
meas tran t_f0 when v(f0)=$&half td=27n fall=1
meas tran t_s6 when v(s6)=$&half td=27n fall=1
meas tran t_f6 when v(f6)=$&half td=27n fall=1
meas tran t_s0_lap2 when v(s0)=$&half td=27n fall=2
meas tran t_f0_lap2 when v(f0)=$&half td=27n fall=2
meas tran t_s0_lap3 when v(s0)=$&half td=27n fall=3
meas tran t_f0_lap3 when v(f0)=$&half td=27n fall=3

* BIAS MOVES
* from the value just before launch, while the rings run and after they park
meas tran vbn_rest find v(vbn_s) at=26.9n
meas tran vbp_rest find v(vbp_s) at=26.9n
meas tran vbn_run_max max v(vbn_s) from=27n to=39n
meas tran vbn_run_min min v(vbn_s) from=27n to=39n
meas tran vbp_run_max max v(vbp_s) from=27n to=39n
meas tran vbp_run_min min v(vbp_s) from=27n to=39n
meas tran vbn_park_max max v(vbn_s) from=39n to=50n
meas tran vbn_park_min min v(vbn_s) from=39n to=50n
meas tran vbp_park_max max v(vbp_s) from=39n to=50n
meas tran vbp_park_min min v(vbp_s) from=39n to=50n

* FIGURES
* The launch stage should gain one LSB, like a ring stage. LSBs are taken from lap 3, where the
* rings have run as in calibration; lap 1 is printed beside it, since the last park's bias kick
* is still on the nodes there. The zero-interval offset is what the EN skew and the launch
* stage's shortfall leave, in LSB (negative reads low).
let en_skew_ps = ((t_en_f - t_en_s) - (t_stop - t_ref)) * 1e12
let launch_s_ps = (t_s0 - t_en_s) * 1e12
let launch_f_ps = (t_f0 - t_en_f) * 1e12
let launch_gain_ps = launch_s_ps - launch_f_ps
let lsb_lap1_ps = ((t_s6 - t_s0) - (t_f6 - t_f0)) / 6 * 1e12
let lsb_ps = ((t_s0_lap3 - t_s0_lap2) - (t_f0_lap3 - t_f0_lap2)) / 14 * 1e12
let stage_lap1_ps = (t_s6 - t_s0) / 6 * 1e12
let stage_lap3_ps = (t_s0_lap3 - t_s0_lap2) / 14 * 1e12
let launch_gain_lsb = launch_gain_ps / lsb_ps
let zero_offset_lsb = (launch_gain_ps - lsb_ps - en_skew_ps) / lsb_ps
let vbn_run_mv = 1000 * max(abs(vbn_run_max - vbn_rest), abs(vbn_run_min - vbn_rest))
let vbp_run_mv = 1000 * max(abs(vbp_run_max - vbp_rest), abs(vbp_run_min - vbp_rest))
let vbn_park_mv = 1000 * max(abs(vbn_park_max - vbn_rest), abs(vbn_park_min - vbn_rest))
let vbp_park_mv = 1000 * max(abs(vbp_park_max - vbp_rest), abs(vbp_park_min - vbp_rest))
print en_skew_ps launch_s_ps launch_f_ps launch_gain_ps lsb_ps launch_gain_lsb zero_offset_lsb
print vbn_run_mv vbp_run_mv vbn_park_mv vbp_park_mv
print lsb_lap1_ps stage_lap1_ps stage_lap3_ps
.endc
.end
