* model deadtime: the oscillator in IFORCE mode at 1, 2, 3, 4 and 5 uA at the fit's temperatures
* -40, 27 and 85 C, at 1, 5, 1.5 and 2.5 uA at the check's 0 and 65 C, then at the fit's
* temperatures with normal mode's bias current, at the corner's supply and at 1.62, 1.8 and 1.98 V

vsup vsup 0 {vdd}
vtif tifs 0 {vdd}
.param test_osc=0 iforce_a=1u
.include $ROOT/benches/macro.inc

.ic v(xcore.ramp)=0
.save v(osc) v(xcore.ramp) v(vref) @rforce[i]
.csparam vdd_c={vdd}

* normal mode's bias current at -40, 27 and 85 C, in uA, from the bench
.csparam bias_cold={bias_cold_ua}
.csparam bias_room={bias_room_ua}
.csparam bias_hot={bias_hot_ua}

.control
* The default reltol moves the period by 0.07 % in normal mode and 0.1 % in IFORCE mode,
* more than the model's checks allow, so these runs take a tenth of it.
option reltol=1e-4

* compose reads a minus sign after a value as a subtraction, so a negative value goes in
* parentheses.
compose fit_temps values (-40) 27 85
compose fit_forces values 1 2 3 4 5
compose check_temps values 0 65
compose check_forces values 1 5 1.5 2.5
compose supplies values 1.62 1.8 1.98

* table of runs: temperature, current in uA, supply
let runs = 35
let run_temps = vector(runs)
let run_forces = vector(runs)
let run_supplies = vector(runs)
let k = 0
let i = 0
while i < 15
  let run_temps[k] = fit_temps[floor(i / 5)]
  let run_forces[k] = fit_forces[i - 5 * floor(i / 5)]
  let run_supplies[k] = vdd_c
  let k = k + 1
  let i = i + 1
end
let i = 0
while i < 8
  let run_temps[k] = check_temps[floor(i / 4)]
  let run_forces[k] = check_forces[i - 4 * floor(i / 4)]
  let run_supplies[k] = vdd_c
  let k = k + 1
  let i = i + 1
end
let biases = vector(3)
let biases[0] = bias_cold
let biases[1] = bias_room
let biases[2] = bias_hot
let i = 0
while i < 12
  let j = i - 4 * floor(i / 4)
  let supply = vdd_c
  if j > 0
    let supply = supplies[j - 1]
  end
  if j = 0 | abs(supply - vdd_c) > 1e-6
    let run_temps[k] = fit_temps[floor(i / 4)]
    let run_forces[k] = biases[floor(i / 4)]
    let run_supplies[k] = supply
    let k = k + 1
  end
  let i = i + 1
end
let runs = k

* Each run spans four periods from the second rising edge, eight at 5 uA, and ends two periods
* after its last edge. The ramp is most of a period, so the period at I is about 5 uA / I times
* the period at 5 uA or less, and the iforce_high row holds that one under 1 / 3.0 MHz.
let longest_5ua = 1 / 3.0e6

let k = 0
while k < runs
  let temp_set = run_temps[k]
  let force = run_forces[k]
  let supply = run_supplies[k]
  let vth = supply / 2
  let periods = 4
  if force > 4.5
    let periods = 8
  end
  let last_rise = 2 + periods
  let stop = (last_rise + 2) * longest_5ua * 5 / force
  let force_a = force * 1e-6
  option temp = $&temp_set
  alter vsup dc = $&supply
  alter vtif dc = $&supply
  alter iforce dc = $&force_a
  tran 0.5n $&stop 0 0.5n
  meas tran ta when v(osc)=$&vth rise=2
  meas tran tb when v(osc)=$&vth rise=$&last_rise
  meas tran t1 when v(xcore.ramp)=0.1 rise=3
  meas tran t2 when v(xcore.ramp)=0.5 rise=3
  meas tran vref_v avg v(vref) from=ta to=tb
  meas tran ishunt avg @rforce[i] from=ta to=tb

  * The pin sinks the source's current and its shunt's, so the model is given their sum.
  let temp_c = temp_set
  let force_ua = force
  let vdd_v = supply
  let pin_ua = force_ua + ishunt * 1e6
  let period_ns = 1e9 * (tb - ta) / periods
  let slope_v_per_us = 0.4e-6 / (t2 - t1)
  print temp_c force_ua vdd_v pin_ua period_ns slope_v_per_us vref_v >> deadtime.txt
  destroy all
  let k = k + 1
end
.endc
.end
