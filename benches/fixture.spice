* electrode and reference electrode
.subckt electrode src inp vref inn noisy=1
rseries src tissue 10k noisy={noisy}
cdouble tissue inp 1n
rleak tissue inp 10meg noisy={noisy}
rreturn inn vref 10k noisy={noisy}
.ends electrode

* a channel with its input at rest, loaded as the one under test
.subckt idle_channel vdd vref clk settle out
vrest src 0 0.9
xelectrode src inp vref inn electrode
xchannel vdd 0 inp inn vref clk settle out macuvo
cload out 0 0.5p
.ends idle_channel

* reference, clock and settle, each behind its own impedance
.subckt drive vdd vref clk settle settle_us=50
vref vref_s 0 0.9
rref vref_s vref 1k
vclk clk_s 0 pulse(0 {vdd} 0 5n 5n {2.5u-5n} 5u)
rclk clk_s clk 1k
vsettle settle_s 0 pwl(0 {vdd} {settle_us*1u} {vdd} {settle_us*1u+5n} 0)
rsettle settle_s settle 1k
.ends drive

* clock held high for phase 1, settle low
.subckt drive_held vdd vref clk settle
vref vref_s 0 0.9
rref vref_s vref 1k noisy=0
rclk vdd clk 1k noisy=0
rsettle 0 settle 1k noisy=0
.ends drive_held

* clock held in phase 2 until start_us, then running, with settle at power-up and at the start
.subckt drive_start vdd vref clk settle start_us=100 settle_us=50
vref vref_s 0 0.9
rref vref_s vref 1k
vclk clk_s 0 pulse(0 {vdd} {start_us*1u} 5n 5n {2.5u-5n} 5u)
rclk clk_s clk 1k
vsettle settle_s 0 pwl(0 {vdd} {settle_us*1u} {vdd} {settle_us*1u+5n} 0 {start_us*1u} 0 {start_us*1u+5n} {vdd}
+ {(start_us+settle_us)*1u} {vdd} {(start_us+settle_us)*1u+5n} 0)
rsettle settle_s settle 1k
.ends drive_start
