# ==============================================================================
# final_corners.tcl  Worst slack of every corner after the final report
# ==============================================================================

# With both corners in one session, the flow's own metrics give only the worst
# of the two. Each corner is reported on its own here.
set corner_report $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $corner_report w]

foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        set handle [open $corner_report a]
        puts $handle "corner $corner $check"
        close $handle
        report_checks -scenes $corner -path_delay $delay -format slack_only -digits 4 \
            >> $corner_report
    }
}
