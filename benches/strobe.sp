* strobe: rising STROBE against the slow tap edges, for catches on several taps
.include $ROOT/netlist/ring.sp
.include $ROOT/netlist/arbiter.sp
.include $ROOT/netlist/launch.sp
.include $ROOT/netlist/strobe.sp
.include $ROOT/build/kit/sc_hd.spice
.param interval=40p
vdd vdd 0 {vdd}

* BIAS
* Replica currents for a 350 ps slow stage (20.8, 23.2 and 26.7 uA at ss, tt and ff, from the
* ring runs), and 5 % more for the fast ring, about one LSB
.param i_slow={23.2u + (vdd - 1.8) * 14.75u}
is vdd in_s dc {i_slow}
rs in_s vdd 100meg
if vdd in_f dc {1.05 * i_slow}
rf in_f vdd 100meg
xbs in_s vbn_s vbp_s vdd 0 bias_gen
xbf in_f vbn_f vbp_f vdd 0 bias_gen

* EDGES
* ARM_N clears until 3 ns and re-arms, REF and STOP follow, ARM_N parks both rings at 16 ns;
* the logic drives them through kit cells, so 200 ohm and 100 ps edges
varm arms 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 16n 0 16.1n {vdd})
rarm arms arm_n 200
vref refs 0 pwl(0 0 5n 0 5.1n {vdd})
rref refs ref 200
vstop stops 0 pwl(0 0 {5n + interval} 0 {5.1n + interval} {vdd})
rstop stops stop 200
vclr clrs 0 pwl(0 {vdd} 4n {vdd} 4.1n 0)
rclr clrs clr 1k

* LAUNCH PAIR AND RINGS
xlaunch ref stop arm_n en_s en_f vbn_s vbp_s vbn_f vbp_f vdd 0 launch
xslow en_s s0 s1 s2 s3 s4 s5 s6 vbn_s vbp_s vdd 0 ring
xfast en_f f0 f1 f2 f3 f4 f5 f6 vbn_f vbp_f vdd 0 ring

* STROBE
* loaded by the capture flops' clock pins, about 30 fF with the wire
xstrobe k6 k5 k4 k3 k2 k1 k0 ts6 ts5 ts4 ts3 ts2 ts1 ts0 strobe vdd 0 strobe
cflops strobe 0 30f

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

* TAP SAMPLE AND CATCH LOADS
* the tap samples' wire and the logic's inputs on them: a capture flop and a rest-detector gate on
* each, the counter clock buffer on tap 6, the late and overflow checks on taps 4 and 2; the catch
* lines' wire to the strobe and the logic
cwt0 ts0 0 15f
cwt1 ts1 0 15f
cwt2 ts2 0 17f
cwt3 ts3 0 15f
cwt4 ts4 0 17f
cwt5 ts5 0 15f
cwt6 ts6 0 17f
cwf0 tf0 0 15f
cwf1 tf1 0 15f
cwf2 tf2 0 15f
cwf3 tf3 0 15f
cwf4 tf4 0 15f
cwf5 tf5 0 15f
cwf6 tf6 0 15f
cwc0 k0 0 15f
cwc1 k1 0 15f
cwc2 k2 0 15f
cwc3 k3 0 15f
cwc4 k4 0 15f
cwc5 k5 0 15f
cwc6 k6 0 15f

.control
set num_threads=1
save v(strobe) v(vdd) v(s0) v(s1) v(s2) v(s3) v(s4) v(s5) v(s6) v(ts0) v(ts1) v(ts2) v(ts3) v(ts4) v(ts5) v(ts6)
+ v(k0) v(k1) v(k2) v(k3) v(k4) v(k5) v(k6)
let gaps = vector(5)
let ts_gaps = vector(5)
let phases = vector(5)
let index = 0

* CATCHES NEAR STAGES 3, 4, 6, 9 AND 12
foreach interval 40p 60p 95p 150p 200p
  alterparam interval=$interval
  reset
  tran 10p 16n
  let half = v(vdd)[0] / 2
  meas tran t_strobe when v(strobe)=$&half rise=1
  let t_window = t_strobe - 400e-12
  let slow = vector(7) * 0
  let buffered = vector(7) * 0
  meas tran x0 when v(s0)=$&half td=$&t_window cross=1
  meas tran x1 when v(s1)=$&half td=$&t_window cross=1
  meas tran x2 when v(s2)=$&half td=$&t_window cross=1
  meas tran x3 when v(s3)=$&half td=$&t_window cross=1
  meas tran x4 when v(s4)=$&half td=$&t_window cross=1
  meas tran x5 when v(s5)=$&half td=$&t_window cross=1
  meas tran x6 when v(s6)=$&half td=$&t_window cross=1
  meas tran y0 when v(ts0)=$&half td=$&t_window cross=1
  meas tran y1 when v(ts1)=$&half td=$&t_window cross=1
  meas tran y2 when v(ts2)=$&half td=$&t_window cross=1
  meas tran y3 when v(ts3)=$&half td=$&t_window cross=1
  meas tran y4 when v(ts4)=$&half td=$&t_window cross=1
  meas tran y5 when v(ts5)=$&half td=$&t_window cross=1
  meas tran y6 when v(ts6)=$&half td=$&t_window cross=1
  let slow[0] = (x0 - t_strobe) * 1e12
  let slow[1] = (x1 - t_strobe) * 1e12
  let slow[2] = (x2 - t_strobe) * 1e12
  let slow[3] = (x3 - t_strobe) * 1e12
  let slow[4] = (x4 - t_strobe) * 1e12
  let slow[5] = (x5 - t_strobe) * 1e12
  let slow[6] = (x6 - t_strobe) * 1e12
  let buffered[0] = (y0 - t_strobe) * 1e12
  let buffered[1] = (y1 - t_strobe) * 1e12
  let buffered[2] = (y2 - t_strobe) * 1e12
  let buffered[3] = (y3 - t_strobe) * 1e12
  let buffered[4] = (y4 - t_strobe) * 1e12
  let buffered[5] = (y5 - t_strobe) * 1e12
  let buffered[6] = (y6 - t_strobe) * 1e12
  print slow buffered
  let gaps[index] = vecmin(abs(slow))
  let ts_gaps[index] = vecmin(abs(buffered))
  let before = slow
  let before = before * (before lt 0) - 1e6 * (before ge 0)
  let phases[index] = -vecmax(before)
  let index = index + 1
end

* FIGURES
* A crossing that a measure missed leaves its distance at zero, so it fails the row.
* distance from the rising STROBE to the nearest crossing of a slow tap and of a tap sample, and
* the time from the last slow tap crossing to STROBE, in ps
print gaps ts_gaps phases
let strobe_gap_ps = vecmin(gaps)
let sample_gap_ps = vecmin(ts_gaps)
let strobe_phase_min_ps = vecmin(phases)
let strobe_phase_max_ps = vecmax(phases)
print strobe_gap_ps sample_gap_ps strobe_phase_min_ps strobe_phase_max_ps
.endc
.end
