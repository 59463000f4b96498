* supply: frequency at 1.62, 1.8 and 1.98 V, 27 C

* supply and IFORCE test pin, then the rest of the macro at its pins
vsup vsup 0 {vdd}
vtif tifs 0 0
.param test_osc=0 iforce_a=0
.include $ROOT/benches/macro.inc

* start the ramp from 0 V, not from the comparator's balance point
.ic v(xcore.ramp)=0

* The figure is a difference of 0.3 % between three runs; with the default reltol each
* frequency wanders by about 0.01 % from window to window, which moved it by 0.05 %/V.
.options reltol=1e-4
.csparam vdd_c={vdd}

.control
let fsup = vector(3)
let vsups = vector(3)
let vsups[0] = 1.62
let vsups[1] = 1.8
let vsups[2] = 1.98
let k = 0
while k < 3
  let vs = vsups[k]
  alter vsup dc = $&vs
  let vth = vs / 2
  tran 0.5n 24u 0 0.5n
  meas tran ta when v(osc)=$&vth rise=4
  meas tran tb when v(osc)=$&vth rise=20
  let fsup[k] = 16 / (tb - ta)
  print fsup[k]
  destroy all
  let k = k + 1
end
let f162_mhz = fsup[0] / 1e6
let f180_mhz = fsup[1] / 1e6
let f198_mhz = fsup[2] / 1e6
let pct_per_v = 100 * abs(fsup[2] - fsup[0]) / (0.36 * fsup[1])
print f162_mhz f180_mhz f198_mhz
print pct_per_v
.endc
.end
