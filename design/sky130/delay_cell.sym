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
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=INP dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=INN dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=OUTP dir=out}
B 5 77.5 17.5 82.5 22.5 {name=OUTN dir=out}
B 5 -82.5 37.5 -77.5 42.5 {name=IBIAS dir=in}
P 4 5 -60 -60 60 -60 60 60 -60 60 -60 -60 {}
L 4 -80 -20 -60 -20 {}
T {INP} -55 -26 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
T {INN} -55 14 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
T {IBIAS} -55 34 0 0 0.2 0.2 {}
L 4 60 -20 80 -20 {}
T {OUTP} 55 -26 0 1 0.2 0.2 {}
L 4 60 20 80 20 {}
T {OUTN} 55 14 0 1 0.2 0.2 {}
L 4 0 -80 0 -60 {}
T {VDD} -12 -56 0 0 0.2 0.2 {}
L 4 0 60 0 80 {}
T {VSS} -12 44 0 0 0.2 0.2 {}
T {@symname} -60 -100 0 0 0.25 0.25 {}
T {@name} 30 -100 0 0 0.25 0.25 {}
