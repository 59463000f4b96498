* Ring around the core: output buffer, IFORCE switch and decoupling (schematic only)

.subckt ring VDD VSS VREF IFORCE TEST_IFORCE TEST_OSC OSC OSC_OUT VBP

xbuf OSC TEST_OSC OSC_OUT VDD VSS outbuf

* TEST_IFORCE inverter
xtin tib TEST_IFORCE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtip tib TEST_IFORCE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* IFORCE transmission gate into the bias diode node
xfn IFORCE TEST_IFORCE VBP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfp IFORCE tib VBP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* shunt holds the pin side at VSS in normal mode, under 50 mV at 5 uA
xfs IFORCE tib VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* decoupling: 2 pF on VREF, 10 pF on VDD
xcvr VREF VSS sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcd1 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcd2 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* est. wire, pins to core
cw1 VREF VSS 50f
cw2 IFORCE VSS 50f
cw3 OSC VSS 30f
cw4 VBP VSS 20f

.ends ring
