Macuvo output after chopping starts from a held phase
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/macuvo.spice
.include fixture.spice
.param vdd=1.8

vdd vdd 0 {vdd}
xdrive vdd vref clk settle drive_start start_us=100 settle_us=50
vsrc src 0 0.9
xelectrode src inp vref inn electrode
xdut vdd 0 inp inn vref clk settle out macuvo
cload out 0 0.5p

.save v(out) v(vref)
.tran 0.1u 0.3m 0 0.1u

.control
run
let offset = v(out) - v(vref)
meas tran held_v avg offset from=80u to=100u
meas tran chopped_v avg offset from=250u to=300u
let out_held_mv = held_v*1e3
let out_start_mv = abs(chopped_v)*1e3
print out_held_mv out_start_mv
.endc
.end
