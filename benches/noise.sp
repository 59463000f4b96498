* noise: Allan deviation at 4.096 ms, an estimate from .noise of the core and comparator

* sensing side: bias and mirror on their own supply, RAMP held at mid-ramp
* Its nets are named apart from the macro's below, because ngspice ignores case.
vsups vsups 0 {vdd}
rsups vsups vsls 2
lsups vsls VDDS 1n
vtifs tifss 0 0
rtifs tifss TIF 1k

xbias VDDS 0 SBP SBPC SBP2 TIF bias
xmir VDDS SBP SBPC RAMP mirror
cw1 SBP 0 30f
cw2 SBPC 0 30f
cw3 SBP2 0 30f

* The ramp current is read by a 0 V source and a CCVS, so no sense resistor adds noise.
vsense RAMP rhold 0
vhold rhold 0 dc {vref/2} ac 1
hsense IOUT 0 vsense 1

* comparator on the same second bias leg, both inputs at VREF
vinp CINP 0 dc {vref} ac 1
vinn CINN 0 dc {vref}
xcmp CINP CINN COUT SBP2 VDDS 0 comparator
* one-shot input gates
cload COUT 0 5f

* whole macro on its own supply, for the frequency slope
vsup vsup 0 {vdd}
vtif tifs 0 0
.param test_osc=0 iforce_a=0
.include $ROOT/benches/macro.inc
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
alter vsup dc = 0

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
let node_vbp_v = v(sbp)
let node_vbpc_v = v(sbpc)
let node_vbp2_v = v(sbp2)
print iramp_ua vr_mv startup_vgs_mv
print temp_c vdd_v vref_v iramp_ua vr_mv startup_vgs_mv > noise_op.txt
print node_st_v node_vn_v node_vnc_v node_vbp_v node_vbpc_v node_vbp2_v >> noise_op.txt
destroy all

set wr_singlescale
set wr_vecnames

* current noise into RAMP, per device
noise v(iout) vhold dec 20 0.1 1G 1
setplot previous
wrdata noise_ramp.dat all
destroy all

* comparator, input-referred to INP
* The output is the first stage's D2, because with both inputs at VREF the output stage sits at a rail.
* The second stage's noise, divided by the first stage's gain of about 36, is left out.
noise v(xcmp.d2) vinp dec 20 0.1 1G 1
setplot previous
wrdata noise_cmp.dat all
destroy all

* oscillator 5 C below and above the corner, for the local slope
let temp_low_c = corner[0] - 5
let temp_high_c = corner[0] + 5
print temp_low_c temp_high_c >> noise_op.txt
save v(osc) v(xcore.xbias.vr)
alter vsup dc = $&vdd_c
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
