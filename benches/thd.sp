Macuvo distortion for 3 mVpp at 2 kHz from the start of record
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.include ../spice/macuvo.spice
.include fixture.spice

* 1e-3 moves the distortion by 0.32 dB against 1e-4, under a tenth of its margin
.option reltol=1e-3
* KLU, ngspice's other sparse solver, and the clock's tanh edges make this deck two to
* three times faster and leave its figures; the comparison is in the design notes
.option klu
.param vdd=1.7

vdd vdd 0 {vdd}
xdrive vdd vref clk settle release acquire transfer drive_tanh
vsrc src 0 dc 0.9 sin(0.9 1.5m 2k 1200u)
xelectrode src inp vref inn electrode
xdut vdd 0 inp inn vref clk settle release acquire transfer out macuvo
cload out 0 0.5p

* the tone lifts the output's mid-line by about 0.13 V with a time constant near 1.2 ms,
* and the window opens once it lies within 5 mV of its final level, near 5.7 ms
.save v(out)
.tran 0.2u 7m 0 0.2u

.control
set wr_singlescale
set wr_vecnames
run
wrdata thd.dat v(out)
.endc
.end
