* Test output buffer: OSC_OUT follows OSC while TEST_OSC is high
.subckt outbuf OSC TEST_OSC OSC_OUT VDD VSS

* gate, minimum size: OSC sees about 2 fF
XG1P GB OSC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG2P GB TEST_OSC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG1N GB OSC GX VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG2N GX TEST_OSC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pad driver, 100 fF in about 1 ns; 2:1 for equal edges
XD1P OSC_OUT GB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XD1N OSC_OUT GB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

.ends outbuf
