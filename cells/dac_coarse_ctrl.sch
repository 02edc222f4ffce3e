v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {One bit's switch lines: SELN is D inverted, DUMPN falls only while D and CAL_DONE are both low, OFF rises while D is low and CAL_DONE high} -300 -160 0 0 0.25 0.25 {}
C {devices/ipin.sym} -300 -100 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -300 -60 0 0 {name=p2 lab=CAL_DONE}
C {devices/opin.sym} 1000 -100 0 0 {name=p3 lab=SELN}
C {devices/opin.sym} 1000 -60 0 0 {name=p4 lab=DUMPN}
C {devices/opin.sym} 1000 -20 0 0 {name=p7 lab=OFF}
C {devices/iopin.sym} 1000 20 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} 1000 60 0 0 {name=p6 lab=VSS}
T {SELN} -100 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1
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
T {small, drives about 40 switch gates in 1 ns} 60 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=MN1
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
T {half of MP1} 60 150 0 0 0.2 0.2 {}
N 20 -60 20 -30 {lab=VDD}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l1 sig_type=std_logic lab=VDD}
N 20 0 50 0 {lab=VDD}
C {devices/lab_pin.sym} 50 0 0 1 {name=l2 sig_type=std_logic lab=VDD}
N 20 30 20 60 {lab=SELN}
N 20 60 20 90 {lab=SELN}
N 20 60 100 60 {lab=SELN}
C {devices/lab_pin.sym} 100 60 0 1 {name=l3 sig_type=std_logic lab=SELN}
N 20 120 50 120 {lab=VSS}
C {devices/lab_pin.sym} 50 120 0 1 {name=l4 sig_type=std_logic lab=VSS}
N 20 150 20 180 {lab=VSS}
C {devices/lab_pin.sym} 20 180 0 0 {name=l5 sig_type=std_logic lab=VSS}
N -60 0 -20 0 {lab=D}
N -60 120 -20 120 {lab=D}
N -60 0 -60 60 {lab=D}
N -60 60 -60 120 {lab=D}
N -100 60 -60 60 {lab=D}
C {devices/lab_pin.sym} -100 60 0 0 {name=l6 sig_type=std_logic lab=D}
T {cdn} 200 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MP2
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
T {as MP1} 360 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 120 0 0 {name=MN2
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
T {as MN1} 360 150 0 0 0.2 0.2 {}
N 320 -60 320 -30 {lab=VDD}
C {devices/lab_pin.sym} 320 -60 0 0 {name=l7 sig_type=std_logic lab=VDD}
N 320 0 350 0 {lab=VDD}
C {devices/lab_pin.sym} 350 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
N 320 30 320 60 {lab=cdn}
N 320 60 320 90 {lab=cdn}
N 320 60 400 60 {lab=cdn}
C {devices/lab_pin.sym} 400 60 0 1 {name=l9 sig_type=std_logic lab=cdn}
N 320 120 350 120 {lab=VSS}
C {devices/lab_pin.sym} 350 120 0 1 {name=l10 sig_type=std_logic lab=VSS}
N 320 150 320 180 {lab=VSS}
C {devices/lab_pin.sym} 320 180 0 0 {name=l11 sig_type=std_logic lab=VSS}
N 240 0 280 0 {lab=CAL_DONE}
N 240 120 280 120 {lab=CAL_DONE}
N 240 0 240 60 {lab=CAL_DONE}
N 240 60 240 120 {lab=CAL_DONE}
N 200 60 240 60 {lab=CAL_DONE}
C {devices/lab_pin.sym} 200 60 0 0 {name=l12 sig_type=std_logic lab=CAL_DONE}
T {DUMPN = NAND(SELN, cdn)} 520 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP3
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
T {as MP1} 560 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 0 0 0 {name=MP4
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
T {as MP1} 820 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 120 0 0 {name=MN3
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
model=nfet_01v8
spiceprefix=X
}
T {twice MN1, two in series} 660 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 240 0 0 {name=MN4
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
model=nfet_01v8
spiceprefix=X
}
T {as MN3} 660 270 0 0 0.2 0.2 {}
N 620 -60 620 -30 {lab=VDD}
C {devices/lab_pin.sym} 620 -60 0 0 {name=l13 sig_type=std_logic lab=VDD}
N 780 -60 780 -30 {lab=VDD}
C {devices/lab_pin.sym} 780 -60 0 0 {name=l14 sig_type=std_logic lab=VDD}
N 620 0 650 0 {lab=VDD}
C {devices/lab_pin.sym} 650 0 0 1 {name=l15 sig_type=std_logic lab=VDD}
N 780 0 810 0 {lab=VDD}
C {devices/lab_pin.sym} 810 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
N 620 30 620 60 {lab=DUMPN}
N 780 30 780 60 {lab=DUMPN}
N 620 60 780 60 {lab=DUMPN}
N 620 60 620 90 {lab=DUMPN}
N 780 60 860 60 {lab=DUMPN}
C {devices/lab_pin.sym} 860 60 0 1 {name=l17 sig_type=std_logic lab=DUMPN}
N 620 150 620 210 {lab=m}
C {devices/lab_pin.sym} 620 180 0 1 {name=l18 sig_type=std_logic lab=m}
N 620 120 650 120 {lab=VSS}
C {devices/lab_pin.sym} 650 120 0 1 {name=l19 sig_type=std_logic lab=VSS}
N 620 240 650 240 {lab=VSS}
C {devices/lab_pin.sym} 650 240 0 1 {name=l20 sig_type=std_logic lab=VSS}
N 620 270 620 300 {lab=VSS}
C {devices/lab_pin.sym} 620 300 0 0 {name=l21 sig_type=std_logic lab=VSS}
N 540 0 580 0 {lab=SELN}
N 540 120 580 120 {lab=SELN}
N 540 0 540 60 {lab=SELN}
N 540 60 540 120 {lab=SELN}
N 500 60 540 60 {lab=SELN}
C {devices/lab_pin.sym} 500 60 0 0 {name=l22 sig_type=std_logic lab=SELN}
N 700 0 740 0 {lab=cdn}
C {devices/lab_pin.sym} 700 0 0 0 {name=l23 sig_type=std_logic lab=cdn}
N 540 240 580 240 {lab=cdn}
C {devices/lab_pin.sym} 540 240 0 0 {name=l24 sig_type=std_logic lab=cdn}
T {OFF = NOR(D, cdn)} 1100 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MP5
W=2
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
T {twice MP1, two in series} 1260 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 120 0 0 {name=MP6
W=2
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
T {as MP5} 1260 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 240 0 0 {name=MN5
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
T {as MN1} 1260 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 240 0 0 {name=MN6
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
T {as MN1} 1420 270 0 0 0.2 0.2 {}
N 1220 -60 1220 -30 {lab=VDD}
C {devices/lab_pin.sym} 1220 -60 0 0 {name=l25 sig_type=std_logic lab=VDD}
N 1220 0 1250 0 {lab=VDD}
C {devices/lab_pin.sym} 1250 0 0 1 {name=l26 sig_type=std_logic lab=VDD}
N 1220 30 1220 90 {lab=n}
C {devices/lab_pin.sym} 1220 60 0 1 {name=l27 sig_type=std_logic lab=n}
N 1220 120 1250 120 {lab=VDD}
C {devices/lab_pin.sym} 1250 120 0 1 {name=l28 sig_type=std_logic lab=VDD}
N 1220 150 1220 180 {lab=OFF}
N 1220 180 1380 180 {lab=OFF}
N 1220 180 1220 210 {lab=OFF}
N 1380 180 1380 210 {lab=OFF}
N 1380 180 1460 180 {lab=OFF}
C {devices/lab_pin.sym} 1460 180 0 1 {name=l29 sig_type=std_logic lab=OFF}
N 1220 240 1250 240 {lab=VSS}
C {devices/lab_pin.sym} 1250 240 0 1 {name=l30 sig_type=std_logic lab=VSS}
N 1380 240 1410 240 {lab=VSS}
C {devices/lab_pin.sym} 1410 240 0 1 {name=l31 sig_type=std_logic lab=VSS}
N 1220 270 1220 300 {lab=VSS}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l32 sig_type=std_logic lab=VSS}
N 1380 270 1380 300 {lab=VSS}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l33 sig_type=std_logic lab=VSS}
N 1140 0 1180 0 {lab=D}
C {devices/lab_pin.sym} 1140 0 0 0 {name=l34 sig_type=std_logic lab=D}
N 1140 240 1180 240 {lab=D}
C {devices/lab_pin.sym} 1140 240 0 0 {name=l35 sig_type=std_logic lab=D}
N 1140 120 1180 120 {lab=cdn}
C {devices/lab_pin.sym} 1140 120 0 0 {name=l36 sig_type=std_logic lab=cdn}
N 1300 240 1340 240 {lab=cdn}
C {devices/lab_pin.sym} 1300 240 0 0 {name=l37 sig_type=std_logic lab=cdn}
