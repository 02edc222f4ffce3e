v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VN is the gate line of the IC_COPY diode, OUT the PMOS sum diode, F high turns the unit on} -300 -160 0 0 0.25 0.25 {}
C {devices/ipin.sym} -300 -100 0 0 {name=p1 lab=VN}
C {devices/ipin.sym} -300 -60 0 0 {name=p2 lab=F}
C {devices/opin.sym} 400 -100 0 0 {name=p3 lab=OUT}
C {devices/iopin.sym} 400 -60 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MSW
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
T {smallest switch, it carries 0.5 uA at most} 80 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=MSNK
W=4
L=4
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
T {one finger of the diode's width, so the ratio holds over corners; 4/4, not 8/8: a quarter of the gate area on IC_COPY, whose charge kick at a fine MSB step took 0.6 us to settle at ff; with a unit always on, 8/8 left 0.27 beats at ff and 2/2 0.23 at tt (settle bench)} 80 100 0 0 0.2 0.2 {}
N 20 -60 20 -30 {lab=OUT}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l1 sig_type=std_logic lab=OUT}
N -60 0 -20 0 {lab=F}
C {devices/lab_pin.sym} -60 0 0 0 {name=l2 sig_type=std_logic lab=F}
N 20 0 50 0 {lab=VSS}
C {devices/lab_pin.sym} 50 0 0 1 {name=l3 sig_type=std_logic lab=VSS}
N 20 30 20 90 {lab=y}
C {devices/lab_pin.sym} 20 60 0 1 {name=l4 sig_type=std_logic lab=y}
N -60 120 -20 120 {lab=VN}
C {devices/lab_pin.sym} -60 120 0 0 {name=l5 sig_type=std_logic lab=VN}
N 20 120 50 120 {lab=VSS}
C {devices/lab_pin.sym} 50 120 0 1 {name=l6 sig_type=std_logic lab=VSS}
N 20 150 20 180 {lab=VSS}
C {devices/lab_pin.sym} 20 180 0 0 {name=l7 sig_type=std_logic lab=VSS}
