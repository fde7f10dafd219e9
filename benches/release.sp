Macuvo release element current under the chopped offset triangle
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/bias.spice
.include ../build/xschem/clkgen.spice
.include ../build/xschem/frontend.spice
.param vdd=1.8

* the default abstol of 1 pA swamps a sub-pA average; tighten it and end the window mid-phase
.option abstol=1e-16 chgtol=1e-20 vntol=1e-8

vdd vdd 0 {vdd}
vref vref 0 0.9
vclk clk_s 0 pulse(0 {vdd} 0 5n 5n {2.5u-5n} 5u)
rclk clk_s clk 1k
vrelease release 0 {vdd}
xclkgen vdd 0 clk p1 p1b p2 p2b clkgen
xbias vdd 0 vbn vbp vcp vcn bias

* summing nodes held at vref, zero output error
* sum_p sees the same leakage and pseudo-resistor with no triangle, so it is the reference
vsense_p vref sum_p 0
vsense_n vref sum_n 0

* 3-sigma offset triangle, turning points at the clock edges
vtriangle ota_out 0 pwl(0 0.84 2.5u 0.96 5u 0.84) r=0

xfrontend vdd 0 vref vref vref ota_out sum_p sum_n 0 release p1 p1b p2 p2b vbn vbp frontend

.save i(vsense_p) i(vsense_n)
.tran 1n 21.25u 0 1n

.control
set num_threads=1
run
meas tran current_n avg i(vsense_n) from=11.25u to=21.25u
meas tran current_p avg i(vsense_p) from=11.25u to=21.25u
let release_pa = (current_n - current_p)*1e12
let release_abs_pa = abs(release_pa)
let release_ref_pa = current_p*1e12
print release_pa release_abs_pa release_ref_pa
.endc
.end
