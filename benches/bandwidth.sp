Macuvo bandwidth at the filter output, tones with the clock running
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/macuvo.spice
.include fixture.spice
.param vdd=1.8
.param tone=50u

* a held clock misses the switched gate capacitance, which sets part of the feedback,
* so the response is read from tones of 1 kHz to 20 kHz with the clock running
vdd vdd 0 {vdd}
xdrive vdd vref clk settle drive
* the tones start as settle opens, so that settle stores no signal on Cin
bsrc src 0 v = 0.9 + tone*(time > 50u)*(sin(2*pi*1e3*(time-50u)) + sin(2*pi*2e3*(time-50u))
+ + sin(2*pi*4e3*(time-50u)) + sin(2*pi*6e3*(time-50u)) + sin(2*pi*8e3*(time-50u))
+ + sin(2*pi*10e3*(time-50u)) + sin(2*pi*12e3*(time-50u)) + sin(2*pi*14e3*(time-50u))
+ + sin(2*pi*17e3*(time-50u)) + sin(2*pi*20e3*(time-50u)))
xelectrode src inp vref inn electrode
xdut vdd 0 inp inn vref clk settle out macuvo
cload out 0 0.5p

* idle copy on the same clock and reference, whose drift and ripple are subtracted
xidle vdd vref clk settle out_idle idle_channel

.save v(src) v(out) v(out_idle)
.tran 0.2u 1.3m 0 0.2u

.control
set wr_singlescale
set wr_vecnames
run
wrdata tones.dat v(src) v(out) v(out_idle)
.endc
.end
