* macro at its pins, shared by the benches
* The deck drives nodes vsup (supply) and tifs (TEST_IFORCE), and sets test_osc in volts and
* iforce_a in amperes.

* supply, reference and test pins through their source impedances
rsup vsup vsl 2
lsup vsl VDD 1n
vvref vrs 0 {vref}
rvref vrs VREF 1k
rtif tifs TEST_IFORCE 1k
vtosc toscs 0 {test_osc}
rtosc toscs TEST_OSC 1k
iforce IFORCE 0 {iforce_a}
rforce IFORCE 0 100Meg

* core and the ring around it
.include $ROOT/cells/ring.sp

xcore VDD 0 VREF TEST_IFORCE vbp OSC core
xring VDD 0 VREF IFORCE TEST_IFORCE TEST_OSC OSC OSC_OUT vbp ring

* loads: the logic's OSC input and the pad
cosc OSC 0 10f
cpad OSC_OUT 0 100f
