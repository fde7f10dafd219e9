v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -200 -370 0 0 {name=p_vss lab=vss}
C {ipin.sym} -200 -340 0 0 {name=p_clk lab=clk}
C {opin.sym} -200 -310 0 0 {name=p_p1 lab=p1}
C {opin.sym} -200 -280 0 0 {name=p_p1b lab=p1b}
C {opin.sym} -200 -250 0 0 {name=p_p2 lab=p2}
C {opin.sym} -200 -220 0 0 {name=p_p2b lab=p2b}
T {clock input buffer} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPin
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {2:1 for a mid-rail threshold} 60 35 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=MNin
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
C {lab_pin.sym} 20 90 0 1 {name=l5 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} -20 120 0 0 {name=l6 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 150 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 120 0 1 {name=l8 sig_type=std_logic lab=vss}
T {minimum} 60 155 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPck
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l10 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 220 30 0 1 {name=l11 sig_type=std_logic lab=clk_d}
C {lab_pin.sym} 220 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {copy of the input inverter} 260 35 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 120 0 0 {name=MNck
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
C {lab_pin.sym} 220 90 0 1 {name=l13 sig_type=std_logic lab=clk_d}
C {lab_pin.sym} 180 120 0 0 {name=l14 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 220 150 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 120 0 1 {name=l16 sig_type=std_logic lab=vss}
T {copy of the input inverter} 260 155 0 0 0.15 0.15 {}
T {phase 1} 0 280 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPnor1a
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 370 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l18 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 20 430 0 1 {name=l19 sig_type=std_logic lab=nor1_mid}
C {lab_pin.sym} 20 400 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {two in series, twice the nmos} 60 435 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MPnor1b
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 470 0 1 {name=l21 sig_type=std_logic lab=nor1_mid}
C {lab_pin.sym} -20 500 0 0 {name=l22 sig_type=std_logic lab=p2}
C {lab_pin.sym} 20 530 0 1 {name=l23 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 500 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {two in series, twice the nmos} 60 535 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 620 0 0 {name=MNnor1a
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
C {lab_pin.sym} 20 590 0 1 {name=l25 sig_type=std_logic lab=n1}
C {lab_pin.sym} -20 620 0 0 {name=l26 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 20 650 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 620 0 1 {name=l28 sig_type=std_logic lab=vss}
T {minimum} 60 655 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 620 0 0 {name=MNnor1b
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
C {lab_pin.sym} 180 590 0 1 {name=l29 sig_type=std_logic lab=n1}
C {lab_pin.sym} 140 620 0 0 {name=l30 sig_type=std_logic lab=p2}
C {lab_pin.sym} 180 650 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 620 0 1 {name=l32 sig_type=std_logic lab=vss}
T {minimum} 220 655 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=MPd11
W=0.42
L=3.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 370 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 400 0 0 {name=l34 sig_type=std_logic lab=n1}
C {lab_pin.sym} 420 430 0 1 {name=l35 sig_type=std_logic lab=d1_1}
C {lab_pin.sym} 420 400 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {long l sets the non-overlap} 460 435 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 520 0 0 {name=MNd11
W=0.42
L=3.0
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
C {lab_pin.sym} 420 490 0 1 {name=l37 sig_type=std_logic lab=d1_1}
C {lab_pin.sym} 380 520 0 0 {name=l38 sig_type=std_logic lab=n1}
C {lab_pin.sym} 420 550 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 520 0 1 {name=l40 sig_type=std_logic lab=vss}
T {long l sets the non-overlap} 460 555 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 580 400 0 0 {name=MPd12
W=0.42
L=3.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 600 370 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 400 0 0 {name=l42 sig_type=std_logic lab=d1_1}
C {lab_pin.sym} 600 430 0 1 {name=l43 sig_type=std_logic lab=d1_2}
C {lab_pin.sym} 600 400 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {long l sets the non-overlap} 640 435 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 520 0 0 {name=MNd12
W=0.42
L=3.0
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
C {lab_pin.sym} 600 490 0 1 {name=l45 sig_type=std_logic lab=d1_2}
C {lab_pin.sym} 560 520 0 0 {name=l46 sig_type=std_logic lab=d1_1}
C {lab_pin.sym} 600 550 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 520 0 1 {name=l48 sig_type=std_logic lab=vss}
T {long l sets the non-overlap} 640 555 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 400 0 0 {name=MPd13
W=0.42
L=3.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 780 370 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 400 0 0 {name=l50 sig_type=std_logic lab=d1_2}
C {lab_pin.sym} 780 430 0 1 {name=l51 sig_type=std_logic lab=d1_3}
C {lab_pin.sym} 780 400 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {long l sets the non-overlap} 820 435 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 520 0 0 {name=MNd13
W=0.42
L=3.0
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
C {lab_pin.sym} 780 490 0 1 {name=l53 sig_type=std_logic lab=d1_3}
C {lab_pin.sym} 740 520 0 0 {name=l54 sig_type=std_logic lab=d1_2}
C {lab_pin.sym} 780 550 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 520 0 1 {name=l56 sig_type=std_logic lab=vss}
T {long l sets the non-overlap} 820 555 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 400 0 0 {name=MPd14
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 960 370 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 400 0 0 {name=l58 sig_type=std_logic lab=d1_3}
C {lab_pin.sym} 960 430 0 1 {name=l59 sig_type=std_logic lab=d1_4}
C {lab_pin.sym} 960 400 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {short l sharpens the edge} 1000 435 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 520 0 0 {name=MNd14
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
C {lab_pin.sym} 960 490 0 1 {name=l61 sig_type=std_logic lab=d1_4}
C {lab_pin.sym} 920 520 0 0 {name=l62 sig_type=std_logic lab=d1_3}
C {lab_pin.sym} 960 550 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 520 0 1 {name=l64 sig_type=std_logic lab=vss}
T {short l sharpens the edge} 1000 555 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MPpre1
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 370 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 400 0 0 {name=l66 sig_type=std_logic lab=d1_4}
C {lab_pin.sym} 1220 430 0 1 {name=l67 sig_type=std_logic lab=e1}
C {lab_pin.sym} 1220 400 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {minimum, one stage ahead of p} 1260 435 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 520 0 0 {name=MNpre1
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
C {lab_pin.sym} 1220 490 0 1 {name=l69 sig_type=std_logic lab=e1}
C {lab_pin.sym} 1180 520 0 0 {name=l70 sig_type=std_logic lab=d1_4}
C {lab_pin.sym} 1220 550 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 520 0 1 {name=l72 sig_type=std_logic lab=vss}
T {minimum, one stage ahead of p} 1260 555 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=MNtg1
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
C {lab_pin.sym} 1420 370 0 1 {name=l73 sig_type=std_logic lab=d1_4}
C {lab_pin.sym} 1380 400 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 430 0 1 {name=l75 sig_type=std_logic lab=f1}
C {lab_pin.sym} 1420 400 0 1 {name=l76 sig_type=std_logic lab=vss}
T {pass gate matches pre-driver delay} 1460 435 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 520 0 0 {name=MPtg1
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 490 0 1 {name=l77 sig_type=std_logic lab=f1}
C {lab_pin.sym} 1380 520 0 0 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 550 0 1 {name=l79 sig_type=std_logic lab=d1_4}
C {lab_pin.sym} 1420 520 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {pass gate matches pre-driver delay} 1460 555 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 400 0 0 {name=MPout1
W=1.68
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 370 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 400 0 0 {name=l82 sig_type=std_logic lab=e1}
C {lab_pin.sym} 1620 430 0 1 {name=l83 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1620 400 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {sized for 60 ff of switch gates} 1660 435 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 520 0 0 {name=MNout1
W=0.84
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
C {lab_pin.sym} 1620 490 0 1 {name=l85 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1580 520 0 0 {name=l86 sig_type=std_logic lab=e1}
C {lab_pin.sym} 1620 550 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 520 0 1 {name=l88 sig_type=std_logic lab=vss}
T {sized for 60 ff of switch gates} 1660 555 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 400 0 0 {name=MPoutb1
W=1.68
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 370 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 400 0 0 {name=l90 sig_type=std_logic lab=f1}
C {lab_pin.sym} 1820 430 0 1 {name=l91 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 1820 400 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {same as the true-phase driver} 1860 435 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 520 0 0 {name=MNoutb1
W=0.84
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
C {lab_pin.sym} 1820 490 0 1 {name=l93 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 1780 520 0 0 {name=l94 sig_type=std_logic lab=f1}
C {lab_pin.sym} 1820 550 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 520 0 1 {name=l96 sig_type=std_logic lab=vss}
T {same as the true-phase driver} 1860 555 0 0 0.15 0.15 {}
T {phase 2} 0 880 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MPnor2a
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 970 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1000 0 0 {name=l98 sig_type=std_logic lab=clk_d}
C {lab_pin.sym} 20 1030 0 1 {name=l99 sig_type=std_logic lab=nor2_mid}
C {lab_pin.sym} 20 1000 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {two in series, twice the nmos} 60 1035 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=MPnor2b
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1070 0 1 {name=l101 sig_type=std_logic lab=nor2_mid}
C {lab_pin.sym} -20 1100 0 0 {name=l102 sig_type=std_logic lab=p1}
C {lab_pin.sym} 20 1130 0 1 {name=l103 sig_type=std_logic lab=n2}
C {lab_pin.sym} 20 1100 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {two in series, twice the nmos} 60 1135 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1220 0 0 {name=MNnor2a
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
C {lab_pin.sym} 20 1190 0 1 {name=l105 sig_type=std_logic lab=n2}
C {lab_pin.sym} -20 1220 0 0 {name=l106 sig_type=std_logic lab=clk_d}
C {lab_pin.sym} 20 1250 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1220 0 1 {name=l108 sig_type=std_logic lab=vss}
T {minimum} 60 1255 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 1220 0 0 {name=MNnor2b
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
C {lab_pin.sym} 180 1190 0 1 {name=l109 sig_type=std_logic lab=n2}
C {lab_pin.sym} 140 1220 0 0 {name=l110 sig_type=std_logic lab=p1}
C {lab_pin.sym} 180 1250 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 1220 0 1 {name=l112 sig_type=std_logic lab=vss}
T {minimum} 220 1255 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1000 0 0 {name=MPd21
W=0.42
L=3.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 970 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 1000 0 0 {name=l114 sig_type=std_logic lab=n2}
C {lab_pin.sym} 420 1030 0 1 {name=l115 sig_type=std_logic lab=d2_1}
C {lab_pin.sym} 420 1000 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {long l sets the non-overlap} 460 1035 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1120 0 0 {name=MNd21
W=0.42
L=3.0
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
C {lab_pin.sym} 420 1090 0 1 {name=l117 sig_type=std_logic lab=d2_1}
C {lab_pin.sym} 380 1120 0 0 {name=l118 sig_type=std_logic lab=n2}
C {lab_pin.sym} 420 1150 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1120 0 1 {name=l120 sig_type=std_logic lab=vss}
T {long l sets the non-overlap} 460 1155 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 580 1000 0 0 {name=MPd22
W=0.42
L=3.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 600 970 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 1000 0 0 {name=l122 sig_type=std_logic lab=d2_1}
C {lab_pin.sym} 600 1030 0 1 {name=l123 sig_type=std_logic lab=d2_2}
C {lab_pin.sym} 600 1000 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {long l sets the non-overlap} 640 1035 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 1120 0 0 {name=MNd22
W=0.42
L=3.0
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
C {lab_pin.sym} 600 1090 0 1 {name=l125 sig_type=std_logic lab=d2_2}
C {lab_pin.sym} 560 1120 0 0 {name=l126 sig_type=std_logic lab=d2_1}
C {lab_pin.sym} 600 1150 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 1120 0 1 {name=l128 sig_type=std_logic lab=vss}
T {long l sets the non-overlap} 640 1155 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 1000 0 0 {name=MPd23
W=0.42
L=3.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 780 970 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 1000 0 0 {name=l130 sig_type=std_logic lab=d2_2}
C {lab_pin.sym} 780 1030 0 1 {name=l131 sig_type=std_logic lab=d2_3}
C {lab_pin.sym} 780 1000 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {long l sets the non-overlap} 820 1035 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 1120 0 0 {name=MNd23
W=0.42
L=3.0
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
C {lab_pin.sym} 780 1090 0 1 {name=l133 sig_type=std_logic lab=d2_3}
C {lab_pin.sym} 740 1120 0 0 {name=l134 sig_type=std_logic lab=d2_2}
C {lab_pin.sym} 780 1150 0 1 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 1120 0 1 {name=l136 sig_type=std_logic lab=vss}
T {long l sets the non-overlap} 820 1155 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 1000 0 0 {name=MPd24
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 960 970 0 1 {name=l137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 1000 0 0 {name=l138 sig_type=std_logic lab=d2_3}
C {lab_pin.sym} 960 1030 0 1 {name=l139 sig_type=std_logic lab=d2_4}
C {lab_pin.sym} 960 1000 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {short l sharpens the edge} 1000 1035 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 1120 0 0 {name=MNd24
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
C {lab_pin.sym} 960 1090 0 1 {name=l141 sig_type=std_logic lab=d2_4}
C {lab_pin.sym} 920 1120 0 0 {name=l142 sig_type=std_logic lab=d2_3}
C {lab_pin.sym} 960 1150 0 1 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 1120 0 1 {name=l144 sig_type=std_logic lab=vss}
T {short l sharpens the edge} 1000 1155 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1000 0 0 {name=MPpre2
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 970 0 1 {name=l145 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 1000 0 0 {name=l146 sig_type=std_logic lab=d2_4}
C {lab_pin.sym} 1220 1030 0 1 {name=l147 sig_type=std_logic lab=e2}
C {lab_pin.sym} 1220 1000 0 1 {name=l148 sig_type=std_logic lab=vdd}
T {minimum, one stage ahead of p} 1260 1035 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1120 0 0 {name=MNpre2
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
C {lab_pin.sym} 1220 1090 0 1 {name=l149 sig_type=std_logic lab=e2}
C {lab_pin.sym} 1180 1120 0 0 {name=l150 sig_type=std_logic lab=d2_4}
C {lab_pin.sym} 1220 1150 0 1 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1120 0 1 {name=l152 sig_type=std_logic lab=vss}
T {minimum, one stage ahead of p} 1260 1155 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1000 0 0 {name=MNtg2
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
C {lab_pin.sym} 1420 970 0 1 {name=l153 sig_type=std_logic lab=d2_4}
C {lab_pin.sym} 1380 1000 0 0 {name=l154 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 1030 0 1 {name=l155 sig_type=std_logic lab=f2}
C {lab_pin.sym} 1420 1000 0 1 {name=l156 sig_type=std_logic lab=vss}
T {pass gate matches pre-driver delay} 1460 1035 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1120 0 0 {name=MPtg2
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 1090 0 1 {name=l157 sig_type=std_logic lab=f2}
C {lab_pin.sym} 1380 1120 0 0 {name=l158 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 1150 0 1 {name=l159 sig_type=std_logic lab=d2_4}
C {lab_pin.sym} 1420 1120 0 1 {name=l160 sig_type=std_logic lab=vdd}
T {pass gate matches pre-driver delay} 1460 1155 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1000 0 0 {name=MPout2
W=1.68
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 970 0 1 {name=l161 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 1000 0 0 {name=l162 sig_type=std_logic lab=e2}
C {lab_pin.sym} 1620 1030 0 1 {name=l163 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1620 1000 0 1 {name=l164 sig_type=std_logic lab=vdd}
T {sized for 60 ff of switch gates} 1660 1035 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1120 0 0 {name=MNout2
W=0.84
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
C {lab_pin.sym} 1620 1090 0 1 {name=l165 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1580 1120 0 0 {name=l166 sig_type=std_logic lab=e2}
C {lab_pin.sym} 1620 1150 0 1 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1120 0 1 {name=l168 sig_type=std_logic lab=vss}
T {sized for 60 ff of switch gates} 1660 1155 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1000 0 0 {name=MPoutb2
W=1.68
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 970 0 1 {name=l169 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 1000 0 0 {name=l170 sig_type=std_logic lab=f2}
C {lab_pin.sym} 1820 1030 0 1 {name=l171 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 1820 1000 0 1 {name=l172 sig_type=std_logic lab=vdd}
T {same as the true-phase driver} 1860 1035 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1120 0 0 {name=MNoutb2
W=0.84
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
C {lab_pin.sym} 1820 1090 0 1 {name=l173 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 1780 1120 0 0 {name=l174 sig_type=std_logic lab=f2}
C {lab_pin.sym} 1820 1150 0 1 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 1120 0 1 {name=l176 sig_type=std_logic lab=vss}
T {same as the true-phase driver} 1860 1155 0 0 0.15 0.15 {}
