* iforce: frequency with the tester's current, and the return to normal mode

* supply and IFORCE test pin, then the rest of the macro at its pins
vsup vsup 0 {vdd}
vtif tifs 0 pwl(0 {vdd} 20u {vdd} 20.001u 0)
.param test_osc=0 iforce_a={iforce_ua * 1u}
.include $ROOT/benches/macro.inc
* TEST_IFORCE high for 20 us, then low with the tester's current left on

.ic v(xcore.ramp)=0
.save v(osc) v(iforce)
.csparam vdd_c={vdd}
.csparam iforce_c={iforce_ua}

.control
let vth = vdd_c / 2
let kept = vector(3)

* forced mode, then 40 us of normal mode with the pin current still on
tran 0.5n 72u 0 0.5n
meas tran ta when v(osc)=$&vth rise=1 td=6u
meas tran tb when v(osc)=$&vth rise=7 td=6u
let f_force_mhz = 6 / (tb - ta) / 1e6
meas tran tc when v(osc)=$&vth rise=1 td=58u
meas tran td when v(osc)=$&vth rise=9 td=58u
let f_return = 8 / (td - tc)
meas tran pin_min_v min v(iforce) from=20.1u to=72u
let kept[0] = f_force_mhz
let kept[1] = f_return
let kept[2] = pin_min_v
destroy all

* normal mode alone, for reference
alter @vtif[pwl] = [ 0 0 1u 0 ]
alter iforce dc = 0
tran 0.5n 14u 0 0.5n
meas tran te when v(osc)=$&vth rise=4
meas tran tf when v(osc)=$&vth rise=12
let f_normal = 8 / (tf - te)
let return_error_pct = 100 * abs(kept[1] - f_normal) / f_normal
let f_force_mhz = kept[0]
let pin_min_v = kept[2]
let f_normal_mhz = f_normal / 1e6
print f_force_mhz f_normal_mhz
print return_error_pct pin_min_v
.endc
.end
