set report [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
close [open $report w]

foreach corner $::env(CORNERS) {
    foreach {check side} {setup max hold min} {
        set stream [open $report a]
        puts $stream "\ncorner $corner $check"
        close $stream
        report_checks -path_delay $side -scenes $corner -format slack_only -digits 3 >> $report
    }
}
