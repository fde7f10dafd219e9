* electrode and reference electrode
.subckt electrode src inp vref inn noisy=1
rseries src tissue 10k noisy={noisy}
cdouble tissue inp 1n
rleak tissue inp 10meg noisy={noisy}
rreturn inn vref 10k noisy={noisy}
.ends electrode

* a channel with its input at rest, loaded as the one under test
.subckt idle_channel vdd vref clk settle release acquire out
vrest src 0 0.9
xelectrode src inp vref inn electrode
xchannel vdd 0 inp inn vref clk settle release acquire out macuvo
cload out 0 0.5p
.ends idle_channel

* reference and the start sequence of the clock control, each behind its own impedance:
* settle 32 periods, release alone 48, release with acquire 80, acquire alone 80, then record;
* a restart holds phase 1 with settle high for the time held before the clock runs
.subckt controls vdd vref settle release acquire period=5u held=0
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
.ends controls

* the controls and the clock with 5 ns ramps, behind the same impedance; the clock stays
* high through the held time; ngspice restarts its step at each of a ramp's four corners a
* period, and the servo's figures need those restarts (see the design notes)
.subckt drive vdd vref clk settle release acquire period=5u held=0
xcontrols vdd vref settle release acquire controls period={period} held={held}
vclk clk_s 0 pulse({vdd} 0 {held+period/2-5n} 5n 5n {period/2-5n} {period})
rclk clk_s clk 1k
.ends drive

* the same with the clock's edges shaped as tanh, 4 ns from 10 % to 90 % as the ramps and
* crossing mid-supply at the same times, which give ngspice no corner to restart at; for
* decks whose figures the comparison in the design notes shows unmoved by it
.subckt drive_tanh vdd vref clk settle release acquire period=5u held=0
xcontrols vdd vref settle release acquire controls period={period} held={held}
bclk clk_s 0 v = {vdd}/2*(1 + tanh(time < {held+period/4-2.5n} ? 437
+ : 437*sin(2*pi*(time-{held}+2.5n)/{period})))
rclk clk_s clk 1k
.ends drive_tanh

* clock held high for phase 1, every control low as in record
.subckt drive_held vdd vref clk settle release acquire
vref vref_s 0 0.9
rref vref_s vref 1k noisy=0
rclk vdd clk 1k noisy=0
rsettle 0 settle 1k noisy=0
rrelease 0 release 1k noisy=0
racquire 0 acquire 1k noisy=0
.ends drive_held
