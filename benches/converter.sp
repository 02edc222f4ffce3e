* converter: consecutive 26 MHz conversions of the whole converter
.include bench.inc

* SUPPLY AND REFERENCE
vdd vdd_s 0 {vdd}
rvdd vdd_s vdd 0.5
iref iref 0 10u
rref iref 0 100meg
* the pin's junction to VSS keeps the ideal source from pulling IREF below ground, where one
* operating point at ss settled at -463 V
xpin 0 iref sky130_fd_pr__diode_pw2nd_05v5 area=1e-12 perim=4e-6

* CODES AS THE CALIBRATION LEAVES THEM
vc0 c0_s 0 {vdd*coarse0}
vc1 c1_s 0 {vdd*coarse1}
vc2 c2_s 0 {vdd*coarse2}
vc3 c3_s 0 {vdd*coarse3}
vc4 c4_s 0 {vdd*coarse4}
rc0 c0_s coarse0 1k
rc1 c1_s coarse1 1k
rc2 c2_s coarse2 1k
rc3 c3_s coarse3 1k
rc4 c4_s coarse4 1k
vf0 f0_s 0 {vdd*fine0}
vf1 f1_s 0 {vdd*fine1}
vf2 f2_s 0 {vdd*fine2}
vf3 f3_s 0 {vdd*fine3}
vf4 f4_s 0 {vdd*fine4}
rf0 f0_s fine0 1k
rf1 f1_s fine1 1k
rf2 f2_s fine2 1k
rf3 f3_s fine3 1k
rf4 f4_s fine4 1k
vdone done_s 0 {vdd*cal_done}
rdone done_s cal_done 1k

* RESET, REF AND STOP
* bench.inc holds the waveforms vrst, vref and vstop and the saved nodes
rrst rst_s rst_n 200
rref_in ref_s ref 200
rstop_in stop_s stop 200

* CONVERTER AND ITS LOADS
xtop vdd 0 iref ref stop rst_n cal_done coarse4 coarse3 coarse2 coarse1 coarse0 fine4 fine3 fine2 fine1 fine0
+ code5 code4 code3 code2 code1 code0 valid overflow chime_ring
cload_v valid 0 10f
cload_o overflow 0 10f
cload_c5 code5 0 10f
cload_c4 code4 0 10f
cload_c3 code3 0 10f
cload_c2 code2 0 10f
cload_c1 code1 0 10f
cload_c0 code0 0 10f

.control
set num_threads=1
set filetype=binary
tran 50p $&stop_time
meas tran idd_avg avg i(vdd) from=$&average_from to=$&average_to
write conversions.raw
.endc
.end
