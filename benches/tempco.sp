* tempco: frequency at seven temperatures from -40 to 85 C

* supply and IFORCE test pin, then the rest of the macro at its pins
vsup vsup 0 {vdd}
vtif tifs 0 0
.param test_osc=0 iforce_a=0
.include $ROOT/benches/macro.inc

* start the ramp from 0 V, not from the comparator's balance point
.ic v(xcore.ramp)=0

.csparam vdd_c={vdd}

.control
let vth = vdd_c / 2
let temps = vector(7)
let temps[0] = -40
let temps[1] = -20
let temps[2] = 0
let temps[3] = 27
let temps[4] = 45
let temps[5] = 65
let temps[6] = 85
let ftemp = vector(7)
echo "# T f_mhz" > tempco.dat
let k = 0
while k < 7
  let tc = temps[k]
  option temp = $&tc
  * eight periods after four, long enough for the slowest corner at -40 C
  tran 0.5n 16u 0 0.5n
  meas tran ta when v(osc)=$&vth rise=4
  meas tran tb when v(osc)=$&vth rise=12
  let ftemp[k] = 8 / (tb - ta) / 1e6
  let fk = ftemp[k]
  echo "$&tc $&fk" >> tempco.dat
  destroy all
  let k = k + 1
end
print ftemp
.endc
.end
