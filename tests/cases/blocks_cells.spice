* the passive devices of three cells
.subckt frontend vdd vss inp inn vref ota_out sum_p sum_n settle release p1 p1b p2 p2b vbn vbp
XCinp sum_p inp sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=8 m=8
XCinn sum_n inn sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=8 m=8
XCfp sum_p vref sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9 MF=1 m=1
XCfn sum_n ota_out sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9 MF=1 m=1
Cwp sum_p vss 5f m=1
XCRspa rspa rspa_bottom sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=1 m=1
XCRspb rspb rspb_bottom sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=1 m=1
XCRsna rsna rsna_bottom sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=1 m=1
XCRsnb rsnb rsnb_bottom sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=1 m=1
.ends
.subckt ripple_filter vss ota_out out
XC0 ota_out vss sky130_fd_pr__cap_mim_m3_1 W=16.6 L=16.6 MF=3 m=3
XR1 mid ota_out vss sky130_fd_pr__res_high_po_0p35 L=2210 mult=1 m=1
XC1 mid vss sky130_fd_pr__cap_mim_m3_1 W=25.64 L=25.64 MF=1 m=1
XR2 out mid vss sky130_fd_pr__res_high_po_0p35
+ L=6630 mult=1 m=1
XC2 out vss sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
.ends
.subckt servo vdd vss out vref settle release acquire strobe p1 p1b p2 p2b vbn vbp trim_p trim_n
XCS plate_b plate_a sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCP summing plate_p sky130_fd_pr__cap_mim_m3_1 W=18 L=18 MF=1 m=1
XCI summing integ sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
.ends
