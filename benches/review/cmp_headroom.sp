* cmp_headroom: comparator tails at the balance point, both inputs at VREF

vsup VDD 0 {vdd}
vtif TEST_IFORCE 0 0
xbias VDD 0 vbp vbpc vbp2 TEST_IFORCE bias
xmir VDD vbp vbpc ramp mirror
vramp ramp 0 0.3
vinp inp 0 {vref}
vinn inn 0 {vref}
xcmp inp inn out vbp2 VDD 0 comparator

.control
op
let vds_tail = v(VDD) - v(xcmp.tail)
let vdsat_tail = @m.xcmp.xt1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let tail_margin_v = vds_tail - abs(vdsat_tail)
let i_tail_ua = 10 * @m.xcmp.xt1.msky130_fd_pr__pfet_01v8_lvt[id] * 1e6
print vds_tail vdsat_tail tail_margin_v
print i_tail_ua
.endc
.end
