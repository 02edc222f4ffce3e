* arbiter: tap-like edges into one arbiter, with the strobe and a logic input on CATCH
.include $ROOT/netlist/arbiter.sp
.include $ROOT/netlist/strobe.sp
.include $ROOT/build/kit/sc_hd.spice
* lead of F over S on the rising pair of the first and the second case
.param lead_first=-30p lead_second=30p
* start of the first case's falling pair, and the wait before its rising pair
.param first=6n wait=3n

vdd vdd 0 {vdd}

* S AND F TAPS
* Each tap is a small inverter fed through the kit resistor and loaded by 60 fF, so its edges
* are as slow as a ring tap's.
vsin sin 0 pwl(0 0 {first} 0 {first+80p} {vdd} {first+wait+lead_first/2} {vdd} {first+wait+80p+lead_first/2} 0
+ 15n 0 15.08n {vdd} {18n+lead_second/2} {vdd} {18.08n+lead_second/2} 0
+ 25n 0 25.08n {vdd} 28n {vdd} 28.08n 0)
vfin fin 0 pwl(0 0 {first+30p} 0 {first+110p} {vdd} {first+wait-lead_first/2} {vdd} {first+wait+80p-lead_first/2} 0
+ 15.03n 0 15.11n {vdd} {18n-lead_second/2} {vdd} {18.08n-lead_second/2} 0)
XRS sin sin_r 0 sky130_fd_pr__res_high_po_0p35 L=0.5 mult=1
XRF fin fin_r 0 sky130_fd_pr__res_high_po_0p35 L=0.5 mult=1
XDPS s sin_r vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDNS s sin_r 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDPF f fin_r vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDNF f fin_r 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCS s 0 sky130_fd_pr__cap_mim_m3_1 W=5.5 L=5.5 MF=1
XCF f 0 sky130_fd_pr__cap_mim_m3_1 W=5.5 L=5.5 MF=1

* CLEAR
vclr clr_source 0 pwl(0 0 1n 0 1.08n {vdd} 3n {vdd} 3.08n 0 12n 0 12.08n {vdd} 14n {vdd} 14.08n 0
+ 22n 0 22.08n {vdd} 24n {vdd} 24.08n 0)
XRC clr_source clr 0 sky130_fd_pr__res_high_po_0p35 L=0.5 mult=1

* ARBITER
* Its own supply, so its charge per tap edge can be read
varb vdd_arbiter 0 {vdd}
xarbiter s f clr catch vdd_arbiter 0 arbiter

* CATCH LOAD
* the strobe, one logic input and the catch line's wire
xstrobe 0 0 0 0 0 0 catch 0 0 0 0 0 0 0 strobe vdd 0 strobe
XLP catch_logic catch vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XLN catch_logic catch 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cwire catch 0 15f
XCL strobe 0 sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9 MF=1

.control
set num_threads=1
save v(vdd) v(s) v(f) v(catch) i(varb)

* Vectors made before the first run live in the constant plot and so survive later runs.
let vd = 0
let half = 0
let low = -10e-12
let high = 10e-12
let middle = 0
let low_caught = 0
let high_caught = 0
let step = 0
let offset_ps = 0
let arbiter_pass = 0

* SEQUENCE
* rest after clear, S first on both edges, clear, F first on the rising pair, clear, S alone
tran 10p 31n
let vd = v(vdd)[0]
let half = vd/2
meas tran catch_rest_v max v(catch) from=3.5n to=5.9n
meas tran catch_sfirst_v max v(catch) from=5.9n to=11.9n
meas tran catch_ffirst_v max v(catch) from=17.9n to=21.9n
meas tran catch_cleared_v max v(catch) from=24.5n to=24.9n
meas tran catch_nof_v max v(catch) from=25n to=31n
* S and F fall and rise, S first, between the clear and the next case: four tap edges, no catch
meas tran edge_charge integ i(varb) from=5.9n to=11.9n
meas tran slow_time when v(s)=$&half rise=1 from=17.9n
meas tran catch_time when v(catch)=$&half rise=1 from=17.9n
let catch_delay_ps = 1e12*(catch_time - slow_time)
let charge_per_edge_fc = -1e15*edge_charge/4
let catch_at_rest = catch_rest_v lt vd/10
let arbiter_pass = catch_at_rest and catch_sfirst_v lt vd/10 and catch_ffirst_v gt 0.9*vd and catch_cleared_v lt vd/10
print catch_at_rest catch_delay_ps charge_per_edge_fc

* OFFSET SEARCH
* Bisection on the first case's lead, moved up so that each run can stop after its catch window.
alterparam first = 3.5n
alterparam wait = 2n
foreach lead -10e-12 10e-12
  alterparam lead_first = $lead
  reset
  tran 10p 7.5n
  meas tran caught_v max v(catch) from=5.4n to=7.5n
  if $lead lt 0
    let low_caught = caught_v gt half
  else
    let high_caught = caught_v gt half
  end
end
if low_caught or not high_caught
  echo "offset outside +-10 ps"
  let offset_ps = 1e12*(low_caught*low + (1 - low_caught)*high)
else
  while step lt 7
    let middle = (low + high)/2
    alterparam lead_first = $&middle
    reset
    tran 10p 7.5n
    meas tran caught_v max v(catch) from=5.4n to=7.5n
    if caught_v gt half
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  let offset_ps = 1e12*(low + high)/2
end
print offset_ps arbiter_pass
.endc
.end
