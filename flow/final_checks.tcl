# Slack and routing check of the final halo_ctrl
source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl

set report_path $::env(FINAL_CHECKS_REPORT)
set drc_path $::env(FINAL_DRC_REPORT)
file delete -force $report_path $drc_path

# final design with the committed constraints
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# Wire-load delays would stand in silently for a net that the SPEF misses.
sta::redirect_string_begin
report_parasitic_annotation
set annotation [sta::redirect_string_end]
puts $annotation
if { ![regexp {Found 0 unannotated drivers} $annotation]
     || ![regexp {Found 0 partially unannotated drivers} $annotation] } {
  error "the final SPEF leaves nets unannotated"
}
check_setup -verbose

# worst slack at each corner
set lines {}
foreach corner $::env(CORNERS) {
  report_checks -corner $corner -path_delay min_max -format full_clock_expanded
  foreach {check min_max} {setup -max hold -min} {
    set slack [worst_slack -corner $corner $min_max]
    lappend lines [format "slack %s %s %.4f" $check $corner $slack]
  }
}

# design rules of the routed layout, fill cells included
drt::check_drc -output_file $drc_path

set report [open $report_path w]
puts $report [join $lines "\n"]
close $report
