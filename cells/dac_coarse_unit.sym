v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
B 4 -80 -10 80 110 {}
B 5 -102.5 7.5 -97.5 12.5 {name=VG dir=in}
L 4 -100 10 -80 10 {}
T {VG} -75 4 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=VC dir=in}
L 4 -100 30 -80 30 {}
T {VC} -75 24 0 0 0.15 0.15 {}
B 5 -102.5 47.5 -97.5 52.5 {name=SELN dir=in}
L 4 -100 50 -80 50 {}
T {SELN} -75 44 0 0 0.15 0.15 {}
B 5 -102.5 67.5 -97.5 72.5 {name=DUMPN dir=in}
L 4 -100 70 -80 70 {}
T {DUMPN} -75 64 0 0 0.15 0.15 {}
B 5 -102.5 87.5 -97.5 92.5 {name=OFF dir=in}
L 4 -100 90 -80 90 {}
T {OFF} -75 84 0 0 0.15 0.15 {}
B 5 97.5 7.5 102.5 12.5 {name=OUT dir=out}
L 4 100 10 80 10 {}
T {OUT} 75 4 0 1 0.15 0.15 {}
B 5 97.5 27.5 102.5 32.5 {name=VDD dir=inout}
L 4 100 30 80 30 {}
T {VDD} 75 24 0 1 0.15 0.15 {}
B 5 97.5 47.5 102.5 52.5 {name=VSS dir=inout}
L 4 100 50 80 50 {}
T {VSS} 75 44 0 1 0.15 0.15 {}
T {@symname} 0 115 0 0 0.2 0.2 {hcenter=true}
