Macuvo ripple and clock spikes at the filter output, zero input
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/macuvo.spice
.include fixture.spice
.param vdd=1.8

vdd vdd 0 {vdd}
xdrive vdd vref clk settle drive
vsrc src 0 0.9
xelectrode src inp vref inn electrode
xdut vdd 0 inp inn vref clk settle out macuvo
cload out 0 0.5p

.save v(out)
.tran 0.1u 0.5m 0 0.1u

.control
set wr_singlescale
set wr_vecnames
run
wrdata ripple.dat v(out)
.endc
.end
