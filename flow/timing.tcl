# Routed logic at one corner: worst slack, area and cell count

foreach name {FLOW_ODB FLOW_LIBERTY FLOW_SDC FLOW_SPEF FLOW_CORNER} {
  if {![info exists ::env($name)] || $::env($name) eq ""} { error "$name is not set" }
}

read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIBERTY)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

# derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# Unclocked registers or unconstrained ends would leave the slack below meaningless.
if {![check_setup -verbose]} { error "constraints are incomplete at $::env(FLOW_CORNER)" }

# checks for the log
report_parasitic_annotation -report_unannotated
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3

# Each worst slack is printed on its own line for run.sh. A design with no timed path
# reports an infinite slack, which must not pass.
foreach {kind side} {setup max hold min} {
  set slack [sta::time_sta_ui [sta::worst_slack_cmd $side]]
  if {abs($slack) > 1e6} { error "no $kind path is timed at $::env(FLOW_CORNER)" }
  puts [format "%s slack %.4f ns" $kind $slack]
}

# count path
# Every COUNT capture must be reached from the OSC count under the SDC's maximum delay.
# Any other path timed between the clocks is a crossing that the SDC does not know.
set count_launch [get_cells {counter.osc_count*}]
set count_capture [get_pins {counter.COUNT*/D}]
if {[llength $count_launch] != 16 || [llength $count_capture] != 16} {
  error "count path: [llength $count_launch] launch registers and [llength $count_capture] capture pins, expected 16 each"
}
report_checks -from $count_launch -to $count_capture -path_delay max -fields {slew cap fanout} -digits 3

# Each search frees the path ends of the one before, so they are read at once.
set count_ends [find_timing_paths -from $count_launch -to $count_capture -path_delay max \
  -group_path_count 1000 -endpoint_path_count 1]
set bounded 0
set count_slack ""
foreach end $count_ends {
  if {![$end is_path_delay] || [$end is_unconstrained]} {
    error "count path to [get_full_name [$end pin]] is not under the maximum delay"
  }
  set slack [sta::time_sta_ui [$end slack]]
  if {$count_slack eq "" || $slack < $count_slack} { set count_slack $slack }
  incr bounded
}
set crossing [llength [find_timing_paths -from [get_clocks OSC] -to [get_clocks CLK] \
  -path_delay min_max -group_path_count 1000 -endpoint_path_count 1]]
set backward [llength [find_timing_paths -from [get_clocks CLK] -to [get_clocks OSC] \
  -path_delay min_max -group_path_count 1000 -endpoint_path_count 1]]
if {$bounded != 16 || $crossing != 16 || $backward != 0} {
  error "count path: $bounded of 16 captures bounded, $crossing paths from OSC to CLK and $backward from CLK to OSC timed"
}
puts [format "count slack %.4f ns" $count_slack]

# area and cells
set block [ord::get_db_block]
set units [expr {double([$block getDbUnitsPerMicron])}]
set core [$block getCoreArea]
set die [$block getDieArea]
set logic 0
set physical 0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getType] in {CORE_SPACER CORE_WELLTAP} || [string match "*__decap_*" [$master getName]]} {
    incr physical
  } else {
    incr logic
  }
}
puts [format "core %.2f x %.2f um, die %.2f x %.2f um, %d standard cells and %d fill, tap and decap cells" \
  [expr {[$core dx] / $units}] [expr {[$core dy] / $units}] \
  [expr {[$die dx] / $units}] [expr {[$die dy] / $units}] $logic $physical]
