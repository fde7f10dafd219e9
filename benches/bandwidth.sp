Macuvo bandwidth at the filter output, clock held
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/macuvo.spice
.include fixture.spice
.param vdd=1.8

vdd vdd 0 {vdd}
xdrive vdd vref clk settle drive_held
vsrc src 0 dc 0.9 ac 1
xelectrode src inp vref inn electrode
xdut vdd 0 inp inn vref clk settle out macuvo
cload out 0 0.5p

.control
ac dec 50 100 1meg
meas ac gain_1k_db find vdb(out) at=1k
let level = gain_1k_db - 3
meas ac f3db_hz when vdb(out)=$&level fall=1
.endc
.end
