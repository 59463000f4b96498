* current: mean supply current over whole periods, normal mode, test pins low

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
meas tran ta when v(osc)=$&vth rise=5
meas tran tb when v(osc)=$&vth rise=25
* vsup carries the whole macro; its branch current is negative when sourcing
meas tran iavg avg i(vsup) from=ta to=tb
let idd_ua = -iavg * 1e6
print idd_ua
.endc
.end
