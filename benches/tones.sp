Macuvo gain and band edge under chopctl, a 1 kHz tone and eight band tones from the start of record
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/macuvo.spice
.include fixture.spice
* the 1 kHz tone of 1 mV stands far above what reltol 1e-3 resolves, and the band tones
* of 0.1 mV set only the band edge; against 1e-4 the deck moved the gain by 0.012 dB and
* the band edge by 113 Hz at tt (design notes)
.option klu reltol=1e-3
.param vdd=1.8
.param tone=0.1m

vdd vdd 0 {vdd}
xdrive vdd vref clk settle release acquire transfer drive_chopctl

* the tones start with record at 1.31125 ms, as a recording does; the fits take the tail
* they leave; no band tone lies on the second or third harmonic of 1 kHz or 1 kHz from
* another band tone
bsrc src 0 v = 0.9 + (time > 1311.25u)*(1m*sin(2*pi*1e3*(time-1311.25u))
+ + tone*(sin(2*pi*4e3*(time-1311.25u)) + sin(2*pi*6e3*(time-1311.25u))
+ + sin(2*pi*8e3*(time-1311.25u)) + sin(2*pi*10e3*(time-1311.25u))
+ + sin(2*pi*12e3*(time-1311.25u)) + sin(2*pi*14e3*(time-1311.25u))
+ + sin(2*pi*17e3*(time-1311.25u)) + sin(2*pi*20e3*(time-1311.25u))))
xelectrode src inp vref inn electrode
xdut vdd 0 inp inn vref clk settle release acquire transfer out macuvo
cload out 0 0.5p

.save v(src) v(out) v(xdut.sum_p) v(xdut.sum_n) v(acquire)
.tran 0.2u 2.42m 0 0.2u

.control
* ngspice sets trtol to 1 in a deck with XSPICE devices; 7, its default, is what every
* other transient deck runs with
set xtrtol=7
set wr_singlescale
set wr_vecnames
run
meas tran record_at when v(acquire)=0.9 fall=1
let record_ms = record_at*1e3
print record_ms
wrdata tones.dat v(src) v(out) v(xdut.sum_p) v(xdut.sum_n)
.endc
.end
