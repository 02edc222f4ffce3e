v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {IN takes IC_COPY into MDIODE; the units' sum comes back into MSUM, and MOUT gives IF} -300 -160 0 0 0.25 0.25 {}
C {devices/iopin.sym} -300 -100 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} -300 -60 0 0 {name=p2 lab=SUM}
C {devices/opin.sym} 700 -100 0 0 {name=p3 lab=IF}
C {devices/iopin.sym} 700 -60 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} 700 -20 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=MDIODE
W=83.33
L=4
nf=21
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
T {20.83 unit widths in fingers of the unit width, so a unit is 4.8 % of IC_COPY; L=4 keeps IC_COPY's gate load small (see the unit)} 80 100 0 0 0.2 0.2 {}
N 20 60 20 90 {lab=IN}
N -60 60 20 60 {lab=IN}
N -60 60 -60 120 {lab=IN}
N -60 120 -20 120 {lab=IN}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=IN}
N 20 30 20 60 {lab=IN}
N 20 120 50 120 {lab=VSS}
C {devices/lab_pin.sym} 50 120 0 1 {name=l2 sig_type=std_logic lab=VSS}
N 20 150 20 180 {lab=VSS}
C {devices/lab_pin.sym} 20 180 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=MSUM
W=32
L=4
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
T {W/L 8 at L=4: 1.5 pF on SUM, a quarter of the first cut's, so a fine step settles within 100 ns} 380 -20 0 0 0.2 0.2 {}
N 320 -60 320 -30 {lab=VDD}
C {devices/lab_pin.sym} 320 -60 0 0 {name=l4 sig_type=std_logic lab=VDD}
N 320 0 350 0 {lab=VDD}
C {devices/lab_pin.sym} 350 0 0 1 {name=l5 sig_type=std_logic lab=VDD}
N 320 30 320 60 {lab=SUM}
N 240 60 320 60 {lab=SUM}
N 240 0 240 60 {lab=SUM}
N 240 0 280 0 {lab=SUM}
N 320 60 320 90 {lab=SUM}
C {devices/lab_pin.sym} 320 90 0 0 {name=l6 sig_type=std_logic lab=SUM}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 0 0 0 {name=MOUT
W=12.3
L=4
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
T {1.8 % of IC_COPY a step, 0.45 to 0.51 % of IC_S over the corners (12.3, not 11.2, which gave 0.39 to 0.41 % at ss)} 580 -20 0 0 0.2 0.2 {}
N 520 -60 520 -30 {lab=VDD}
C {devices/lab_pin.sym} 520 -60 0 0 {name=l7 sig_type=std_logic lab=VDD}
N 520 0 550 0 {lab=VDD}
C {devices/lab_pin.sym} 550 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
N 440 0 480 0 {lab=SUM}
C {devices/lab_pin.sym} 440 0 0 0 {name=l9 sig_type=std_logic lab=SUM}
N 520 30 520 60 {lab=IF}
C {devices/lab_pin.sym} 520 60 0 0 {name=l10 sig_type=std_logic lab=IF}
