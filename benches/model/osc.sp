* model osc: whole transistor oscillator in normal mode at -40, 27 and 85 C at the corner's
* supply, then at 1.62 and 1.98 V where they differ from it

vsup vsup 0 {vdd}
vtif tifs 0 0
.param test_osc=0 iforce_a=0
.include $ROOT/benches/macro.inc

.ic v(xcore.ramp)=0
.save v(osc)
.csparam vdd_c={vdd}

* Run lengths come from the bench, 7.5 periods of the fitted model at each temperature. The
* span measured below does not depend on them.
.csparam stop_cold={osc_stop_cold}
.csparam stop_room={osc_stop_room}
.csparam stop_hot={osc_stop_hot}

.control
* a tenth of the default reltol, as in the IFORCE runs
option reltol=1e-4
compose temps values (-40) 27 85
compose supplies values 1.62 1.98
let stops = vector(3)
let stops[0] = stop_cold
let stops[1] = stop_room
let stops[2] = stop_hot

* table of runs: temperature index and supply
let runs = 9
let run_temps = vector(runs)
let run_supplies = vector(runs)
let k = 0
while k < 3
  let run_temps[k] = k
  let run_supplies[k] = vdd_c
  let k = k + 1
end
let i = 0
while i < 6
  let supply = supplies[floor(i / 3)]
  if abs(supply - vdd_c) > 1e-6
    let run_temps[k] = i - 3 * floor(i / 3)
    let run_supplies[k] = supply
    let k = k + 1
  end
  let i = i + 1
end
let runs = k

let k = 0
while k < runs
  let temp_set = temps[run_temps[k]]
  let stop = stops[run_temps[k]]
  let supply = run_supplies[k]
  let vth = supply / 2
  option temp = $&temp_set
  alter vsup dc = $&supply
  tran 0.5n $&stop 0 0.5n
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
