* deadtime: dead time, comparator delay and reset width with 2.5 uA forced, over supply

* supply and IFORCE test pin, then the rest of the macro at its pins
vsup vsup 0 {vdd}
vtif tifs 0 {vdd}
.param test_osc=0 iforce_a=2.5u
.include $ROOT/benches/macro.inc

.ic v(xcore.ramp)=0
* tight tolerance, because the dead time is a difference of periods
.options reltol=1e-4
.save v(osc) v(xcore.ramp) v(xcore.xosc.cmp) v(xcore.xosc.rst) v(vref)

.control
let supplies = vector(3)
let supplies[0] = 1.62
let supplies[1] = 1.8
let supplies[2] = 1.98
let dead = vector(3)
let delay = vector(3)
let width = vector(3)
let period = vector(3)
let k = 0
while k < 3
  let vs = supplies[k]
  alter vsup dc = $&vs
  alter vtif dc = $&vs
  let vth = vs / 2
  tran 0.2n 12u 0 0.5n
  meas tran ta when v(osc)=$&vth rise=8
  meas tran tb when v(osc)=$&vth rise=16
  let period[k] = (tb - ta) / 8
  * ramp time from the slope between 0.1 and 0.5 V of the same cycle
  meas tran t1 when v(xcore.ramp)=0.1 rise=8
  meas tran t2 when v(xcore.ramp)=0.5 rise=8
  meas tran vr avg v(vref) from=ta to=tb
  let tramp = vr * (t2 - t1) / 0.4
  let dead[k] = period[k] - tramp
  meas tran tx when v(xcore.ramp)=v(vref) rise=8
  meas tran tc when v(xcore.xosc.cmp)=$&vth fall=8
  meas tran tr1 when v(xcore.xosc.rst)=$&vth rise=8
  meas tran tr2 when v(xcore.xosc.rst)=$&vth fall=8
  let delay[k] = tc - tx
  let width[k] = tr2 - tr1
  destroy all
  let k = k + 1
end
let dead_ns = dead[1] * 1e9
let dead_pct = 100 * dead[1] / period[1]
let dead_pct_per_v = 100 * abs(dead[2] - dead[0]) / (0.36 * dead[1])
let delay_162_ns = delay[0] * 1e9
let delay_198_ns = delay[2] * 1e9
let width_162_ns = width[0] * 1e9
let width_198_ns = width[2] * 1e9
let dead_162_ns = dead[0] * 1e9
let dead_198_ns = dead[2] * 1e9
print dead_ns dead_pct dead_pct_per_v
print dead_162_ns dead_198_ns
print delay_162_ns delay_198_ns width_162_ns width_198_ns
.endc
.end
