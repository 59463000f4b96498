* core, extracted by Magic (shortened by hand for the layout review's tests)
.subckt core VDD VSS VREF TEST_IFORCE VBP OSC
X0 VDD vbp2 xosc_cmp VDD sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=2
X1 xbias_na xbias_vn xbias_vr VSS sky130_fd_pr__nfet_01v8 ad=2.175 pd=15.58 as=2.175 ps=15.58 w=7.5 l=15
X2 xmir_pm vbpc ramp VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X3 xosc_xcmp_d2 VREF xosc_xcmp_tail xosc_xcmp_tail sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
Cw0 VREF xosc_xcmp_tail 3e-16
Cw1 xosc_xcmp_d2 VREF 1e-16
Cw2 VREF VSS 5.0e-15
Cw3 OSC VREF 1.0e-16
Cw4 vbp2 xosc_cmp 0.2f
Cw5 xosc_xos_td vbp2 2.5e-16
Cw6 vbp2 VDD 2e-14
Cw7 VBP ramp 5e-17
Cw8 vbpc VDD 1e-15
Cw9 xbias_vr xbias_na 3e-15
Cw10 ramp xbias_vn 1.5e-16
Cw11 xbias_vn xosc_rst 4e-17
Cw12 xbias_vn VSS 4e-14
.ends core
