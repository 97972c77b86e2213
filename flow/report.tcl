# Timing of the routed calibration logic

set results $::env(RESULTS_DIR)
set lib_dir $::env(PLATFORM_DIR)/lib

# load the routed design with both Liberty corners
define_corners slow fast
read_liberty -corner slow $lib_dir/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $lib_dir/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb

# Read the project's own constraints rather than the flow's copy, so the clock and the derate
# are exactly the ones the figures claim.
read_sdc $::env(GEMSIFT_ROOT)/flow/constraint.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# count unclocked registers, unconstrained endpoints and loops
# A clock that stops at the clock gate leaves the search registers untimed, and their slack
# would then be missing from the figures rather than negative.
sta::with_output_to_variable setup_issues {
    check_setup -verbose -unconstrained_endpoints -no_clock -multiple_clock -loops -generated_clocks
}
set issue_lines [split [string trim $setup_issues] "\n"]
puts "setup issues [llength $issue_lines]"
puts $setup_issues

# report each corner's worst setup and hold slack in ns
# report_worst_slack takes no corner in this OpenSTA, whose corners are scenes, so the scene's
# own worst slack is asked for and printed in the library's time unit.
foreach corner {slow fast} {
    set scene [sta::find_scene $corner]
    if {$scene eq "NULL" || $scene eq ""} {
        error "no timing corner $corner"
    }
    puts "corner $corner"
    foreach kind {max min} {
        puts "worst slack $kind [sta::format_time [sta::worst_slack_scene $scene $kind] 4]"
    }
}
puts "time unit [sta::unit_scale time]"

# list the worst paths of each corner
foreach corner {slow fast} {
    report_checks -scenes $corner -path_delay max -group_path_count 1 -digits 3
    report_checks -scenes $corner -path_delay min -group_path_count 1 -digits 3
}
