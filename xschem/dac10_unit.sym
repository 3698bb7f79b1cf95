v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 0 -80 0 -60 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 0 60 0 80 {}
L 4 0 -30 0 30 {}
L 4 -8 18 0 30 {}
L 4 8 18 0 30 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VB dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=VC dir=in}
B 5 -2.5 77.5 2.5 82.5 {name=D dir=inout}
T {VDD} 5 -75 0 0 0.2 0.2 {}
T {VB} -55 -26 0 0 0.2 0.2 {}
T {VC} -55 14 0 0 0.2 0.2 {}
T {D} 5 62 0 0 0.2 0.2 {}
T {@symname} -55 -55 0 0 0.2 0.2 {}
T {@name} 65 -75 0 0 0.2 0.2 {}
