* Temperature sensor macro: drawn core and its ring

.subckt thermo VDD VSS VREF IFORCE TEST_IFORCE TEST_OSC OSC OSC_OUT

xcore VDD VSS VREF TEST_IFORCE vbp OSC core
xring VDD VSS VREF IFORCE TEST_IFORCE TEST_OSC OSC OSC_OUT vbp ring

.ends thermo
