# Conversion logic constraints, both corners

# clocks
# OSC is timed at the fastest legal oscillator, 5 MHz, with a 3 ns high time, the shortest
# pulse the logic testbenches drive; the core's own pulse is 5 to 8 ns.
create_clock -name CLK -period 62.5 [get_ports CLK]
create_clock -name OSC -period 200 -waveform {0 3} [get_ports OSC]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# clock crossings
# The domains meet at the first stages of the gate, acknowledge and progress synchronisers,
# which are false paths, and at the capture of the OSC count. Clock groups are not used,
# because they would hide the count's path and override its bound. The count is still for
# at least two CLK cycles before the capture, so one cycle bounds its path, and hold across
# the crossing has no meaning.
set_false_path -to [get_pins {counter.gate_meta$*/D}]
set_false_path -to [get_pins {counter.ack_meta$*/D}]
set_false_path -to [get_pins {counter.toggle_meta$*/D}]
set count_launch [get_cells {counter.osc_count*}]
set count_capture [get_pins {counter.COUNT*/D}]
set_max_delay -ignore_clock_latency 62.5 -from $count_launch -to $count_capture
set_false_path -hold -from $count_launch -to $count_capture

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]
set_max_transition 1.0 [current_design]

# ports in the CLK domain
set clk_inputs [get_ports {START TEST_SHORT TRIM_GAIN[*] TRIM_OFFSET[*]}]
set_input_delay -clock CLK -max 12.5 $clk_inputs
set_input_delay -clock CLK -min 0 $clk_inputs
set_output_delay -clock CLK -max 12.5 [all_outputs]
set_output_delay -clock CLK -min 0 [all_outputs]

# RST_N is asserted at any time and released through a synchroniser in each domain, so
# every path from it is false. The delay only keeps check_setup quiet.
set_input_delay -clock CLK 0 [get_ports RST_N]
set_false_path -from [get_ports RST_N]
