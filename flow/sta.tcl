# ----------------------------------------------------------------------
# sta.tcl   One corner's slack on the routed hebline_digital
# ----------------------------------------------------------------------

read_liberty $::env(HEBLINE_LIB)
read_db $::env(HEBLINE_ODB)

# parasitics of this corner
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(HEBLINE_RULES)
write_spef $::env(HEBLINE_SPEF)
read_spef $::env(HEBLINE_SPEF)

# The SDC sets its loads after the SPEF, and OpenSTA times them wrongly
# until the SPEF is read again.
set ::clock_tree_built 1
read_sdc $::env(HEBLINE_SDC)
read_spef $::env(HEBLINE_SPEF)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# checks and reports
puts "hebline check_setup begin"
check_setup -verbose
puts "hebline check_setup end"
check_antennas
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

# cell count and die
set block [ord::get_db_block]
set cells 0
foreach instance [$block getInsts] {
    if {[[$instance getMaster] getType] in {CORE CORE_TIEHIGH CORE_TIELOW}} { incr cells }
}
set die [$block getDieArea]
set micron [$block getDbUnitsPerMicron]

puts "hebline cells = $cells"
puts "hebline die_width_um = [expr {double([$die dx]) / $micron}]"
puts "hebline die_height_um = [expr {double([$die dy]) / $micron}]"
puts "hebline setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hebline hold_slack_ns = [format %.4f [worst_slack -min]]"

# latest arrival between registers, which must stay under half the period
set register_path [find_timing_paths -path_delay max -from [all_registers -clock_pins] \
                       -to [all_registers -data_pins] -sort_by_slack -group_path_count 1]
set register_end  [lindex [get_property [lindex $register_path 0] points] end]
puts "latest register path ends at [get_full_name [get_property $register_end pin]]"
puts "hebline register_arrival_ns = [format %.4f [get_property $register_end arrival]]"
