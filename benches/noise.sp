Macuvo input-referred noise estimate, clock held
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/macuvo.spice
.include fixture.spice
.param vdd=1.8

vdd vdd 0 {vdd}
xdrive vdd vref clk settle release acquire transfer drive_held
vsrc src 0 dc 0.9 ac 1
xelectrode src inp vref inn electrode noisy=0
xdut vdd 0 inp inn vref clk settle release acquire transfer out macuvo
cload out 0 0.5p

.control
set wr_singlescale
set wr_vecnames
op
let itot = -i(vdd)
let supply_ua = itot*1e6
let held_offset_mv = 1e3*abs(v(xdut.sum_p) - v(vref))
let sum_n_mv = 1e3*abs(v(xdut.sum_n) - v(vref))
let out_mv = 1e3*abs(v(out) - v(vref))
if sum_n_mv > held_offset_mv
  let held_offset_mv = sum_n_mv
end
if out_mv > held_offset_mv
  let held_offset_mv = out_mv
end
print supply_ua held_offset_mv
echo $&itot > itot.txt
show m : cgg

ac dec 20 0.5 4meg
let gain = mag(v(out)/v(src))
wrdata gain.dat gain

noise v(out) vsrc dec 20 0.5 4meg 1
setplot noise1
wrdata noise.dat all
.endc
.end
