# ============================================================================
# flow.tcl  Match-trim search through the stock OpenROAD flow
# ============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib flowreport.tcl]

set corners  {slow fast}
set work     [file join $root build flow]
set variant  base
set platform ihp-sg13g2
set design   match_search

proc flow_home {} {
    if {![info exists ::env(FLOW_HOME)] || ![file isdirectory $::env(FLOW_HOME)]} {
        error "flow: FLOW_HOME does not name the OpenROAD flow"
    }
    return $::env(FLOW_HOME)
}

proc cores {} {
    if {[info exists ::env(FLOW_CORES)]} {
        return $::env(FLOW_CORES)
    }
    exec nproc
}

proc run_make {home arguments log} {
    set status [catch {
        exec make -C $home {*}$arguments > $log 2>@1
    } message]
    if {$status} {
        error "flow: make [lindex $arguments end] failed, see $log"
    }
}

# ----------------------------------------------------------------------------
# Flow to detailed routing, then timing
# ----------------------------------------------------------------------------

# The flow's own 'make lvs' fails as installed, so it is not run.
proc flow_bench {} {
    set home [flow_home]
    set timing [file join $::work timing.rpt]
    foreach folder {logs objects reports results timing.rpt} {
        file delete -force [file join $::work $folder]
    }
    file mkdir $::work
    set arguments [list \
        DESIGN_CONFIG=[file join $::root flow config.mk] \
        WORK_HOME=$::work RIVWAKE_ROOT=$::root NUM_CORES=[cores]]

    run_make $home [concat $arguments route] [file join $::work route.log]

    run_make $home [concat $arguments \
        TIMING_REPORT=$timing \
        "RUN_SCRIPT=[file join $::root flow timing.tcl]" run] \
        [file join $::work timing.log]

    set logs [file join $::work logs $::platform $::design $::variant]
    set violations [flowreport::violations \
        [flowreport::read_text [file join $logs 5_2_route.log] route]]
    set slacks [flowreport::slacks [flowreport::read_text $timing timing] $::corners]

    puts "route_violations = $violations"
    foreach corner $::corners {
        puts "slack_${corner}_ns = [format %.4f [dict get $slacks $corner]]"
    }
}

if {[catch flow_bench message]} {
    puts stderr $message
    exit 1
}
