# ============================================================================
# flowreport.tcl  Figures read from the OpenROAD flow's reports
# ============================================================================

namespace eval flowreport {}

proc flowreport::read_text {path what} {
    if {![file readable $path]} {
        error "flow: no $what report '$path'"
    }
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# Violations left by detailed routing: the last count that the router
# logs, which follows its final repair pass
proc flowreport::violations {text} {
    set counts [regexp -all -inline -line \
        {Number of violations\s*=\s*(\S+?)\.?\s*$} $text]
    if {[llength $counts] == 0} {
        error "flow: the route log holds no violation count"
    }
    set count [lindex $counts end]
    if {![string is integer -strict $count] || $count < 0} {
        error "flow: unreadable violation count '$count'"
    }
    return $count
}

# Worst of setup and hold at each corner from lines
# 'slack CORNER CHECK VALUE'; returns a dict of corner to slack (ns).
# Every corner named must have both checks.
proc flowreport::slacks {text corners} {
    set seen [dict create]
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^slack\s+(\S+)\s+(setup|hold)\s+(\S+)\s*$} $line -> corner check value]
                || ![string is double -strict $value]} {
            error "flow: unreadable timing line '$line'"
        }
        dict set seen $corner $check $value
    }
    set result [dict create]
    foreach corner $corners {
        foreach check {setup hold} {
            if {![dict exists $seen $corner $check]} {
                error "flow: no $check slack at corner $corner"
            }
        }
        dict set result $corner [expr {min([dict get $seen $corner setup],
                                           [dict get $seen $corner hold])}]
    }
    return $result
}
