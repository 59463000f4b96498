* Cascoded beta multiplier with start-up, IFORCE select and the second bias leg

.subckt bias VDD VSS VBP VBPC VBP2 TEST_IFORCE

* nfet pair, one repeated unit W 7.5 L 15 (bin L 8-20 um, W over 7 um, UTE -1.81)
* three in series per string: W/L of 1/6 puts the pair in strong inversion
* (Vov near 0.35 V), where I follows 1/(mu R^2) and the bow stays under 1 C
* narrow side: one string, diode through its cascode
xn1a nb   vn n1a  VSS sky130_fd_pr__nfet_01v8 w=7.5 l=15 ad=2.18 as=2.18 pd=15.58 ps=15.58
xn1b n1a  vn n1b  VSS sky130_fd_pr__nfet_01v8 w=7.5 l=15 ad=2.18 as=2.18 pd=15.58 ps=15.58
xn1c n1b  vn VSS  VSS sky130_fd_pr__nfet_01v8 w=7.5 l=15 ad=2.18 as=2.18 pd=15.58 ps=15.58

* wide side: four strings, K = 4
xn2aa na  vn n2a1 VSS sky130_fd_pr__nfet_01v8 w=7.5 l=15 ad=2.18 as=2.18 pd=15.58 ps=15.58
xn2ab n2a1 vn n2a2 VSS sky130_fd_pr__nfet_01v8 w=7.5 l=15 ad=2.18 as=2.18 pd=15.58 ps=15.58
xn2ac n2a2 vn vr  VSS sky130_fd_pr__nfet_01v8 w=7.5 l=15 ad=2.18 as=2.18 pd=15.58 ps=15.58
xn2ba na  vn n2b1 VSS sky130_fd_pr__nfet_01v8 w=7.5 l=15 ad=2.18 as=2.18 pd=15.58 ps=15.58
xn2bb n2b1 vn n2b2 VSS sky130_fd_pr__nfet_01v8 w=7.5 l=15 ad=2.18 as=2.18 pd=15.58 ps=15.58
xn2bc n2b2 vn vr  VSS sky130_fd_pr__nfet_01v8 w=7.5 l=15 ad=2.18 as=2.18 pd=15.58 ps=15.58
xn2ca na  vn n2c1 VSS sky130_fd_pr__nfet_01v8 w=7.5 l=15 ad=2.18 as=2.18 pd=15.58 ps=15.58
xn2cb n2c1 vn n2c2 VSS sky130_fd_pr__nfet_01v8 w=7.5 l=15 ad=2.18 as=2.18 pd=15.58 ps=15.58
xn2cc n2c2 vn vr  VSS sky130_fd_pr__nfet_01v8 w=7.5 l=15 ad=2.18 as=2.18 pd=15.58 ps=15.58
xn2da na  vn n2d1 VSS sky130_fd_pr__nfet_01v8 w=7.5 l=15 ad=2.18 as=2.18 pd=15.58 ps=15.58
xn2db n2d1 vn n2d2 VSS sky130_fd_pr__nfet_01v8 w=7.5 l=15 ad=2.18 as=2.18 pd=15.58 ps=15.58
xn2dc n2d2 vn vr  VSS sky130_fd_pr__nfet_01v8 w=7.5 l=15 ad=2.18 as=2.18 pd=15.58 ps=15.58

* source resistor, about 58 kohm in four equal segments side by side
xr1 vr  r1 VSS sky130_fd_pr__res_high_po w=1.41 l=63
xr2 r1  r2 VSS sky130_fd_pr__res_high_po w=1.41 l=63
xr3 r2  r3 VSS sky130_fd_pr__res_high_po w=1.41 l=63
xr4 r3 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=63

* nfet cascodes, low Vov so the strings keep their Vds
xnbc vn  vnc nb VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnac VBP nacg na VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pfet mirror, 162 um^2 each for flicker, Vov near 0.2 V
xpa pa  VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=18 l=9 ad=5.22 as=5.22 pd=36.58 ps=36.58
xpb pb  VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=18 l=9 ad=5.22 as=5.22 pd=36.58 ps=36.58
* cascodes at L 2, because VBP follows VDD and vn does not, so one of the two drains moves
* with the supply; at L 1 that moved the loop's current 0.29 %/V at ss with low R and C
* (0.15 %/V at L 2)
xpac VBP VBPC pa VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpbc vn  VBPC pb VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* cascode gate generators
* VNC: long nfet diode fed from VBP, two Vov above the strings' gate
xpgn vnc VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.5 l=9 ad=1.31 as=1.31 pd=9.58 ps=9.58
xngna vnc vnc ngn1 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xngnb ngn1 vnc ngn2 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xngnc ngn2 vnc VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* VBPC: narrow pfet diode sunk from VN
xpgp VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=9 ad=0.29 as=0.29 pd=2.58 ps=2.58
xngp VBPC vn VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=18 ad=0.44 as=0.44 pd=3.58 ps=3.58

* IFORCE select: only the wide side's cascode is switched off
* the narrow side keeps VN alive for the second leg, VBPC and the start-up
xpsw vnc TEST_IFORCE nacg VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnsw nacg TEST_IFORCE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up: leak pulls st high while VN carries no current
* One strip with no join. A join between strips is held only by two res_xhigh_po bodies, whose
* kit model goes negative past about 1.4 kV per 170 um, so a Newton trial that lands there runs
* away until the body term overflows. st is held by the drain junction of xnsn.
xrl VDD st VSS sky130_fd_pr__res_xhigh_po w=0.35 l=340
xnsn st vn VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=6 ad=0.44 as=0.44 pd=3.58 ps=3.58
* st pulls VBP and VBPC down, never VN: VN rises only once the PMOS side carries current,
* and the cascode bias VNC needs VBP low, so lifting VN alone leaves a dead loop
xnst  VBP  st VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnstc VBPC st VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* second leg: nfet mirror of VN into two pfet diode units for VBP2
xnlg VBP2 vn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
xplg1 VBP2 VBP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xplg2 VBP2 VBP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* decoupling to VDD
xcdp VDD VBP sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcdc VDD VBPC sky130_fd_pr__cap_mim_m3_1 w=20 l=20

.ends bias
