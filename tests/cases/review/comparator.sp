* comparator first stage in the form of cells/comparator.sp, for the swap tests
.subckt comparator INP INN OUT VBP2 VDD VSS
XT1 TAIL VBP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2
XP1 D1 INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=8 l=1
XP2 D2 INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=8 l=1
XN1 D1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
XN2 D2 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
XN3 OUT D2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5
.ends comparator
