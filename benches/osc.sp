* osc: free-running frequency at the corner, normal mode

* supply and IFORCE test pin, then the rest of the macro at its pins
vsup vsup 0 {vdd}
vtif tifs 0 0
.param test_osc=0 iforce_a=0
.include $ROOT/benches/macro.inc

* start the ramp from 0 V, not from the comparator's balance point
.ic v(xcore.ramp)=0

* tight tolerance, as in the tempco bench: at the default reltol one frequency carries up to
* 0.05 % of solver error
.options reltol=1e-4
.save v(osc) v(vbp) v(xcore.xbias.vr)
.csparam vdd_c={vdd}

.control
let vth = vdd_c / 2
tran 0.5n 14u 0 0.5n
meas tran tfirst when v(osc)=$&vth rise=1
meas tran ta when v(osc)=$&vth rise=4
meas tran tm when v(osc)=$&vth rise=10
meas tran tb when v(osc)=$&vth rise=16
let freq_mhz = 12 / (tb - ta) / 1e6
* first six periods against the last six, for the solver's share
let period_drift_pct = 200 * abs(tb - 2 * tm + ta) / (tb - ta)
meas tran vbpmax max v(vbp) from=ta to=tb
meas tran vbpmin min v(vbp) from=ta to=tb
let vbp_ripple_mv = (vbpmax - vbpmin) * 1000
meas tran vrmax max v(xcore.xbias.vr) from=ta to=tb
meas tran vrmin min v(xcore.xbias.vr) from=ta to=tb
meas tran vravg avg v(xcore.xbias.vr) from=ta to=tb
let vres_ripple_pct = 100 * (vrmax - vrmin) / vravg
print freq_mhz period_drift_pct
print vbp_ripple_mv vres_ripple_pct
.endc
.end
