* model osc: whole transistor oscillator in normal mode at -40, 27 and 85 C, and at 27 C
* with 1.62 and 1.98 V

vsup vsup 0 {vdd}
vtif tifs 0 0
.param test_osc=0 iforce_a=0
.include $ROOT/benches/macro.inc

.ic v(xcore.ramp)=0
.save v(osc)
.csparam vdd_c={vdd}

.control
* a tenth of the default reltol, as in the IFORCE runs
option reltol=1e-4
let temps = vector(5)
let temps[0] = -40
let temps[1] = 27
let temps[2] = 85
let temps[3] = 27
let temps[4] = 27
let supplies = vector(5)
let supplies[0] = vdd_c
let supplies[1] = vdd_c
let supplies[2] = vdd_c
let supplies[3] = 1.62
let supplies[4] = 1.98
let k = 0
while k < 5
  let temp_set = temps[k]
  let supply = supplies[k]
  let vth = supply / 2
  option temp = $&temp_set
  alter vsup dc = $&supply
  * four periods, which the slowest corner (ss at -40 C, about 1 MHz) ends by 6.5 us
  tran 0.5n 8u 0 0.5n
  meas tran ta when v(osc)=$&vth rise=2
  meas tran tb when v(osc)=$&vth rise=6
  let temp_c = temp_set
  let vdd_v = supply
  let freq_mhz = 4 / (tb - ta) / 1e6
  print temp_c vdd_v freq_mhz >> osc.txt
  destroy all
  let k = k + 1
end
.endc
.end
