* core_osc: the drawn core alone, free-running at the corner, with its next stage's load

* supply, reference and test pin through their source impedances
vsup vsup 0 {vdd}
rsup vsup vsl 2
lsup vsl VDD 1n
vvref vrs 0 {vref}
rvref vrs VREF 1k
vtif tifs 0 0
rtif tifs TEST_IFORCE 1k

xcore VDD 0 VREF TEST_IFORCE vbp OSC core

* loads: the output buffer's gate, held off as in normal mode, and the counter input
.include $ROOT/cells/outbuf.sp
xbuf OSC 0 OSC_OUT VDD 0 outbuf
cosc OSC 0 10f

* start the ramp from 0 V, not from the comparator's balance point
.ic v(xcore.ramp)=0
.save v(osc) v(xcore.xbias.vr)
.csparam vdd_c={vdd}

.control
let vth = vdd_c / 2
tran 0.5n 14u 0 0.5n
meas tran ta when v(osc)=$&vth rise=4
meas tran tb when v(osc)=$&vth rise=16
let freq_mhz = 12 / (tb - ta) / 1e6
meas tran vravg avg v(xcore.xbias.vr) from=ta to=tb
let vres_mv = vravg * 1000
print freq_mhz vres_mv
.endc
.end
