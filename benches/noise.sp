* noise: Allan deviation at 4.096 ms, an estimate from .noise of the core and comparator

* sensing side: bias and mirror, RAMP held at mid-ramp
vsup vsup 0 {vdd}
rsup vsup vsl 2
lsup vsl VDD 1n
vtif tifs 0 0
rtif tifs TIF 1k

xbias VDD 0 VBP VBPC VBP2 TIF bias
xmir VDD VBP VBPC RAMP mirror
cw1 VBP 0 30f
cw2 VBPC 0 30f
cw3 VBP2 0 30f

* The ramp current is read by a 0 V source and a CCVS, so no sense resistor adds noise.
vsense RAMP rhold 0
vhold rhold 0 dc {vref/2} ac 1
hsense IOUT 0 vsense 1

* comparator on the same second bias leg, both inputs at VREF
vinp CINP 0 dc {vref} ac 1
vinn CINN 0 dc {vref}
xcmp CINP CINN COUT VBP2 VDD 0 comparator
* one-shot input gates
cload COUT 0 5f

* whole macro on its own supply, for the frequency slope
vsupt vsupt 0 {vdd}
rsupt vsupt vslt 2
lsupt vslt VDDT 1n
vvref vrs 0 {vref}
rvref vrs VREFT 1k
vtift tifts 0 0
rtift tifts TIFT 1k
vtosc toscs 0 0
rtosc toscs TOSC 1k
iforce IFORCE 0 0
rforce IFORCE 0 100Meg

.include $ROOT/cells/ring.sp

xcore VDDT 0 VREFT TIFT vbpt OSC core
xring VDDT 0 VREFT IFORCE TIFT TOSC OSC OSC_OUT vbpt ring
cosc OSC 0 10f
cpad OSC_OUT 0 100f
.ic v(xcore.ramp)=0

* corner temperature, read back in the control block
btemp TNODE 0 v=temper
rtemp TNODE 0 1G noisy=0

* KLU breaks .noise
.options sparse

.csparam vdd_c={vdd}
.csparam vref_c={vref}

.control
echo "noise: Allan deviation estimated from .noise of the core and comparator, not from a noisy transient"
let corner = vector(2)

* Keep the macro unpowered until the transients. With its loop free, its operating point is the
* comparator's balance point, which ngspice reaches only by gmin stepping, and its transient fallback
* can leave the bias dead. The transients hold its ramp with .ic, which converges.
alter vsupt dc = 0

* operating point, with every node of the start-up and its res_xhigh_po leak
op
let corner[0] = v(tnode)
let temp_c = v(tnode)
let vdd_v = vdd_c
let vref_v = vref_c
let iramp_ua = i(vsense) * 1e6
let vr_mv = v(xbias.vr) * 1000
* start-up pull-downs, sources on VSS
let startup_vgs_mv = v(xbias.st) * 1000
let node_st_v = v(xbias.st)
let node_vn_v = v(xbias.vn)
let node_vnc_v = v(xbias.vnc)
let node_vbp_v = v(vbp)
let node_vbpc_v = v(vbpc)
let node_vbp2_v = v(vbp2)
print iramp_ua vr_mv startup_vgs_mv
print temp_c vdd_v vref_v iramp_ua vr_mv startup_vgs_mv > noise_op.txt
print node_st_v node_vn_v node_vnc_v node_vbp_v node_vbpc_v node_vbp2_v >> noise_op.txt
destroy all

set wr_singlescale
set wr_vecnames

* current noise into RAMP, per device
noise v(iout) vhold dec 20 0.1 100Meg 1
setplot previous
wrdata noise_ramp.dat all
destroy all

* comparator, input-referred to INP
* The output is the first stage's D2, because with both inputs at VREF the output stage sits at a rail.
* The second stage's noise, divided by the first stage's gain of about 36, is left out.
noise v(xcmp.d2) vinp dec 20 0.1 100Meg 1
setplot previous
wrdata noise_cmp.dat all
destroy all

* oscillator 5 C below and above the corner, for the local slope
let temp_low_c = corner[0] - 5
let temp_high_c = corner[0] + 5
print temp_low_c temp_high_c >> noise_op.txt
save v(osc) v(xcore.xbias.vr)
alter vsupt dc = $&vdd_c
option temp = $&temp_low_c
tran 0.5n 16u 0 0.5n
let vres = v(xcore.xbias.vr)
wrdata noise_osc_low.dat v(osc) vres
destroy all
option temp = $&temp_high_c
tran 0.5n 16u 0 0.5n
let vres = v(xcore.xbias.vr)
wrdata noise_osc_high.dat v(osc) vres
destroy all
.endc
.end
