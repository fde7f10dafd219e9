v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 -370 0 0 {name=p_vss lab=vss}
C {ipin.sym} -400 -340 0 0 {name=p_inp lab=inp}
C {ipin.sym} -400 -310 0 0 {name=p_inn lab=inn}
C {ipin.sym} -400 -280 0 0 {name=p_vref lab=vref}
C {ipin.sym} -400 -250 0 0 {name=p_ota_out lab=ota_out}
C {iopin.sym} -400 -220 0 0 {name=p_sum_p lab=sum_p}
C {iopin.sym} -400 -190 0 0 {name=p_sum_n lab=sum_n}
C {ipin.sym} -400 -160 0 0 {name=p_settle lab=settle}
T {input capacitors} 0 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -260 0 0 {name=Cinp model=cap_mim_m3_1 W=24.85 L=24.85 MF=8 spiceprefix=X}
C {lab_pin.sym} 0 -290 0 0 {name=l1 sig_type=std_logic lab=sum_p}
C {lab_pin.sym} 0 -230 0 0 {name=l2 sig_type=std_logic lab=inp}
T {10 pf from eight 25 um squares} 60 -225 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -260 0 0 {name=Cinn model=cap_mim_m3_1 W=24.85 L=24.85 MF=8 spiceprefix=X}
C {lab_pin.sym} 300 -290 0 0 {name=l3 sig_type=std_logic lab=sum_n}
C {lab_pin.sym} 300 -230 0 0 {name=l4 sig_type=std_logic lab=inn}
T {10 pf from eight 25 um squares} 360 -225 0 0 0.15 0.15 {}
T {feedback capacitors} 600 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -260 0 0 {name=Cfp model=cap_mim_m3_1 W=3.15 L=3.15 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -290 0 0 {name=l5 sig_type=std_logic lab=sum_p}
C {lab_pin.sym} 600 -230 0 0 {name=l6 sig_type=std_logic lab=vref}
T {19.8 ff, with c_eq sets the gain} 660 -225 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -260 0 0 {name=Cfn model=cap_mim_m3_1 W=3.15 L=3.15 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -290 0 0 {name=l7 sig_type=std_logic lab=sum_n}
C {lab_pin.sym} 900 -230 0 0 {name=l8 sig_type=std_logic lab=ota_out}
T {19.8 ff, with c_eq sets the gain} 960 -225 0 0 0.15 0.15 {}
T {wire loads} 1200 -400 0 0 0.3 0.3 {}
C {capa.sym} 1200 -260 0 0 {name=Cwp
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1200 -290 0 0 {name=l9 sig_type=std_logic lab=sum_p}
C {lab_pin.sym} 1200 -230 0 0 {name=l10 sig_type=std_logic lab=vss}
T {estimated wire load} 1260 -225 0 0 0.15 0.15 {}
C {capa.sym} 1400 -260 0 0 {name=Cwn
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1400 -290 0 0 {name=l11 sig_type=std_logic lab=sum_n}
C {lab_pin.sym} 1400 -230 0 0 {name=l12 sig_type=std_logic lab=vss}
T {estimated wire load} 1460 -225 0 0 0.15 0.15 {}
T {pseudo-resistor to sum_p} 0 -20 0 0 0.3 0.3 {}
T {each well sits on its own terminal toward the driven side, so every junction spans one element} 0 10 0 0 0.15 0.15 {}
T {the p+ sidewall junction, not the channel, sets rp at ff and 70 c, hence 24 elements} 0 35 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=MRp1
W=0.42
L=1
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
C {lab_pin.sym} 120 70 0 1 {name=l13 sig_type=std_logic lab=vref}
C {lab_pin.sym} 80 100 0 0 {name=l14 sig_type=std_logic lab=vref}
C {lab_pin.sym} 120 130 0 1 {name=l15 sig_type=std_logic lab=rpp_1}
C {lab_pin.sym} 120 100 0 1 {name=l16 sig_type=std_logic lab=vref}
T {minimum w, one of 24} 160 135 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 100 0 0 {name=MRp2
W=0.42
L=1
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
C {lab_pin.sym} 280 70 0 1 {name=l17 sig_type=std_logic lab=rpp_1}
C {lab_pin.sym} 240 100 0 0 {name=l18 sig_type=std_logic lab=rpp_1}
C {lab_pin.sym} 280 130 0 1 {name=l19 sig_type=std_logic lab=rpp_2}
C {lab_pin.sym} 280 100 0 1 {name=l20 sig_type=std_logic lab=rpp_1}
T {minimum w, one of 24} 320 135 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 100 0 0 {name=MRp3
W=0.42
L=1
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
C {lab_pin.sym} 440 70 0 1 {name=l21 sig_type=std_logic lab=rpp_2}
C {lab_pin.sym} 400 100 0 0 {name=l22 sig_type=std_logic lab=rpp_2}
C {lab_pin.sym} 440 130 0 1 {name=l23 sig_type=std_logic lab=rpp_3}
C {lab_pin.sym} 440 100 0 1 {name=l24 sig_type=std_logic lab=rpp_2}
T {minimum w, one of 24} 480 135 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 580 100 0 0 {name=MRp4
W=0.42
L=1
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
C {lab_pin.sym} 600 70 0 1 {name=l25 sig_type=std_logic lab=rpp_3}
C {lab_pin.sym} 560 100 0 0 {name=l26 sig_type=std_logic lab=rpp_3}
C {lab_pin.sym} 600 130 0 1 {name=l27 sig_type=std_logic lab=rpp_4}
C {lab_pin.sym} 600 100 0 1 {name=l28 sig_type=std_logic lab=rpp_3}
T {minimum w, one of 24} 640 135 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 100 0 0 {name=MRp5
W=0.42
L=1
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
C {lab_pin.sym} 760 70 0 1 {name=l29 sig_type=std_logic lab=rpp_4}
C {lab_pin.sym} 720 100 0 0 {name=l30 sig_type=std_logic lab=rpp_4}
C {lab_pin.sym} 760 130 0 1 {name=l31 sig_type=std_logic lab=rpp_5}
C {lab_pin.sym} 760 100 0 1 {name=l32 sig_type=std_logic lab=rpp_4}
T {minimum w, one of 24} 800 135 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 100 0 0 {name=MRp6
W=0.42
L=1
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
C {lab_pin.sym} 920 70 0 1 {name=l33 sig_type=std_logic lab=rpp_5}
C {lab_pin.sym} 880 100 0 0 {name=l34 sig_type=std_logic lab=rpp_5}
C {lab_pin.sym} 920 130 0 1 {name=l35 sig_type=std_logic lab=rpp_6}
C {lab_pin.sym} 920 100 0 1 {name=l36 sig_type=std_logic lab=rpp_5}
T {minimum w, one of 24} 960 135 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1060 100 0 0 {name=MRp7
W=0.42
L=1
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
C {lab_pin.sym} 1080 70 0 1 {name=l37 sig_type=std_logic lab=rpp_6}
C {lab_pin.sym} 1040 100 0 0 {name=l38 sig_type=std_logic lab=rpp_6}
C {lab_pin.sym} 1080 130 0 1 {name=l39 sig_type=std_logic lab=rpp_7}
C {lab_pin.sym} 1080 100 0 1 {name=l40 sig_type=std_logic lab=rpp_6}
T {minimum w, one of 24} 1120 135 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 100 0 0 {name=MRp8
W=0.42
L=1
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
C {lab_pin.sym} 1240 70 0 1 {name=l41 sig_type=std_logic lab=rpp_7}
C {lab_pin.sym} 1200 100 0 0 {name=l42 sig_type=std_logic lab=rpp_7}
C {lab_pin.sym} 1240 130 0 1 {name=l43 sig_type=std_logic lab=rpp_8}
C {lab_pin.sym} 1240 100 0 1 {name=l44 sig_type=std_logic lab=rpp_7}
T {minimum w, one of 24} 1280 135 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 100 0 0 {name=MRp9
W=0.42
L=1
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
C {lab_pin.sym} 1400 70 0 1 {name=l45 sig_type=std_logic lab=rpp_8}
C {lab_pin.sym} 1360 100 0 0 {name=l46 sig_type=std_logic lab=rpp_8}
C {lab_pin.sym} 1400 130 0 1 {name=l47 sig_type=std_logic lab=rpp_9}
C {lab_pin.sym} 1400 100 0 1 {name=l48 sig_type=std_logic lab=rpp_8}
T {minimum w, one of 24} 1440 135 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1540 100 0 0 {name=MRp10
W=0.42
L=1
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
C {lab_pin.sym} 1560 70 0 1 {name=l49 sig_type=std_logic lab=rpp_9}
C {lab_pin.sym} 1520 100 0 0 {name=l50 sig_type=std_logic lab=rpp_9}
C {lab_pin.sym} 1560 130 0 1 {name=l51 sig_type=std_logic lab=rpp_10}
C {lab_pin.sym} 1560 100 0 1 {name=l52 sig_type=std_logic lab=rpp_9}
T {minimum w, one of 24} 1600 135 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 100 0 0 {name=MRp11
W=0.42
L=1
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
C {lab_pin.sym} 1720 70 0 1 {name=l53 sig_type=std_logic lab=rpp_10}
C {lab_pin.sym} 1680 100 0 0 {name=l54 sig_type=std_logic lab=rpp_10}
C {lab_pin.sym} 1720 130 0 1 {name=l55 sig_type=std_logic lab=rpp_11}
C {lab_pin.sym} 1720 100 0 1 {name=l56 sig_type=std_logic lab=rpp_10}
T {minimum w, one of 24} 1760 135 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1860 100 0 0 {name=MRp12
W=0.42
L=1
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
C {lab_pin.sym} 1880 70 0 1 {name=l57 sig_type=std_logic lab=rpp_11}
C {lab_pin.sym} 1840 100 0 0 {name=l58 sig_type=std_logic lab=rpp_11}
C {lab_pin.sym} 1880 130 0 1 {name=l59 sig_type=std_logic lab=rpp_12}
C {lab_pin.sym} 1880 100 0 1 {name=l60 sig_type=std_logic lab=rpp_11}
T {minimum w, one of 24} 1920 135 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 300 0 0 {name=MRp13
W=0.42
L=1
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
C {lab_pin.sym} 120 270 0 1 {name=l61 sig_type=std_logic lab=rpp_12}
C {lab_pin.sym} 80 300 0 0 {name=l62 sig_type=std_logic lab=rpp_12}
C {lab_pin.sym} 120 330 0 1 {name=l63 sig_type=std_logic lab=rpp_13}
C {lab_pin.sym} 120 300 0 1 {name=l64 sig_type=std_logic lab=rpp_12}
T {minimum w, one of 24} 160 335 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 300 0 0 {name=MRp14
W=0.42
L=1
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
C {lab_pin.sym} 280 270 0 1 {name=l65 sig_type=std_logic lab=rpp_13}
C {lab_pin.sym} 240 300 0 0 {name=l66 sig_type=std_logic lab=rpp_13}
C {lab_pin.sym} 280 330 0 1 {name=l67 sig_type=std_logic lab=rpp_14}
C {lab_pin.sym} 280 300 0 1 {name=l68 sig_type=std_logic lab=rpp_13}
T {minimum w, one of 24} 320 335 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 300 0 0 {name=MRp15
W=0.42
L=1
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
C {lab_pin.sym} 440 270 0 1 {name=l69 sig_type=std_logic lab=rpp_14}
C {lab_pin.sym} 400 300 0 0 {name=l70 sig_type=std_logic lab=rpp_14}
C {lab_pin.sym} 440 330 0 1 {name=l71 sig_type=std_logic lab=rpp_15}
C {lab_pin.sym} 440 300 0 1 {name=l72 sig_type=std_logic lab=rpp_14}
T {minimum w, one of 24} 480 335 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 580 300 0 0 {name=MRp16
W=0.42
L=1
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
C {lab_pin.sym} 600 270 0 1 {name=l73 sig_type=std_logic lab=rpp_15}
C {lab_pin.sym} 560 300 0 0 {name=l74 sig_type=std_logic lab=rpp_15}
C {lab_pin.sym} 600 330 0 1 {name=l75 sig_type=std_logic lab=rpp_16}
C {lab_pin.sym} 600 300 0 1 {name=l76 sig_type=std_logic lab=rpp_15}
T {minimum w, one of 24} 640 335 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 300 0 0 {name=MRp17
W=0.42
L=1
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
C {lab_pin.sym} 760 270 0 1 {name=l77 sig_type=std_logic lab=rpp_16}
C {lab_pin.sym} 720 300 0 0 {name=l78 sig_type=std_logic lab=rpp_16}
C {lab_pin.sym} 760 330 0 1 {name=l79 sig_type=std_logic lab=rpp_17}
C {lab_pin.sym} 760 300 0 1 {name=l80 sig_type=std_logic lab=rpp_16}
T {minimum w, one of 24} 800 335 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 300 0 0 {name=MRp18
W=0.42
L=1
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
C {lab_pin.sym} 920 270 0 1 {name=l81 sig_type=std_logic lab=rpp_17}
C {lab_pin.sym} 880 300 0 0 {name=l82 sig_type=std_logic lab=rpp_17}
C {lab_pin.sym} 920 330 0 1 {name=l83 sig_type=std_logic lab=rpp_18}
C {lab_pin.sym} 920 300 0 1 {name=l84 sig_type=std_logic lab=rpp_17}
T {minimum w, one of 24} 960 335 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1060 300 0 0 {name=MRp19
W=0.42
L=1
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
C {lab_pin.sym} 1080 270 0 1 {name=l85 sig_type=std_logic lab=rpp_18}
C {lab_pin.sym} 1040 300 0 0 {name=l86 sig_type=std_logic lab=rpp_18}
C {lab_pin.sym} 1080 330 0 1 {name=l87 sig_type=std_logic lab=rpp_19}
C {lab_pin.sym} 1080 300 0 1 {name=l88 sig_type=std_logic lab=rpp_18}
T {minimum w, one of 24} 1120 335 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 300 0 0 {name=MRp20
W=0.42
L=1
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
C {lab_pin.sym} 1240 270 0 1 {name=l89 sig_type=std_logic lab=rpp_19}
C {lab_pin.sym} 1200 300 0 0 {name=l90 sig_type=std_logic lab=rpp_19}
C {lab_pin.sym} 1240 330 0 1 {name=l91 sig_type=std_logic lab=rpp_20}
C {lab_pin.sym} 1240 300 0 1 {name=l92 sig_type=std_logic lab=rpp_19}
T {minimum w, one of 24} 1280 335 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 300 0 0 {name=MRp21
W=0.42
L=1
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
C {lab_pin.sym} 1400 270 0 1 {name=l93 sig_type=std_logic lab=rpp_20}
C {lab_pin.sym} 1360 300 0 0 {name=l94 sig_type=std_logic lab=rpp_20}
C {lab_pin.sym} 1400 330 0 1 {name=l95 sig_type=std_logic lab=rpp_21}
C {lab_pin.sym} 1400 300 0 1 {name=l96 sig_type=std_logic lab=rpp_20}
T {minimum w, one of 24} 1440 335 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1540 300 0 0 {name=MRp22
W=0.42
L=1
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
C {lab_pin.sym} 1560 270 0 1 {name=l97 sig_type=std_logic lab=rpp_21}
C {lab_pin.sym} 1520 300 0 0 {name=l98 sig_type=std_logic lab=rpp_21}
C {lab_pin.sym} 1560 330 0 1 {name=l99 sig_type=std_logic lab=rpp_22}
C {lab_pin.sym} 1560 300 0 1 {name=l100 sig_type=std_logic lab=rpp_21}
T {minimum w, one of 24} 1600 335 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 300 0 0 {name=MRp23
W=0.42
L=1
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
C {lab_pin.sym} 1720 270 0 1 {name=l101 sig_type=std_logic lab=rpp_22}
C {lab_pin.sym} 1680 300 0 0 {name=l102 sig_type=std_logic lab=rpp_22}
C {lab_pin.sym} 1720 330 0 1 {name=l103 sig_type=std_logic lab=rpp_23}
C {lab_pin.sym} 1720 300 0 1 {name=l104 sig_type=std_logic lab=rpp_22}
T {minimum w, one of 24} 1760 335 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1860 300 0 0 {name=MRp24
W=0.42
L=1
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
C {lab_pin.sym} 1880 270 0 1 {name=l105 sig_type=std_logic lab=rpp_23}
C {lab_pin.sym} 1840 300 0 0 {name=l106 sig_type=std_logic lab=rpp_23}
C {lab_pin.sym} 1880 330 0 1 {name=l107 sig_type=std_logic lab=sum_p}
C {lab_pin.sym} 1880 300 0 1 {name=l108 sig_type=std_logic lab=rpp_23}
T {minimum w, one of 24} 1920 335 0 0 0.15 0.15 {}
T {pseudo-resistor to sum_n} 0 480 0 0 0.3 0.3 {}
T {each well sits on its own terminal toward the driven side, so every junction spans one element} 0 510 0 0 0.15 0.15 {}
T {the p+ sidewall junction, not the channel, sets rp at ff and 70 c, hence 24 elements} 0 535 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 600 0 0 {name=MRn1
W=0.42
L=1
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
C {lab_pin.sym} 120 570 0 1 {name=l109 sig_type=std_logic lab=ota_out}
C {lab_pin.sym} 80 600 0 0 {name=l110 sig_type=std_logic lab=ota_out}
C {lab_pin.sym} 120 630 0 1 {name=l111 sig_type=std_logic lab=rpn_1}
C {lab_pin.sym} 120 600 0 1 {name=l112 sig_type=std_logic lab=ota_out}
T {minimum w, one of 24} 160 635 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 600 0 0 {name=MRn2
W=0.42
L=1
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
C {lab_pin.sym} 280 570 0 1 {name=l113 sig_type=std_logic lab=rpn_1}
C {lab_pin.sym} 240 600 0 0 {name=l114 sig_type=std_logic lab=rpn_1}
C {lab_pin.sym} 280 630 0 1 {name=l115 sig_type=std_logic lab=rpn_2}
C {lab_pin.sym} 280 600 0 1 {name=l116 sig_type=std_logic lab=rpn_1}
T {minimum w, one of 24} 320 635 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 600 0 0 {name=MRn3
W=0.42
L=1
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
C {lab_pin.sym} 440 570 0 1 {name=l117 sig_type=std_logic lab=rpn_2}
C {lab_pin.sym} 400 600 0 0 {name=l118 sig_type=std_logic lab=rpn_2}
C {lab_pin.sym} 440 630 0 1 {name=l119 sig_type=std_logic lab=rpn_3}
C {lab_pin.sym} 440 600 0 1 {name=l120 sig_type=std_logic lab=rpn_2}
T {minimum w, one of 24} 480 635 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 580 600 0 0 {name=MRn4
W=0.42
L=1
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
C {lab_pin.sym} 600 570 0 1 {name=l121 sig_type=std_logic lab=rpn_3}
C {lab_pin.sym} 560 600 0 0 {name=l122 sig_type=std_logic lab=rpn_3}
C {lab_pin.sym} 600 630 0 1 {name=l123 sig_type=std_logic lab=rpn_4}
C {lab_pin.sym} 600 600 0 1 {name=l124 sig_type=std_logic lab=rpn_3}
T {minimum w, one of 24} 640 635 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 600 0 0 {name=MRn5
W=0.42
L=1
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
C {lab_pin.sym} 760 570 0 1 {name=l125 sig_type=std_logic lab=rpn_4}
C {lab_pin.sym} 720 600 0 0 {name=l126 sig_type=std_logic lab=rpn_4}
C {lab_pin.sym} 760 630 0 1 {name=l127 sig_type=std_logic lab=rpn_5}
C {lab_pin.sym} 760 600 0 1 {name=l128 sig_type=std_logic lab=rpn_4}
T {minimum w, one of 24} 800 635 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 600 0 0 {name=MRn6
W=0.42
L=1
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
C {lab_pin.sym} 920 570 0 1 {name=l129 sig_type=std_logic lab=rpn_5}
C {lab_pin.sym} 880 600 0 0 {name=l130 sig_type=std_logic lab=rpn_5}
C {lab_pin.sym} 920 630 0 1 {name=l131 sig_type=std_logic lab=rpn_6}
C {lab_pin.sym} 920 600 0 1 {name=l132 sig_type=std_logic lab=rpn_5}
T {minimum w, one of 24} 960 635 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1060 600 0 0 {name=MRn7
W=0.42
L=1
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
C {lab_pin.sym} 1080 570 0 1 {name=l133 sig_type=std_logic lab=rpn_6}
C {lab_pin.sym} 1040 600 0 0 {name=l134 sig_type=std_logic lab=rpn_6}
C {lab_pin.sym} 1080 630 0 1 {name=l135 sig_type=std_logic lab=rpn_7}
C {lab_pin.sym} 1080 600 0 1 {name=l136 sig_type=std_logic lab=rpn_6}
T {minimum w, one of 24} 1120 635 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 600 0 0 {name=MRn8
W=0.42
L=1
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
C {lab_pin.sym} 1240 570 0 1 {name=l137 sig_type=std_logic lab=rpn_7}
C {lab_pin.sym} 1200 600 0 0 {name=l138 sig_type=std_logic lab=rpn_7}
C {lab_pin.sym} 1240 630 0 1 {name=l139 sig_type=std_logic lab=rpn_8}
C {lab_pin.sym} 1240 600 0 1 {name=l140 sig_type=std_logic lab=rpn_7}
T {minimum w, one of 24} 1280 635 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 600 0 0 {name=MRn9
W=0.42
L=1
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
C {lab_pin.sym} 1400 570 0 1 {name=l141 sig_type=std_logic lab=rpn_8}
C {lab_pin.sym} 1360 600 0 0 {name=l142 sig_type=std_logic lab=rpn_8}
C {lab_pin.sym} 1400 630 0 1 {name=l143 sig_type=std_logic lab=rpn_9}
C {lab_pin.sym} 1400 600 0 1 {name=l144 sig_type=std_logic lab=rpn_8}
T {minimum w, one of 24} 1440 635 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1540 600 0 0 {name=MRn10
W=0.42
L=1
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
C {lab_pin.sym} 1560 570 0 1 {name=l145 sig_type=std_logic lab=rpn_9}
C {lab_pin.sym} 1520 600 0 0 {name=l146 sig_type=std_logic lab=rpn_9}
C {lab_pin.sym} 1560 630 0 1 {name=l147 sig_type=std_logic lab=rpn_10}
C {lab_pin.sym} 1560 600 0 1 {name=l148 sig_type=std_logic lab=rpn_9}
T {minimum w, one of 24} 1600 635 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 600 0 0 {name=MRn11
W=0.42
L=1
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
C {lab_pin.sym} 1720 570 0 1 {name=l149 sig_type=std_logic lab=rpn_10}
C {lab_pin.sym} 1680 600 0 0 {name=l150 sig_type=std_logic lab=rpn_10}
C {lab_pin.sym} 1720 630 0 1 {name=l151 sig_type=std_logic lab=rpn_11}
C {lab_pin.sym} 1720 600 0 1 {name=l152 sig_type=std_logic lab=rpn_10}
T {minimum w, one of 24} 1760 635 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1860 600 0 0 {name=MRn12
W=0.42
L=1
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
C {lab_pin.sym} 1880 570 0 1 {name=l153 sig_type=std_logic lab=rpn_11}
C {lab_pin.sym} 1840 600 0 0 {name=l154 sig_type=std_logic lab=rpn_11}
C {lab_pin.sym} 1880 630 0 1 {name=l155 sig_type=std_logic lab=rpn_12}
C {lab_pin.sym} 1880 600 0 1 {name=l156 sig_type=std_logic lab=rpn_11}
T {minimum w, one of 24} 1920 635 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 800 0 0 {name=MRn13
W=0.42
L=1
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
C {lab_pin.sym} 120 770 0 1 {name=l157 sig_type=std_logic lab=rpn_12}
C {lab_pin.sym} 80 800 0 0 {name=l158 sig_type=std_logic lab=rpn_12}
C {lab_pin.sym} 120 830 0 1 {name=l159 sig_type=std_logic lab=rpn_13}
C {lab_pin.sym} 120 800 0 1 {name=l160 sig_type=std_logic lab=rpn_12}
T {minimum w, one of 24} 160 835 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 800 0 0 {name=MRn14
W=0.42
L=1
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
C {lab_pin.sym} 280 770 0 1 {name=l161 sig_type=std_logic lab=rpn_13}
C {lab_pin.sym} 240 800 0 0 {name=l162 sig_type=std_logic lab=rpn_13}
C {lab_pin.sym} 280 830 0 1 {name=l163 sig_type=std_logic lab=rpn_14}
C {lab_pin.sym} 280 800 0 1 {name=l164 sig_type=std_logic lab=rpn_13}
T {minimum w, one of 24} 320 835 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 800 0 0 {name=MRn15
W=0.42
L=1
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
C {lab_pin.sym} 440 770 0 1 {name=l165 sig_type=std_logic lab=rpn_14}
C {lab_pin.sym} 400 800 0 0 {name=l166 sig_type=std_logic lab=rpn_14}
C {lab_pin.sym} 440 830 0 1 {name=l167 sig_type=std_logic lab=rpn_15}
C {lab_pin.sym} 440 800 0 1 {name=l168 sig_type=std_logic lab=rpn_14}
T {minimum w, one of 24} 480 835 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 580 800 0 0 {name=MRn16
W=0.42
L=1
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
C {lab_pin.sym} 600 770 0 1 {name=l169 sig_type=std_logic lab=rpn_15}
C {lab_pin.sym} 560 800 0 0 {name=l170 sig_type=std_logic lab=rpn_15}
C {lab_pin.sym} 600 830 0 1 {name=l171 sig_type=std_logic lab=rpn_16}
C {lab_pin.sym} 600 800 0 1 {name=l172 sig_type=std_logic lab=rpn_15}
T {minimum w, one of 24} 640 835 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 800 0 0 {name=MRn17
W=0.42
L=1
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
C {lab_pin.sym} 760 770 0 1 {name=l173 sig_type=std_logic lab=rpn_16}
C {lab_pin.sym} 720 800 0 0 {name=l174 sig_type=std_logic lab=rpn_16}
C {lab_pin.sym} 760 830 0 1 {name=l175 sig_type=std_logic lab=rpn_17}
C {lab_pin.sym} 760 800 0 1 {name=l176 sig_type=std_logic lab=rpn_16}
T {minimum w, one of 24} 800 835 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 800 0 0 {name=MRn18
W=0.42
L=1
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
C {lab_pin.sym} 920 770 0 1 {name=l177 sig_type=std_logic lab=rpn_17}
C {lab_pin.sym} 880 800 0 0 {name=l178 sig_type=std_logic lab=rpn_17}
C {lab_pin.sym} 920 830 0 1 {name=l179 sig_type=std_logic lab=rpn_18}
C {lab_pin.sym} 920 800 0 1 {name=l180 sig_type=std_logic lab=rpn_17}
T {minimum w, one of 24} 960 835 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1060 800 0 0 {name=MRn19
W=0.42
L=1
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
C {lab_pin.sym} 1080 770 0 1 {name=l181 sig_type=std_logic lab=rpn_18}
C {lab_pin.sym} 1040 800 0 0 {name=l182 sig_type=std_logic lab=rpn_18}
C {lab_pin.sym} 1080 830 0 1 {name=l183 sig_type=std_logic lab=rpn_19}
C {lab_pin.sym} 1080 800 0 1 {name=l184 sig_type=std_logic lab=rpn_18}
T {minimum w, one of 24} 1120 835 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 800 0 0 {name=MRn20
W=0.42
L=1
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
C {lab_pin.sym} 1240 770 0 1 {name=l185 sig_type=std_logic lab=rpn_19}
C {lab_pin.sym} 1200 800 0 0 {name=l186 sig_type=std_logic lab=rpn_19}
C {lab_pin.sym} 1240 830 0 1 {name=l187 sig_type=std_logic lab=rpn_20}
C {lab_pin.sym} 1240 800 0 1 {name=l188 sig_type=std_logic lab=rpn_19}
T {minimum w, one of 24} 1280 835 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 800 0 0 {name=MRn21
W=0.42
L=1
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
C {lab_pin.sym} 1400 770 0 1 {name=l189 sig_type=std_logic lab=rpn_20}
C {lab_pin.sym} 1360 800 0 0 {name=l190 sig_type=std_logic lab=rpn_20}
C {lab_pin.sym} 1400 830 0 1 {name=l191 sig_type=std_logic lab=rpn_21}
C {lab_pin.sym} 1400 800 0 1 {name=l192 sig_type=std_logic lab=rpn_20}
T {minimum w, one of 24} 1440 835 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1540 800 0 0 {name=MRn22
W=0.42
L=1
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
C {lab_pin.sym} 1560 770 0 1 {name=l193 sig_type=std_logic lab=rpn_21}
C {lab_pin.sym} 1520 800 0 0 {name=l194 sig_type=std_logic lab=rpn_21}
C {lab_pin.sym} 1560 830 0 1 {name=l195 sig_type=std_logic lab=rpn_22}
C {lab_pin.sym} 1560 800 0 1 {name=l196 sig_type=std_logic lab=rpn_21}
T {minimum w, one of 24} 1600 835 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 800 0 0 {name=MRn23
W=0.42
L=1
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
C {lab_pin.sym} 1720 770 0 1 {name=l197 sig_type=std_logic lab=rpn_22}
C {lab_pin.sym} 1680 800 0 0 {name=l198 sig_type=std_logic lab=rpn_22}
C {lab_pin.sym} 1720 830 0 1 {name=l199 sig_type=std_logic lab=rpn_23}
C {lab_pin.sym} 1720 800 0 1 {name=l200 sig_type=std_logic lab=rpn_22}
T {minimum w, one of 24} 1760 835 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1860 800 0 0 {name=MRn24
W=0.42
L=1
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
C {lab_pin.sym} 1880 770 0 1 {name=l201 sig_type=std_logic lab=rpn_23}
C {lab_pin.sym} 1840 800 0 0 {name=l202 sig_type=std_logic lab=rpn_23}
C {lab_pin.sym} 1880 830 0 1 {name=l203 sig_type=std_logic lab=sum_n}
C {lab_pin.sym} 1880 800 0 1 {name=l204 sig_type=std_logic lab=rpn_23}
T {minimum w, one of 24} 1920 835 0 0 0.15 0.15 {}
T {settle switches} 2200 -400 0 0 0.3 0.3 {}
T {the pmos is slightly wider so that its p+ leakage cancels the n+ leakage at ff and 70 c} 2200 -370 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -200 0 0 {name=MSnp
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
C {lab_pin.sym} 2220 -230 0 1 {name=l205 sig_type=std_logic lab=vref}
C {lab_pin.sym} 2180 -200 0 0 {name=l206 sig_type=std_logic lab=settle}
C {lab_pin.sym} 2220 -170 0 1 {name=l207 sig_type=std_logic lab=sum_p}
C {lab_pin.sym} 2220 -200 0 1 {name=l208 sig_type=std_logic lab=vss}
T {minimum, n+ half of the balance} 2260 -165 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -40 0 0 {name=MSpp
W=0.5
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
C {lab_pin.sym} 2220 -70 0 1 {name=l209 sig_type=std_logic lab=sum_p}
C {lab_pin.sym} 2180 -40 0 0 {name=l210 sig_type=std_logic lab=settle_b}
C {lab_pin.sym} 2220 -10 0 1 {name=l211 sig_type=std_logic lab=vref}
C {lab_pin.sym} 2220 -40 0 1 {name=l212 sig_type=std_logic lab=vdd}
T {0.5 um cancels the n+ leakage} 2260 -5 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -200 0 0 {name=MSnn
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
C {lab_pin.sym} 2520 -230 0 1 {name=l213 sig_type=std_logic lab=ota_out}
C {lab_pin.sym} 2480 -200 0 0 {name=l214 sig_type=std_logic lab=settle}
C {lab_pin.sym} 2520 -170 0 1 {name=l215 sig_type=std_logic lab=sum_n}
C {lab_pin.sym} 2520 -200 0 1 {name=l216 sig_type=std_logic lab=vss}
T {minimum, n+ half of the balance} 2560 -165 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -40 0 0 {name=MSpn
W=0.5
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
C {lab_pin.sym} 2520 -70 0 1 {name=l217 sig_type=std_logic lab=sum_n}
C {lab_pin.sym} 2480 -40 0 0 {name=l218 sig_type=std_logic lab=settle_b}
C {lab_pin.sym} 2520 -10 0 1 {name=l219 sig_type=std_logic lab=ota_out}
C {lab_pin.sym} 2520 -40 0 1 {name=l220 sig_type=std_logic lab=vdd}
T {0.5 um cancels the n+ leakage} 2560 -5 0 0 0.15 0.15 {}
T {settle complement} 2200 80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 200 0 0 {name=MPinv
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
C {lab_pin.sym} 2220 170 0 1 {name=l221 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2180 200 0 0 {name=l222 sig_type=std_logic lab=settle}
C {lab_pin.sym} 2220 230 0 1 {name=l223 sig_type=std_logic lab=settle_b}
C {lab_pin.sym} 2220 200 0 1 {name=l224 sig_type=std_logic lab=vdd}
T {minimum, drives two gates} 2260 235 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 320 0 0 {name=MNinv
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
C {lab_pin.sym} 2220 290 0 1 {name=l225 sig_type=std_logic lab=settle_b}
C {lab_pin.sym} 2180 320 0 0 {name=l226 sig_type=std_logic lab=settle}
C {lab_pin.sym} 2220 350 0 1 {name=l227 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 320 0 1 {name=l228 sig_type=std_logic lab=vss}
