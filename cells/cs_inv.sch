v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PULL-UP: SWITCH, CONTROL, SWITCH} 120 -420 0 0 0.3 0.3 {}
T {PULL-DOWN: SWITCH, CONTROL, SWITCH} 120 240 0 0 0.3 0.3 {}
C {devices/iopin.sym} -340 -400 0 1 {name=p5 lab=VDD}
C {devices/ipin.sym} -340 -90 0 0 {name=p1 lab=IN}
C {devices/ipin.sym} -340 -240 0 0 {name=p4 lab=VBP}
C {devices/ipin.sym} -340 60 0 0 {name=p3 lab=VBN}
C {devices/iopin.sym} -340 220 0 1 {name=p6 lab=VSS}
C {devices/opin.sym} 560 -90 0 0 {name=p2 lab=OUT}
N -340 -400 20 -400 {lab=VDD}
N 20 -400 20 -360 {lab=VDD}
N -340 220 20 220 {lab=VSS}
N 20 180 20 220 {lab=VSS}
N -340 -90 -100 -90 {lab=IN}
N -100 -330 -100 -150 {lab=IN}
N -100 -150 -100 -90 {lab=IN}
N -100 -90 -100 -30 {lab=IN}
N -100 -30 -100 150 {lab=IN}
N -100 -330 -20 -330 {lab=IN}
N -100 -150 -20 -150 {lab=IN}
N -100 -30 -20 -30 {lab=IN}
N -100 150 -20 150 {lab=IN}
N -60 -240 -20 -240 {lab=VBP}
C {devices/lab_pin.sym} -60 -240 0 0 {name=l7 lab=VBP}
N -60 60 -20 60 {lab=VBN}
C {devices/lab_pin.sym} -60 60 0 0 {name=l8 lab=VBN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -330 0 0 {name=MP2
W=8.6
L=0.35
nf=2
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
T {outer switch, 3 um2; shared drain on p1} 120 -340 0 0 0.2 0.2 {}
N 20 -330 60 -330 {lab=VDD}
C {devices/lab_pin.sym} 60 -330 0 1 {name=l1 lab=VDD}
N 20 -300 20 -285 {lab=p1}
N 20 -285 20 -270 {lab=p1}
C {devices/lab_pin.sym} 20 -285 0 1 {name=l9 lab=p1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -240 0 0 {name=MP0
W=34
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
T {control, 17 um2 for the stage-pair sigma; L=0.5 keeps it saturated, so the rising edge follows VBP} 120 -250 0 0 0.2 0.2 {}
N 20 -240 60 -240 {lab=VDD}
C {devices/lab_pin.sym} 60 -240 0 1 {name=l2 lab=VDD}
N 20 -210 20 -195 {lab=p2}
N 20 -195 20 -180 {lab=p2}
C {devices/lab_pin.sym} 20 -195 0 1 {name=l10 lab=p2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -150 2 1 {name=MP1
W=12
L=0.35
nf=3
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
T {inner switch, 4.2 um2: lvt PMOS match worst in the kit, and its threshold sets the rising-edge sigma at ss; larger loads every tap} 120 -160 0 0 0.2 0.2 {}
N 20 -150 60 -150 {lab=VDD}
C {devices/lab_pin.sym} 60 -150 0 1 {name=l3 lab=VDD}
N 20 -120 20 -90 {lab=OUT}
N 20 -90 20 -60 {lab=OUT}
N 20 -90 420 -90 {lab=OUT}
N 420 -90 560 -90 {lab=OUT}
C {sky130_fd_pr/nfet_01v8.sym} 0 -30 2 1 {name=MN1
W=6.7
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
T {inner switch, 1 um2; standard Vt, so rise and fall LSB drift alike over corners} 120 -40 0 0 0.2 0.2 {}
N 20 -30 60 -30 {lab=VSS}
C {devices/lab_pin.sym} 60 -30 0 1 {name=l4 lab=VSS}
N 20 0 20 15 {lab=n2}
N 20 15 20 30 {lab=n2}
C {devices/lab_pin.sym} 20 15 0 1 {name=l11 lab=n2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 60 0 0 {name=MN0
W=20
L=0.82
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {control, 16 um2; L=0.82: its current mismatch goes as 1/L, which sets the falling-edge sigma at ss; longer drains share more charge (tracking)} 120 50 0 0 0.2 0.2 {}
N 20 60 60 60 {lab=VSS}
C {devices/lab_pin.sym} 60 60 0 1 {name=l5 lab=VSS}
N 20 90 20 105 {lab=n1}
N 20 105 20 120 {lab=n1}
C {devices/lab_pin.sym} 20 105 0 1 {name=l12 lab=n1}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MN2
W=6.7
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
T {outer switch, as MN1} 120 140 0 0 0.2 0.2 {}
N 20 150 60 150 {lab=VSS}
C {devices/lab_pin.sym} 60 150 0 1 {name=l6 lab=VSS}
T {TAP-LOAD DUMMY} 440 240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -150 0 0 {name=MPD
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
model=pfet_01v8
spiceprefix=X
}
T {held off; its drain loads OUT as the launch stage's park pull-up loads tap 0, so all taps match} 500 -160 0 0 0.2 0.2 {}
N 420 -180 420 -200 {lab=VDD}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l13 lab=VDD}
N 420 -150 460 -150 {lab=VDD}
C {devices/lab_pin.sym} 460 -150 0 1 {name=l14 lab=VDD}
N 420 -120 420 -90 {lab=OUT}
N 340 -150 380 -150 {lab=VDD}
C {devices/lab_pin.sym} 340 -150 0 0 {name=l15 lab=VDD}
T {STACK KEEPERS} 840 240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -330 0 0 {name=MKP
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
model=pfet_01v8
spiceprefix=X
}
T {holds p1 at VDD while OUT is low; at the control's source, so it never bypasses MP0. A park runt or a coupling boost then leaves no charge on the stack for the next launch} 900 -340 0 0 0.2 0.2 {}
N 820 -360 820 -400 {lab=VDD}
C {devices/lab_pin.sym} 820 -400 0 1 {name=l16 lab=VDD}
N 820 -330 860 -330 {lab=VDD}
C {devices/lab_pin.sym} 860 -330 0 1 {name=l17 lab=VDD}
N 820 -300 820 -270 {lab=p1}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l18 lab=p1}
N 740 -330 780 -330 {lab=OUT}
C {devices/lab_pin.sym} 740 -330 0 0 {name=l19 lab=OUT}
C {sky130_fd_pr/nfet_01v8.sym} 800 150 0 0 {name=MKN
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
T {holds n1 at VSS while OUT is high; as MKP, at the control's source} 900 140 0 0 0.2 0.2 {}
N 820 120 820 90 {lab=n1}
C {devices/lab_pin.sym} 820 90 0 1 {name=l20 lab=n1}
N 820 150 860 150 {lab=VSS}
C {devices/lab_pin.sym} 860 150 0 1 {name=l21 lab=VSS}
N 820 180 820 220 {lab=VSS}
C {devices/lab_pin.sym} 820 220 0 1 {name=l22 lab=VSS}
N 740 150 780 150 {lab=OUT}
C {devices/lab_pin.sym} 740 150 0 0 {name=l23 lab=OUT}
