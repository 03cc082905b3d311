# worst setup and hold paths at each corner, and the antenna count, for the flow bench
set report $::env(REPORTS_DIR)/6_final_checks.rpt
close [open $report w]

proc section {report title} {
    set file [open $report a]
    puts $file "\n==== $title"
    close $file
}

foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        section $report "$corner $check"
        report_checks -corner $corner -path_delay $delay -group_path_count 1 -digits 4 >> $report
    }
}

section $report antennas
set antennas [check_antennas]
set file [open $report a]
puts $file "antenna net violations $antennas"
close $file
