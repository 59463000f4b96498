* Ramp comparator: OUT falls when INP rises above INN
.subckt comparator INP INN OUT VBP2 VDD VSS

* first-stage tail, 12 units of the VBP2 leg, about 5.5 uA at tt
* L 2 keeps Vdsat near 0.1 V for the 1.40 V stack at ss. 12 units, because the drawn D1 and
* D2 nodes carry 4 to 6 fF of wiring each, and with 10 the dead time reached 6.0 % of the
* period at ss with low R and C
XT1 TAIL VBP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT2 TAIL VBP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT3 TAIL VBP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT4 TAIL VBP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT5 TAIL VBP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT6 TAIL VBP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT7 TAIL VBP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT8 TAIL VBP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT9 TAIL VBP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT10 TAIL VBP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT11 TAIL VBP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT12 TAIL VBP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair, own well on TAIL so Vsg has no body effect at the 0.6 V input
* W 8 for gm, L 1 against offset; the ramp passes VREF at 1.25 mV/ns
XP1 D1 INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XP2 D2 INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* mirror load: 4 um^2 each, the largest that keeps the delay near 20 ns at ss;
* at 1 um^2 their flicker was 80% of the sensor's noise
XN1 D1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2 D2 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* second stage: the falling edge that starts a reset is pulled by XN3,
* the 6-unit load only restores OUT after the reset
* XN3 has twice the W/L of XN1. At W 0.5 it lost to the load at fs and 85 C, OUT fell only
* part way before the one-shot fired, and the dead time rose with temperature instead of
* following 1/I, which left 4.6 C of residual at fs.
XN3 OUT D2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL1 OUT VBP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL2 OUT VBP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL3 OUT VBP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL4 OUT VBP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL5 OUT VBP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL6 OUT VBP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends comparator
