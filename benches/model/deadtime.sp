* model deadtime: the oscillator in IFORCE mode at 1 and 5 uA, at the fit's temperatures
* -40, 27 and 85 C and at the check's 0 and 65 C, then at 3 uA at the fit's temperatures

vsup vsup 0 {vdd}
vtif tifs 0 {vdd}
.param test_osc=0 iforce_a=1u
.include $ROOT/benches/macro.inc

.ic v(xcore.ramp)=0
.save v(osc) v(xcore.ramp) v(vref) @rforce[i]
.csparam vdd_c={vdd}

.control
* The default reltol moves the period by 0.07 % in normal mode and 0.1 % in IFORCE mode,
* more than the model's checks allow, so these runs take a tenth of it.
option reltol=1e-4
let vth = vdd_c / 2
let temps = vector(5)
let temps[0] = -40
let temps[1] = 27
let temps[2] = 85
let temps[3] = 0
let temps[4] = 65
let k = 0
while k < 5
  let temp_set = temps[k]
  option temp = $&temp_set

  * The pin sinks the source's current and its shunt's, so the model is given their sum.
  * 1 uA, four periods, which end by 9 us at the slowest corner (ss, about 0.67 MHz)
  alter iforce dc = 1u
  tran 0.5n 10u 0 0.5n
  meas tran ta when v(osc)=$&vth rise=2
  meas tran tb when v(osc)=$&vth rise=6
  meas tran t1 when v(xcore.ramp)=0.1 rise=3
  meas tran t2 when v(xcore.ramp)=0.5 rise=3
  meas tran vref_v avg v(vref) from=ta to=tb
  meas tran ishunt avg @rforce[i] from=ta to=tb
  let temp_c = temp_set
  let force_ua = 1
  let pin_ua = force_ua + ishunt * 1e6
  let period_ns = 1e9 * (tb - ta) / 4
  let slope_v_per_us = 0.4e-6 / (t2 - t1)
  print temp_c force_ua pin_ua period_ns slope_v_per_us vref_v >> deadtime.txt
  destroy all

  * 5 uA, eight periods
  alter iforce dc = 5u
  tran 0.5n 4u 0 0.5n
  meas tran ta when v(osc)=$&vth rise=2
  meas tran tb when v(osc)=$&vth rise=10
  meas tran t1 when v(xcore.ramp)=0.1 rise=3
  meas tran t2 when v(xcore.ramp)=0.5 rise=3
  meas tran vref_v avg v(vref) from=ta to=tb
  meas tran ishunt avg @rforce[i] from=ta to=tb
  let temp_c = temp_set
  let force_ua = 5
  let pin_ua = force_ua + ishunt * 1e6
  let period_ns = 1e9 * (tb - ta) / 8
  let slope_v_per_us = 0.4e-6 / (t2 - t1)
  print temp_c force_ua pin_ua period_ns slope_v_per_us vref_v >> deadtime.txt
  destroy all
  let k = k + 1
end

* 3 uA, four periods, which end by 3.5 us at the slowest corner
let k = 0
while k < 3
  let temp_set = temps[k]
  option temp = $&temp_set
  alter iforce dc = 3u
  tran 0.5n 4.5u 0 0.5n
  meas tran ta when v(osc)=$&vth rise=2
  meas tran tb when v(osc)=$&vth rise=6
  meas tran t1 when v(xcore.ramp)=0.1 rise=3
  meas tran t2 when v(xcore.ramp)=0.5 rise=3
  meas tran vref_v avg v(vref) from=ta to=tb
  meas tran ishunt avg @rforce[i] from=ta to=tb
  let temp_c = temp_set
  let force_ua = 3
  let pin_ua = force_ua + ishunt * 1e6
  let period_ns = 1e9 * (tb - ta) / 4
  let slope_v_per_us = 0.4e-6 / (t2 - t1)
  print temp_c force_ua pin_ua period_ns slope_v_per_us vref_v >> deadtime.txt
  destroy all
  let k = k + 1
end
.endc
.end
