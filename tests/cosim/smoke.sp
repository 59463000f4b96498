Counter d_cosim smoke test

* Run from the project root after `make cosim`: ngspice -b tests/cosim/smoke.sp

* Pins
vclk clk 0 pulse(0 1.8 0 1n 1n 30.25n 62.5n)
vosc osc 0 pulse(0 1.8 100n 1n 1n 5n 500n)
vrst rst_n 0 pwl(0 0 1u 0 1.001u 1.8)
vstart start 0 1.8
vshort test_short 0 1.8

* Bridges and counter
* one threshold: Icarus takes 0 to X to 1 as two rising edges
.model to_digital adc_bridge(in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p)
.model to_analog dac_bridge(out_low=0 out_high=1.8 t_rise=1n t_fall=1n)
.model counter d_cosim simulation="ivlng" sim_args=["build/cosim/thermo_counter"]

ain [clk rst_n start test_short osc] [d_clk d_rst_n d_start d_test_short d_osc] to_digital
adut [d_clk d_rst_n d_start d_test_short d_osc]
+ [d_c15 d_c14 d_c13 d_c12 d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0
+ d_done d_err d_gate] counter
aout [d_c15 d_c14 d_c13 d_c12 d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0
+ d_done d_err d_gate]
+ [c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 done err gate] to_analog

.control
set num_threads=1
save c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 done err gate osc
tran 1n 26u

* COUNT is read half a CLK cycle after DONE rises
meas tran done_us when v(done)=0.9 rise=1
let count = 0
let weight = 1
foreach bit c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15
  let count = count + weight * (v($bit) gt 0.9)
  let weight = weight * 2
end
meas tran count find count at=$&done_us+31n
meas tran err find v(err) at=$&done_us+31n
meas tran gate_rise_us when v(gate)=0.9 rise=2
meas tran gate_fall_us when v(gate)=0.9 fall=2
let window_us = (gate_fall_us - gate_rise_us) * 1e6
print window_us
let done_us = done_us * 1e6
print done_us
.endc
.end
