Macuvo loop gain at ota_out with the capacitor network and filter load, clock held
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/macuvo.spice
.include fixture.spice
.param vdd=1.8

vdd vdd 0 {vdd}
xdrive vdd vref clk settle release acquire transfer drive_held
vsrc src 0 0.9
xelectrode src inp vref inn electrode
cload out 0 0.5p

* the channel wired as in macuvo, opened at the core output by a 1 mohm probe resistor;
* a zero-volt source there gives ngspice no DC solution, so the voltage is injected as
* its Norton equivalent, a current across the resistor
.subckt opened vdd vss inp inn vref clk settle release acquire transfer out ota_core ota_out
xbias vdd vss vbn vbp vcp vcn bias
xclkgen vdd vss clk p1 p1b p2 p2b clkgen
xfrontend vdd vss inp inn vref ota_out sum_p sum_n settle release p1 p1b p2 p2b vbn vbp frontend
xcore vdd vss sum_p sum_n ota_core p1 p1b p2 p2b vbn vbp vcp vcn trim_p trim_n core
xservo vdd vss out vref settle release acquire transfer p1 p1b p2 p2b vbn vbp trim_p trim_n servo
xfilter vss ota_out out ripple_filter
rprobe ota_core ota_out 1m
.ends opened
xopened vdd 0 inp inn vref clk settle release acquire transfer out ota_core ota_out opened

* voltage and current injection after Middlebrook
ivoltage ota_out ota_core dc 0 ac 0
icurrent 0 ota_out dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
alter ivoltage acmag=1
ac dec 40 1 100meg
let v_core = v(ota_core)
let v_load = v(ota_out)
alter ivoltage acmag=0
alter icurrent acmag=1
ac dec 40 1 100meg
let i_core = (v(ota_core) - v(ota_out))/1m
let t_voltage = -ac1.v_core/ac1.v_load
let t_current = -i_core/(i_core + 1)
let loop = (t_voltage*t_current - 1)/(t_voltage + t_current + 2)
let re = real(loop)
let im = imag(loop)
wrdata loop.dat re im
.endc
.end
