v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Quarter unit for the low bits of the fine DAC copy; SELN, DUMPN and OFF as in dac_coarse_unit} -300 -240 0 0 0.25 0.25 {}
C {devices/ipin.sym} -300 -60 0 0 {name=p1 lab=VG}
C {devices/ipin.sym} -300 -20 0 0 {name=p2 lab=VC}
C {devices/ipin.sym} -300 20 0 0 {name=p3 lab=SELN}
C {devices/ipin.sym} -300 60 0 0 {name=p4 lab=DUMPN}
C {devices/ipin.sym} -300 100 0 0 {name=p8 lab=OFF}
C {devices/opin.sym} 420 260 0 0 {name=p5 lab=OUT}
C {devices/iopin.sym} 420 -160 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} 420 300 0 0 {name=p7 lab=VSS}
N 20 -160 60 -160 {lab=VDD}
N 60 -160 420 -160 {lab=VDD}
N 20 -160 20 -130 {lab=VDD}
N 60 -160 60 -100 {lab=VDD}
N 20 -100 60 -100 {lab=VDD}
N 60 -100 60 0 {lab=VDD}
N -80 -100 -20 -100 {lab=OFF}
C {devices/lab_pin.sym} -80 -100 0 0 {name=l9 sig_type=std_logic lab=OFF}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MTOP
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {as in the unit, quarter width} 80 -120 0 0 0.2 0.2 {}
N 20 -70 20 -30 {lab=s}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l10 sig_type=std_logic lab=s}
N 20 0 60 0 {lab=VDD}
N 60 0 60 100 {lab=VDD}
N 20 100 60 100 {lab=VDD}
N -80 0 -20 0 {lab=VG}
C {devices/lab_pin.sym} -80 0 0 0 {name=l1 sig_type=std_logic lab=VG}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MSRC
W=0.5
L=12
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {a quarter of the unit width at its length; only the copy's low bits and the rest of its I0 / 4 use it} 80 -20 0 0 0.2 0.2 {}
N 20 30 20 70 {lab=x}
C {devices/lab_pin.sym} 20 50 0 1 {name=l2 sig_type=std_logic lab=x}
N -80 100 -20 100 {lab=VC}
C {devices/lab_pin.sym} -80 100 0 0 {name=l3 sig_type=std_logic lab=VC}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 100 0 0 {name=MCAS
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {a quarter of the unit cascode at the same length} 80 80 0 0 0.2 0.2 {}
N 20 130 20 150 {lab=y}
N 20 150 20 170 {lab=y}
N -140 150 20 150 {lab=y}
N -140 150 -140 170 {lab=y}
C {devices/lab_pin.sym} -60 150 0 1 {name=l4 sig_type=std_logic lab=y}
N -50 200 -20 200 {lab=SELN}
C {devices/lab_pin.sym} -50 200 0 0 {name=l5 sig_type=std_logic lab=SELN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MSEL
W=1
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {as in the unit} 80 190 0 0 0.2 0.2 {}
N 20 200 60 200 {lab=VDD}
C {devices/lab_pin.sym} 60 200 0 1 {name=l6 sig_type=std_logic lab=VDD}
N 20 230 20 260 {lab=OUT}
N 20 260 420 260 {lab=OUT}
N -220 200 -180 200 {lab=DUMPN}
C {devices/lab_pin.sym} -220 200 0 0 {name=l7 sig_type=std_logic lab=DUMPN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -160 200 0 0 {name=MDUMP
W=1
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {as MSEL, dumps to VSS while the searches run} -300 240 0 0 0.2 0.2 {}
N -140 200 -110 200 {lab=VDD}
C {devices/lab_pin.sym} -110 200 0 1 {name=l8 sig_type=std_logic lab=VDD}
N -140 230 -140 300 {lab=VSS}
N -140 300 420 300 {lab=VSS}
