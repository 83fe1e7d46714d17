# ==============================================================================
# timing.tcl  Routed timing of the controller at one corner
# ==============================================================================

foreach name {FLEBIT_CORNER FLEBIT_LIB FLEBIT_ODB FLEBIT_SPEF FLEBIT_SDC FLEBIT_REPORT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts "timing: error: $name is not set"
        exit 1
    }
}
set report $::env(FLEBIT_REPORT)

# ------------------------------------------------------------------------------
# Load
# ------------------------------------------------------------------------------

read_liberty $::env(FLEBIT_LIB)
read_db      $::env(FLEBIT_ODB)
set ::clock_tree_built 1
read_sdc     $::env(FLEBIT_SDC)
read_spef    $::env(FLEBIT_SPEF)

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

# Every endpoint gets its own worst path, so that a latch that borrows can be
# judged by its margin to the closing edge rather than by its zero slack.
report_parasitic_annotation > $report.annotation.rpt
report_worst_slack -max -digits 4 > $report.worst.rpt
report_worst_slack -min -digits 4 >> $report.worst.rpt
report_checks -path_delay max -group_path_count 10000 -endpoint_path_count 1 -digits 4 \
    -format full_clock_expanded > $report.max.rpt
report_checks -path_delay min -group_path_count 10000 -endpoint_path_count 1 -digits 4 \
    -format full_clock_expanded > $report.min.rpt
puts "timing: corner $::env(FLEBIT_CORNER) done"
exit 0
