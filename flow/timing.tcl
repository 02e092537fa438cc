# ============================================================================
# timing.tcl  Worst slack of the routed search at each corner
# ============================================================================

source $::env(SCRIPTS_DIR)/load.tcl
load_design 5_route.odb 5_route.sdc
set_propagated_clock [all_clocks]

# ----------------------------------------------------------------------------
# Parasitics
# ----------------------------------------------------------------------------

set spef [file join $::env(RESULTS_DIR) 5_route.spef]
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $spef
read_spef $spef

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

set report [open $::env(TIMING_REPORT) w]
foreach corner $::env(CORNERS) {
    foreach {check kind} {setup -max hold -min} {
        puts $report [format "slack %-5s %-5s %.4f" $corner $check \
            [sta::worst_slack $kind -corner $corner]]
    }
}
close $report
