* core without a ramp node; xramp_1 is another net
.subckt core VDD VSS VREF TEST_IFORCE VBP OSC
X3 xramp_1 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends
