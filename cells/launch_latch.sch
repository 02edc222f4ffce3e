v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ARM = NOT ARM_N} -120 -330 0 0 0.3 0.3 {}
T {QB: CLEARED HIGH, SET LOW BY SET WHILE ARMED, HELD UNTIL ARM_N RISES} 260 -330 0 0 0.3 0.3 {}
T {Q, FOR THE HOLD} 660 -330 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -260 0 1 {name=p4 lab=VDD}
C {devices/ipin.sym} -300 -105 0 0 {name=p2 lab=ARM_N}
C {devices/ipin.sym} -300 200 0 0 {name=p1 lab=SET}
C {devices/iopin.sym} -300 100 0 1 {name=p5 lab=VSS}
C {devices/opin.sym} 960 -140 0 0 {name=p3 lab=QB}
N -300 -260 20 -260 {lab=VDD}
N 20 -260 320 -260 {lab=VDD}
N 320 -260 480 -260 {lab=VDD}
N 480 -260 720 -260 {lab=VDD}
N -300 100 20 100 {lab=VSS}
N 20 100 320 100 {lab=VSS}
N 320 100 480 100 {lab=VSS}
N 480 100 720 100 {lab=VSS}
N -300 -105 -20 -105 {lab=ARM_N}
N -20 -150 -20 -105 {lab=ARM_N}
N -20 -105 -20 -60 {lab=ARM_N}
N -300 200 -220 200 {lab=SET}
C {devices/lab_pin.sym} -220 200 0 1 {name=l1 lab=SET}
N 20 -260 20 -180 {lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=MPI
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
T {ARM inverter, off the timing path} 60 -190 0 0 0.2 0.2 {}
N 20 -150 60 -150 {lab=VDD}
C {devices/lab_pin.sym} 60 -150 0 1 {name=l2 lab=VDD}
N 20 -120 20 -105 {lab=ARM}
N 20 -105 20 -90 {lab=ARM}
C {devices/lab_pin.sym} 20 -105 0 1 {name=l3 lab=ARM}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=MNI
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
N 20 -60 60 -60 {lab=VSS}
C {devices/lab_pin.sym} 60 -60 0 1 {name=l4 lab=VSS}
N 20 -30 20 100 {lab=VSS}
N 320 -260 320 -230 {lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=MP1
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
T {clear: QB high while ARM_N is high} 160 -290 0 0 0.2 0.2 {}
N 260 -200 280 -200 {lab=ARM}
C {devices/lab_pin.sym} 260 -200 0 0 {name=l5 lab=ARM}
N 320 -200 360 -200 {lab=VDD}
C {devices/lab_pin.sym} 360 -200 0 1 {name=l6 lab=VDD}
N 320 -170 320 -140 {lab=QB}
N 480 -260 480 -230 {lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 460 -200 0 0 {name=MP4
W=0.42
L=1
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
T {weak keeper, holds QB high while armed; MN1 and MN2 overpower it} 520 -230 0 0 0.2 0.2 {}
N 420 -200 440 -200 {lab=Q}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l7 lab=Q}
N 480 -200 520 -200 {lab=VDD}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l8 lab=VDD}
N 480 -170 480 -140 {lab=QB}
N 320 -140 480 -140 {lab=QB}
N 480 -140 600 -140 {lab=QB}
N 600 -140 680 -140 {lab=QB}
C {devices/lab_pin.sym} 600 -140 0 1 {name=l23 lab=QB}
N 320 -140 320 -110 {lab=QB}
N 480 -140 480 -110 {lab=QB}
C {sky130_fd_pr/nfet_01v8.sym} 300 -80 0 0 {name=MN1
W=4
L=0.15
nf=2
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
T {set: the timed edge; wide so QB falls in tens of ps and its mismatch stays small} 100 -20 0 0 0.2 0.2 {}
N 260 -80 280 -80 {lab=SET}
C {devices/lab_pin.sym} 260 -80 0 0 {name=l9 lab=SET}
N 320 -80 360 -80 {lab=VSS}
C {devices/lab_pin.sym} 360 -80 0 1 {name=l10 lab=VSS}
N 320 -50 320 -35 {lab=ns}
N 320 -35 320 -20 {lab=ns}
C {devices/lab_pin.sym} 320 -35 0 1 {name=l11 lab=ns}
C {sky130_fd_pr/nfet_01v8.sym} 300 10 0 0 {name=MN2
W=4
L=0.15
nf=2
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
T {arm: on before SET rises, as MN1} 100 50 0 0 0.2 0.2 {}
N 260 10 280 10 {lab=ARM}
C {devices/lab_pin.sym} 260 10 0 0 {name=l12 lab=ARM}
N 320 10 360 10 {lab=VSS}
C {devices/lab_pin.sym} 360 10 0 1 {name=l13 lab=VSS}
N 320 40 320 100 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 460 -80 0 0 {name=MN4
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
T {hold low after SET falls} 520 -90 0 0 0.2 0.2 {}
N 420 -80 440 -80 {lab=Q}
C {devices/lab_pin.sym} 420 -80 0 0 {name=l14 lab=Q}
N 480 -80 520 -80 {lab=VSS}
C {devices/lab_pin.sym} 520 -80 0 1 {name=l15 lab=VSS}
N 480 -50 480 -35 {lab=nh}
N 480 -35 480 -20 {lab=nh}
C {devices/lab_pin.sym} 480 -35 0 1 {name=l16 lab=nh}
C {sky130_fd_pr/nfet_01v8.sym} 460 10 0 0 {name=MN5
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
T {released by ARM_N} 520 0 0 0 0.2 0.2 {}
N 420 10 440 10 {lab=ARM}
C {devices/lab_pin.sym} 420 10 0 0 {name=l17 lab=ARM}
N 480 10 520 10 {lab=VSS}
C {devices/lab_pin.sym} 520 10 0 1 {name=l18 lab=VSS}
N 480 40 480 100 {lab=VSS}
N 720 -260 720 -230 {lab=VDD}
N 680 -200 680 -140 {lab=QB}
N 680 -140 680 -80 {lab=QB}
C {sky130_fd_pr/pfet_01v8.sym} 700 -200 0 0 {name=MP3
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
T {Q inverter, small: only the hold devices} 760 -230 0 0 0.2 0.2 {}
N 720 -200 760 -200 {lab=VDD}
C {devices/lab_pin.sym} 760 -200 0 1 {name=l19 lab=VDD}
N 720 -170 720 -140 {lab=Q}
N 720 -140 720 -110 {lab=Q}
C {devices/lab_pin.sym} 720 -140 0 1 {name=l20 lab=Q}
C {sky130_fd_pr/nfet_01v8.sym} 700 -80 0 0 {name=MN3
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
N 720 -80 760 -80 {lab=VSS}
C {devices/lab_pin.sym} 760 -80 0 1 {name=l21 lab=VSS}
N 720 -50 720 100 {lab=VSS}
N 900 -140 960 -140 {lab=QB}
C {devices/lab_pin.sym} 900 -140 0 0 {name=l22 lab=QB}
