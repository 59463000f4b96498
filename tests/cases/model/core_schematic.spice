* core from its blocks
.subckt core VDD VSS VREF TEST_IFORCE VBP OSC
xbias VDD VSS VBP VBPC VBP2 TEST_IFORCE bias
xmir VDD VBP VBPC ramp mirror
xosc ramp VREF VBP2 OSC VDD VSS osc
.ends core
