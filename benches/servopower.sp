Macuvo servo supply power in each of its modes, the servo alone on its own supply
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/bias.spice
.include ../build/xschem/clkgen.spice
.include ../build/xschem/servo.spice
.include fixture.spice

.param vdd=1.8

vdd vdd 0 {vdd}
vdd_servo vdd_servo 0 {vdd}
xdrive vdd vref clk settle release acquire transfer drive
xclkgen vdd 0 clk p1 p1b p2 p2b clkgen
xbias vdd 0 vbn vbp vcp vcn bias

* out 2 mV above vref with no loop, so the integrator runs to its limit as a large error would
* drive it; the trim outputs go into sources near the core's mirror drains
vout out vref 2m
vtrim_p trim_p 0 0.3
vtrim_n trim_n 0 0.3
xservo vdd_servo 0 out vref settle release acquire transfer p1 p1b p2 p2b vbn vbp trim_p trim_n servo

.save v(vdd_servo) i(vdd_servo)
.tran 0.1u 1.3m 0 0.1u

.control
set num_threads=1
run
let supply = -v(vdd_servo)*i(vdd_servo)
* release with acquire, acquire alone and record, each over whole clock periods
meas tran fast_w avg supply from=600u to=800u
meas tran alone_w avg supply from=1000u to=1200u
meas tran record_w avg supply from=1220u to=1300u
let servo_fast_uw = fast_w*1e6
let servo_alone_uw = alone_w*1e6
let servo_record_uw = record_w*1e6
let servo_uw = servo_fast_uw
if servo_alone_uw > servo_uw
  let servo_uw = servo_alone_uw
end
if servo_record_uw > servo_uw
  let servo_uw = servo_record_uw
end
print servo_fast_uw servo_alone_uw servo_record_uw servo_uw
.endc
.end
