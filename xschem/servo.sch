v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -600 -370 0 0 {name=p_vss lab=vss}
C {ipin.sym} -600 -340 0 0 {name=p_out lab=out}
C {ipin.sym} -600 -310 0 0 {name=p_vref lab=vref}
C {ipin.sym} -600 -280 0 0 {name=p_settle lab=settle}
C {ipin.sym} -600 -250 0 0 {name=p_release lab=release}
C {ipin.sym} -600 -220 0 0 {name=p_acquire lab=acquire}
C {ipin.sym} -600 -190 0 0 {name=p_strobe lab=strobe}
C {ipin.sym} -600 -160 0 0 {name=p_p1 lab=p1}
C {ipin.sym} -600 -130 0 0 {name=p_p1b lab=p1b}
C {ipin.sym} -600 -100 0 0 {name=p_p2 lab=p2}
C {ipin.sym} -600 -70 0 0 {name=p_p2b lab=p2b}
C {ipin.sym} -600 -40 0 0 {name=p_vbn lab=vbn}
C {ipin.sym} -600 -10 0 0 {name=p_vbp lab=vbp}
C {opin.sym} -600 20 0 0 {name=p_trim_p lab=trim_p}
C {opin.sym} -600 50 0 0 {name=p_trim_n lab=trim_n}
T {mode gating} -300 -500 0 0 0.30 0.30 {}
T {reset stays on in record so the sampling plates sit at vref} -60 -280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MPrsta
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
spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l2 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 20 -370 0 1 {name=l3 sig_type=std_logic lab=reset}
C {lab_pin.sym} 20 -400 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {minimum logic} -60 -355 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 -400 0 0 {name=MPrstb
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
spiceprefix=X}
C {lab_pin.sym} 270 -430 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 230 -400 0 0 {name=l6 sig_type=std_logic lab=acquire}
C {lab_pin.sym} 270 -370 0 1 {name=l7 sig_type=std_logic lab=reset}
C {lab_pin.sym} 270 -400 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {minimum logic} 190 -355 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -250 0 0 {name=MNrsta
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
spiceprefix=X}
C {lab_pin.sym} 20 -280 0 1 {name=l9 sig_type=std_logic lab=reset}
C {lab_pin.sym} -20 -250 0 0 {name=l10 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 20 -220 0 1 {name=l11 sig_type=std_logic lab=rst_stack}
C {lab_pin.sym} 20 -250 0 1 {name=l12 sig_type=std_logic lab=vss}
T {minimum logic} -60 -205 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 -250 0 0 {name=MNrstb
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
spiceprefix=X}
C {lab_pin.sym} 270 -280 0 1 {name=l13 sig_type=std_logic lab=rst_stack}
C {lab_pin.sym} 230 -250 0 0 {name=l14 sig_type=std_logic lab=acquire}
C {lab_pin.sym} 270 -220 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 270 -250 0 1 {name=l16 sig_type=std_logic lab=vss}
T {minimum logic} 190 -205 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 550 -400 0 0 {name=MPrstinv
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
spiceprefix=X}
C {lab_pin.sym} 570 -430 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 530 -400 0 0 {name=l18 sig_type=std_logic lab=reset}
C {lab_pin.sym} 570 -370 0 1 {name=l19 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 570 -400 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {minimum logic} 490 -355 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 -250 0 0 {name=MNrstinv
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
spiceprefix=X}
C {lab_pin.sym} 570 -280 0 1 {name=l21 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 530 -250 0 0 {name=l22 sig_type=std_logic lab=reset}
C {lab_pin.sym} 570 -220 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 570 -250 0 1 {name=l24 sig_type=std_logic lab=vss}
T {minimum logic} 490 -205 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 850 -400 0 0 {name=MPrstdly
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
spiceprefix=X}
C {lab_pin.sym} 870 -430 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 830 -400 0 0 {name=l26 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 870 -370 0 1 {name=l27 sig_type=std_logic lab=reset_late}
C {lab_pin.sym} 870 -400 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {minimum logic} 790 -355 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 850 -250 0 0 {name=MNrstdly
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
spiceprefix=X}
C {lab_pin.sym} 870 -280 0 1 {name=l29 sig_type=std_logic lab=reset_late}
C {lab_pin.sym} 830 -250 0 0 {name=l30 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 870 -220 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 870 -250 0 1 {name=l32 sig_type=std_logic lab=vss}
T {minimum logic} 790 -205 0 0 0.15 0.15 {}
T {transfer in the second phase of each period that the strobe marks} -60 -180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1150 -400 0 0 {name=MPxfera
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
spiceprefix=X}
C {lab_pin.sym} 1170 -430 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1130 -400 0 0 {name=l34 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1170 -370 0 1 {name=l35 sig_type=std_logic lab=transfer_b}
C {lab_pin.sym} 1170 -400 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {minimum logic} 1090 -355 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -400 0 0 {name=MPxferb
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
spiceprefix=X}
C {lab_pin.sym} 1420 -430 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 -400 0 0 {name=l38 sig_type=std_logic lab=acquire}
C {lab_pin.sym} 1420 -370 0 1 {name=l39 sig_type=std_logic lab=transfer_b}
C {lab_pin.sym} 1420 -400 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {minimum logic} 1340 -355 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1650 -400 0 0 {name=MPxferc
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
spiceprefix=X}
C {lab_pin.sym} 1670 -430 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1630 -400 0 0 {name=l42 sig_type=std_logic lab=strobe_held}
C {lab_pin.sym} 1670 -370 0 1 {name=l43 sig_type=std_logic lab=transfer_b}
C {lab_pin.sym} 1670 -400 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {minimum logic} 1590 -355 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1150 -250 0 0 {name=MNxfera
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
spiceprefix=X}
C {lab_pin.sym} 1170 -280 0 1 {name=l45 sig_type=std_logic lab=transfer_b}
C {lab_pin.sym} 1130 -250 0 0 {name=l46 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1170 -220 0 1 {name=l47 sig_type=std_logic lab=xfer_stack1}
C {lab_pin.sym} 1170 -250 0 1 {name=l48 sig_type=std_logic lab=vss}
T {minimum logic} 1090 -205 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -250 0 0 {name=MNxferb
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
spiceprefix=X}
C {lab_pin.sym} 1420 -280 0 1 {name=l49 sig_type=std_logic lab=xfer_stack1}
C {lab_pin.sym} 1380 -250 0 0 {name=l50 sig_type=std_logic lab=acquire}
C {lab_pin.sym} 1420 -220 0 1 {name=l51 sig_type=std_logic lab=xfer_stack2}
C {lab_pin.sym} 1420 -250 0 1 {name=l52 sig_type=std_logic lab=vss}
T {minimum logic} 1340 -205 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1650 -250 0 0 {name=MNxferc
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
spiceprefix=X}
C {lab_pin.sym} 1670 -280 0 1 {name=l53 sig_type=std_logic lab=xfer_stack2}
C {lab_pin.sym} 1630 -250 0 0 {name=l54 sig_type=std_logic lab=strobe_held}
C {lab_pin.sym} 1670 -220 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1670 -250 0 1 {name=l56 sig_type=std_logic lab=vss}
T {minimum logic} 1590 -205 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1950 -400 0 0 {name=MPxferinv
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
spiceprefix=X}
C {lab_pin.sym} 1970 -430 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1930 -400 0 0 {name=l58 sig_type=std_logic lab=transfer_b}
C {lab_pin.sym} 1970 -370 0 1 {name=l59 sig_type=std_logic lab=transfer}
C {lab_pin.sym} 1970 -400 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {minimum logic} 1890 -355 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1950 -250 0 0 {name=MNxferinv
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
spiceprefix=X}
C {lab_pin.sym} 1970 -280 0 1 {name=l61 sig_type=std_logic lab=transfer}
C {lab_pin.sym} 1930 -250 0 0 {name=l62 sig_type=std_logic lab=transfer_b}
C {lab_pin.sym} 1970 -220 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1970 -250 0 1 {name=l64 sig_type=std_logic lab=vss}
T {minimum logic} 1890 -205 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -400 0 0 {name=MPacqinv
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
spiceprefix=X}
C {lab_pin.sym} 3120 -430 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3080 -400 0 0 {name=l90 sig_type=std_logic lab=acquire}
C {lab_pin.sym} 3120 -370 0 1 {name=l91 sig_type=std_logic lab=acquire_b}
C {lab_pin.sym} 3120 -400 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {minimum logic} 3040 -355 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -250 0 0 {name=MNacqinv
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
spiceprefix=X}
C {lab_pin.sym} 3120 -280 0 1 {name=l93 sig_type=std_logic lab=acquire_b}
C {lab_pin.sym} 3080 -250 0 0 {name=l94 sig_type=std_logic lab=acquire}
C {lab_pin.sym} 3120 -220 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3120 -250 0 1 {name=l96 sig_type=std_logic lab=vss}
T {minimum logic} 3040 -205 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -400 0 0 {name=MPsetinv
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
spiceprefix=X}
C {lab_pin.sym} 3420 -430 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3380 -400 0 0 {name=l98 sig_type=std_logic lab=settle}
C {lab_pin.sym} 3420 -370 0 1 {name=l99 sig_type=std_logic lab=settle_b}
C {lab_pin.sym} 3420 -400 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {minimum logic} 3340 -355 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -250 0 0 {name=MNsetinv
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
spiceprefix=X}
C {lab_pin.sym} 3420 -280 0 1 {name=l101 sig_type=std_logic lab=settle_b}
C {lab_pin.sym} 3380 -250 0 0 {name=l102 sig_type=std_logic lab=settle}
C {lab_pin.sym} 3420 -220 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3420 -250 0 1 {name=l104 sig_type=std_logic lab=vss}
T {minimum logic} 3340 -205 0 0 0.15 0.15 {}
T {input switches} -300 0 0 0 0.30 0.30 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 100 0 0 {name=MNrst_a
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
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} -280 70 0 1 {name=l217 sig_type=std_logic lab=vref}
C {lab_pin.sym} -320 100 0 0 {name=l218 sig_type=std_logic lab=reset}
C {lab_pin.sym} -280 130 0 1 {name=l219 sig_type=std_logic lab=plate_a}
C {lab_pin.sym} -280 100 0 1 {name=l220 sig_type=std_logic lab=vss}
T {bottom plate reset} -360 145 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -50 100 0 0 {name=MPrst_a
W=0.55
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
spiceprefix=X}
C {lab_pin.sym} -30 70 0 1 {name=l221 sig_type=std_logic lab=vref}
C {lab_pin.sym} -70 100 0 0 {name=l222 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} -30 130 0 1 {name=l223 sig_type=std_logic lab=plate_a}
C {lab_pin.sym} -30 100 0 1 {name=l224 sig_type=std_logic lab=vdd}
T {bottom plate reset} -110 145 0 0 0.15 0.15 {}
T {n gate one inverter late, the n and p channel charge left on plate_b about cancel} -60 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 250 100 0 0 {name=MNrst_b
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
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 270 70 0 1 {name=l225 sig_type=std_logic lab=vref}
C {lab_pin.sym} 230 100 0 0 {name=l226 sig_type=std_logic lab=reset_late}
C {lab_pin.sym} 270 130 0 1 {name=l227 sig_type=std_logic lab=plate_b}
C {lab_pin.sym} 270 100 0 1 {name=l228 sig_type=std_logic lab=vss}
T {top plate reset} 190 145 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 100 0 0 {name=MPrst_b
W=0.55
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
spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=l229 sig_type=std_logic lab=vref}
C {lab_pin.sym} 480 100 0 0 {name=l230 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 520 130 0 1 {name=l231 sig_type=std_logic lab=plate_b}
C {lab_pin.sym} 520 100 0 1 {name=l232 sig_type=std_logic lab=vdd}
T {top plate reset} 440 145 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 100 0 0 {name=MNxfer_a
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
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l233 sig_type=std_logic lab=out}
C {lab_pin.sym} 780 100 0 0 {name=l234 sig_type=std_logic lab=transfer}
C {lab_pin.sym} 820 130 0 1 {name=l235 sig_type=std_logic lab=plate_a}
C {lab_pin.sym} 820 100 0 1 {name=l236 sig_type=std_logic lab=vss}
T {bottom plate to out} 740 145 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1050 100 0 0 {name=MPxfer_a
W=0.55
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
spiceprefix=X}
C {lab_pin.sym} 1070 70 0 1 {name=l237 sig_type=std_logic lab=out}
C {lab_pin.sym} 1030 100 0 0 {name=l238 sig_type=std_logic lab=transfer_b}
C {lab_pin.sym} 1070 130 0 1 {name=l239 sig_type=std_logic lab=plate_a}
C {lab_pin.sym} 1070 100 0 1 {name=l240 sig_type=std_logic lab=vdd}
T {bottom plate to out} 990 145 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1350 100 0 0 {name=MNxfer_b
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
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1370 70 0 1 {name=l241 sig_type=std_logic lab=plate_b}
C {lab_pin.sym} 1330 100 0 0 {name=l242 sig_type=std_logic lab=transfer}
C {lab_pin.sym} 1370 130 0 1 {name=l243 sig_type=std_logic lab=summing}
C {lab_pin.sym} 1370 100 0 1 {name=l244 sig_type=std_logic lab=vss}
T {top plate to the summing node} 1290 145 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 100 0 0 {name=MPxfer_b
W=0.55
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
spiceprefix=X}
C {lab_pin.sym} 1620 70 0 1 {name=l245 sig_type=std_logic lab=plate_b}
C {lab_pin.sym} 1580 100 0 0 {name=l246 sig_type=std_logic lab=transfer_b}
C {lab_pin.sym} 1620 130 0 1 {name=l247 sig_type=std_logic lab=summing}
C {lab_pin.sym} 1620 100 0 1 {name=l248 sig_type=std_logic lab=vdd}
T {top plate to the summing node} 1540 145 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 350 0 0 {name=MNprop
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
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} -280 320 0 1 {name=l249 sig_type=std_logic lab=out}
C {lab_pin.sym} -320 350 0 0 {name=l250 sig_type=std_logic lab=acquire}
C {lab_pin.sym} -280 380 0 1 {name=l251 sig_type=std_logic lab=plate_p}
C {lab_pin.sym} -280 350 0 1 {name=l252 sig_type=std_logic lab=vss}
T {cp follows out while acquiring, its charge is kept in record} -360 395 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -50 350 0 0 {name=MPprop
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
spiceprefix=X}
C {lab_pin.sym} -30 320 0 1 {name=l253 sig_type=std_logic lab=out}
C {lab_pin.sym} -70 350 0 0 {name=l254 sig_type=std_logic lab=acquire_b}
C {lab_pin.sym} -30 380 0 1 {name=l255 sig_type=std_logic lab=plate_p}
C {lab_pin.sym} -30 350 0 1 {name=l256 sig_type=std_logic lab=vdd}
T {cp follows out while acquiring, its charge is kept in record} -110 395 0 0 0.15 0.15 {}
T {p twice the n in prop, the charge it leaves on cp when acquire falls about cancels} -60 500 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 250 350 0 0 {name=MNprop_rst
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
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 270 320 0 1 {name=l257 sig_type=std_logic lab=vref}
C {lab_pin.sym} 230 350 0 0 {name=l258 sig_type=std_logic lab=settle}
C {lab_pin.sym} 270 380 0 1 {name=l259 sig_type=std_logic lab=plate_p}
C {lab_pin.sym} 270 350 0 1 {name=l260 sig_type=std_logic lab=vss}
T {cp starts from vref} 190 395 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 350 0 0 {name=MPprop_rst
W=0.55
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
spiceprefix=X}
C {lab_pin.sym} 520 320 0 1 {name=l261 sig_type=std_logic lab=vref}
C {lab_pin.sym} 480 350 0 0 {name=l262 sig_type=std_logic lab=settle_b}
C {lab_pin.sym} 520 380 0 1 {name=l263 sig_type=std_logic lab=plate_p}
C {lab_pin.sym} 520 350 0 1 {name=l264 sig_type=std_logic lab=vdd}
T {cp starts from vref} 440 395 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 350 0 0 {name=MNclear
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
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 820 320 0 1 {name=l265 sig_type=std_logic lab=integ}
C {lab_pin.sym} 780 350 0 0 {name=l266 sig_type=std_logic lab=settle}
C {lab_pin.sym} 820 380 0 1 {name=l267 sig_type=std_logic lab=summing}
C {lab_pin.sym} 820 350 0 1 {name=l268 sig_type=std_logic lab=vss}
T {shorts ci in settle, trim starts at its centre} 740 395 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1050 350 0 0 {name=MPclear
W=0.55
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
spiceprefix=X}
C {lab_pin.sym} 1070 320 0 1 {name=l269 sig_type=std_logic lab=integ}
C {lab_pin.sym} 1030 350 0 0 {name=l270 sig_type=std_logic lab=settle_b}
C {lab_pin.sym} 1070 380 0 1 {name=l271 sig_type=std_logic lab=summing}
C {lab_pin.sym} 1070 350 0 1 {name=l272 sig_type=std_logic lab=vdd}
T {shorts ci in settle, trim starts at its centre} 990 395 0 0 0.15 0.15 {}
T {integrator capacitors} -300 600 0 0 0.30 0.30 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 700 0 0 {name=CS model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} -300 670 0 0 {name=l273 sig_type=std_logic lab=plate_b}
C {lab_pin.sym} -300 730 0 0 {name=l274 sig_type=std_logic lab=plate_a}
T {integral rate, error time near 120 us with release, zero a third of the record crossover} -360 745 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 700 0 0 {name=CP model=cap_mim_m3_1 W=18 L=18 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 670 0 0 {name=l275 sig_type=std_logic lab=summing}
C {lab_pin.sym} 100 730 0 0 {name=l276 sig_type=std_logic lab=plate_p}
T {proportional gain 0.36, record crossover near 3.7 khz} 40 745 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 700 0 0 {name=CI model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 670 0 0 {name=l277 sig_type=std_logic lab=summing}
C {lab_pin.sym} 500 730 0 0 {name=l278 sig_type=std_logic lab=integ}
T {large for hold drift and injection} 440 745 0 0 0.15 0.15 {}
T {integrator amplifier} -300 900 0 0 0.30 0.30 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 1000 0 0 {name=MN1
W=48
L=12
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} -280 970 0 1 {name=l279 sig_type=std_logic lab=ota_mirror}
C {lab_pin.sym} -320 1000 0 0 {name=l280 sig_type=std_logic lab=vref}
C {lab_pin.sym} -280 1030 0 1 {name=l281 sig_type=std_logic lab=ota_tail}
C {lab_pin.sym} -280 1000 0 1 {name=l282 sig_type=std_logic lab=vss}
T {three times the area for the servo offset} -360 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MN2
W=48
L=12
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l283 sig_type=std_logic lab=integ}
C {lab_pin.sym} -20 1000 0 0 {name=l284 sig_type=std_logic lab=summing}
C {lab_pin.sym} 20 1030 0 1 {name=l285 sig_type=std_logic lab=ota_tail}
C {lab_pin.sym} 20 1000 0 1 {name=l286 sig_type=std_logic lab=vss}
T {three times the area for the servo offset} -60 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 1250 0 0 {name=MP1
W=7
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} -280 1220 0 1 {name=l287 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -320 1250 0 0 {name=l288 sig_type=std_logic lab=ota_mirror}
C {lab_pin.sym} -280 1280 0 1 {name=l289 sig_type=std_logic lab=ota_mirror}
C {lab_pin.sym} -280 1250 0 1 {name=l290 sig_type=std_logic lab=vdd}
T {long, low gm and less mismatch against the pair} -360 1295 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1250 0 0 {name=MP2
W=7
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 1220 0 1 {name=l291 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1250 0 0 {name=l292 sig_type=std_logic lab=ota_mirror}
C {lab_pin.sym} 20 1280 0 1 {name=l293 sig_type=std_logic lab=integ}
C {lab_pin.sym} 20 1250 0 1 {name=l294 sig_type=std_logic lab=vdd}
T {long, low gm and less mismatch against the pair} -60 1295 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1000 0 0 {name=MNT
W=0.5
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 320 970 0 1 {name=l295 sig_type=std_logic lab=ota_tail}
C {lab_pin.sym} 280 1000 0 0 {name=l296 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 320 1030 0 1 {name=l297 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 1000 0 1 {name=l298 sig_type=std_logic lab=vss}
T {quarter of a bias finger, about 55 na} 240 1045 0 0 0.15 0.15 {}
T {trim pair} -300 1500 0 0 0.30 0.30 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 1600 0 0 {name=MPT
W=1.2
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} -280 1570 0 1 {name=l299 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -320 1600 0 0 {name=l300 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -280 1630 0 1 {name=l301 sig_type=std_logic lab=trim_tail}
C {lab_pin.sym} -280 1600 0 1 {name=l302 sig_type=std_logic lab=vdd}
T {about 0.23 ua, range past 90 na at ss} -360 1645 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1600 0 0 {name=RD1
L=1200
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 1570 0 0 {name=l303 sig_type=std_logic lab=trim_tail}
C {lab_pin.sym} 0 1630 0 0 {name=l304 sig_type=std_logic lab=trim_src_p}
C {lab_pin.sym} -20 1600 0 0 {name=l305 sig_type=std_logic lab=vss}
T {degeneration, low gm and no flicker} -60 1645 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 250 1600 0 0 {name=RD2
L=1200
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 250 1570 0 0 {name=l306 sig_type=std_logic lab=trim_tail}
C {lab_pin.sym} 250 1630 0 0 {name=l307 sig_type=std_logic lab=trim_src_n}
C {lab_pin.sym} 230 1600 0 0 {name=l308 sig_type=std_logic lab=vss}
T {degeneration, low gm and no flicker} 190 1645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1850 0 0 {name=MT1
W=16
L=4
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 1820 0 1 {name=l309 sig_type=std_logic lab=trim_src_p}
C {lab_pin.sym} -20 1850 0 0 {name=l310 sig_type=std_logic lab=integ}
C {lab_pin.sym} 20 1880 0 1 {name=l311 sig_type=std_logic lab=trim_p}
C {lab_pin.sym} 20 1850 0 1 {name=l312 sig_type=std_logic lab=trim_tail}
T {lvt for headroom at ss} -60 1895 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 1850 0 0 {name=MT2
W=16
L=4
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 270 1820 0 1 {name=l313 sig_type=std_logic lab=trim_src_n}
C {lab_pin.sym} 230 1850 0 0 {name=l314 sig_type=std_logic lab=vref}
C {lab_pin.sym} 270 1880 0 1 {name=l315 sig_type=std_logic lab=trim_n}
C {lab_pin.sym} 270 1850 0 1 {name=l316 sig_type=std_logic lab=trim_tail}
T {lvt for headroom at ss} 190 1895 0 0 0.15 0.15 {}
T {dc path of the integrator} -300 2100 0 0 0.30 0.30 {}
T {an off-biased pair across ci gives the held state a dc solution, near the trim centre at tt and ff; its femtoamp leak sets the hold droop} -300 2130 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 2250 0 0 {name=MPL1
W=0.42
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} -280 2220 0 1 {name=l317 sig_type=std_logic lab=integ}
C {lab_pin.sym} -320 2250 0 0 {name=l318 sig_type=std_logic lab=leak_mid}
C {lab_pin.sym} -280 2280 0 1 {name=l319 sig_type=std_logic lab=leak_mid}
C {lab_pin.sym} -280 2250 0 1 {name=l320 sig_type=std_logic lab=leak_mid}
T {zero vgs, femtoamp saturation current} -360 2295 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2250 0 0 {name=MPL2
W=0.42
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 2220 0 1 {name=l321 sig_type=std_logic lab=summing}
C {lab_pin.sym} -20 2250 0 0 {name=l322 sig_type=std_logic lab=leak_mid}
C {lab_pin.sym} 20 2280 0 1 {name=l323 sig_type=std_logic lab=leak_mid}
C {lab_pin.sym} 20 2250 0 1 {name=l324 sig_type=std_logic lab=leak_mid}
T {zero vgs, femtoamp saturation current} -60 2295 0 0 0.15 0.15 {}
T {strobe latch} -300 -1000 0 0 0.30 0.30 {}
T {open in phase 1, so a strobe that moves at the clock edge holds still through phase 2} -60 -980 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -1400 0 0 {name=MNsl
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
spiceprefix=X}
C {lab_pin.sym} 620 -1430 0 1 {name=l357 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 580 -1400 0 0 {name=l358 sig_type=std_logic lab=p1}
C {lab_pin.sym} 620 -1370 0 1 {name=l359 sig_type=std_logic lab=strobe_held}
C {lab_pin.sym} 620 -1400 0 1 {name=l360 sig_type=std_logic lab=vss}
T {minimum logic} 540 -1355 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 850 -1400 0 0 {name=MPsl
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
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 870 -1430 0 1 {name=l361 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 830 -1400 0 0 {name=l362 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 870 -1370 0 1 {name=l363 sig_type=std_logic lab=strobe_held}
C {lab_pin.sym} 870 -1400 0 1 {name=l364 sig_type=std_logic lab=vdd}
T {minimum logic} 790 -1355 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1150 -1400 0 0 {name=MPsi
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
spiceprefix=X}
C {lab_pin.sym} 1170 -1430 0 1 {name=l365 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1130 -1400 0 0 {name=l366 sig_type=std_logic lab=strobe_held}
C {lab_pin.sym} 1170 -1370 0 1 {name=l367 sig_type=std_logic lab=strobe_held_b}
C {lab_pin.sym} 1170 -1400 0 1 {name=l368 sig_type=std_logic lab=vdd}
T {minimum logic} 1090 -1355 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1150 -1250 0 0 {name=MNsi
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
spiceprefix=X}
C {lab_pin.sym} 1170 -1280 0 1 {name=l369 sig_type=std_logic lab=strobe_held_b}
C {lab_pin.sym} 1130 -1250 0 0 {name=l370 sig_type=std_logic lab=strobe_held}
C {lab_pin.sym} 1170 -1220 0 1 {name=l371 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1170 -1250 0 1 {name=l372 sig_type=std_logic lab=vss}
T {minimum logic} 1090 -1205 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -2150 0 0 {name=MPsk
W=0.42
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 -2180 0 1 {name=l373 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -2150 0 0 {name=l374 sig_type=std_logic lab=strobe_held_b}
C {lab_pin.sym} 20 -2120 0 1 {name=l375 sig_type=std_logic lab=strobe_held}
C {lab_pin.sym} 20 -2150 0 1 {name=l376 sig_type=std_logic lab=vdd}
T {weak against the switch} -60 -2105 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -2000 0 0 {name=MNsk
W=0.42
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 -2030 0 1 {name=l377 sig_type=std_logic lab=strobe_held}
C {lab_pin.sym} -20 -2000 0 0 {name=l378 sig_type=std_logic lab=strobe_held_b}
C {lab_pin.sym} 20 -1970 0 1 {name=l379 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -2000 0 1 {name=l380 sig_type=std_logic lab=vss}
T {weak against the switch} -60 -1955 0 0 0.15 0.15 {}
