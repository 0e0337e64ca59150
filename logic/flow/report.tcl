# ------------------------------------------------------------------
# report.tcl   worst slack at each corner after extraction
# ------------------------------------------------------------------
set report [open $::env(REPORTS_DIR)/gastack_slack.rpt w]

foreach corner $::env(CORNERS) {
    puts $report "setup $corner [format %.4f [worst_slack -corner $corner -max]]"
    puts $report "hold  $corner [format %.4f [worst_slack -corner $corner -min]]"
}

close $report

# Annotation and unconstrained endpoints
report_parasitic_annotation -report_unannotated > $::env(REPORTS_DIR)/gastack_annotation.rpt
check_setup -verbose > $::env(REPORTS_DIR)/gastack_check_setup.rpt
