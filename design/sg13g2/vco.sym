v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 177.5 2.5 182.5 {name=VSS dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=IBIAS dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=INJENB dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=INJP dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=INJN dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=INJDP dir=in}
B 5 -102.5 137.5 -97.5 142.5 {name=INJDN dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=IP dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=IN dir=out}
B 5 97.5 17.5 102.5 22.5 {name=QP dir=out}
B 5 97.5 57.5 102.5 62.5 {name=QN dir=out}
P 4 5 -80 -100 80 -100 80 160 -80 160 -80 -100 {}
L 4 -100 -60 -80 -60 {}
T {IBIAS} -75 -66 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
T {INJENB} -75 -26 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {INJP} -75 14 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
T {INJN} -75 54 0 0 0.2 0.2 {}
L 4 -100 100 -80 100 {}
T {INJDP} -75 94 0 0 0.2 0.2 {}
L 4 -100 140 -80 140 {}
T {INJDN} -75 134 0 0 0.2 0.2 {}
L 4 80 -60 100 -60 {}
T {IP} 75 -66 0 1 0.2 0.2 {}
L 4 80 -20 100 -20 {}
T {IN} 75 -26 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
T {QP} 75 14 0 1 0.2 0.2 {}
L 4 80 60 100 60 {}
T {QN} 75 54 0 1 0.2 0.2 {}
L 4 0 -120 0 -100 {}
T {VDD} -12 -96 0 0 0.2 0.2 {}
L 4 0 160 0 180 {}
T {VSS} -12 144 0 0 0.2 0.2 {}
T {@symname} -80 -140 0 0 0.25 0.25 {}
T {@name} 50 -140 0 0 0.25 0.25 {}
