* osc: free-running frequency at the corner, normal mode

* supply, reference and test pins through their source impedances
vsup vsup 0 {vdd}
rsup vsup vsl 2
lsup vsl VDD 1n
vvref vrs 0 {vref}
rvref vrs VREF 1k
vtif tifs 0 0
rtif tifs TEST_IFORCE 1k
vtosc toscs 0 0
rtosc toscs TEST_OSC 1k
iforce IFORCE 0 0
rforce IFORCE 0 100Meg

* ring around the core, the level above outbuf
.include $ROOT/cells/ring.sp

xcore VDD 0 VREF TEST_IFORCE vbp OSC core
xring VDD 0 VREF IFORCE TEST_IFORCE TEST_OSC OSC OSC_OUT vbp ring

* loads: the logic's OSC input and the pad
cosc OSC 0 10f
cpad OSC_OUT 0 100f

* start the ramp from 0 V, not from the comparator's balance point
.ic v(xcore.ramp)=0

.csparam vdd_c={vdd}

.control
let vth = vdd_c / 2
tran 0.5n 14u 0 0.5n
meas tran tfirst when v(osc)=$&vth rise=1
meas tran ta when v(osc)=$&vth rise=4
meas tran tb when v(osc)=$&vth rise=16
let freq_mhz = 12 / (tb - ta) / 1e6
meas tran vbpmax max v(vbp) from=ta to=tb
meas tran vbpmin min v(vbp) from=ta to=tb
let vbp_ripple_mv = (vbpmax - vbpmin) * 1000
meas tran vrmax max v(xcore.xbias.vr) from=ta to=tb
meas tran vrmin min v(xcore.xbias.vr) from=ta to=tb
meas tran vravg avg v(xcore.xbias.vr) from=ta to=tb
let vres_ripple_pct = 100 * (vrmax - vrmin) / vravg
print freq_mhz
print vbp_ripple_mv vres_ripple_pct
.endc
.end
