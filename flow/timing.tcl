# Timing of the routed logic at one corner

foreach name {FLOW_CORNER FLOW_LIBERTY FLOW_RESULTS FLOW_SDC} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "timing: $name is not set"
        exit 1
    }
}
set corner $::env(FLOW_CORNER)
set results $::env(FLOW_RESULTS)

# Load the corner's Liberty alone, the routed design and its parasitics
read_liberty $::env(FLOW_LIBERTY)
read_db [file join $results 6_final.odb]
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef [file join $results 6_final.spef]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

puts "corner $corner"
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# Count the cells that carry logic, leaving out fill and tap cells
set count 0
set area 0.0
set block [ord::get_db_block]
set units [[$block getTech] getDbUnitsPerMicron]
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {[$master isFiller] || [$master getType] eq "CORE_WELLTAP" || [$master getType] eq "CORE_SPACER"} {
        continue
    }
    incr count
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $units / $units}]
}
puts "logic cells $count"
puts [format "logic area %.1f" $area]

# Keep the worst paths beside the figures
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded
report_tns
