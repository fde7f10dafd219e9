Macuvo gain and band edge with the clock running, ten tones from the start of record
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/macuvo.spice
.include fixture.spice
* KLU, ngspice's other sparse solver, and the clock's tanh edges make this deck two to
* three times faster and leave its figures; the comparison is in the design notes
.option klu
.param vdd=1.8
.param tone=0.1m

vdd vdd 0 {vdd}
xdrive vdd vref clk settle release acquire drive_tanh

* the tones start with record, as a recording does; the fits take the tail they leave
bsrc src 0 v = 0.9 + tone*(time > 1200u)*(sin(2*pi*1e3*(time-1200u)) + sin(2*pi*2e3*(time-1200u))
+ + sin(2*pi*4e3*(time-1200u)) + sin(2*pi*6e3*(time-1200u)) + sin(2*pi*8e3*(time-1200u))
+ + sin(2*pi*10e3*(time-1200u)) + sin(2*pi*12e3*(time-1200u)) + sin(2*pi*14e3*(time-1200u))
+ + sin(2*pi*17e3*(time-1200u)) + sin(2*pi*20e3*(time-1200u)))
xelectrode src inp vref inn electrode
xdut vdd 0 inp inn vref clk settle release acquire out macuvo
cload out 0 0.5p

.save v(src) v(out) v(xdut.sum_p) v(xdut.sum_n)
.tran 0.2u 2.4m 0 0.2u

.control
set wr_singlescale
set wr_vecnames
run
wrdata tones.dat v(src) v(out) v(xdut.sum_p) v(xdut.sum_n)
.endc
.end
