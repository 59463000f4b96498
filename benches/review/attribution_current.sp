* attribution current: ramp current of bias and mirror at -40, 27 and 85 C, RAMP held at mid-ramp

vsup vsup 0 {vdd}
rsup vsup vsl 2
lsup vsl VDD 1n
vtif tifs 0 0
rtif tifs TIF 1k
vvref VREF 0 {vref}

xcore VDD 0 VREF TIF VBP OSC RAMP core_ramp
cosc OSC 0 10f
vsense RAMP 0 {vref / 2}

.control
let temps = vector(3)
let temps[0] = -40
let temps[1] = 27
let temps[2] = 85
let k = 0
while k < 3
  let temp_set = temps[k]
  option temp = $&temp_set
  op
  let temp_c = temp_set
  let iramp_ua = i(vsense) * 1e6
  print temp_c iramp_ua >> current.txt
  destroy all
  let k = k + 1
end
.endc
.end
