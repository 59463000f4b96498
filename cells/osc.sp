* Relaxation oscillator: ramp capacitor, reset switch, comparator and one-shot

.subckt osc VDD VSS RAMP VREF VBP2 OSC

* 2 pF ramp capacitor, top plate on RAMP
xcr RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* reset switch, 190 ohm at tt and at ss -40 C: 0.4 ns on 2 pF, well inside the reset width
xsw RAMP rst VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* half-size dummy shorted on RAMP, driven from rstb, takes back half the channel charge
xswd RAMP rstb RAMP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinvn rstb rst VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvp rstb rst VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

xcmp RAMP VREF cmp VBP2 VDD VSS comparator
xos  cmp rst OSC VBP2 VDD VSS oneshot

.ends osc
