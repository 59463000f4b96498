* current: mean supply current over whole periods, normal mode, test pins low

* supply and IFORCE test pin, then the rest of the macro at its pins
vsup vsup 0 {vdd}
vtif tifs 0 0
.param test_osc=0 iforce_a=0
.include $ROOT/benches/macro.inc

* start the ramp from 0 V, not from the comparator's balance point
.ic v(xcore.ramp)=0

.csparam vdd_c={vdd}

.control
let vth = vdd_c / 2
tran 0.5n 14u 0 0.5n
meas tran ta when v(osc)=$&vth rise=5
meas tran tb when v(osc)=$&vth rise=25
* vsup carries the whole macro; its branch current is negative when sourcing
meas tran iavg avg i(vsup) from=ta to=tb
let idd_ua = -iavg * 1e6
print idd_ua
.endc
.end
