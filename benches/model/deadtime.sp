* model deadtime: period and ramp time in IFORCE mode at -40, 27 and 85 C, each at the ramp
* current that the bias gives at that temperature

vsup vsup 0 {vdd}
vtif tifs 0 {vdd}
.param test_osc=0 iforce_a=2.5u
.include $ROOT/benches/macro.inc

.ic v(xcore.ramp)=0
.save v(osc) v(xcore.ramp) v(vref)
.csparam vdd_c={vdd}
.csparam force_low={iforce_low}
.csparam force_mid={iforce_mid}
.csparam force_high={iforce_high}

.control
let vth = vdd_c / 2
let temps = vector(3)
let temps[0] = -40
let temps[1] = 27
let temps[2] = 85
let currents = vector(3)
let currents[0] = force_low
let currents[1] = force_mid
let currents[2] = force_high
let k = 0
while k < 3
  let temp_set = temps[k]
  let force = currents[k]
  option temp = $&temp_set
  alter iforce dc = $&force
  tran 0.2n 20u 0 0.5n
  meas tran ta when v(osc)=$&vth rise=6
  meas tran tb when v(osc)=$&vth rise=14
  let period_ns = 1e9 * (tb - ta) / 8
  * ramp time from the slope between 0.1 and 0.5 V of one cycle
  meas tran t1 when v(xcore.ramp)=0.1 rise=10
  meas tran t2 when v(xcore.ramp)=0.5 rise=10
  meas tran vr avg v(vref) from=ta to=tb
  let temp_c = temp_set
  let force_ua = force * 1e6
  let ramp_ns = 1e9 * vr * (t2 - t1) / 0.4
  let vref_v = vr
  print temp_c force_ua period_ns ramp_ns vref_v >> deadtime.txt
  destroy all
  let k = k + 1
end
.endc
.end
