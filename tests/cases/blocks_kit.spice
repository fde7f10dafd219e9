* ideal stand-ins for the two passive devices of the kit, 2 fF/um2 and 1 kOhm/um
.param vdd=1.8
.option reltol=1e-4 num_threads=1
.temp 27
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1
c1 c0 c1 {2e-15*w*l}
.ends
.subckt sky130_fd_pr__res_high_po_0p35 r0 r1 b l=1
r1 r0 r1 {1e3*l}
.ends
