* vref_dip: VREF held at 0 V for 10 us, then 0.6 V; OSC must resume

* supply and IFORCE test pin, then the rest of the macro at its pins
vsup vsup 0 {vdd}
vtif tifs 0 0
.param test_osc=0 iforce_a=0
.include $ROOT/benches/macro.inc

* start the ramp from 0 V, not from the comparator's balance point
.ic v(xcore.ramp)=0

.save v(osc) v(vref)
.csparam vdd_c={vdd}

.control
let vth = vdd_c / 2
tran 0.5n 30u 0 0.5n
* first edge after VREF returns, and eight more before the end
meas tran tfirst when v(osc)=$&vth rise=1 td=10u
meas tran tninth when v(osc)=$&vth rise=9 td=10u
let resume_us = (tfirst - 10u) * 1e6
let f_after_mhz = 8 / (tninth - tfirst) / 1e6
meas tran tlast when v(osc)=$&vth rise=1 td=28u
print resume_us f_after_mhz
.endc
.end
