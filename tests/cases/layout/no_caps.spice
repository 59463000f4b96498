* core, extracted by Magic (shortened by hand for the layout review's tests)
.subckt core VDD VSS VREF TEST_IFORCE VBP OSC
X0 VDD vbp2 xosc_cmp VDD sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=2
X1 xbias_na xbias_vn xbias_vr VSS sky130_fd_pr__nfet_01v8 ad=2.175 pd=15.58 as=2.175 ps=15.58 w=7.5 l=15
X2 xmir_pm vbpc ramp VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X3 xosc_xcmp_d2 VREF xosc_xcmp_tail xosc_xcmp_tail sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
.ends core
