Macuvo output level over a longer record after a restart, zero input
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/macuvo.spice
.include fixture.spice

* the ripple deck carried to 5 ms, at its tolerance
.option reltol=1e-3
.param vdd=1.8

vdd vdd 0 {vdd}
xdrive vdd vref clk settle release acquire transfer drive held=100u
vsrc src 0 0.9
xelectrode src inp vref inn electrode
xdut vdd 0 inp inn vref clk settle release acquire transfer out macuvo
cload out 0 0.5p

.save v(out) v(vref)
.tran 0.1u 5.06m 0 0.1u

.control
set wr_singlescale
set wr_vecnames
run
wrdata settled.dat v(out) v(vref)
.endc
.end
