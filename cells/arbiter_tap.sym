v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
B 4 -80 -10 80 90 {}
B 5 -102.5 7.5 -97.5 12.5 {name=S dir=in}
L 4 -100 10 -80 10 {}
T {S} -75 4 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=F dir=in}
L 4 -100 30 -80 30 {}
T {F} -75 24 0 0 0.15 0.15 {}
B 5 -102.5 47.5 -97.5 52.5 {name=VDD dir=inout}
L 4 -100 50 -80 50 {}
T {VDD} -75 44 0 0 0.15 0.15 {}
B 5 -102.5 67.5 -97.5 72.5 {name=VSS dir=inout}
L 4 -100 70 -80 70 {}
T {VSS} -75 64 0 0 0.15 0.15 {}
B 5 97.5 7.5 102.5 12.5 {name=SB dir=out}
L 4 100 10 80 10 {}
T {SB} 75 4 0 1 0.15 0.15 {}
B 5 97.5 27.5 102.5 32.5 {name=FB dir=out}
L 4 100 30 80 30 {}
T {FB} 75 24 0 1 0.15 0.15 {}
B 5 97.5 47.5 102.5 52.5 {name=S2 dir=out}
L 4 100 50 80 50 {}
T {S2} 75 44 0 1 0.15 0.15 {}
B 5 97.5 67.5 102.5 72.5 {name=F2 dir=out}
L 4 100 70 80 70 {}
T {F2} 75 64 0 1 0.15 0.15 {}
T {@symname} 0 95 0 0 0.2 0.2 {hcenter=true}
