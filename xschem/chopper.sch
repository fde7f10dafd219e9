v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 -270 0 0 {name=p_vss lab=vss}
C {iopin.sym} -400 -240 0 0 {name=p_a lab=a}
C {iopin.sym} -400 -210 0 0 {name=p_b lab=b}
C {iopin.sym} -400 -180 0 0 {name=p_ya lab=ya}
C {iopin.sym} -400 -150 0 0 {name=p_yb lab=yb}
C {iopin.sym} -400 -120 0 0 {name=p_p1 lab=p1}
C {iopin.sym} -400 -90 0 0 {name=p_p1b lab=p1b}
C {iopin.sym} -400 -60 0 0 {name=p_p2 lab=p2}
C {iopin.sym} -400 -30 0 0 {name=p_p2b lab=p2b}
T {switch a to ya, phase 1} -60 -260 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -100 0 0 {name=MN1
W=3
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l1 sig_type=std_logic lab=ya}
C {lab_pin.sym} 280 -100 0 0 {name=l2 sig_type=std_logic lab=p1}
C {lab_pin.sym} 320 -70 0 1 {name=l3 sig_type=std_logic lab=a}
C {lab_pin.sym} 320 -100 0 1 {name=l4 sig_type=std_logic lab=vss}
T {series switch, ron at ss} 240 -55 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 150 0 0 {name=MP1
W=3
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 320 180 0 1 {name=l5 sig_type=std_logic lab=a}
C {lab_pin.sym} 280 150 0 0 {name=l6 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 320 120 0 1 {name=l7 sig_type=std_logic lab=ya}
C {lab_pin.sym} 320 150 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {equal diffusion to the nmos} 240 195 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -100 0 0 {name=MN1l
W=1.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l9 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 -100 0 0 {name=l10 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 20 -70 0 1 {name=l11 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 -100 0 1 {name=l12 sig_type=std_logic lab=vss}
T {half-size dummy} -60 -55 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 150 0 0 {name=MP1l
W=1.5
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 180 0 1 {name=l13 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 150 0 0 {name=l14 sig_type=std_logic lab=p1}
C {lab_pin.sym} 20 120 0 1 {name=l15 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 150 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {half-size dummy} -60 195 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -100 0 0 {name=MN1r
W=1.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=l17 sig_type=std_logic lab=ya}
C {lab_pin.sym} 580 -100 0 0 {name=l18 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 620 -70 0 1 {name=l19 sig_type=std_logic lab=ya}
C {lab_pin.sym} 620 -100 0 1 {name=l20 sig_type=std_logic lab=vss}
T {half-size dummy} 540 -55 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 150 0 0 {name=MP1r
W=1.5
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 620 180 0 1 {name=l21 sig_type=std_logic lab=ya}
C {lab_pin.sym} 580 150 0 0 {name=l22 sig_type=std_logic lab=p1}
C {lab_pin.sym} 620 120 0 1 {name=l23 sig_type=std_logic lab=ya}
C {lab_pin.sym} 620 150 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {half-size dummy} 540 195 0 0 0.25 0.25 {}
T {switch b to yb, phase 1} 840 -260 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -100 0 0 {name=MN2
W=3
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 1 {name=l25 sig_type=std_logic lab=yb}
C {lab_pin.sym} 1180 -100 0 0 {name=l26 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1220 -70 0 1 {name=l27 sig_type=std_logic lab=b}
C {lab_pin.sym} 1220 -100 0 1 {name=l28 sig_type=std_logic lab=vss}
T {series switch, ron at ss} 1140 -55 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 150 0 0 {name=MP2
W=3
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1220 180 0 1 {name=l29 sig_type=std_logic lab=b}
C {lab_pin.sym} 1180 150 0 0 {name=l30 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 1220 120 0 1 {name=l31 sig_type=std_logic lab=yb}
C {lab_pin.sym} 1220 150 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {equal diffusion to the nmos} 1140 195 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -100 0 0 {name=MN2l
W=1.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 920 -130 0 1 {name=l33 sig_type=std_logic lab=b}
C {lab_pin.sym} 880 -100 0 0 {name=l34 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 920 -70 0 1 {name=l35 sig_type=std_logic lab=b}
C {lab_pin.sym} 920 -100 0 1 {name=l36 sig_type=std_logic lab=vss}
T {half-size dummy} 840 -55 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 150 0 0 {name=MP2l
W=1.5
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 920 180 0 1 {name=l37 sig_type=std_logic lab=b}
C {lab_pin.sym} 880 150 0 0 {name=l38 sig_type=std_logic lab=p1}
C {lab_pin.sym} 920 120 0 1 {name=l39 sig_type=std_logic lab=b}
C {lab_pin.sym} 920 150 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {half-size dummy} 840 195 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -100 0 0 {name=MN2r
W=1.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1520 -130 0 1 {name=l41 sig_type=std_logic lab=yb}
C {lab_pin.sym} 1480 -100 0 0 {name=l42 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 1520 -70 0 1 {name=l43 sig_type=std_logic lab=yb}
C {lab_pin.sym} 1520 -100 0 1 {name=l44 sig_type=std_logic lab=vss}
T {half-size dummy} 1440 -55 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 150 0 0 {name=MP2r
W=1.5
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1520 180 0 1 {name=l45 sig_type=std_logic lab=yb}
C {lab_pin.sym} 1480 150 0 0 {name=l46 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1520 120 0 1 {name=l47 sig_type=std_logic lab=yb}
C {lab_pin.sym} 1520 150 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {half-size dummy} 1440 195 0 0 0.25 0.25 {}
T {switch a to yb, phase 2} 1740 -260 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 -100 0 0 {name=MN3
W=3
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 2120 -130 0 1 {name=l49 sig_type=std_logic lab=yb}
C {lab_pin.sym} 2080 -100 0 0 {name=l50 sig_type=std_logic lab=p2}
C {lab_pin.sym} 2120 -70 0 1 {name=l51 sig_type=std_logic lab=a}
C {lab_pin.sym} 2120 -100 0 1 {name=l52 sig_type=std_logic lab=vss}
T {series switch, ron at ss} 2040 -55 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 150 0 0 {name=MP3
W=3
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 2120 180 0 1 {name=l53 sig_type=std_logic lab=a}
C {lab_pin.sym} 2080 150 0 0 {name=l54 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 2120 120 0 1 {name=l55 sig_type=std_logic lab=yb}
C {lab_pin.sym} 2120 150 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {equal diffusion to the nmos} 2040 195 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 -100 0 0 {name=MN3l
W=1.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1820 -130 0 1 {name=l57 sig_type=std_logic lab=a}
C {lab_pin.sym} 1780 -100 0 0 {name=l58 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 1820 -70 0 1 {name=l59 sig_type=std_logic lab=a}
C {lab_pin.sym} 1820 -100 0 1 {name=l60 sig_type=std_logic lab=vss}
T {half-size dummy} 1740 -55 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 150 0 0 {name=MP3l
W=1.5
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1820 180 0 1 {name=l61 sig_type=std_logic lab=a}
C {lab_pin.sym} 1780 150 0 0 {name=l62 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1820 120 0 1 {name=l63 sig_type=std_logic lab=a}
C {lab_pin.sym} 1820 150 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {half-size dummy} 1740 195 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 -100 0 0 {name=MN3r
W=1.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 2420 -130 0 1 {name=l65 sig_type=std_logic lab=yb}
C {lab_pin.sym} 2380 -100 0 0 {name=l66 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 2420 -70 0 1 {name=l67 sig_type=std_logic lab=yb}
C {lab_pin.sym} 2420 -100 0 1 {name=l68 sig_type=std_logic lab=vss}
T {half-size dummy} 2340 -55 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 150 0 0 {name=MP3r
W=1.5
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 2420 180 0 1 {name=l69 sig_type=std_logic lab=yb}
C {lab_pin.sym} 2380 150 0 0 {name=l70 sig_type=std_logic lab=p2}
C {lab_pin.sym} 2420 120 0 1 {name=l71 sig_type=std_logic lab=yb}
C {lab_pin.sym} 2420 150 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {half-size dummy} 2340 195 0 0 0.25 0.25 {}
T {switch b to ya, phase 2} 2640 -260 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 -100 0 0 {name=MN4
W=3
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 3020 -130 0 1 {name=l73 sig_type=std_logic lab=ya}
C {lab_pin.sym} 2980 -100 0 0 {name=l74 sig_type=std_logic lab=p2}
C {lab_pin.sym} 3020 -70 0 1 {name=l75 sig_type=std_logic lab=b}
C {lab_pin.sym} 3020 -100 0 1 {name=l76 sig_type=std_logic lab=vss}
T {series switch, ron at ss} 2940 -55 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 150 0 0 {name=MP4
W=3
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 3020 180 0 1 {name=l77 sig_type=std_logic lab=b}
C {lab_pin.sym} 2980 150 0 0 {name=l78 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 3020 120 0 1 {name=l79 sig_type=std_logic lab=ya}
C {lab_pin.sym} 3020 150 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {equal diffusion to the nmos} 2940 195 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 -100 0 0 {name=MN4l
W=1.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 2720 -130 0 1 {name=l81 sig_type=std_logic lab=b}
C {lab_pin.sym} 2680 -100 0 0 {name=l82 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 2720 -70 0 1 {name=l83 sig_type=std_logic lab=b}
C {lab_pin.sym} 2720 -100 0 1 {name=l84 sig_type=std_logic lab=vss}
T {half-size dummy} 2640 -55 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 150 0 0 {name=MP4l
W=1.5
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 2720 180 0 1 {name=l85 sig_type=std_logic lab=b}
C {lab_pin.sym} 2680 150 0 0 {name=l86 sig_type=std_logic lab=p2}
C {lab_pin.sym} 2720 120 0 1 {name=l87 sig_type=std_logic lab=b}
C {lab_pin.sym} 2720 150 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {half-size dummy} 2640 195 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3300 -100 0 0 {name=MN4r
W=1.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 3320 -130 0 1 {name=l89 sig_type=std_logic lab=ya}
C {lab_pin.sym} 3280 -100 0 0 {name=l90 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 3320 -70 0 1 {name=l91 sig_type=std_logic lab=ya}
C {lab_pin.sym} 3320 -100 0 1 {name=l92 sig_type=std_logic lab=vss}
T {half-size dummy} 3240 -55 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 150 0 0 {name=MP4r
W=1.5
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 3320 180 0 1 {name=l93 sig_type=std_logic lab=ya}
C {lab_pin.sym} 3280 150 0 0 {name=l94 sig_type=std_logic lab=p2}
C {lab_pin.sym} 3320 120 0 1 {name=l95 sig_type=std_logic lab=ya}
C {lab_pin.sym} 3320 150 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {half-size dummy} 3240 195 0 0 0.25 0.25 {}
