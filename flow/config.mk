# Stock OpenROAD flow settings for the conversion logic on sky130hd

flow_dir := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
rtl_dir := $(abspath $(flow_dir)/../rtl)
liberty_dir = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = thermo_digital
export PLATFORM = sky130hd

# sources
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(rtl_dir)/thermo_counter.sv $(rtl_dir)/thermo_convert.sv \
  $(rtl_dir)/thermo_digital.sv
export VERILOG_INCLUDE_DIRS = $(rtl_dir)
export SDC_FILE = $(flow_dir)/thermo_digital.sdc

# The flow reads the first -period in the SDC as picoseconds, so the 62.5 ns
# period is given to ABC here.
export ABC_CLOCK_PERIOD_IN_PS = 62500
export ABC_AREA = 1

# The logic runs from 1.62 to 1.98 V and -40 to 85 C. Near 1.6 V the cells are slower
# cold than hot, and at 1.95 V they are fastest cold, so both views are taken at -40 C
# and not at the usual ss 100 C.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(liberty_dir)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(liberty_dir)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# The flow repairs hold to this margin before timing.tcl derates by 5%, so the margin
# is twice the 0.1 ns that the derated hold slack must keep.
export HOLD_SLACK_MARGIN = 0.2

# floorplan
export CORE_UTILIZATION = 35
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55
