set handle [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
    puts $handle [format "%s setup %.4f" $corner [worst_slack -corner $corner -max]]
    puts $handle [format "%s hold %.4f" $corner [worst_slack -corner $corner -min]]
}
close $handle
