* startup: bias and first edge from zero current, supply ramped from 0 V

* supply ramp through the source impedance; the operating point at t = 0 is all zero
vsup vsup 0 pwl(0 0 {ramp_us * 1u} {vdd})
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

.save v(vsup) v(osc) v(xcore.xbias.vr)
.csparam ramp_c={ramp_us}

.control
* 85 us after the end of the ramp: settling must hold for 60 us after a 20 us limit
let tstop = (ramp_c + 85) * 1e-6
tran 0.5n $&tstop 0 0.5n
let vres = v(xcore.xbias.vr)
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(vsup) vres v(osc)
.endc
.end
