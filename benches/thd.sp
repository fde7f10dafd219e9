Macuvo distortion for 3 mVpp at 2 kHz
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.include ../spice/macuvo.spice
.include fixture.spice
.param vdd=1.7

vdd vdd 0 {vdd}
xdrive vdd vref clk settle drive
vsrc src 0 dc 0.9 sin(0.9 1.5m 2k 50u)
xelectrode src inp vref inn electrode
xdut vdd 0 inp inn vref clk settle out macuvo
cload out 0 0.5p

* idle copy on the same clock and reference, whose drift and ripple are subtracted
xidle vdd vref clk settle out_idle idle_channel

.save v(out) v(out_idle)
.tran 0.2u 1.3m 0 0.2u

.control
set wr_singlescale
set wr_vecnames
run
wrdata thd.dat v(out) v(out_idle)
.endc
.end
