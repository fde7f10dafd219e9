Macuvo supply power with the clock running, in record
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/macuvo.spice
.include fixture.spice

* a figure in microwatts, so reltol 1e-3 serves and runs about 2.5 times faster
.option reltol=1e-3
.param vdd=1.8

vdd vdd 0 {vdd}
xdrive vdd vref clk settle release acquire drive
vsrc src 0 0.9
xelectrode src inp vref inn electrode
xdut vdd 0 inp inn vref clk settle release acquire out macuvo
cload out 0 0.5p

.save v(vdd) i(vdd)
.tran 0.1u 1.3m 0 0.1u

.control
run
let supply = -v(vdd)*i(vdd)
meas tran supply_w avg supply from=1220u to=1300u
let power_uw = supply_w*1e6
print power_uw
.endc
.end
