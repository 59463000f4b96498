# Conversion logic constraints, both corners

# clocks
create_clock -name CLK -period 62.5 [get_ports CLK]
create_clock -name OSC -period 250 [get_ports OSC]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# The domains meet only at the first stages of the gate, acknowledge and progress synchronisers
# and at the capture of the OSC count, which is still for at least two CLK cycles by then.
set_clock_groups -asynchronous -group CLK -group OSC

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
