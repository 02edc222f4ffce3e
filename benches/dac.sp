dac: coarse and fine DAC currents into the real bias generators and the real fine DAC
.include $ROOT/netlist/dac_coarse.sp
.include $ROOT/netlist/dac_fine.sp

* SUPPLIES AND REFERENCE
* The DACs have their own supply source, so the DAC current reads apart from the bias generators'
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
iref iref 0 10u
rref iref 0 100meg
* the pin's junction to VSS stops an ideal IREF from pulling the node below ground, which let
* one operating point at ss settle at -463 V
xpin 0 iref sky130_fd_pr__diode_pw2nd_05v5 area=1e-12 perim=4e-6

* CODE BITS
* the bit sources follow the code voltages, so one dc sweep walks every code
vcoarse coarse 0 16
vfine fine 0 16
vcal cal 0 {vdd}
bc4 c4s 0 v = v(vdd) * (floor((v(coarse) + 0.5) / 16) - 2 * floor((v(coarse) + 0.5) / 32))
bc3 c3s 0 v = v(vdd) * (floor((v(coarse) + 0.5) / 8) - 2 * floor((v(coarse) + 0.5) / 16))
bc2 c2s 0 v = v(vdd) * (floor((v(coarse) + 0.5) / 4) - 2 * floor((v(coarse) + 0.5) / 8))
bc1 c1s 0 v = v(vdd) * (floor((v(coarse) + 0.5) / 2) - 2 * floor((v(coarse) + 0.5) / 4))
bc0 c0s 0 v = v(vdd) * (floor(v(coarse) + 0.5) - 2 * floor((v(coarse) + 0.5) / 2))
bf4 f4s 0 v = v(vdd) * (floor((v(fine) + 0.5) / 16) - 2 * floor((v(fine) + 0.5) / 32))
bf3 f3s 0 v = v(vdd) * (floor((v(fine) + 0.5) / 8) - 2 * floor((v(fine) + 0.5) / 16))
bf2 f2s 0 v = v(vdd) * (floor((v(fine) + 0.5) / 4) - 2 * floor((v(fine) + 0.5) / 8))
bf1 f1s 0 v = v(vdd) * (floor((v(fine) + 0.5) / 2) - 2 * floor((v(fine) + 0.5) / 4))
bf0 f0s 0 v = v(vdd) * (floor(v(fine) + 0.5) - 2 * floor((v(fine) + 0.5) / 2))
rc4 c4s d4 1k
rc3 c3s d3 1k
rc2 c2s d2 1k
rc1 c1s d1 1k
rc0 c0s d0 1k
rf4 f4s f4 1k
rf3 f3s f3 1k
rf2 f2s f2 1k
rf1 f1s f1 1k
rf0 f0s f0 1k
rcal cal cal_done 1k

* DACS
xcoarse iref d4 d3 d2 d1 d0 cal_done ic_s ic_f ic_copy vdda 0 dac_coarse
vsense_copy ic_copy copy_in 0
xfine copy_in f4 f3 f2 f1 f0 if vdda 0 dac_fine

* LOADS
* the real bias generators, the fast one takes IC_F and IF together
vsense_s ic_s load_s 0
vsense_f ic_f load_f 0
vsense_if if load_f 0
xbias_s load_s vbn_s vbp_s vdd 0 bias_gen
xbias_f load_f vbn_f vbp_f vdd 0 bias_gen

.control
set num_threads=1

* IDEAL CURRENTS
* Iu is IREF over the 19 units of the reference leg, and I0 is 34 units
let iu = 10 / 19
let i0 = 34 * iu

* COARSE SWEEP, FINE CODE 0, CONVERSION MODE
alter vfine dc=0
dc vcoarse 0 31 1
let ics = i(vsense_s) * 1e6
let icf = i(vsense_f) * 1e6
let copy = i(vsense_copy) * 1e6
let ideal = i0 + iu * v(coarse)
let err_s = abs(100 * (ics / ideal - 1))
let err_f = abs(100 * (icf / ideal - 1))
let ic_s_code0 = ics[0]
let ic_s_code16 = ics[16]
let ic_s_code31 = ics[31]
let ic_f_code31 = icf[31]
let ic_error_pct = err_s[0]
foreach error err_s[16] err_s[31] err_f[0] err_f[16] err_f[31]
  if $error > ic_error_pct
    let ic_error_pct = $error
  end
end
let ic_mismatch_pct = 100 * (icf[16] / ics[16] - 1)
let copy_error_pct = 100 * (4 * copy[16] / ics[16] - 1)
let lsb = (ics[31] - ics[0]) / 31
let dnl = (ics[1,31] - ics[0,30]) / lsb - 1
let dnl_coarse_max_lsb = vecmax(abs(dnl))
let v_load_s_code31 = v(load_s)[31]
let idd_dac_code16_ua = -i(vdda)[16] * 1e6
set ic16 = $&ic_s_code16
print ic_s_code0 ic_s_code16 ic_s_code31 ic_f_code31 ic_error_pct ic_mismatch_pct copy_error_pct
print dnl_coarse_max_lsb v_load_s_code31 idd_dac_code16_ua

* FINE SWEEP AT COARSE CODE 16
alter vcoarse dc=16
dc vfine 0 31 1
let ifine = i(vsense_if) * 1e6
let if_step_pct = 100 * (ifine[16] - ifine[0]) / 16 / $ic16
let flsb = (ifine[31] - ifine[0]) / 31
let fdnl = (ifine[1,31] - ifine[0,30]) / flsb - 1
let dnl_fine_max_lsb = vecmax(abs(fdnl))
print if_step_pct dnl_fine_max_lsb

* SEARCH MODE
* unselected units dump instead of switching off, which must not move the selected current
alter vcal dc=0
alter vfine dc=0
op
let dump_shift_pct = 100 * (i(vsense_s) * 1e6 / $ic16 - 1)
let idd_dac_search_ua = -i(vdda) * 1e6
print dump_shift_pct idd_dac_search_ua

* HEADROOM AT CODE 31, FINE CODE 31
* VSD less VDSAT of the sources and cascodes that feed the highest output node, and of the reference
alter vcal dc=$&vdd
alter vcoarse dc=31
alter vfine dc=31
op
let v_load_f_max = v(load_f)
let unit_source_margin = @m.xcoarse.xbit4_f1.xmsrc.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xcoarse.xbit4_f1.xmsrc.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let unit_cascode_margin = @m.xcoarse.xbit4_f1.xmcas.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xcoarse.xbit4_f1.xmcas.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let base_source_margin = @m.xcoarse.xbase_f1.xmsrc.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xcoarse.xbase_f1.xmsrc.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let base_cascode_margin = @m.xcoarse.xbase_f1.xmcas.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xcoarse.xbase_f1.xmcas.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let ref_source_margin = @m.xcoarse.xref1.xmsrc.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xcoarse.xref1.xmsrc.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let ref_cascode_margin = @m.xcoarse.xref1.xmcas.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xcoarse.xref1.xmcas.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let fine_out_margin = @m.xfine.xmirror.xmout.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xfine.xmirror.xmout.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let margin = unit_source_margin
foreach name unit_cascode_margin base_source_margin base_cascode_margin ref_source_margin ref_cascode_margin fine_out_margin
  if $name < margin
    let margin = $name
  end
end
let headroom_min_mv = margin * 1000
print v_load_f_max unit_source_margin unit_cascode_margin base_source_margin base_cascode_margin
print ref_source_margin ref_cascode_margin fine_out_margin headroom_min_mv
.endc
.end
