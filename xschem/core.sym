v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -140 60 180 {}
B 5 -82.5 -122.5 -77.5 -117.5 {name=vdd dir=inout}
B 5 -82.5 -102.5 -77.5 -97.5 {name=vss dir=inout}
B 5 -82.5 -62.5 -77.5 -57.5 {name=sum_p dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=sum_n dir=in}
B 5 77.5 -62.5 82.5 -57.5 {name=ota_out dir=out}
B 5 -82.5 -2.5 -77.5 2.5 {name=p1 dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=p1b dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=p2 dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=p2b dir=in}
B 5 -82.5 97.5 -77.5 102.5 {name=vbn dir=in}
B 5 -82.5 117.5 -77.5 122.5 {name=vbp dir=in}
B 5 -82.5 137.5 -77.5 142.5 {name=vcp dir=in}
B 5 -82.5 157.5 -77.5 162.5 {name=vcn dir=in}
B 5 77.5 97.5 82.5 102.5 {name=trim_p dir=in}
B 5 77.5 117.5 82.5 122.5 {name=trim_n dir=in}
L 4 -80 -120 -60 -120 {}
T {vdd} -55 -126 0 0 0.2 0.2 {}
L 4 -80 -100 -60 -100 {}
T {vss} -55 -106 0 0 0.2 0.2 {}
L 4 -80 -60 -60 -60 {}
T {sum_p} -55 -66 0 0 0.2 0.2 {}
L 4 -80 -40 -60 -40 {}
T {sum_n} -55 -46 0 0 0.2 0.2 {}
L 4 60 -60 80 -60 {}
T {ota_out} 55 -66 0 1 0.2 0.2 {}
L 4 -80 0 -60 0 {}
T {p1} -55 -6 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
T {p1b} -55 14 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
T {p2} -55 34 0 0 0.2 0.2 {}
L 4 -80 60 -60 60 {}
T {p2b} -55 54 0 0 0.2 0.2 {}
L 4 -80 100 -60 100 {}
T {vbn} -55 94 0 0 0.2 0.2 {}
L 4 -80 120 -60 120 {}
T {vbp} -55 114 0 0 0.2 0.2 {}
L 4 -80 140 -60 140 {}
T {vcp} -55 134 0 0 0.2 0.2 {}
L 4 -80 160 -60 160 {}
T {vcn} -55 154 0 0 0.2 0.2 {}
L 4 60 100 80 100 {}
T {trim_p} 55 94 0 1 0.2 0.2 {}
L 4 60 120 80 120 {}
T {trim_n} 55 114 0 1 0.2 0.2 {}
T {@symname} -40 185 0 0 0.25 0.25 {}
T {@name} -40 -165 0 0 0.25 0.25 {}
