Macuvo servo through the start sequence after a restart, output level in record, zero input
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/macuvo.spice
.include fixture.spice
* KLU, ngspice's other sparse solver, makes this deck about 1.2 times faster and leaves
* its figures; the comparison is in the design notes
.option klu
.param vdd=1.8

* the ripple deck's start at the configuration's reltol of 1e-4, which the servo's
* overshoot and the drift in record need
vdd vdd 0 {vdd}
xdrive vdd vref clk settle release acquire transfer drive held=100u
vsrc src 0 0.9
xelectrode src inp vref inn electrode
xdut vdd 0 inp inn vref clk settle release acquire transfer out macuvo
cload out 0 0.5p

.save v(out) v(vref) v(vdd) i(vdd)
.tran 0.1u 1.56m 0 0.1u

.control
set wr_singlescale
set wr_vecnames
run
let supply = -v(vdd)*i(vdd)
meas tran supply_w avg supply from=1350u to=1550u
let power_uw = supply_w*1e6
print power_uw
wrdata servo.dat v(out) v(vref)
.endc
.end
