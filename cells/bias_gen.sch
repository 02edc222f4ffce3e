v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NMOS REPLICA: IIN SETS VBN} -140 -480 0 0 0.3 0.3 {}
T {MIRROR LEG: VBN SINKS IIN FROM THE PMOS REPLICA, WHICH SETS VBP} 520 -480 0 0 0.3 0.3 {}
T {Replicas at about 1:14 of a stage's mid-rail current, as long devices whose W/L was set in simulation (a W/L scaled from the stage at L=8 left the PMOS stage switch-limited).} -140 280 0 0 0.2 0.2 {}
T {Both legs carry IIN. The two instances are drawn as one common-centroid pair.} -140 310 0 0 0.2 0.2 {}
C {devices/iopin.sym} -340 -420 0 1 {name=p4 lab=VDD}
C {devices/iopin.sym} -340 -200 0 1 {name=p1 lab=IIN}
C {devices/iopin.sym} -340 220 0 1 {name=p5 lab=VSS}
C {devices/opin.sym} 1160 -80 0 0 {name=p2 lab=VBN}
C {devices/opin.sym} 1160 -40 0 0 {name=p3 lab=VBP}
N -340 -420 720 -420 {lab=VDD}
N -340 220 20 220 {lab=VSS}
N 20 220 720 220 {lab=VSS}
N -340 -200 -100 -200 {lab=IIN}
N -100 -200 20 -200 {lab=IIN}
N 20 -200 200 -200 {lab=IIN}
N 20 -200 20 -170 {lab=IIN}
N -100 -200 -100 -50 {lab=IIN}
N -100 -50 -20 -50 {lab=IIN}
C {sky130_fd_pr/nfet_01v8.sym} 0 -140 0 0 {name=MRN1
W=3.35
L=1.2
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
T {inner switch replica, held on; W/L 1:16 of MN1} 60 -150 0 0 0.2 0.2 {}
N -40 -140 -20 -140 {lab=VDD}
C {devices/lab_pin.sym} -40 -140 0 0 {name=l1 lab=VDD}
N 20 -140 60 -140 {lab=VSS}
C {devices/lab_pin.sym} 60 -140 0 1 {name=l2 lab=VSS}
N 20 -110 20 -95 {lab=na2}
N 20 -95 20 -80 {lab=na2}
C {devices/lab_pin.sym} 20 -95 0 1 {name=l3 lab=na2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -50 0 0 {name=MRN0
W=9.6
L=7.3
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
T {control replica, diode; 70 um2 so the two rings' replicas mismatch by little} 60 -60 0 0 0.2 0.2 {}
N 20 -50 60 -50 {lab=VSS}
C {devices/lab_pin.sym} 60 -50 0 1 {name=l4 lab=VSS}
N 20 -20 20 -5 {lab=na1}
N 20 -5 20 10 {lab=na1}
C {devices/lab_pin.sym} 20 -5 0 1 {name=l5 lab=na1}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=MRN2
W=3.35
L=1.2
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
T {outer switch replica, as MRN1} 60 30 0 0 0.2 0.2 {}
N -40 40 -20 40 {lab=VDD}
C {devices/lab_pin.sym} -40 40 0 0 {name=l6 lab=VDD}
N 20 40 60 40 {lab=VSS}
C {devices/lab_pin.sym} 60 40 0 1 {name=l7 lab=VSS}
N 20 70 20 220 {lab=VSS}
N 200 -200 200 -170 {lab=IIN}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 -140 0 0 {name=RN
L=1.1
model=res_high_po_0p35
spiceprefix=X
mult=1
}
T {1 kohm: filters the replica's noise, adds little to the settling} 240 -170 0 0 0.2 0.2 {}
N 160 -140 180 -140 {lab=VSS}
C {devices/lab_pin.sym} 160 -140 0 0 {name=l8 lab=VSS}
N 200 -110 200 -80 {lab=VBN}
N 200 -80 240 -80 {lab=VBN}
C {devices/lab_pin.sym} 240 -80 0 1 {name=l9 lab=VBN}
N 200 -80 200 -50 {lab=VBN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -20 0 0 {name=CN
model=cap_mim_m3_1
W=45
L=45
MF=1
spiceprefix=X
}
T {4 pF MIM: the launch charge is cancelled at its source (cs_nand), so the cap is sized for settling: VBN tau near 50 ns} 240 -30 0 0 0.2 0.2 {}
N 200 10 200 40 {lab=VSS}
C {devices/lab_pin.sym} 200 40 0 1 {name=l10 lab=VSS}
N 720 -420 720 -390 {lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -360 0 0 {name=MRP2
W=4.3
L=2.8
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
T {outer switch replica, held on; W/L 1:16 of MP2} 780 -370 0 0 0.2 0.2 {}
N 660 -360 680 -360 {lab=VSS}
C {devices/lab_pin.sym} 660 -360 0 0 {name=l11 lab=VSS}
N 720 -360 760 -360 {lab=VDD}
C {devices/lab_pin.sym} 760 -360 0 1 {name=l12 lab=VDD}
N 720 -330 720 -315 {lab=pa1}
N 720 -315 720 -300 {lab=pa1}
C {devices/lab_pin.sym} 720 -315 0 1 {name=l13 lab=pa1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -270 0 0 {name=MRP0
W=28.5
L=4.6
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
T {control replica, diode; 131 um2; W/L sets rising and falling stage delays alike} 780 -280 0 0 0.2 0.2 {}
N 720 -270 760 -270 {lab=VDD}
C {devices/lab_pin.sym} 760 -270 0 1 {name=l14 lab=VDD}
N 720 -240 720 -225 {lab=pa2}
N 720 -225 720 -210 {lab=pa2}
C {devices/lab_pin.sym} 720 -225 0 1 {name=l15 lab=pa2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -180 0 0 {name=MRP1
W=4.3
L=2.8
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
T {inner switch replica, as MRP2} 780 -190 0 0 0.2 0.2 {}
N 660 -180 680 -180 {lab=VSS}
C {devices/lab_pin.sym} 660 -180 0 0 {name=l16 lab=VSS}
N 720 -180 760 -180 {lab=VDD}
C {devices/lab_pin.sym} 760 -180 0 1 {name=l17 lab=VDD}
N 720 -150 720 -130 {lab=vbpd}
N 720 -130 720 -110 {lab=vbpd}
N 680 -270 600 -270 {lab=vbpd}
N 600 -270 600 -200 {lab=vbpd}
N 600 -200 600 -130 {lab=vbpd}
C {devices/lab_pin.sym} 600 -200 0 0 {name=l29 lab=vbpd}
N 600 -130 720 -130 {lab=vbpd}
N 720 -130 900 -130 {lab=vbpd}
C {sky130_fd_pr/nfet_01v8.sym} 700 -80 0 0 {name=MMN1
W=3.35
L=1.2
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
T {mirror stack alike the NMOS replica} 780 -90 0 0 0.2 0.2 {}
N 660 -80 680 -80 {lab=VDD}
C {devices/lab_pin.sym} 660 -80 0 0 {name=l18 lab=VDD}
N 720 -80 760 -80 {lab=VSS}
C {devices/lab_pin.sym} 760 -80 0 1 {name=l19 lab=VSS}
N 720 -50 720 -35 {lab=nb2}
N 720 -35 720 -20 {lab=nb2}
C {devices/lab_pin.sym} 720 -35 0 1 {name=l20 lab=nb2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 10 0 0 {name=MMN0
W=9.6
L=7.3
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
T {mirror control, equal to MRN0 and interdigitated with it} 780 0 0 0 0.2 0.2 {}
N 660 10 680 10 {lab=VBN}
C {devices/lab_pin.sym} 660 10 0 0 {name=l21 lab=VBN}
N 720 10 760 10 {lab=VSS}
C {devices/lab_pin.sym} 760 10 0 1 {name=l22 lab=VSS}
N 720 40 720 55 {lab=nb1}
N 720 55 720 70 {lab=nb1}
C {devices/lab_pin.sym} 720 55 0 1 {name=l23 lab=nb1}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=MMN2
W=3.35
L=1.2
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
T {as MRN2} 780 90 0 0 0.2 0.2 {}
N 660 100 680 100 {lab=VDD}
C {devices/lab_pin.sym} 660 100 0 0 {name=l24 lab=VDD}
N 720 100 760 100 {lab=VSS}
C {devices/lab_pin.sym} 760 100 0 1 {name=l25 lab=VSS}
N 720 130 720 220 {lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 -100 0 0 {name=RP
L=1.1
model=res_high_po_0p35
spiceprefix=X
mult=1
}
T {as RN} 940 -130 0 0 0.2 0.2 {}
N 860 -100 880 -100 {lab=VSS}
C {devices/lab_pin.sym} 860 -100 0 0 {name=l26 lab=VSS}
N 900 -70 900 -40 {lab=VBP}
N 900 -40 1160 -40 {lab=VBP}
N 900 -40 900 -10 {lab=VBP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 20 0 0 {name=CP
model=cap_mim_m3_1
W=39
L=39
MF=1
spiceprefix=X
}
T {3 pF MIM to VDD, where the PMOS sources sit; the degenerated PMOS diode is about 3x the NMOS impedance, so less C than VBN keeps the VBP tail under 250 ns at ss} 940 10 0 0 0.2 0.2 {}
N 900 50 900 80 {lab=VDD}
C {devices/lab_pin.sym} 900 80 0 1 {name=l27 lab=VDD}
N 1100 -80 1160 -80 {lab=VBN}
C {devices/lab_pin.sym} 1100 -80 0 0 {name=l28 lab=VBN}
