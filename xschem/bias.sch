v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -600 -370 0 0 {name=p_vss lab=vss}
C {opin.sym} -600 -340 0 0 {name=p_vbn lab=vbn}
C {opin.sym} -600 -310 0 0 {name=p_vbp lab=vbp}
C {opin.sym} -600 -280 0 0 {name=p_vcp lab=vcp}
C {opin.sym} -600 -250 0 0 {name=p_vcn lab=vcn}
T {beta multiplier} -60 -500 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MPA
W=100
L=1
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l1 sig_type=std_logic lab=pg}
C {lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 -330 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -300 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {weak inversion, unit} -60 -255 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=MPB
W=400
L=1
nf=40
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 320 -270 0 1 {name=l5 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 280 -300 0 0 {name=l6 sig_type=std_logic lab=pg}
C {lab_pin.sym} 320 -330 0 1 {name=l7 sig_type=std_logic lab=vr}
C {lab_pin.sym} 320 -300 0 1 {name=l8 sig_type=std_logic lab=vr}
T {k = 4 units, own well} 240 -255 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 320 -450 0 0 {name=R1
L=76
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 320 -480 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -420 0 1 {name=l10 sig_type=std_logic lab=vr}
C {lab_pin.sym} 300 -450 0 0 {name=l11 sig_type=std_logic lab=vss}
T {sets the 1 ua reference} 260 -405 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNA
W=8
L=8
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
C {lab_pin.sym} 20 -30 0 1 {name=l12 sig_type=std_logic lab=pg}
C {lab_pin.sym} -20 0 0 0 {name=l13 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 30 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l15 sig_type=std_logic lab=vss}
T {four units} -60 45 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MNB
W=8
L=8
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
C {lab_pin.sym} 320 -30 0 1 {name=l16 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 280 0 0 0 {name=l17 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 320 30 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l19 sig_type=std_logic lab=vss}
T {four units} 240 45 0 0 0.25 0.25 {}
T {start-up} 540 -500 0 0 0.35 0.35 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 650 -300 0 0 {name=CS model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 650 -330 0 1 {name=l20 sig_type=std_logic lab=kick}
C {lab_pin.sym} 650 -270 0 1 {name=l21 sig_type=std_logic lab=vdd}
T {couples the supply ramp} 590 -255 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MS1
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
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l22 sig_type=std_logic lab=pg}
C {lab_pin.sym} 680 0 0 0 {name=l23 sig_type=std_logic lab=kick}
C {lab_pin.sym} 720 30 0 1 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 0 0 1 {name=l25 sig_type=std_logic lab=vss}
T {pulls the reference on} 640 45 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MS2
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
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l26 sig_type=std_logic lab=kick}
C {lab_pin.sym} 980 0 0 0 {name=l27 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1020 30 0 1 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 0 0 1 {name=l29 sig_type=std_logic lab=vss}
T {clears the kick node} 940 45 0 0 0.25 0.25 {}
T {cascode and source gates} 1140 -500 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -300 0 0 {name=MPD
W=4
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
C {lab_pin.sym} 1320 -270 0 1 {name=l30 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1280 -300 0 0 {name=l31 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1320 -330 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 -300 0 1 {name=l33 sig_type=std_logic lab=vdd}
T {one twelfth of a folding source} 1240 -255 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MN1
W=4.0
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
C {lab_pin.sym} 1320 -30 0 1 {name=l34 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1280 0 0 0 {name=l35 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1320 30 0 1 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 0 0 1 {name=l37 sig_type=std_logic lab=vss}
T {two units} 1240 45 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -450 0 0 {name=MPCa
W=0.55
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
C {lab_pin.sym} 1620 -420 0 1 {name=l38 sig_type=std_logic lab=vcp_1}
C {lab_pin.sym} 1580 -450 0 0 {name=l39 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1620 -480 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 -450 0 1 {name=l41 sig_type=std_logic lab=vdd}
T {series segment, sets fold headroom} 1540 -405 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -300 0 0 {name=MPCb
W=0.55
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
C {lab_pin.sym} 1620 -270 0 1 {name=l42 sig_type=std_logic lab=vcp_2}
C {lab_pin.sym} 1580 -300 0 0 {name=l43 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1620 -330 0 1 {name=l44 sig_type=std_logic lab=vcp_1}
C {lab_pin.sym} 1620 -300 0 1 {name=l45 sig_type=std_logic lab=vdd}
T {series segment, sets fold headroom} 1540 -255 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -150 0 0 {name=MPCc
W=0.55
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
C {lab_pin.sym} 1620 -120 0 1 {name=l46 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1580 -150 0 0 {name=l47 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1620 -180 0 1 {name=l48 sig_type=std_logic lab=vcp_2}
C {lab_pin.sym} 1620 -150 0 1 {name=l49 sig_type=std_logic lab=vdd}
T {series segment, sets fold headroom} 1540 -105 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MN2
W=2.0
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
C {lab_pin.sym} 1620 -30 0 1 {name=l50 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1580 0 0 0 {name=l51 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1620 30 0 1 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l53 sig_type=std_logic lab=vss}
T {one unit} 1540 45 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -300 0 0 {name=MP3
W=2.0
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
C {lab_pin.sym} 1920 -270 0 1 {name=l54 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1880 -300 0 0 {name=l55 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1920 -330 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1920 -300 0 1 {name=l57 sig_type=std_logic lab=vdd}
T {half of the vbp diode} 1840 -255 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 0 0 0 {name=MNCa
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
C {lab_pin.sym} 1920 -30 0 1 {name=l58 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1880 0 0 0 {name=l59 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1920 30 0 1 {name=l60 sig_type=std_logic lab=vcn_1}
C {lab_pin.sym} 1920 0 0 1 {name=l61 sig_type=std_logic lab=vss}
T {series segment, sets mirror headroom} 1840 45 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 150 0 0 {name=MNCb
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
C {lab_pin.sym} 1920 120 0 1 {name=l62 sig_type=std_logic lab=vcn_1}
C {lab_pin.sym} 1880 150 0 0 {name=l63 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1920 180 0 1 {name=l64 sig_type=std_logic lab=vcn_2}
C {lab_pin.sym} 1920 150 0 1 {name=l65 sig_type=std_logic lab=vss}
T {series segment, sets mirror headroom} 1840 195 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 300 0 0 {name=MNCc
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
C {lab_pin.sym} 1920 270 0 1 {name=l66 sig_type=std_logic lab=vcn_2}
C {lab_pin.sym} 1880 300 0 0 {name=l67 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1920 330 0 1 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 300 0 1 {name=l69 sig_type=std_logic lab=vss}
T {series segment, sets mirror headroom} 1840 345 0 0 0.25 0.25 {}
