* proof: whole macro with the counter in d_cosim, short window, first conversion after reset

* supply and IFORCE test pin, then the rest of the macro at its pins
vsup vsup 0 {vdd}
vtif tifs 0 0
.param test_osc={vdd} iforce_a=0
.include $ROOT/benches/macro.inc

* 16 MHz reference through 50 ohm with 1 ns edges
vclk clks 0 pulse(0 {vdd} 0 1n 1n 30.25n 62.5n)
rclk clks CLK 50
cclk CLK 0 10f

* logic pins: reset released once the oscillator runs
vrst rsts 0 pwl(0 0 4u 0 4.001u {vdd})
rrst rsts RST_N 1k
vstart starts 0 {vdd}
rstart starts START 1k
vshort shorts 0 {vdd}
rshort shorts TEST_SHORT 1k

* counter, through bridges with explicit delays; GATE is brought out for timing only
* One threshold and no unknown band: Icarus takes 0 to X to 1 as two rising edges, which
* doubled the CLK count of the window when a time step fell inside an edge.
.model to_digital adc_bridge(in_low={0.5 * vdd} in_high={0.5 * vdd} rise_delay=10p fall_delay=10p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
.model counter d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/thermo_counter"]
ain [CLK RST_N START TEST_SHORT OSC] [d_clk d_rst_n d_start d_test_short d_osc] to_digital
adut [d_clk d_rst_n d_start d_test_short d_osc]
+ [d_c15 d_c14 d_c13 d_c12 d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0
+ d_done d_err d_gate] counter
aout [d_c15 d_c14 d_c13 d_c12 d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0
+ d_done d_err d_gate]
+ [c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 done err gate] to_analog

.ic v(xcore.ramp)=0
.save v(osc_out) v(done) v(err) v(gate) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7)
+ v(c8) v(c9) v(c10) v(c11) v(c12) v(c13) v(c14) v(c15)
.csparam vdd_c={vdd}

.control
let vth = vdd_c / 2
tran 0.5n 40u 0 0.5n

* COUNT, half a CLK cycle after the first DONE
meas tran tdone when v(done)=$&vth rise=1
let tread = tdone + 31n
let count = 0
let weight = 1
foreach bit c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15
  let count = count + weight * (v($bit) gt $&vth)
  let weight = weight * 2
end
meas tran count find count at=$&tread
meas tran err find v(err) at=$&tread

* pin frequency over the window: the last gate rise before DONE opens it
meas tran tgr when v(gate)=$&vth rise=2
meas tran tgf when v(gate)=$&vth fall=2
meas tran tp1 when v(osc_out)=$&vth rise=1 td=$&tgr
meas tran tp3 when v(osc_out)=$&vth rise=3 td=$&tgr
let periods = floor((tgf - tp1) * 2 / (tp3 - tp1)) - 1
let last = periods + 1
meas tran tpn when v(osc_out)=$&vth rise=$&last td=$&tgr
let f_pin_mhz = periods / (tpn - tp1) / 1e6
let window_us = (tgf - tgr) * 1e6
let count_error = abs(count - f_pin_mhz * 16)
print count err f_pin_mhz window_us
print count_error
.endc
.end
