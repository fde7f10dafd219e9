Macuvo high-pass corner from a 0.5 mV input step in record
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/macuvo.spice
.include fixture.spice
* KLU, ngspice's other sparse solver, and the clock's tanh edges make this deck faster
* and move its corner by 1.2 Hz; the comparison is in the design notes
.option klu
.param vdd=1.8

vdd vdd 0 {vdd}
xdrive vdd vref clk settle release acquire transfer drive_tanh
vsrc src 0 pwl(0 0.9 1250u 0.9 1250.01u 0.9005)
xelectrode src inp vref inn electrode
xdut vdd 0 inp inn vref clk settle release acquire transfer out macuvo
cload out 0 0.5p

* the one place where an idle copy is subtracted: it carries the same hand-off from
* acquire to record, which would otherwise read as part of the decay
xidle vdd vref clk settle release acquire transfer out_idle idle_channel

.save v(out) v(out_idle) v(vref)
.tran 0.2u 1.86m 0 0.2u

.control
set wr_singlescale
set wr_vecnames
run
wrdata step.dat v(out) v(out_idle) v(vref)
.endc
.end
