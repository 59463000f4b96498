* tempco: frequency and dead share at seven temperatures from -40 to 85 C

* supply and IFORCE test pin, then the rest of the macro at its pins
vsup vsup 0 {vdd}
vtif tifs 0 0
.param test_osc=0 iforce_a=0
.include $ROOT/benches/macro.inc

* start the ramp from 0 V, not from the comparator's balance point
.ic v(xcore.ramp)=0

* A tenth of a degree is 0.04 % of the frequency. At the default reltol the first four periods
* differed from the last four by 0.03 %, so the tolerance is tightened as in the supply bench.
.options reltol=1e-4
.save v(osc) v(xcore.ramp) v(vref)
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
let drift = vector(7)
echo "# T f_mhz dead_pct" > tempco.dat
let k = 0
while k < 7
  let tc = temps[k]
  option temp = $&tc
  * eight periods after four, long enough for the slowest corner at -40 C
  tran 0.5n 16u 0 0.5n
  meas tran ta when v(osc)=$&vth rise=4
  meas tran tm when v(osc)=$&vth rise=8
  meas tran tb when v(osc)=$&vth rise=12
  let ftemp[k] = 8 / (tb - ta) / 1e6
  let fk = ftemp[k]
  * first four periods against the last four, for the solver's share
  let drift[k] = 200 * abs(tb - 2 * tm + ta) / (tb - ta)

  * ramp time from the slope between 0.1 and 0.5 V of one cycle, as in the deadtime bench
  meas tran t1 when v(xcore.ramp)=0.1 rise=8
  meas tran t2 when v(xcore.ramp)=0.5 rise=8
  meas tran vr avg v(vref) from=ta to=tb
  let period = (tb - ta) / 8
  let dk = 100 * (period - vr * (t2 - t1) / 0.4) / period
  echo "$&tc $&fk $&dk" >> tempco.dat
  destroy all
  let k = k + 1
end
let period_drift_pct = vecmax(drift)
print ftemp
print period_drift_pct
.endc
.end
