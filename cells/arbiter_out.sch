v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CLEAR INVERTER} -40 -150 0 0 0.3 0.3 {}
T {OR OF BOTH EDGES} 360 -150 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=CLR}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=HIT_RISE}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=HIT_FALL}
C {devices/iopin.sym} -400 -60 0 1 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 380 0 1 {name=p5 lab=VSS}
C {devices/opin.sym} 1000 60 0 0 {name=p6 lab=CLR_B}
C {devices/opin.sym} 1000 260 0 0 {name=p7 lab=CATCH}
N -400 -60 20 -60 {lab=VDD}
N 20 -60 420 -60 {lab=VDD}
N 420 -60 720 -60 {lab=VDD}
N -400 380 20 380 {lab=VSS}
N 20 380 420 380 {lab=VSS}
N 420 380 520 380 {lab=VSS}
N 520 380 720 380 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPC
W=0.84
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
T {drives four clear gates} 60 -30 0 0 0.2 0.2 {}
N -400 0 -20 0 {lab=CLR}
N -20 0 -20 100 {lab=CLR}
N -20 100 -20 200 {lab=CLR}
C {devices/lab_pin.sym} 20 0 0 1 {name=l1 lab=VDD}
N 20 -60 20 -30 {lab=VDD}
N 20 30 20 60 {lab=CLR_B}
N 20 60 20 170 {lab=CLR_B}
C {devices/lab_pin.sym} 20 60 0 1 {name=l13 lab=CLR_B}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNC
W=0.42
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
T {minimum} 60 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 200 0 1 {name=l2 lab=VSS}
N 20 230 20 380 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPO1
W=0.84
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
T {NOR pull-up, twice the pull-down width for two in series} 450 -30 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 0 0 0 {name=l3 lab=HIT_RISE}
C {devices/lab_pin.sym} 420 0 0 1 {name=l4 lab=VDD}
N 420 -60 420 -30 {lab=VDD}
N 420 30 420 70 {lab=catch_p}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=MPO2
W=0.84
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
T {as MPO1} 450 90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 100 0 0 {name=l5 lab=HIT_FALL}
C {devices/lab_pin.sym} 420 100 0 1 {name=l6 lab=VDD}
N 420 130 420 160 {lab=catch_b}
N 420 160 420 190 {lab=catch_b}
N 420 160 520 160 {lab=catch_b}
N 520 160 520 190 {lab=catch_b}
N 520 160 640 160 {lab=catch_b}
C {sky130_fd_pr/nfet_01v8.sym} 400 220 0 0 {name=MNO1
W=0.42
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
T {minimum} 330 260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 220 0 0 {name=l7 lab=HIT_RISE}
C {devices/lab_pin.sym} 420 220 0 1 {name=l8 lab=VSS}
N 420 250 420 380 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 220 0 0 {name=MNO2
W=0.42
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
T {minimum} 550 260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 480 220 0 0 {name=l9 lab=HIT_FALL}
C {devices/lab_pin.sym} 520 220 0 1 {name=l10 lab=VSS}
N 520 250 520 380 {lab=VSS}
N 640 160 640 200 {lab=catch_b}
N 640 200 640 300 {lab=catch_b}
C {sky130_fd_pr/pfet_01v8.sym} 700 200 0 0 {name=MPO3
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
T {drives the strobe, the logic and 15 fF of catch line} 760 170 0 0 0.2 0.2 {}
N 680 200 640 200 {lab=catch_b}
C {devices/lab_pin.sym} 720 200 0 1 {name=l11 lab=VDD}
N 720 -60 720 170 {lab=VDD}
N 720 230 720 260 {lab=CATCH}
N 720 260 720 270 {lab=CATCH}
N 720 260 1000 260 {lab=CATCH}
C {sky130_fd_pr/nfet_01v8.sym} 700 300 0 0 {name=MNO3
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
T {half the pull-up} 760 310 0 0 0.2 0.2 {}
N 680 300 640 300 {lab=catch_b}
C {devices/lab_pin.sym} 720 300 0 1 {name=l12 lab=VSS}
N 720 330 720 380 {lab=VSS}
