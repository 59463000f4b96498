* Relaxation oscillator: ramp capacitor, reset switch, comparator and one-shot

.subckt osc VDD VSS RAMP VREF VBP2 OSC

* 2 pF ramp capacitor, top plate on RAMP
xcr RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* reset switch, W 12 for a discharge time constant near 0.2 ns. The reset width follows 1/I
* and the switch does not, so at W 4 RAMP was left 3 to 5 mV high after the short resets of
* the fs, low-C corners at 85 C, and the period bent by up to -1.1 C.
xsw RAMP rst VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
* half-size dummy shorted on RAMP, driven from rstb, takes back half the channel charge
xswd RAMP rstb RAMP VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xinvn rstb rst VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinvp rstb rst VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

xcmp RAMP VREF cmp VBP2 VDD VSS comparator
xos  cmp rst OSC VBP2 VDD VSS oneshot

.ends osc
