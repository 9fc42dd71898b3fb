# Routed timing at one corner
set corner $::env(TIMING_CORNER)
set library_key "[string toupper $corner]_LIB_FILES"
if { ![info exists ::env($library_key)] } {
  error "no Liberty list $library_key for corner $corner"
}
set report $::env(REPORTS_DIR)/7_timing_$corner.rpt
set spef $::env(RESULTS_DIR)/7_timing_$corner.spef

# Load one corner's libraries and the routed design
source $::env(PLATFORM_DIR)/liberty_suppressions.tcl
foreach library $::env($library_key) {
  read_liberty $library
}
read_db $::env(RESULTS_DIR)/5_route.odb
read_sdc $::env(RESULTS_DIR)/5_route.sdc
set_propagated_clock [all_clocks]

# Extract the routed wires
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $spef
read_spef $spef

# Apply the on-chip variation derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
write_sdc -no_timestamp $::env(REPORTS_DIR)/7_timing_$corner.sdc

# Count the logic's own cells, without taps and fill
set physical [concat [get_cells -quiet -filter "ref_name =~ TAPCELL*"] [get_cells -quiet -filter "ref_name =~ FILLER*"] \
  [get_cells -quiet -filter "ref_name =~ DECAP*"]]
set flip_flops [get_cells -quiet -filter "ref_name =~ DFF*"]

# Write the report
sta::redirect_file_begin $report
puts "corner $corner"
foreach library $::env($library_key) {
  puts "liberty $library"
}
puts "cells [expr {[llength [get_cells *]] - [llength $physical]}]"
puts "flip-flops [llength $flip_flops]"
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_tns -digits 3
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -violators
puts "end of timing report"
sta::redirect_file_end
