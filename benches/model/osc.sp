* model osc: whole transistor oscillator in normal mode at -40, 27 and 85 C

vsup vsup 0 {vdd}
vtif tifs 0 0
.param test_osc=0 iforce_a=0
.include $ROOT/benches/macro.inc

.ic v(xcore.ramp)=0
.save v(osc)
.csparam vdd_c={vdd}

.control
let vth = vdd_c / 2
let temps = vector(3)
let temps[0] = -40
let temps[1] = 27
let temps[2] = 85
let k = 0
while k < 3
  let temp_set = temps[k]
  option temp = $&temp_set
  tran 0.5n 20u 0 0.5n
  meas tran ta when v(osc)=$&vth rise=4
  meas tran tb when v(osc)=$&vth rise=16
  let temp_c = temp_set
  let freq_mhz = 12 / (tb - ta) / 1e6
  print temp_c freq_mhz >> osc.txt
  destroy all
  let k = k + 1
end
.endc
.end
