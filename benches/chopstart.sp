Macuvo output in record after chopping starts from a held phase
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/macuvo.spice
.include fixture.spice

* figures of millivolts at the output: reltol 1e-3 gives them within 0.3 mV of 1e-4
* and runs about 2.5 times faster
.option reltol=1e-3
.param vdd=1.8

vdd vdd 0 {vdd}

* held in phase 1 for 20 periods with a settle pulse at power-up and every control low
* after it, as with chopping disabled, then the start sequence from 100 us
vref vref_s 0 0.9
rref vref_s vref 1k
vclk clk_s 0 pulse({vdd} 0 100u 5n 5n {2.5u-5n} 5u)
rclk clk_s clk 1k
vsettle settle_s 0 pwl(0 {vdd} 50u {vdd} 50.005u 0 100u 0 100.005u {vdd} 260u {vdd} 260.005u 0)
rsettle settle_s settle 1k
vrelease release_s 0 pwl(0 0 260u 0 260.005u {vdd} 900u {vdd} 900.005u 0)
rrelease release_s release 1k
vacquire acquire_s 0 pwl(0 0 500u 0 500.005u {vdd} 1300u {vdd} 1300.005u 0)
racquire acquire_s acquire 1k

vsrc src 0 0.9
xelectrode src inp vref inn electrode
xdut vdd 0 inp inn vref clk settle release acquire out macuvo
cload out 0 0.5p

.save v(out) v(vref)
.tran 0.1u 1.4m 0 0.1u

.control
run
let offset = v(out) - v(vref)
meas tran held_v avg offset from=80u to=100u
meas tran record_v avg offset from=1395u to=1400u
let out_held_mv = held_v*1e3
let out_start_mv = record_v*1e3
print out_held_mv out_start_mv
.endc
.end
