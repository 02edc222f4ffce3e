v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reference drop and start-up: the 19 reference units (dac_coarse_unit, OUT on VG) sit in the netlist above;} -300 -290 0 0 0.25 0.25 {}
T {IREF leaves through RDROP, so VC sits one drop below VG} -300 -260 0 0 0.25 0.25 {}
T {Start-up: while CAL_DONE is low and VG is too high for MDET to beat MLOAD, MKICK pulls VG down} -300 -230 0 0 0.25 0.25 {}
C {devices/iopin.sym} -300 -180 0 0 {name=p1 lab=VG}
C {devices/iopin.sym} -300 -140 0 0 {name=p2 lab=VC}
C {devices/ipin.sym} -300 -220 0 0 {name=p3 lab=CAL_DONE}
C {devices/iopin.sym} 1100 -100 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} 1100 -60 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 20 320 0 0 {name=RDROP
W=0.35
L=6
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {about 7 kohm, 0.07 V at ss: sources and cascodes keep 0.1 V past vdsat up to about 1.07 V out at ss} 80 300 0 0 0.2 0.2 {}
N 20 260 20 290 {lab=VG}
N 20 260 -60 260 {lab=VG}
C {devices/lab_pin.sym} -60 260 0 0 {name=l10 sig_type=std_logic lab=VG}
N 0 320 -40 320 {lab=VSS}
C {devices/lab_pin.sym} -40 320 0 0 {name=l11 sig_type=std_logic lab=VSS}
N 20 350 20 390 {lab=VC}
C {devices/lab_pin.sym} 20 390 0 0 {name=l12 sig_type=std_logic lab=VC}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MDET
W=24
L=12
nf=12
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
T {twelve unit fingers, 6.3 uA once VG has settled} 480 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 120 0 0 {name=MLOAD
W=0.42
L=18
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {2.5 to 3.6 uA over corners, 40 to 60 % of MDET; L=20 gave no convergence at ss} 480 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 240 0 0 {name=MKICK
W=1
L=1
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
T {tens of uA while K is low, off once K rises past VG} 780 220 0 0 0.2 0.2 {}
N 420 -60 420 -30 {lab=VDD}
C {devices/lab_pin.sym} 420 -60 0 0 {name=l13 sig_type=std_logic lab=VDD}
N 420 0 450 0 {lab=VDD}
C {devices/lab_pin.sym} 450 0 0 1 {name=l14 sig_type=std_logic lab=VDD}
N 340 0 380 0 {lab=VG}
C {devices/lab_pin.sym} 340 0 0 0 {name=l15 sig_type=std_logic lab=VG}
N 420 30 420 60 {lab=K}
N 420 60 420 90 {lab=K}
N 420 60 600 60 {lab=K}
N 600 60 600 240 {lab=K}
N 600 240 680 240 {lab=K}
C {devices/lab_pin.sym} 500 60 0 1 {name=l16 sig_type=std_logic lab=K}
N 340 120 380 120 {lab=cdn}
C {devices/lab_pin.sym} 340 120 0 0 {name=l17 sig_type=std_logic lab=cdn}
N 420 120 450 120 {lab=VSS}
C {devices/lab_pin.sym} 450 120 0 1 {name=l18 sig_type=std_logic lab=VSS}
N 420 150 420 180 {lab=VSS}
C {devices/lab_pin.sym} 420 180 0 0 {name=l19 sig_type=std_logic lab=VSS}
N 720 180 720 210 {lab=VG}
C {devices/lab_pin.sym} 720 180 0 0 {name=l20 sig_type=std_logic lab=VG}
N 720 240 750 240 {lab=VDD}
C {devices/lab_pin.sym} 750 240 0 1 {name=l21 sig_type=std_logic lab=VDD}
N 720 270 720 300 {lab=VSS}
C {devices/lab_pin.sym} 720 300 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MPI
W=1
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
T {CAL_DONE inverter, small} 960 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 120 0 0 {name=MNI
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
model=nfet_01v8
spiceprefix=X
}
T {half of MPI} 960 150 0 0 0.2 0.2 {}
N 920 -60 920 -30 {lab=VDD}
C {devices/lab_pin.sym} 920 -60 0 0 {name=l23 sig_type=std_logic lab=VDD}
N 920 0 950 0 {lab=VDD}
C {devices/lab_pin.sym} 950 0 0 1 {name=l24 sig_type=std_logic lab=VDD}
N 920 30 920 60 {lab=cdn}
N 920 60 920 90 {lab=cdn}
N 920 60 1000 60 {lab=cdn}
C {devices/lab_pin.sym} 1000 60 0 1 {name=l25 sig_type=std_logic lab=cdn}
N 920 120 950 120 {lab=VSS}
C {devices/lab_pin.sym} 950 120 0 1 {name=l26 sig_type=std_logic lab=VSS}
N 920 150 920 180 {lab=VSS}
C {devices/lab_pin.sym} 920 180 0 0 {name=l27 sig_type=std_logic lab=VSS}
N 840 0 880 0 {lab=CAL_DONE}
N 840 120 880 120 {lab=CAL_DONE}
N 840 0 840 60 {lab=CAL_DONE}
N 840 60 840 120 {lab=CAL_DONE}
N 800 60 840 60 {lab=CAL_DONE}
C {devices/lab_pin.sym} 800 60 0 0 {name=l28 sig_type=std_logic lab=CAL_DONE}
