* Cascoded PMOS mirror into the ramp capacitor

.subckt mirror VDD VBP VBPC RAMP

* same device as the bias pair, 1:1, common-centroid with it
xpm  pm   VBP  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=18 l=9 ad=5.22 as=5.22 pd=36.58 ps=36.58
* cascode keeps the copy's Vds equal to the bias side over the whole ramp; same size as the
* bias cascodes
xpmc RAMP VBPC pm  VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends mirror
