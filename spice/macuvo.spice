* macuvo channel

.include ../build/xschem/bias.spice
.include ../build/xschem/clkgen.spice
.include ../build/xschem/frontend.spice
.include ../build/xschem/core.spice
.include ../build/xschem/servo.spice
.include ../build/xschem/ripple_filter.spice

.subckt macuvo vdd vss inp inn vref clk settle release acquire transfer out
xbias vdd vss vbn vbp vcp vcn bias
xclkgen vdd vss clk p1 p1b p2 p2b clkgen
xfrontend vdd vss inp inn vref ota_out sum_p sum_n settle release p1 p1b p2 p2b vbn vbp frontend
xcore vdd vss sum_p sum_n ota_out p1 p1b p2 p2b vbn vbp vcp vcn trim_p trim_n core
xservo vdd vss out vref settle release acquire transfer p1 p1b p2 p2b vbn vbp trim_p trim_n servo
xfilter vss ota_out out ripple_filter
.ends macuvo
