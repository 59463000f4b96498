* model current: ramp current of bias and mirror at seven temperatures, the mirror's copy of a
* forced current at -40, 27 and 85 C, and both at 1.62, 1.8 and 1.98 V, RAMP held at mid-ramp

vsup vsup 0 {vdd}
rsup vsup vsl 2
lsup vsl VDD 1n
vtif tifs 0 0
rtif tifs TIF 1k
vvref VREF 0 {vref}

* the core with its ramp node as a port; below VREF the comparator holds the switch open
xcore VDD 0 VREF TIF VBP OSC RAMP core_ramp
cosc OSC 0 10f

* tester's current, sunk from the bias diode node while TEST_IFORCE is high
iforce VBP 0 0

* RAMP sits at half of VREF, the mean of the ramp
vsense RAMP 0 {vref / 2}

.csparam vdd_c={vdd}

.control
let temps = vector(7)
let temps[0] = -40
let temps[1] = -20
let temps[2] = 0
let temps[3] = 27
let temps[4] = 45
let temps[5] = 65
let temps[6] = 85
let k = 0
while k < 7
  let temp_set = temps[k]
  option temp = $&temp_set
  op
  let temp_c = temp_set
  let iramp_ua = i(vsense) * 1e6
  let vr_mv = v(xcore.xbias.vr) * 1000
  let startup_vgs_mv = v(xcore.xbias.st) * 1000
  let vbp_v = v(vbp)
  let vbpc_v = v(xcore.vbpc)
  let vn_v = v(xcore.xbias.vn)
  print temp_c iramp_ua vr_mv startup_vgs_mv vbp_v vbpc_v vn_v >> current.txt
  destroy all
  let k = k + 1
end

* mirror's copy in IFORCE mode
alter vtif dc = $&vdd_c
let mirror_temps = vector(3)
let mirror_temps[0] = -40
let mirror_temps[1] = 27
let mirror_temps[2] = 85
let forces = vector(2)
let forces[0] = 1e-6
let forces[1] = 5e-6
let k = 0
while k < 6
  let temp_set = mirror_temps[floor(k / 2)]
  let force = forces[k - 2 * floor(k / 2)]
  option temp = $&temp_set
  alter iforce dc = $&force
  op
  let temp_c = temp_set
  let force_ua = force * 1e6
  let iramp_ua = i(vsense) * 1e6
  print temp_c force_ua iramp_ua >> mirror.txt
  destroy all
  let k = k + 1
end

* both at the three supplies and the corner's own, 3 uA forced
compose supplies values 1.62 1.8 1.98 $&vdd_c
let k = 0
while k < 12
  let temp_set = mirror_temps[floor(k / 4)]
  let supply = supplies[k - 4 * floor(k / 4)]
  option temp = $&temp_set
  alter vsup dc = $&supply
  alter vtif dc = 0
  alter iforce dc = 0
  op
  let temp_c = temp_set
  let vdd_v = supply
  let iramp_ua = i(vsense) * 1e6
  let vr_mv = v(xcore.xbias.vr) * 1000
  let startup_vgs_mv = v(xcore.xbias.st) * 1000
  print temp_c vdd_v iramp_ua vr_mv startup_vgs_mv >> supply.txt
  destroy all
  alter vtif dc = $&supply
  alter iforce dc = 3e-6
  op
  let copy_ua = i(vsense) * 1e6
  print copy_ua >> supply.txt
  destroy all
  let k = k + 1
end
.endc
.end
