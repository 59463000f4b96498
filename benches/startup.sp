* startup: bias and first edge from zero current, supply ramped from 0 V

* supply ramp and IFORCE test pin, then the rest of the macro at its pins
* The operating point at t = 0 is all zero.
vsup vsup 0 pwl(0 0 {ramp_us * 1u} {vdd})
vtif tifs 0 0
.param test_osc=0 iforce_a=0
.include $ROOT/benches/macro.inc

.save v(vsup) v(osc) v(xcore.xbias.vr)
.csparam ramp_c={ramp_us}

.control
* 85 us after the end of the ramp: settling must hold for 60 us after a 20 us limit
let tstop = (ramp_c + 85) * 1e-6
* Gear integration allows 2 ns steps here without the trapezoidal rule's ringing at the OSC
* edges, and halves the run. The start-up figures move by under 0.05 us against 0.5 ns steps.
option method=gear
tran 0.5n $&tstop 0 2n
let vres = v(xcore.xbias.vr)
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(vsup) vres v(osc)
.endc
.end
