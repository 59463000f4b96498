* core whose ramp is a port already
.subckt core VDD VSS VREF TEST_IFORCE VBP OSC ramp
X3 ramp VREF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends
