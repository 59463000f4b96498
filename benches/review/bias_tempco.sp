* bias_tempco: ramp current of bias and mirror from -40 to 85 C, output held at mid-ramp

vsup VDD 0 {vdd}
vtif TEST_IFORCE 0 0
xbias VDD 0 vbp vbpc vbp2 TEST_IFORCE bias
xmir VDD vbp vbpc ramp mirror
* mid-ramp level; the source's current is the ramp current
vramp ramp 0 0.3

.control
let temps = vector(7)
let temps[0] = -40
let temps[1] = -20
let temps[2] = 0
let temps[3] = 27
let temps[4] = 45
let temps[5] = 65
let temps[6] = 85
let iramp = vector(7)
let vres = vector(7)
let k = 0
while k < 7
  let tc = temps[k]
  option temp = $&tc
  op
  let iramp[k] = i(vramp) * 1e6
  let vres[k] = v(xbias.vr) * 1e3
  let st = v(xbias.st)
  let ik = iramp[k]
  let vk = vres[k]
  echo "T = $&tc C  I = $&ik uA  VR = $&vk mV  start-up node = $&st V"
  destroy all
  let k = k + 1
end
let iramp_27_ua = iramp[3]
let bias_slope_pct_per_c = 100 * (iramp[6] - iramp[0]) / (125 * iramp[3])
print iramp_27_ua bias_slope_pct_per_c
.endc
.end
