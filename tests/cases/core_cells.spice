* a flat core in the layout of an extraction, with its neighbour
.subckt bias vdd vss vbn
X0 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=8
.ends

.subckt core vdd vss sum_p sum_n ota_out p1 p1b p2 p2b vbn vbp vcp vcn trim_p trim_n
X0 gp p1 sum_p vss sky130_fd_pr__nfet_01v8_lvt ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.15
X1 sum_p p1b sum_p vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15
X2 dp gp tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.5
X3 tail GP dp vss sky130_fd_pr__nfet_01v8
+ w=10 l=0.5
X4 dn gn tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.5
X5 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8
X6 fp vcn dp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
X7 fp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8
X8 cp p1 fp vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
X9 mir vcp cp vdd sky130_fd_pr__pfet_01v8 w=8 l=8
X10 trim_p mir m1_1 vss sky130_fd_pr__nfet_01v8 w=5 l=8
C0 gp vss 2.5f
C1 gn gp 1e-15
C2 vdd gp 0.5F
C3 gn vss 7f
.ends
