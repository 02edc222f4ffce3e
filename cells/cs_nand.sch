v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PULL-UP: SWITCH, CONTROL, SWITCH} 120 -420 0 0 0.3 0.3 {}
T {PULL-DOWN: SWITCH, EN SWITCH, CONTROL, SWITCH} 120 340 0 0 0.3 0.3 {}
T {PARK PULL-UP} 440 -420 0 0 0.3 0.3 {}
T {STACK KEEPERS} 740 -420 0 0 0.3 0.3 {}
T {EN BUFFER AND LAUNCH CHARGE DUMMIES} 1140 -420 0 0 0.3 0.3 {}
T {At rest the control device and n1 sit at VSS below the open EN switch, as in a stage whose output is high,} 120 400 0 0 0.2 0.2 {}
T {so the controls draw no charge from VBN at launch; the dummies take up what the running wavefront draws.} 120 425 0 0 0.2 0.2 {}
C {devices/iopin.sym} -340 -400 0 1 {name=p5 lab=VDD}
C {devices/ipin.sym} -340 -90 0 0 {name=p1 lab=IN}
C {devices/ipin.sym} -340 -240 0 0 {name=p4 lab=VBP}
C {devices/ipin.sym} -340 150 0 0 {name=p3 lab=VBN}
C {devices/iopin.sym} -340 310 0 1 {name=p6 lab=VSS}
C {devices/ipin.sym} -340 -30 0 0 {name=p7 lab=EN}
C {devices/opin.sym} 560 -90 0 0 {name=p2 lab=OUT}
N -340 -400 20 -400 {lab=VDD}
N 20 -400 20 -360 {lab=VDD}
N -340 310 20 310 {lab=VSS}
N 20 270 20 310 {lab=VSS}
N -340 -90 -100 -90 {lab=IN}
N -100 -330 -100 -150 {lab=IN}
N -100 -150 -100 -90 {lab=IN}
N -100 -90 -100 -30 {lab=IN}
N -100 -30 -100 240 {lab=IN}
N -100 -30 -20 -30 {lab=IN}
N -100 -330 -20 -330 {lab=IN}
N -100 -150 -20 -150 {lab=IN}
N -60 60 -20 60 {lab=EN}
C {devices/lab_pin.sym} -60 60 0 0 {name=l46 lab=EN}
N -100 240 -20 240 {lab=IN}
N -340 -30 -260 -30 {lab=EN}
C {devices/lab_pin.sym} -260 -30 0 1 {name=l47 lab=EN}
N -340 -240 -20 -240 {lab=VBP}
N -340 150 -20 150 {lab=VBN}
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
N 20 0 20 15 {lab=n3}
N 20 15 20 30 {lab=n3}
C {devices/lab_pin.sym} 20 15 0 1 {name=l11 lab=n3}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 2 1 {name=MNE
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
T {EN switch between the inner switch and the control, as MN1: open at rest, so the control rests fully on at VSS; on while the ring runs} 120 50 0 0 0.2 0.2 {}
N 20 60 60 60 {lab=VSS}
C {devices/lab_pin.sym} 60 60 0 1 {name=l5 lab=VSS}
N 20 90 20 105 {lab=n2}
N 20 105 20 120 {lab=n2}
C {devices/lab_pin.sym} 20 105 0 1 {name=l12 lab=n2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 150 0 0 {name=MN0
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
T {control, as in cs_inv: 16 um2, L=0.82 for the falling-edge sigma at ss} 120 140 0 0 0.2 0.2 {}
N 20 150 60 150 {lab=VSS}
C {devices/lab_pin.sym} 60 150 0 1 {name=l6 lab=VSS}
N 20 180 20 195 {lab=n1}
N 20 195 20 210 {lab=n1}
C {devices/lab_pin.sym} 20 195 0 1 {name=l7 lab=n1}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=MN2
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
T {outer switch, as MN1; IN carries the same four switch gates as every other tap} 120 230 0 0 0.2 0.2 {}
N 20 240 60 240 {lab=VSS}
C {devices/lab_pin.sym} 60 240 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -150 0 0 {name=MPE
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
T {park pull-up, unstarved: tap 0 returns high as fast as a stage edge at any ring phase, also at ss; standard Vt, so it is off before MNE conducts at launch; the same drain sits on every other tap as MPD in cs_inv} 440 -230 0 0 0.2 0.2 {}
N 420 -180 420 -200 {lab=VDD}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l13 lab=VDD}
N 420 -150 460 -150 {lab=VDD}
C {devices/lab_pin.sym} 460 -150 0 1 {name=l14 lab=VDD}
N 420 -120 420 -90 {lab=OUT}
N 340 -150 380 -150 {lab=EN}
C {devices/lab_pin.sym} 340 -150 0 0 {name=l15 lab=EN}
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
T {as in cs_inv: holds p1 at VDD while OUT is low} 900 -340 0 0 0.2 0.2 {}
N 820 -360 820 -400 {lab=VDD}
C {devices/lab_pin.sym} 820 -400 0 1 {name=l16 lab=VDD}
N 820 -330 860 -330 {lab=VDD}
C {devices/lab_pin.sym} 860 -330 0 1 {name=l17 lab=VDD}
N 820 -300 820 -270 {lab=p1}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l18 lab=p1}
N 740 -330 780 -330 {lab=OUT}
C {devices/lab_pin.sym} 740 -330 0 0 {name=l19 lab=OUT}
C {sky130_fd_pr/nfet_01v8.sym} 800 240 0 0 {name=MKN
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
T {as in cs_inv: holds n1 at VSS while OUT is high, so the whole stack rests at VSS} 900 230 0 0 0.2 0.2 {}
N 820 210 820 180 {lab=n1}
C {devices/lab_pin.sym} 820 180 0 1 {name=l20 lab=n1}
N 820 240 860 240 {lab=VSS}
C {devices/lab_pin.sym} 860 240 0 1 {name=l21 lab=VSS}
N 820 270 820 310 {lab=VSS}
C {devices/lab_pin.sym} 820 310 0 1 {name=l22 lab=VSS}
N 740 240 780 240 {lab=OUT}
C {devices/lab_pin.sym} 740 240 0 0 {name=l23 lab=OUT}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -240 0 0 {name=MBP
W=1.3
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
T {small: adds about 3 fF to EN} 1260 -290 0 0 0.2 0.2 {}
N 1220 -270 1220 -300 {lab=VDD}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l24 lab=VDD}
N 1220 -240 1260 -240 {lab=VDD}
C {devices/lab_pin.sym} 1260 -240 0 1 {name=l25 lab=VDD}
N 1140 -240 1180 -240 {lab=EN}
C {devices/lab_pin.sym} 1140 -240 0 0 {name=l26 lab=EN}
N 1220 -210 1220 -195 {lab=enb}
N 1220 -195 1220 -180 {lab=enb}
C {devices/lab_pin.sym} 1220 -195 0 1 {name=l27 lab=enb}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -150 0 0 {name=MBN
W=0.65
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
N 1220 -150 1260 -150 {lab=VSS}
C {devices/lab_pin.sym} 1260 -150 0 1 {name=l28 lab=VSS}
N 1220 -120 1220 -90 {lab=VSS}
C {devices/lab_pin.sym} 1220 -90 0 1 {name=l29 lab=VSS}
N 1140 -150 1180 -150 {lab=EN}
C {devices/lab_pin.sym} 1140 -150 0 0 {name=l30 lab=EN}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -240 0 0 {name=MCP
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
T {drives the PMOS dummy's channel} 1560 -290 0 0 0.2 0.2 {}
N 1520 -270 1520 -300 {lab=VDD}
C {devices/lab_pin.sym} 1520 -300 0 1 {name=l31 lab=VDD}
N 1520 -240 1560 -240 {lab=VDD}
C {devices/lab_pin.sym} 1560 -240 0 1 {name=l32 lab=VDD}
N 1440 -240 1480 -240 {lab=enb}
C {devices/lab_pin.sym} 1440 -240 0 0 {name=l33 lab=enb}
N 1520 -210 1520 -195 {lab=enp}
N 1520 -195 1520 -180 {lab=enp}
C {devices/lab_pin.sym} 1520 -195 0 1 {name=l34 lab=enp}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -150 0 0 {name=MCN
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
N 1520 -150 1560 -150 {lab=VSS}
C {devices/lab_pin.sym} 1560 -150 0 1 {name=l35 lab=VSS}
N 1520 -120 1520 -90 {lab=VSS}
C {devices/lab_pin.sym} 1520 -90 0 1 {name=l36 lab=VSS}
N 1440 -150 1480 -150 {lab=enb}
C {devices/lab_pin.sym} 1440 -150 0 0 {name=l37 lab=enb}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 60 0 0 {name=MXN
W=4.1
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
T {NMOS charge dummy, a control-type gate on VBN with its channel on enb: inverted at rest, empty while the ring runs; W set in simulation to the charge the running controls give back to VBN, then scaled with the control device to 4.1/0.82} 1260 10 0 0 0.2 0.2 {}
N 1220 30 1220 0 {lab=enb}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l38 lab=enb}
N 1220 90 1220 120 {lab=enb}
C {devices/lab_pin.sym} 1220 120 0 1 {name=l39 lab=enb}
N 1220 60 1260 60 {lab=VSS}
C {devices/lab_pin.sym} 1260 60 0 1 {name=l40 lab=VSS}
N 1140 60 1180 60 {lab=VBN}
C {devices/lab_pin.sym} 1140 60 0 0 {name=l41 lab=VBN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 60 0 0 {name=MXP
W=17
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
T {PMOS charge dummy on VBP, channel on enp: empty at rest, inverted while the ring runs; W set in simulation to the charge the running controls take from VBP} 1560 10 0 0 0.2 0.2 {}
N 1520 30 1520 0 {lab=enp}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l42 lab=enp}
N 1520 90 1520 120 {lab=enp}
C {devices/lab_pin.sym} 1520 120 0 1 {name=l43 lab=enp}
N 1520 60 1560 60 {lab=VDD}
C {devices/lab_pin.sym} 1560 60 0 1 {name=l44 lab=VDD}
N 1440 60 1480 60 {lab=VBP}
C {devices/lab_pin.sym} 1440 60 0 0 {name=l45 lab=VBP}
