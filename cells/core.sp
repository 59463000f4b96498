* Sensing core: bias, mirror and oscillator

.subckt core VDD VSS VREF TEST_IFORCE VBP OSC

xbias VDD VSS VBP vbpc vbp2 TEST_IFORCE bias
xmir  VDD VBP vbpc ramp mirror
xosc  VDD VSS ramp VREF vbp2 OSC osc

* est. wire, bias to mirror and oscillator across the core
cw1 VBP  VSS 30f
cw2 vbpc VSS 30f
cw3 vbp2 VSS 30f
cw4 ramp VSS 20f

.ends core
