# ---------------------------------------------------------------------------
# corners.tcl  worst slack of the routed sequencer at each corner
# ---------------------------------------------------------------------------
# Each corner is reported on its own, from the final database and its
# extracted parasitics, with the constraints of the flow's last step.

define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }

read_db   $::env(RESULTS_DIR)/6_final.odb
read_sdc  $::env(RESULTS_DIR)/6_final.sdc
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# Results
set report [open $::env(REPORTS_DIR)/corners.rpt w]
foreach corner {slow fast} {
    puts $report [format "%-5s setup_slack_ns %.4f" $corner \
        [sta::worst_slack -corner $corner -max]]
    puts $report [format "%-5s hold_slack_ns  %.4f" $corner \
        [sta::worst_slack -corner $corner -min]]
}
close $report
