set report $::env(REPORTS_DIR)/6_corners.rpt
file delete $report
foreach corner $::env(CORNERS) {
    foreach delay {max min} {
        report_checks -path_delay $delay -scenes $corner -digits 3 >> $report
    }
}
