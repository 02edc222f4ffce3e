v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {S PATH} -60 -150 0 0 0.3 0.3 {}
T {F PATH} -60 250 0 0 0.3 0.3 {}
C {devices/ipin.sym} -300 60 0 0 {name=p1 lab=S}
C {devices/ipin.sym} -300 460 0 0 {name=p2 lab=F}
C {devices/iopin.sym} -300 -60 0 1 {name=p3 lab=VDD}
C {devices/iopin.sym} -300 180 0 1 {name=p4 lab=VSS}
C {devices/opin.sym} 560 60 0 0 {name=p5 lab=SB}
C {devices/opin.sym} 560 120 0 0 {name=p6 lab=S2}
C {devices/opin.sym} 560 460 0 0 {name=p7 lab=FB}
C {devices/opin.sym} 560 520 0 0 {name=p8 lab=F2}
N -300 60 -20 60 {lab=S}
N -300 -60 20 -60 {lab=VDD}
N 20 -60 220 -60 {lab=VDD}
N -300 180 20 180 {lab=VSS}
N 20 180 220 180 {lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MPS1
W=3
L=0.4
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
T {1.2 um2; L=0.4: SB must rise while the tap is near mid-rail at ss, -40 C, or the steeper fast edge wins early} -250 -30 0 0 0.2 0.2 {}
N 20 -60 20 -30 {lab=VDD}
N 20 0 60 0 {lab=VDD}
C {devices/lab_pin.sym} 60 0 0 1 {name=l1 lab=VDD}
N -20 0 -20 60 {lab=S}
N -20 60 -20 120 {lab=S}
N 20 30 20 60 {lab=SB}
N 20 60 20 90 {lab=SB}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=MNS1
W=1.5
L=0.5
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
T {0.75 um2; L=0.5 against crowbar; every um2 here loads the tap} -250 130 0 0 0.2 0.2 {}
N 20 150 20 180 {lab=VSS}
N 20 120 60 120 {lab=VSS}
C {devices/lab_pin.sym} 60 120 0 1 {name=l2 lab=VSS}
N 20 60 100 60 {lab=SB}
N 100 60 180 60 {lab=SB}
C {devices/lab_pin.sym} 100 60 0 0 {name=l11 lab=SB}
N 180 0 180 60 {lab=SB}
N 180 60 180 120 {lab=SB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=MPS2
W=1.5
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
T {lvt keeps its trip point near mid-supply at ss} 250 -30 0 0 0.2 0.2 {}
N 220 -60 220 -30 {lab=VDD}
N 220 0 260 0 {lab=VDD}
C {devices/lab_pin.sym} 260 0 0 1 {name=l3 lab=VDD}
N 220 30 220 60 {lab=S2}
N 220 60 220 90 {lab=S2}
C {sky130_fd_pr/nfet_01v8.sym} 200 120 0 0 {name=MNS2
W=0.75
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
T {L=0.35: the kit's minimum length mismatches about four times worse} 250 130 0 0 0.2 0.2 {}
N 220 150 220 180 {lab=VSS}
N 220 120 260 120 {lab=VSS}
C {devices/lab_pin.sym} 260 120 0 1 {name=l4 lab=VSS}
N 220 60 440 60 {lab=S2}
N 440 60 440 120 {lab=S2}
N 440 120 560 120 {lab=S2}
N -300 460 -20 460 {lab=F}
C {devices/lab_pin.sym} -100 340 0 0 {name=l5 lab=VDD}
N -100 340 20 340 {lab=VDD}
N 20 340 220 340 {lab=VDD}
C {devices/lab_pin.sym} -100 580 0 0 {name=l6 lab=VSS}
N -100 580 20 580 {lab=VSS}
N 20 580 220 580 {lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=MPF1
W=3
L=0.4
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
T {matches MPS1} -250 370 0 0 0.2 0.2 {}
N 20 340 20 370 {lab=VDD}
N 20 400 60 400 {lab=VDD}
C {devices/lab_pin.sym} 60 400 0 1 {name=l7 lab=VDD}
N -20 400 -20 460 {lab=F}
N -20 460 -20 520 {lab=F}
N 20 430 20 460 {lab=FB}
N 20 460 20 490 {lab=FB}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MNF1
W=1.5
L=0.5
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
T {matches MNS1} -250 530 0 0 0.2 0.2 {}
N 20 550 20 580 {lab=VSS}
N 20 520 60 520 {lab=VSS}
C {devices/lab_pin.sym} 60 520 0 1 {name=l8 lab=VSS}
N 20 460 100 460 {lab=FB}
N 100 460 180 460 {lab=FB}
C {devices/lab_pin.sym} 100 460 0 0 {name=l12 lab=FB}
N 180 400 180 460 {lab=FB}
N 180 460 180 520 {lab=FB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 400 0 0 {name=MPF2
W=1.5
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
T {matches MPS2} 250 370 0 0 0.2 0.2 {}
N 220 340 220 370 {lab=VDD}
N 220 400 260 400 {lab=VDD}
C {devices/lab_pin.sym} 260 400 0 1 {name=l9 lab=VDD}
N 220 430 220 460 {lab=F2}
N 220 460 220 490 {lab=F2}
C {sky130_fd_pr/nfet_01v8.sym} 200 520 0 0 {name=MNF2
W=0.75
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
T {matches MNS2} 250 530 0 0 0.2 0.2 {}
N 220 550 220 580 {lab=VSS}
N 220 520 260 520 {lab=VSS}
C {devices/lab_pin.sym} 260 520 0 1 {name=l10 lab=VSS}
N 220 460 440 460 {lab=F2}
N 440 460 440 520 {lab=F2}
N 440 520 560 520 {lab=F2}
C {sky130_fd_pr/nfet_01v8.sym} 100 660 0 0 {name=MCF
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
T {skew, F side only: a minimum nfet gate on FB holds the F requests back by the few ps that the fast ring's steeper edges gain, so a tie at mid-rail sits near zero lag at every corner} -250 700 0 0 0.2 0.2 {}
N 60 660 80 660 {lab=FB}
C {devices/lab_pin.sym} 60 660 0 0 {name=l13 lab=FB}
N 120 620 120 630 {lab=VSS}
C {devices/lab_pin.sym} 120 620 0 0 {name=l14 lab=VSS}
N 120 690 120 700 {lab=VSS}
C {devices/lab_pin.sym} 120 700 0 0 {name=l15 lab=VSS}
N 120 660 160 660 {lab=VSS}
C {devices/lab_pin.sym} 160 660 0 1 {name=l16 lab=VSS}
