v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {S SIDE NAND3} -40 -150 0 0 0.3 0.3 {}
T {F SIDE NAND3} 360 -150 0 0 0.3 0.3 {}
T {QUALIFIER NOR} 760 -150 0 0 0.3 0.3 {}
T {DUMMY NOR, loads the S side as the qualifier loads the F side} 1160 -150 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=S_IN}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=F_IN}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=S_BAR}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=F_BAR}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=CLR_B}
C {devices/iopin.sym} -400 -60 0 1 {name=p6 lab=VDD}
C {devices/iopin.sym} -400 380 0 1 {name=p7 lab=VSS}
C {devices/opin.sym} 1500 160 0 0 {name=p8 lab=HIT}
N -400 -60 20 -60 {lab=VDD}
N 20 -60 120 -60 {lab=VDD}
N 120 -60 220 -60 {lab=VDD}
N 220 -60 420 -60 {lab=VDD}
N 420 -60 520 -60 {lab=VDD}
N 520 -60 620 -60 {lab=VDD}
N 620 -60 820 -60 {lab=VDD}
N 820 -60 1220 -60 {lab=VDD}
N -400 380 20 380 {lab=VSS}
N 20 380 420 380 {lab=VSS}
N 420 380 820 380 {lab=VSS}
N 820 380 920 380 {lab=VSS}
N 920 380 1220 380 {lab=VSS}
N 1220 380 1320 380 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPS1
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
T {request pull-up, minimum: little coupling into the request} -40 -110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=S_IN}
C {devices/lab_pin.sym} 20 0 0 1 {name=l2 lab=VDD}
N 20 -60 20 -30 {lab=VDD}
N 20 30 20 60 {lab=so}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 0 0 0 {name=MPS2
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
T {cross-coupled; lvt lifts the metastable level above the qualifier's threshold} 60 -90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 80 0 0 0 {name=l3 lab=fo}
C {devices/lab_pin.sym} 120 0 0 1 {name=l4 lab=VDD}
N 120 -60 120 -30 {lab=VDD}
N 120 30 120 60 {lab=so}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPS3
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
T {held off; matches MPF3's load} 160 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 180 0 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 220 0 0 1 {name=l6 lab=VDD}
N 220 -60 220 -30 {lab=VDD}
N 220 30 220 60 {lab=so}
N 20 60 120 60 {lab=so}
N 120 60 220 60 {lab=so}
C {devices/lab_pin.sym} 220 60 0 1 {name=l42 lab=so}
N 20 60 20 90 {lab=so}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 120 0 0 {name=MNS1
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
model=nfet_01v8_lvt
spiceprefix=X
}
T {cross-coupled input on top, so both sides hold the same stack charge; lvt, or at ss, -40 C the stack waits for the request near the rail} 60 110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -20 120 0 0 {name=l7 lab=fo}
C {devices/lab_pin.sym} 20 120 0 1 {name=l8 lab=VSS}
N 20 150 20 190 {lab=s1}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MNS2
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
model=nfet_01v8
spiceprefix=X
}
T {request; 0.35 um2 with L=0.35 for matching} 60 210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -20 220 0 0 {name=l9 lab=S_IN}
C {devices/lab_pin.sym} 20 220 0 1 {name=l10 lab=VSS}
N 20 250 20 290 {lab=s2}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MNS3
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
model=nfet_01v8
spiceprefix=X
}
T {held on; matches MNF3} 60 310 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -20 320 0 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 20 320 0 1 {name=l12 lab=VSS}
N 20 350 20 380 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPF1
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
T {matches MPS1} 360 -110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 0 0 0 {name=l13 lab=F_IN}
C {devices/lab_pin.sym} 420 0 0 1 {name=l14 lab=VDD}
N 420 -60 420 -30 {lab=VDD}
N 420 30 420 60 {lab=fo}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 0 0 0 {name=MPF2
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
T {matches MPS2} 460 -90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 480 0 0 0 {name=l15 lab=so}
C {devices/lab_pin.sym} 520 0 0 1 {name=l16 lab=VDD}
N 520 -60 520 -30 {lab=VDD}
N 520 30 520 60 {lab=fo}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPF3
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
T {clear: holds fo high, so S wins first} 560 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 580 0 0 0 {name=l17 lab=CLR_B}
C {devices/lab_pin.sym} 620 0 0 1 {name=l18 lab=VDD}
N 620 -60 620 -30 {lab=VDD}
N 620 30 620 60 {lab=fo}
N 420 60 520 60 {lab=fo}
N 520 60 620 60 {lab=fo}
C {devices/lab_pin.sym} 620 60 0 1 {name=l43 lab=fo}
N 420 60 420 90 {lab=fo}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 120 0 0 {name=MNF1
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
model=nfet_01v8_lvt
spiceprefix=X
}
T {matches MNS1} 460 110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 120 0 0 {name=l19 lab=so}
C {devices/lab_pin.sym} 420 120 0 1 {name=l20 lab=VSS}
N 420 150 420 190 {lab=f1}
C {sky130_fd_pr/nfet_01v8.sym} 400 220 0 0 {name=MNF2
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
model=nfet_01v8
spiceprefix=X
}
T {matches MNS2} 460 210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 220 0 0 {name=l21 lab=F_IN}
C {devices/lab_pin.sym} 420 220 0 1 {name=l22 lab=VSS}
N 420 250 420 290 {lab=f2}
C {sky130_fd_pr/nfet_01v8.sym} 400 320 0 0 {name=MNF3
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
model=nfet_01v8
spiceprefix=X
}
T {clear; opens the F side stack while CLR is high} 460 310 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 320 0 0 {name=l23 lab=CLR_B}
C {devices/lab_pin.sym} 420 320 0 1 {name=l24 lab=VSS}
N 420 350 420 380 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPQ1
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
T {weak series pull-up puts the threshold near 0.7 V} 860 -30 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 780 0 0 0 {name=l25 lab=S_BAR}
C {devices/lab_pin.sym} 820 0 0 1 {name=l26 lab=VDD}
N 820 -60 820 -30 {lab=VDD}
N 820 30 820 70 {lab=hit_p}
C {sky130_fd_pr/pfet_01v8.sym} 800 100 0 0 {name=MPQ2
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
T {latch input away from the output} 860 90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 780 100 0 0 {name=l27 lab=fo}
C {devices/lab_pin.sym} 820 100 0 1 {name=l28 lab=VDD}
N 820 130 820 160 {lab=HIT}
N 820 160 820 190 {lab=HIT}
N 820 160 920 160 {lab=HIT}
N 920 160 920 190 {lab=HIT}
C {devices/lab_pin.sym} 920 160 0 1 {name=l41 lab=HIT}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 220 0 0 {name=MNQ1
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
model=nfet_01v8_lvt
spiceprefix=X
}
T {lvt against the weak pull-up} 720 260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 780 220 0 0 {name=l29 lab=fo}
C {devices/lab_pin.sym} 820 220 0 1 {name=l30 lab=VSS}
N 820 250 820 380 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 220 0 0 {name=MNQ2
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
T {minimum} 960 210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 880 220 0 0 {name=l31 lab=S_BAR}
C {devices/lab_pin.sym} 920 220 0 1 {name=l32 lab=VSS}
N 920 250 920 380 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPD1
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
T {matches MPQ1} 1260 -30 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l33 lab=F_BAR}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l34 lab=VDD}
N 1220 -60 1220 -30 {lab=VDD}
N 1220 30 1220 70 {lab=dummy_p}
C {sky130_fd_pr/pfet_01v8.sym} 1200 100 0 0 {name=MPD2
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
T {matches MPQ2} 1260 90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l35 lab=so}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l36 lab=VDD}
N 1220 130 1220 160 {lab=dummy}
N 1220 160 1220 190 {lab=dummy}
N 1220 160 1320 160 {lab=dummy}
N 1320 160 1320 190 {lab=dummy}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 220 0 0 {name=MND1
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
model=nfet_01v8_lvt
spiceprefix=X
}
T {matches MNQ1} 1120 260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1180 220 0 0 {name=l37 lab=so}
C {devices/lab_pin.sym} 1220 220 0 1 {name=l38 lab=VSS}
N 1220 250 1220 380 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 220 0 0 {name=MND2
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
T {matches MNQ2} 1360 210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1280 220 0 0 {name=l39 lab=F_BAR}
C {devices/lab_pin.sym} 1320 220 0 1 {name=l40 lab=VSS}
N 1320 250 1320 380 {lab=VSS}
