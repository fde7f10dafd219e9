Macuvo core alone with the clock running, summing nodes and output forced
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/bias.spice
.include ../build/xschem/clkgen.spice
.include ../build/xschem/servo.spice
.param vdd=1.8

vdd vdd 0 {vdd}
vref vref 0 0.9
vclk clk_s 0 pulse(0 {vdd} 0 5n 5n {2.5u-5n} 5u)
rclk clk_s clk 1k
xclkgen vdd 0 clk p1 p1b p2 p2b clkgen
xbias vdd 0 vbn vbp vcp vcn bias

* the servo held in settle clears its integrator, so its trim pair splits the tail evenly
xservo vdd 0 vref vref vdd 0 0 0 p1 p1b p2 p2b vbn vbp trim_p trim_n servo

* summing nodes 1 mV apart about vref, reversed at 90 us
vsum_p sum_p 0 pwl(0 0.9005 90u 0.9005 90.005u 0.8995)
vsum_n sum_n 0 pwl(0 0.8995 90u 0.8995 90.005u 0.9005)
vout ota_out 0 0.9

xcore vdd 0 sum_p sum_n ota_out p1 p1b p2 p2b vbn vbp vcp vcn trim_p trim_n core

* charge through the forced ports, a volt for each pC
* integrate it here rather than average the stored currents: the switching spikes
* fall between stored points, and that average read R_sc 8% high at these tolerances
bacross 0 q_across i=1e3*(i(vsum_n) - i(vsum_p))/2
cacross q_across 0 1n
bout 0 q_out i=1e3*i(vout)
cout q_out 0 1n
.ic v(q_across)=0 v(q_out)=0

.save v(q_across) v(q_out)
.tran 10n 161.25u

.control
set num_threads=1
run

* ten periods each, between mid-phase points
meas tran across_a find v(q_across) at=31.25u
meas tran across_b find v(q_across) at=81.25u
meas tran across_c find v(q_across) at=111.25u
meas tran across_d find v(q_across) at=161.25u
meas tran out_a find v(q_out) at=31.25u
meas tran out_b find v(q_out) at=81.25u
meas tran out_c find v(q_out) at=111.25u
meas tran out_d find v(q_out) at=161.25u

let across_pos = (across_b - across_a)*1e-12/50e-6
let across_neg = (across_d - across_c)*1e-12/50e-6
let out_pos = (out_b - out_a)*1e-12/50e-6
let out_neg = (out_d - out_c)*1e-12/50e-6
let rsc_mohm = 2e-3/(across_pos - across_neg)*1e-6
let gm_us = (out_pos - out_neg)/2e-3*1e6
print rsc_mohm gm_us
.endc
.end
