* attribution osc: whole oscillator in normal mode at -40, 27 and 85 C, its dead time split
* into the delay from RAMP crossing VREF to the reset's rise, the reset width and the rest

vsup vsup 0 {vdd}
vtif tifs 0 0
.param test_osc=0 iforce_a=0
.include $ROOT/benches/macro.inc

.ic v(xcore.ramp)=0
.save v(osc) v(xcore.ramp) v(xcore.xosc.rst) v(vref)
.csparam vdd_c={vdd}

.control
option reltol=1e-4
let vth = vdd_c / 2
let temps = vector(3)
let temps[0] = -40
let temps[1] = 27
let temps[2] = 85
let k = 0
while k < 3
  let temp_set = temps[k]
  option temp = $&temp_set
  tran 0.2n 12u 0 0.5n
  meas tran ta when v(osc)=$&vth rise=4
  meas tran tb when v(osc)=$&vth rise=12
  * ramp time from the slope between 0.1 and 0.5 V of one cycle
  meas tran t1 when v(xcore.ramp)=0.1 rise=6
  meas tran t2 when v(xcore.ramp)=0.5 rise=6
  meas tran vr avg v(vref) from=ta to=tb
  meas tran tx when v(xcore.ramp)=v(vref) rise=6
  meas tran tr1 when v(xcore.xosc.rst)=$&vth rise=6
  meas tran tr2 when v(xcore.xosc.rst)=$&vth fall=6
  * lowest RAMP between the reset's rise and the next ramp, where the discharge ends
  meas tran t1n when v(xcore.ramp)=0.1 rise=7
  meas tran vlow min v(xcore.ramp) from=$&tr1 to=$&t1n
  let temp_c = temp_set
  let start_mv = 1e3 * vlow
  let period_ns = 1e9 * (tb - ta) / 8
  let ramp_ns = 1e9 * vr * (t2 - t1) / 0.4
  let delay_ns = 1e9 * (tr1 - tx)
  let width_ns = 1e9 * (tr2 - tr1)
  print temp_c period_ns ramp_ns delay_ns width_ns start_mv >> osc.txt
  destroy all
  let k = k + 1
end
.endc
.end
