* electrode and reference electrode
.subckt electrode src inp vref inn noisy=1
rseries src tissue 10k noisy={noisy}
cdouble tissue inp 1n
rleak tissue inp 10meg noisy={noisy}
rreturn inn vref 10k noisy={noisy}
.ends electrode

* a channel with its input at rest, loaded as the one under test
.subckt idle_channel vdd vref clk settle release acquire transfer out
vrest src 0 0.9
xelectrode src inp vref inn electrode
xchannel vdd 0 inp inn vref clk settle release acquire transfer out macuvo
cload out 0 0.5p
.ends idle_channel

* reference and the start sequence of the clock control, each behind its own impedance:
* settle 32 periods, release alone 48, release with acquire 80, acquire alone 80, then record;
* the servo's transfer strobe every period with release and acquire high, then one period in
* four up to record, as chopctl makes it; a restart holds phase 1 with settle high for the time
* held before the clock runs
.subckt controls vdd vref settle release acquire transfer period=5u held=0
.param t_settle={held+32*period}
.param t_acquire={held+80*period}
.param t_hold={held+160*period}
.param t_record={held+240*period}
vref vref_s 0 0.9
rref vref_s vref 1k
vsettle settle_s 0 pwl(0 {vdd} {t_settle} {vdd} {t_settle+5n} 0)
rsettle settle_s settle 1k
vrelease release_s 0 pwl(0 0 {t_settle} 0 {t_settle+5n} {vdd} {t_hold} {vdd} {t_hold+5n} 0)
rrelease release_s release 1k
vacquire acquire_s 0 pwl(0 0 {t_acquire} 0 {t_acquire+5n} {vdd} {t_record} {vdd} {t_record+5n} 0)
racquire acquire_s acquire 1k
vtransfer transfer_s transfer_tick pwl(0 0 {t_acquire} 0 {t_acquire+5n} {vdd} {t_hold+period} {vdd}
+ {t_hold+period+5n} 0)
vtransfer_tick transfer_tick 0 pulse(0 {vdd} {t_hold+4*period} 5n 5n {period-5n} {4*period} 19)
rtransfer transfer_s transfer 1k
.ends controls

* the controls and the clock with 5 ns ramps, behind the same impedance; the clock stays
* high through the held time; ngspice restarts its step at each of a ramp's four corners a
* period, and the servo's figures need those restarts (see the design notes)
.subckt drive vdd vref clk settle release acquire transfer period=5u held=0
xcontrols vdd vref settle release acquire transfer controls period={period} held={held}
vclk clk_s 0 pulse({vdd} 0 {held+period/2-5n} 5n 5n {period/2-5n} {period})
rclk clk_s clk 1k
.ends drive

* the same with the clock's edges shaped as tanh, 4 ns from 10 % to 90 % as the ramps and
* crossing mid-supply at the same times, which give ngspice no corner to restart at; for
* decks whose figures the comparison in the design notes shows unmoved by it
.subckt drive_tanh vdd vref clk settle release acquire transfer period=5u held=0
xcontrols vdd vref settle release acquire transfer controls period={period} held={held}
bclk clk_s 0 v = {vdd}/2*(1 + tanh(time < {held+period/4-2.5n} ? 437
+ : 437*sin(2*pi*(time-{held}+2.5n)/{period})))
rclk clk_s clk 1k
.ends drive_tanh

* the clock and every strobe from chopctl's routed netlist in Icarus, which `make cosim`
* builds; the 200 kHz clock and en reach it through bridges, the clock rises at 1.25 us and
* whole periods after, and rst_n is released at 1 us, so chopping starts at 111.25 us, after
* the synchroniser and the 20 held periods, and record at 1.31125 ms
.subckt drive_chopctl vdd vref clk settle release acquire transfer period=5u
vref vref_s 0 0.9
rref vref_s vref 1k
bclk_in clk_in 0 v = {vdd}/2*(1 + tanh(437*sin(2*pi*time/{period} - pi/2)))
vrst_n rst_n_in 0 pwl(0 0 1u 0 1.005u {vdd})
ven en_in 0 {vdd}
ainputs [clk_in rst_n_in en_in] [clk_d rst_n_d en_d] chopctl_in
.model chopctl_in adc_bridge in_low={vdd/2} in_high={vdd/2}
achopctl [clk_d rst_n_d en_d] [clk_gated_b settle_b release_d acquire_d transfer_d record_d]
+ chopctl_image
.model chopctl_image d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/chopctl.vvp"]

* clk_gated and settle leave inverted, so their bridge swaps the levels
ainverted [clk_gated_b settle_b] [clk_s settle_s] chopctl_inverted
aoutputs [release_d acquire_d transfer_d] [release_s acquire_s transfer_s] chopctl_out
.model chopctl_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=4n t_fall=4n
.model chopctl_inverted dac_bridge out_low={vdd} out_high=0 out_undef={vdd/2} t_rise=4n
+ t_fall=4n
rclk clk_s clk 1k
rsettle settle_s settle 1k
rrelease release_s release 1k
racquire acquire_s acquire 1k
rtransfer transfer_s transfer 1k
.ends drive_chopctl

* clock held high for phase 1, every control low as in record
.subckt drive_held vdd vref clk settle release acquire transfer
vref vref_s 0 0.9
rref vref_s vref 1k noisy=0
rclk vdd clk 1k noisy=0
rsettle 0 settle 1k noisy=0
rrelease 0 release 1k noisy=0
racquire 0 acquire 1k noisy=0
rtransfer 0 transfer 1k noisy=0
.ends drive_held
