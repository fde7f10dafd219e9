v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -120 60 100 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=vdd dir=inout}
B 5 -82.5 -82.5 -77.5 -77.5 {name=vss dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=a dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=b dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=ya dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=yb dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=p1 dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=p1b dir=inout}
B 5 -82.5 57.5 -77.5 62.5 {name=p2 dir=inout}
B 5 -82.5 77.5 -77.5 82.5 {name=p2b dir=inout}
L 4 -80 -100 -60 -100 {}
T {vdd} -55 -106 0 0 0.2 0.2 {}
L 4 -80 -80 -60 -80 {}
T {vss} -55 -86 0 0 0.2 0.2 {}
L 4 -80 -40 -60 -40 {}
T {a} -55 -46 0 0 0.2 0.2 {}
L 4 -80 -20 -60 -20 {}
T {b} -55 -26 0 0 0.2 0.2 {}
L 4 60 -40 80 -40 {}
T {ya} 55 -46 0 1 0.2 0.2 {}
L 4 60 -20 80 -20 {}
T {yb} 55 -26 0 1 0.2 0.2 {}
L 4 -80 20 -60 20 {}
T {p1} -55 14 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
T {p1b} -55 34 0 0 0.2 0.2 {}
L 4 -80 60 -60 60 {}
T {p2} -55 54 0 0 0.2 0.2 {}
L 4 -80 80 -60 80 {}
T {p2b} -55 74 0 0 0.2 0.2 {}
T {@symname} -40 105 0 0 0.25 0.25 {}
T {@name} -40 -145 0 0 0.25 0.25 {}
