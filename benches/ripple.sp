Macuvo ripple, output level and supply power in record after a restart, zero input
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/macuvo.spice
.include fixture.spice

* figures of microvolts of ripple, millivolts of output and microwatts; the comparison
* with 1e-4 is in the design notes
.option reltol=1e-3
* KLU moves these figures by well under a tenth of their margins and, with a run on every
* core, runs the deck about 1.2 times faster than ngspice's own solver (design notes)
.option klu
.param vdd=1.8

* phase 1 held with settle high for 20 periods, as in reset, then the start sequence;
* record from 1.3 ms
vdd vdd 0 {vdd}
xdrive vdd vref clk settle release acquire transfer drive held=100u
vsrc src 0 0.9
xelectrode src inp vref inn electrode
xdut vdd 0 inp inn vref clk settle release acquire transfer out macuvo
cload out 0 0.5p

.save v(out) v(vref) v(vdd) i(vdd)
.tran 0.1u 1.56m 0 0.1u

.control
set wr_singlescale
set wr_vecnames
run
let supply = -v(vdd)*i(vdd)
meas tran supply_w avg supply from=1350u to=1550u
let power_uw = supply_w*1e6
print power_uw
wrdata ripple.dat v(out) v(vref)
.endc
.end
