Macuvo ripple, clock spikes and output level in record, zero input
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/macuvo.spice
.include fixture.spice

* figures of millivolts at the output: reltol 1e-3 gives them within 0.3 mV of 1e-4
* and runs about 2.5 times faster
.option reltol=1e-3
.param vdd=1.8

vdd vdd 0 {vdd}
xdrive vdd vref clk settle release acquire drive
vsrc src 0 0.9
xelectrode src inp vref inn electrode
xdut vdd 0 inp inn vref clk settle release acquire out macuvo
cload out 0 0.5p

.save v(out) v(vref)
.tran 0.1u 1.46m 0 0.1u

.control
set wr_singlescale
set wr_vecnames
run
wrdata ripple.dat v(out) v(vref)
.endc
.end
