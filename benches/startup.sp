Macuvo bias start-up for 10 us and 1 ms supply ramps, reference current of the bias
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/macuvo.spice
.include fixture.spice
.param vdd=1.8

* one channel for each ramp, clock held
vfast vdd_fast 0 pwl(0 0 10u 0 20u {vdd})
vslow vdd_slow 0 pwl(0 0 10u 0 1010u {vdd})
vref vref_s 0 0.9
rref vref_s vref 1k
vsrc src 0 0.9

rclk_fast vdd_fast clk_fast 1k
xelectrode_fast src inp_fast vref inn_fast electrode
xfast vdd_fast 0 inp_fast inn_fast vref clk_fast 0 0 0 0 out_fast macuvo
cload_fast out_fast 0 0.5p

rclk_slow vdd_slow clk_slow 1k
xelectrode_slow src inp_slow vref inn_slow electrode
xslow vdd_slow 0 inp_slow inn_slow vref clk_slow 0 0 0 0 out_slow macuvo
cload_slow out_slow 0 0.5p

.save v(vdd_fast) v(vdd_slow) @m.xfast.xbias.xmnb.msky130_fd_pr__nfet_01v8[id] @m.xslow.xbias.xmnb.msky130_fd_pr__nfet_01v8[id]
.tran 0.1u 1.25m 0 0.5u uic

.control
set wr_singlescale
set wr_vecnames
run
let iref_fast = @m.xfast.xbias.xmnb.msky130_fd_pr__nfet_01v8[id]
let iref_slow = @m.xslow.xbias.xmnb.msky130_fd_pr__nfet_01v8[id]
wrdata startup.dat v(vdd_fast) iref_fast v(vdd_slow) iref_slow
.endc
.end
