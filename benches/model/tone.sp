Macuvo 1 kHz tone on the transistors, for the model's agreement
.include header.spice
.include cells.spice
.include top.spice
.include fixture.spice
* a tone ten times the channel bench's keeps the output's swing far above what reltol
* 1e-3 resolves, and at that tolerance the deck runs about twice as fast (design notes)
.option klu reltol=1e-3

vdd vdd 0 {vdd}
xdrive vdd vref clk settle release acquire transfer drive_tanh
bsrc src 0 v = 0.9 + 1m*(time > 1200u)*sin(2*pi*1e3*(time - 1200u))
xelectrode src inp vref inn electrode
xdut vdd 0 inp inn vref clk settle release acquire transfer out macuvo
cload out 0 0.5p

.save v(src) v(out)
.tran 0.2u 2.4m 0 0.2u

.control
set wr_singlescale
set wr_vecnames
run
wrdata tone.dat v(src) v(out)
.endc
.end
