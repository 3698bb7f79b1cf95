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
L 4 -40 60 -40 80 {}
L 4 40 60 40 80 {}
L 4 60 0 80 0 {}
L 4 0 -40 0 -10 {}
L 4 0 -10 -30 30 {}
L 4 0 -10 30 30 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=S dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=SP dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=SN dir=in}
B 5 -42.5 77.5 -37.5 82.5 {name=OUTP dir=inout}
B 5 37.5 77.5 42.5 82.5 {name=OUTN dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=B dir=inout}
T {S} 5 -75 0 0 0.2 0.2 {}
T {SP} -55 -26 0 0 0.2 0.2 {}
T {SN} -55 14 0 0 0.2 0.2 {}
T {OUTP} -55 42 0 0 0.2 0.2 {}
T {OUTN} 20 42 0 0 0.2 0.2 {}
T {B} 48 -6 0 0 0.2 0.2 {}
T {@symname} -55 -55 0 0 0.2 0.2 {}
T {@name} 65 -75 0 0 0.2 0.2 {}
