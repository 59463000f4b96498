* extracted core, flat
.subckt core VDD VSS VREF TEST_IFORCE VBP OSC
X2 net_1 xbias_vn xbias_vr VSS sky130_fd_pr__nfet_01v8 w=7.5 l=15
X3 ramp VREF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends
