* Sensing core: bias, mirror and oscillator (the drawn cell)

.subckt core VDD VSS VREF TEST_IFORCE VBP OSC

xbias VDD VSS VBP vbpc vbp2 TEST_IFORCE bias
xmir  VDD VBP vbpc ramp mirror
xosc  VDD VSS ramp VREF vbp2 OSC osc

.ends core
