* vref_dip: VREF held at 0 V for 10 us, then 0.6 V; OSC must resume

* supply, reference and test pins through their source impedances
vsup vsup 0 {vdd}
rsup vsup vsl 2
lsup vsl VDD 1n
vvref vrs 0 pwl(0 0 10u 0 10.001u {vref})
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

.save v(osc) v(vref)
.csparam vdd_c={vdd}

.control
let vth = vdd_c / 2
tran 0.5n 30u 0 0.5n
* first edge after VREF returns, and eight more before the end
meas tran tfirst when v(osc)=$&vth rise=1 td=10u
meas tran tninth when v(osc)=$&vth rise=9 td=10u
let resume_us = (tfirst - 10u) * 1e6
let f_after_mhz = 8 / (tninth - tfirst) / 1e6
meas tran tlast when v(osc)=$&vth rise=1 td=28u
print resume_us f_after_mhz
.endc
.end
