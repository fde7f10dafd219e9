* a servo run's deck as signoff writes it, with the cells left out
.param vdd=1.8
.subckt controls vdd vref settle release acquire period=5u held=0
.param t_settle={held+32*period}
.param t_acquire={held+80*period}
.param t_hold={held+160*period}
.param t_record={held+240*period}
vref vref_s 0 0.9
rref vref_s vref 1k
vsettle settle_s 0 pwl(0 {vdd} {t_settle} {vdd} {t_settle+5n} 0)
rsettle settle_s settle 1k
vrelease release_s 0 pwl(0 0 {t_settle} 0 {t_settle+5n} {vdd} {t_hold} {vdd}
+ {t_hold+5n} 0)
rrelease release_s release 1k
vacquire acquire_s 0 pwl(0 0 {t_acquire} 0 {t_acquire+5n} {vdd} {t_record} {vdd} {t_record+5n} 0)
racquire acquire_s acquire 1k
.ends controls
.subckt drive vdd vref clk settle release acquire period=5u held=0
xcontrols vdd vref settle release acquire controls period={period} held={held}
vclk clk_s 0 pulse({vdd} 0 {held+period/2-5n} 5n 5n {period/2-5n} {period})
rclk clk_s clk 1k
.ends drive
vdd vdd 0 {vdd}
xdrive vdd vref clk settle release acquire drive held=100u
xdut vdd 0 inp inn vref clk settle release acquire out macuvo
.control
let x = 2*vdd
.endc
.end
