v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 0 {name=p_vss lab=vss}
C {iopin.sym} -200 -170 0 0 {name=p_ota_out lab=ota_out}
C {opin.sym} -200 -140 0 0 {name=p_out lab=out}
T {first section} -20 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C0 model=cap_mim_m3_1 W=16.6 L=16.6 MF=3 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=ota_out}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=vss}
T {1.65 pf, small so that c_eq stays small} 60 35 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 0 0 0 {name=R1
L=2210
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 -30 0 0 {name=l3 sig_type=std_logic lab=ota_out}
C {lab_pin.sym} 200 30 0 0 {name=l4 sig_type=std_logic lab=mid}
C {lab_pin.sym} 180 0 0 0 {name=l5 sig_type=std_logic lab=vss}
T {2.2 mohm, 0.35 um wide for low body cap} 260 35 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C1 model=cap_mim_m3_1 W=25.64 L=25.64 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l6 sig_type=std_logic lab=mid}
C {lab_pin.sym} 400 30 0 0 {name=l7 sig_type=std_logic lab=vss}
T {1.33 pf, just under 0.4 c0} 460 35 0 0 0.15 0.15 {}
T {second section} 580 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 0 0 0 {name=R2
L=6630
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 -30 0 0 {name=l8 sig_type=std_logic lab=mid}
C {lab_pin.sym} 600 30 0 0 {name=l9 sig_type=std_logic lab=out}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=vss}
T {6.6 mohm, three times r1} 660 35 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=C2 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l11 sig_type=std_logic lab=out}
C {lab_pin.sym} 800 30 0 0 {name=l12 sig_type=std_logic lab=vss}
T {0.1 pf, the 0.5 pf load does most} 860 35 0 0 0.15 0.15 {}
