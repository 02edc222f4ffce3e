* history: a probe interval after reset, an overflow, a lost STOP and a park at another phase, with the bias moves
.include $ROOT/netlist/ring.sp
.include $ROOT/netlist/arbiter.sp
.include $ROOT/netlist/launch.sp
.include $ROOT/build/kit/sc_hd.spice
vdd vdd 0 {vdd}

* SEQUENCE
* Seven conversions at 26 MHz: probe after reset, overflow, probe, lost STOP, probe, a normal
* conversion parked at another ring phase, probe. The probes must read the same fractional code.
.param tref=38.46n t0=5n
.param probe=250p over=1.2n other=100p
.param r0={t0} r1={t0 + tref} r2={t0 + 2 * tref} r3={t0 + 3 * tref} r4={t0 + 4 * tref}
.param r5={t0 + 5 * tref} r6={t0 + 6 * tref}
.param p0={r0 + 12n} p1={r1 + 24n} p2={r2 + 12n} p3={r3 + 3n} p4={r4 + 12n} p5={r5 + 13.3n}
.param p6={r6 + 12n}

* BIAS
* as the launch bench: a slow stage near 380 ps and 4.7 % more current for the fast ring
.param i_slow={21.4u + (vdd - 1.8) * 13.5u}
is vdd in_s dc {i_slow}
rs in_s vdd 100meg
if vdd in_f dc {1.047 * i_slow}
rf in_f vdd 100meg
xbs in_s vbn_s vbp_s vdd 0 bias_gen
xbf in_f vbn_f vbp_f vdd 0 bias_gen

* EDGES
* The logic drives these through kit cells: 200 ohm and 100 ps edges. ARM_N high parks and
* clears the launch pair, low arms it 2 ns before REF; CLR presets the arbiters between conversions.
vref refs 0 pwl(0 0 {r0} 0 {r0 + 0.1n} {vdd} {r0 + 19.2n} {vdd} {r0 + 19.3n} 0
+ {r1} 0 {r1 + 0.1n} {vdd} {r1 + 19.2n} {vdd} {r1 + 19.3n} 0
+ {r2} 0 {r2 + 0.1n} {vdd} {r2 + 19.2n} {vdd} {r2 + 19.3n} 0
+ {r3} 0 {r3 + 0.1n} {vdd} {r3 + 19.2n} {vdd} {r3 + 19.3n} 0
+ {r4} 0 {r4 + 0.1n} {vdd} {r4 + 19.2n} {vdd} {r4 + 19.3n} 0
+ {r5} 0 {r5 + 0.1n} {vdd} {r5 + 19.2n} {vdd} {r5 + 19.3n} 0
+ {r6} 0 {r6 + 0.1n} {vdd} {r6 + 19.2n} {vdd} {r6 + 19.3n} 0)
rref refs ref 200
vstop stops 0 pwl(0 0 {r0 + probe} 0 {r0 + probe + 0.1n} {vdd} {r0 + 19.2n} {vdd} {r0 + 19.3n} 0
+ {r1 + over} 0 {r1 + over + 0.1n} {vdd} {r1 + 19.2n} {vdd} {r1 + 19.3n} 0
+ {r2 + probe} 0 {r2 + probe + 0.1n} {vdd} {r2 + 19.2n} {vdd} {r2 + 19.3n} 0
+ {r4 + probe} 0 {r4 + probe + 0.1n} {vdd} {r4 + 19.2n} {vdd} {r4 + 19.3n} 0
+ {r5 + other} 0 {r5 + other + 0.1n} {vdd} {r5 + 19.2n} {vdd} {r5 + 19.3n} 0
+ {r6 + probe} 0 {r6 + probe + 0.1n} {vdd} {r6 + 19.2n} {vdd} {r6 + 19.3n} 0)
rstop stops stop 200
varm arms 0 pwl(0 {vdd} {r0 - 2n} {vdd} {r0 - 1.9n} 0 {p0} 0 {p0 + 0.1n} {vdd}
+ {r1 - 2n} {vdd} {r1 - 1.9n} 0 {p1} 0 {p1 + 0.1n} {vdd}
+ {r2 - 2n} {vdd} {r2 - 1.9n} 0 {p2} 0 {p2 + 0.1n} {vdd}
+ {r3 - 2n} {vdd} {r3 - 1.9n} 0 {p3} 0 {p3 + 0.1n} {vdd}
+ {r4 - 2n} {vdd} {r4 - 1.9n} 0 {p4} 0 {p4 + 0.1n} {vdd}
+ {r5 - 2n} {vdd} {r5 - 1.9n} 0 {p5} 0 {p5 + 0.1n} {vdd}
+ {r6 - 2n} {vdd} {r6 - 1.9n} 0 {p6} 0 {p6 + 0.1n} {vdd})
rarm arms arm_n 200
vclr clrs 0 pwl(0 {vdd} {r0 - 3n} {vdd} {r0 - 2.9n} 0 {p0 + 1n} 0 {p0 + 1.1n} {vdd}
+ {r1 - 3n} {vdd} {r1 - 2.9n} 0 {p1 + 1n} 0 {p1 + 1.1n} {vdd}
+ {r2 - 3n} {vdd} {r2 - 2.9n} 0 {p2 + 1n} 0 {p2 + 1.1n} {vdd}
+ {r3 - 3n} {vdd} {r3 - 2.9n} 0 {p3 + 1n} 0 {p3 + 1.1n} {vdd}
+ {r4 - 3n} {vdd} {r4 - 2.9n} 0 {p4 + 1n} 0 {p4 + 1.1n} {vdd}
+ {r5 - 3n} {vdd} {r5 - 2.9n} 0 {p5 + 1n} 0 {p5 + 1.1n} {vdd}
+ {r6 - 3n} {vdd} {r6 - 2.9n} 0 {p6 + 1n} 0 {p6 + 1.1n} {vdd})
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

* FREE-RUNNING REFERENCE
* A second pair, loaded alike, on bias held at the rest values from the operating point, which is
* where the bias sits after calibration's long free run: its lap-2 and lap-3 LSB is the
* free-running LSB. Ideal sources here only stand for a settled bias; they are not part of the IP.
vrns rvbn_s 0 dc 0.8
vrps rvbp_s 0 dc 0.8
vrnf rvbn_f 0 dc 0.8
vrpf rvbp_f 0 dc 0.8
varmr armrs 0 pwl(0 {vdd} {r0 - 2n} {vdd} {r0 - 1.9n} 0 {p0} 0 {p0 + 0.1n} {vdd})
rarmr armrs rarm_n 200
vstopr stoprs 0 pwl(0 0 {r0 + probe} 0 {r0 + probe + 0.1n} {vdd} {r0 + 19.2n} {vdd} {r0 + 19.3n} 0)
rstopr stoprs rstop 200
xlaunchr ref rstop rarm_n ren_s ren_f rvbn_s rvbp_s rvbn_f rvbp_f vdd 0 launch
xslowr ren_s rs0 rs1 rs2 rs3 rs4 rs5 rs6 rvbn_s rvbp_s vdd 0 ring
xfastr ren_f rf0 rf1 rf2 rf3 rf4 rf5 rf6 rvbn_f rvbp_f vdd 0 ring
xra0 rs0 rf0 clr rk0 vdd 0 arbiter
xra1 rs1 rf1 clr rk1 vdd 0 arbiter
xra2 rs2 rf2 clr rk2 vdd 0 arbiter
xra3 rs3 rf3 clr rk3 vdd 0 arbiter
xra4 rs4 rf4 clr rk4 vdd 0 arbiter
xra5 rs5 rf5 clr rk5 vdd 0 arbiter
xra6 rs6 rf6 clr rk6 vdd 0 arbiter
xrbs0 rs0 0 0 vdd vdd rts0 sky130_fd_sc_hd__inv_1
xrbs1 rs1 0 0 vdd vdd rts1 sky130_fd_sc_hd__inv_1
xrbs2 rs2 0 0 vdd vdd rts2 sky130_fd_sc_hd__inv_1
xrbs3 rs3 0 0 vdd vdd rts3 sky130_fd_sc_hd__inv_1
xrbs4 rs4 0 0 vdd vdd rts4 sky130_fd_sc_hd__inv_1
xrbs5 rs5 0 0 vdd vdd rts5 sky130_fd_sc_hd__inv_1
xrbs6 rs6 0 0 vdd vdd rts6 sky130_fd_sc_hd__inv_1
xrbf0 rf0 0 0 vdd vdd rtf0 sky130_fd_sc_hd__inv_1
xrbf1 rf1 0 0 vdd vdd rtf1 sky130_fd_sc_hd__inv_1
xrbf2 rf2 0 0 vdd vdd rtf2 sky130_fd_sc_hd__inv_1
xrbf3 rf3 0 0 vdd vdd rtf3 sky130_fd_sc_hd__inv_1
xrbf4 rf4 0 0 vdd vdd rtf4 sky130_fd_sc_hd__inv_1
xrbf5 rf5 0 0 vdd vdd rtf5 sky130_fd_sc_hd__inv_1
xrbf6 rf6 0 0 vdd vdd rtf6 sky130_fd_sc_hd__inv_1

.control
set num_threads=1

* REST BIAS
op
let vbn_s0 = v(vbn_s)
let vbp_s0 = v(vbp_s)
let vbn_f0 = v(vbn_f)
let vbp_f0 = v(vbp_f)
alter @vrns[dc] = vbn_s0
alter @vrps[dc] = vbp_s0
alter @vrnf[dc] = vbn_f0
alter @vrpf[dc] = vbp_f0

save v(vdd) v(s0) v(s1) v(s2) v(s3) v(s4) v(s5) v(s6) v(f0) v(f1) v(f2) v(f3) v(f4) v(f5) v(f6)
+ v(rs0) v(rf0) v(vbn_s) v(vbp_s) v(vbn_f) v(vbp_f) v(rvbn_s) v(rvbp_s) v(rvbn_f) v(rvbp_f)
tran 50p 250n
let half = v(vdd)[0] / 2

* the rest values, kept by the reference sources, since the operating point's plot is gone
let vbn_s0 = v(rvbn_s)[0]
let vbp_s0 = v(rvbp_s)[0]
let vbn_f0 = v(rvbn_f)[0]
let vbp_f0 = v(rvbp_f)[0]
let dvn = v(vbn_s) - v(vbn_f)
let dvp = v(vbp_s) - v(vbp_f)

* FREE-RUNNING LSB
let failed = 0
let rs2 = -1
let rs3 = -1
let rf2 = -1
let rf3 = -1
meas tran rs2 when v(rs0)=$&half td=4n fall=2
meas tran rs3 when v(rs0)=$&half td=4n fall=3
meas tran rf2 when v(rf0)=$&half td=4n fall=2
meas tran rf3 when v(rf0)=$&half td=4n fall=3
if rs2 < 0 | rs3 < 0 | rf2 < 0 | rf3 < 0
  let failed = failed + 1
end
let lsb_free_ps = ((rs3 - rs2) - (rf3 - rf2)) / 14 * 1e12
let stage_free_ps = (rs3 - rs2) / 14 * 1e12

* CONVERSIONS
* Edge n of a ring is crossing (n div 7) + 1 of tap (n mod 7) after REF. The gap between the
* fast and the slow edge shrinks by one LSB a stage; the fractional code is where it crosses zero.
let launch = vector(7)
let launch[0] = 5n
let k = 1
while k < 7
  let launch[k] = 5n + k * 38.46n
  let k = k + 1
end
let ts = vector(21)
let tf = vector(21)
let code = vector(7) * 0 - 1
let lsb1 = vector(7)
let lsb2 = vector(7)
let mvn = vector(7)
let mvp = vector(7)
let mdn = vector(7)
let mdp = vector(7)
let nev = 21
foreach c 0 1 2 4 5 6
  let tr = launch[$c]
  foreach lap 1 2 3
    foreach tap 0 1 2 3 4 5 6
      let n = 7 * ($lap - 1) + $tap
      let tx = -1
      let ty = -1
      meas tran tx when v(s$tap)=$&half td=$&tr cross=$lap
      meas tran ty when v(f$tap)=$&half td=$&tr cross=$lap
      let ts[n] = tx
      let tf[n] = ty
    end
  end
  let n = 0
  while n < nev
    if ts[n] < 0 | tf[n] < 0
      let failed = failed + 1
    end
    let n = n + 1
  end

* first lap (edges 0 to 6) against the next full lap (edges 6 to 20)
  let lsb1[$c] = ((ts[6] - ts[0]) - (tf[6] - tf[0])) / 6 * 1e12
  let lsb2[$c] = ((ts[20] - ts[6]) - (tf[20] - tf[6])) / 14 * 1e12

* zero crossing of the gap
  let n = 1
  while n < nev
    let g0 = tf[n - 1] - ts[n - 1]
    let g1 = tf[n] - ts[n]
    if code[$c] < 0 & g0 > 0 & g1 <= 0
      let code[$c] = n - 1 + g0 / (g0 - g1)
    end
    let n = n + 1
  end

* bias over the first lap, from its rest value
  let ta = ts[0]
  let tb = ts[6]
  meas tran avn avg v(vbn_s) from=$&ta to=$&tb
  meas tran avp avg v(vbp_s) from=$&ta to=$&tb
  meas tran adn avg dvn from=$&ta to=$&tb
  meas tran adp avg dvp from=$&ta to=$&tb
  let mvn[$c] = (avn - vbn_s0) * 1000
  let mvp[$c] = (avp - vbp_s0) * 1000
  let mdn[$c] = (adn - (vbn_s0 - vbn_f0)) * 1000
  let mdp[$c] = (adp - (vbp_s0 - vbp_f0)) * 1000
end

* FIGURES
* Probes are conversions 0, 2, 4 and 6; conversions 1 and 5 only set up the history, and
* conversion 3 (the lost STOP) has no fast ring. Codes are in stages from the launch edge.
let code_reset = code[0]
let code_after_overflow = code[2]
let code_after_lost_stop = code[4]
let code_after_phase = code[6]
let history_lsb = max(abs(code[2] - code[0]), abs(code[4] - code[0]))
let history_lsb = max(history_lsb, abs(code[6] - code[0]))
let lap1_error_pct = 0
let lap2_error_pct = 0
let vbn_move_mv = 0
let vbp_move_mv = 0
let vbn_diff_mv = 0
let vbp_diff_mv = 0
foreach c 0 1 2 4 5 6
  let lap1_error_pct = max(lap1_error_pct, abs(lsb1[$c] / lsb_free_ps - 1) * 100)
  let lap2_error_pct = max(lap2_error_pct, abs(lsb2[$c] / lsb_free_ps - 1) * 100)
  let vbn_move_mv = max(vbn_move_mv, abs(mvn[$c]))
  let vbp_move_mv = max(vbp_move_mv, abs(mvp[$c]))
  let vbn_diff_mv = max(vbn_diff_mv, abs(mdn[$c]))
  let vbp_diff_mv = max(vbp_diff_mv, abs(mdp[$c]))
end
if failed > 0
  let history_lsb = 99
  let lap1_error_pct = 99
end
print lsb_free_ps stage_free_ps
foreach c 0 1 2 4 5 6
  let lsb_lap1_c$c = lsb1[$c]
  let lsb_lap2_c$c = lsb2[$c]
  let code_c$c = code[$c]
  let vbn_move_c$c = mvn[$c]
  let vbp_move_c$c = mvp[$c]
  let vbn_diff_c$c = mdn[$c]
  let vbp_diff_c$c = mdp[$c]
  print lsb_lap1_c$c lsb_lap2_c$c code_c$c vbn_move_c$c vbp_move_c$c vbn_diff_c$c vbp_diff_c$c
end
print code_reset code_after_overflow code_after_lost_stop code_after_phase
print history_lsb lap1_error_pct lap2_error_pct
print vbn_move_mv vbp_move_mv vbn_diff_mv vbp_diff_mv failed
.endc
.end
