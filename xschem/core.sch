v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -600 -370 0 0 {name=p_vss lab=vss}
C {ipin.sym} -600 -340 0 0 {name=p_sum_p lab=sum_p}
C {ipin.sym} -600 -310 0 0 {name=p_sum_n lab=sum_n}
C {opin.sym} -600 -280 0 0 {name=p_ota_out lab=ota_out}
C {ipin.sym} -600 -250 0 0 {name=p_p1 lab=p1}
C {ipin.sym} -600 -220 0 0 {name=p_p1b lab=p1b}
C {ipin.sym} -600 -190 0 0 {name=p_p2 lab=p2}
C {ipin.sym} -600 -160 0 0 {name=p_p2b lab=p2b}
C {ipin.sym} -600 -130 0 0 {name=p_vbn lab=vbn}
C {ipin.sym} -600 -100 0 0 {name=p_vbp lab=vbp}
C {ipin.sym} -600 -70 0 0 {name=p_vcp lab=vcp}
C {ipin.sym} -600 -40 0 0 {name=p_vcn lab=vcn}
C {ipin.sym} -600 -10 0 0 {name=p_trim_p lab=trim_p}
C {ipin.sym} -600 20 0 0 {name=p_trim_n lab=trim_n}
C {chopper.sym} -300 0 0 0 {name=xin}
C {lab_pin.sym} -380 -100 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -380 -80 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 -40 0 0 {name=l3 sig_type=std_logic lab=sum_p}
C {lab_pin.sym} -380 -20 0 0 {name=l4 sig_type=std_logic lab=sum_n}
C {lab_pin.sym} -220 -40 0 1 {name=l5 sig_type=std_logic lab=gp}
C {lab_pin.sym} -220 -20 0 1 {name=l6 sig_type=std_logic lab=gn}
C {lab_pin.sym} -380 20 0 0 {name=l7 sig_type=std_logic lab=p1}
C {lab_pin.sym} -380 40 0 0 {name=l8 sig_type=std_logic lab=p1b}
C {lab_pin.sym} -380 60 0 0 {name=l9 sig_type=std_logic lab=p2}
C {lab_pin.sym} -380 80 0 0 {name=l10 sig_type=std_logic lab=p2b}
T {input modulator} -380 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=M1
W=200
L=0.5
nf=20
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l11 sig_type=std_logic lab=dp}
C {lab_pin.sym} 80 0 0 0 {name=l12 sig_type=std_logic lab=gp}
C {lab_pin.sym} 120 30 0 1 {name=l13 sig_type=std_logic lab=tail}
C {lab_pin.sym} 120 0 0 1 {name=l14 sig_type=std_logic lab=vss}
T {weak inversion, 100 um2 trades offset for switched cg} 40 45 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2
W=200
L=0.5
nf=20
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l15 sig_type=std_logic lab=dn}
C {lab_pin.sym} 380 0 0 0 {name=l16 sig_type=std_logic lab=gn}
C {lab_pin.sym} 420 30 0 1 {name=l17 sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 0 0 1 {name=l18 sig_type=std_logic lab=vss}
T {weak inversion, 100 um2 trades offset for switched cg} 340 45 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 250 0 0 {name=MT
W=80
L=8
nf=40
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 270 220 0 1 {name=l19 sig_type=std_logic lab=tail}
C {lab_pin.sym} 230 250 0 0 {name=l20 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 270 280 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 270 250 0 1 {name=l22 sig_type=std_logic lab=vss}
T {ten bias units, low vdsat} 190 295 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -350 0 0 {name=MP1
W=48
L=8
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 120 -320 0 1 {name=l23 sig_type=std_logic lab=fp}
C {lab_pin.sym} 80 -350 0 0 {name=l24 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 120 -380 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 -350 0 1 {name=l26 sig_type=std_logic lab=vdd}
T {twelve bias units, 0.15 v vov} 40 -305 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -350 0 0 {name=MP2
W=48
L=8
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 420 -320 0 1 {name=l27 sig_type=std_logic lab=fn}
C {lab_pin.sym} 380 -350 0 0 {name=l28 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 420 -380 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -350 0 1 {name=l30 sig_type=std_logic lab=vdd}
T {twelve bias units, 0.15 v vov} 340 -305 0 0 0.25 0.25 {}
C {chopper.sym} 800 -250 0 0 {name=xout}
C {lab_pin.sym} 720 -350 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 -330 0 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 -290 0 0 {name=l33 sig_type=std_logic lab=fp}
C {lab_pin.sym} 720 -270 0 0 {name=l34 sig_type=std_logic lab=fn}
C {lab_pin.sym} 880 -290 0 1 {name=l35 sig_type=std_logic lab=cp}
C {lab_pin.sym} 880 -270 0 1 {name=l36 sig_type=std_logic lab=cn}
C {lab_pin.sym} 720 -230 0 0 {name=l37 sig_type=std_logic lab=p1}
C {lab_pin.sym} 720 -210 0 0 {name=l38 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 720 -190 0 0 {name=l39 sig_type=std_logic lab=p2}
C {lab_pin.sym} 720 -170 0 0 {name=l40 sig_type=std_logic lab=p2b}
T {output modulator} 720 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -600 0 0 {name=MC1a
W=16
L=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1220 -570 0 1 {name=l41 sig_type=std_logic lab=mir}
C {lab_pin.sym} 1180 -600 0 0 {name=l42 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1220 -630 0 1 {name=l43 sig_type=std_logic lab=cp}
C {lab_pin.sym} 1220 -600 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {long for output resistance} 1140 -555 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -600 0 0 {name=MC2a
W=16
L=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1520 -570 0 1 {name=l45 sig_type=std_logic lab=ota_out}
C {lab_pin.sym} 1480 -600 0 0 {name=l46 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1520 -630 0 1 {name=l47 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1520 -600 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {long for output resistance} 1440 -555 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MC3
W=8
L=4
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l49 sig_type=std_logic lab=mir}
C {lab_pin.sym} 1180 0 0 0 {name=l50 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1220 30 0 1 {name=l51 sig_type=std_logic lab=trim_p}
C {lab_pin.sym} 1220 0 0 1 {name=l52 sig_type=std_logic lab=vss}
T {weak inversion, low vdsat} 1140 45 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MC4
W=8
L=4
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l53 sig_type=std_logic lab=ota_out}
C {lab_pin.sym} 1480 0 0 0 {name=l54 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1520 30 0 1 {name=l55 sig_type=std_logic lab=trim_n}
C {lab_pin.sym} 1520 0 0 1 {name=l56 sig_type=std_logic lab=vss}
T {weak inversion, low vdsat} 1440 45 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 250 0 0 {name=MM1a
W=10
L=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1220 220 0 1 {name=l57 sig_type=std_logic lab=trim_p}
C {lab_pin.sym} 1180 250 0 0 {name=l58 sig_type=std_logic lab=mir}
C {lab_pin.sym} 1220 280 0 1 {name=l59 sig_type=std_logic lab=m1_1}
C {lab_pin.sym} 1220 250 0 1 {name=l60 sig_type=std_logic lab=vss}
T {series segment, area for 3 na sigma} 1140 295 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MM1b
W=10
L=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l61 sig_type=std_logic lab=m1_1}
C {lab_pin.sym} 1180 400 0 0 {name=l62 sig_type=std_logic lab=mir}
C {lab_pin.sym} 1220 430 0 1 {name=l63 sig_type=std_logic lab=m1_2}
C {lab_pin.sym} 1220 400 0 1 {name=l64 sig_type=std_logic lab=vss}
T {series segment, area for 3 na sigma} 1140 445 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 550 0 0 {name=MM1c
W=10
L=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1220 520 0 1 {name=l65 sig_type=std_logic lab=m1_2}
C {lab_pin.sym} 1180 550 0 0 {name=l66 sig_type=std_logic lab=mir}
C {lab_pin.sym} 1220 580 0 1 {name=l67 sig_type=std_logic lab=m1_3}
C {lab_pin.sym} 1220 550 0 1 {name=l68 sig_type=std_logic lab=vss}
T {series segment, area for 3 na sigma} 1140 595 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 700 0 0 {name=MM1d
W=10
L=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1220 670 0 1 {name=l69 sig_type=std_logic lab=m1_3}
C {lab_pin.sym} 1180 700 0 0 {name=l70 sig_type=std_logic lab=mir}
C {lab_pin.sym} 1220 730 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 700 0 1 {name=l72 sig_type=std_logic lab=vss}
T {series segment, area for 3 na sigma} 1140 745 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 250 0 0 {name=MM2a
W=10
L=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1520 220 0 1 {name=l73 sig_type=std_logic lab=trim_n}
C {lab_pin.sym} 1480 250 0 0 {name=l74 sig_type=std_logic lab=mir}
C {lab_pin.sym} 1520 280 0 1 {name=l75 sig_type=std_logic lab=m2_1}
C {lab_pin.sym} 1520 250 0 1 {name=l76 sig_type=std_logic lab=vss}
T {series segment, area for 3 na sigma} 1440 295 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=MM2b
W=10
L=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=l77 sig_type=std_logic lab=m2_1}
C {lab_pin.sym} 1480 400 0 0 {name=l78 sig_type=std_logic lab=mir}
C {lab_pin.sym} 1520 430 0 1 {name=l79 sig_type=std_logic lab=m2_2}
C {lab_pin.sym} 1520 400 0 1 {name=l80 sig_type=std_logic lab=vss}
T {series segment, area for 3 na sigma} 1440 445 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 550 0 0 {name=MM2c
W=10
L=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1520 520 0 1 {name=l81 sig_type=std_logic lab=m2_2}
C {lab_pin.sym} 1480 550 0 0 {name=l82 sig_type=std_logic lab=mir}
C {lab_pin.sym} 1520 580 0 1 {name=l83 sig_type=std_logic lab=m2_3}
C {lab_pin.sym} 1520 550 0 1 {name=l84 sig_type=std_logic lab=vss}
T {series segment, area for 3 na sigma} 1440 595 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 700 0 0 {name=MM2d
W=10
L=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1520 670 0 1 {name=l85 sig_type=std_logic lab=m2_3}
C {lab_pin.sym} 1480 700 0 0 {name=l86 sig_type=std_logic lab=mir}
C {lab_pin.sym} 1520 730 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 700 0 1 {name=l88 sig_type=std_logic lab=vss}
T {series segment, area for 3 na sigma} 1440 745 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -150 0 0 {name=MK1
W=100
L=0.5
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 120 -180 0 1 {name=lk1a sig_type=std_logic lab=fp}
C {lab_pin.sym} 80 -150 0 0 {name=lk1b sig_type=std_logic lab=vcn}
C {lab_pin.sym} 120 -120 0 1 {name=lk1c sig_type=std_logic lab=dp}
C {lab_pin.sym} 120 -150 0 1 {name=lk1d sig_type=std_logic lab=vss}
T {pair cascode keeps the folding swing off the pair's cgd, wide lvt for pair vds} 40 -105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -150 0 0 {name=MK2
W=100
L=0.5
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 420 -180 0 1 {name=lk2a sig_type=std_logic lab=fn}
C {lab_pin.sym} 380 -150 0 0 {name=lk2b sig_type=std_logic lab=vcn}
C {lab_pin.sym} 420 -120 0 1 {name=lk2c sig_type=std_logic lab=dn}
C {lab_pin.sym} 420 -150 0 1 {name=lk2d sig_type=std_logic lab=vss}
T {pair cascode keeps the folding swing off the pair's cgd, wide lvt for pair vds} 340 -105 0 0 0.2 0.2 {}
