Macuvo DC levels against a further decade of gmin, clock held
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.include ../spice/macuvo.spice
.include fixture.spice
.param vdd=1.9

vdd vdd 0 {vdd}
xdrive vdd vref clk settle release acquire transfer drive_held
vsrc src 0 0.9
xelectrode src inp vref inn electrode
xdut vdd 0 inp inn vref clk settle release acquire transfer out macuvo
cload out 0 0.5p

.control
op
let sum_p_ref = v(xdut.sum_p)
let sum_n_ref = v(xdut.sum_n)
let out_ref = v(out)
option gmin=1e-16
op
print op1.sum_p_ref op1.sum_n_ref op1.out_ref v(xdut.sum_p) v(xdut.sum_n) v(out)
let sum_p_shift_mv = 1e3*abs(v(xdut.sum_p) - op1.sum_p_ref)
let sum_n_shift_mv = 1e3*abs(v(xdut.sum_n) - op1.sum_n_ref)
let out_shift_mv = 1e3*abs(v(out) - op1.out_ref)
let difference_shift_mv = 1e3*abs((v(xdut.sum_p) - v(xdut.sum_n)) - (op1.sum_p_ref - op1.sum_n_ref))
print sum_p_shift_mv sum_n_shift_mv out_shift_mv difference_shift_mv
.endc
.end
