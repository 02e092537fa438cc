# ============================================================================
# thr.tcl  PGOOD thresholds and cold starts after the 27 C trim
# ============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {spice trim powerup} {
    source [file join $root benches lib $library.tcl]
}

namespace eval thr {
    # Ramps held at 1.0 V and topped at 1.17 V, below the clamp's level
    variable levels [dict create hold_level 1.0 rise_from 1.03 top_level 1.17 fall_from 1.08]
    variable margin 0.02
    variable sink_from 300e-6

    # cold-start feeds of the rise rows, run at 0 C where VREF settles slowest
    variable feeds {10e-6 45e-6 94e-6}
}

# Rise and hysteresis from one up and down run; a fall at or above the rise
# means the ramps did not cross the thresholds in order. A threshold within
# 20 mV of a fast segment is read off a lagging tap and fails.
proc thr::figures {figures} {
    variable levels
    variable margin
    set rise [spice::figure $figures rise_v]
    set fall [spice::figure $figures fall_v]
    if {$fall >= $rise} {
        error "fall at $fall V is not below the rise at $rise V"
    }
    if {$rise < [dict get $levels rise_from] + $margin} {
        error "rise at $rise V lies before the slow up ramp"
    }
    if {$fall > [dict get $levels fall_from] - $margin} {
        error "fall at $fall V lies before the slow down ramp"
    }
    return [list $rise [expr {$rise - $fall}]]
}

# MCL's largest current in nA over the last 300 us of the hold
proc thr::sink_na {figures} {
    set sink [spice::figure $figures sink]
    if {![string is double -strict $sink] || $sink < -1e-9} {
        error "MCL carries '$sink' A"
    }
    return [expr {1e9 * $sink}]
}

# Both ramps of one code on the core, with MCL's current over the hold
proc thr::control {code step} {
    variable levels
    variable sink_from
    set hold_end $trim::hold_end
    trim::control $code both $step {@n.xclamp.xmcl.nsg13_hv_nmos[ids]} [list \
        "meas tran sink max @n.xclamp.xmcl.nsg13_hv_nmos\[ids\] from=$sink_from to=$hold_end" \
        "echo \"@@ sink \$&sink\""] $levels
}

# A bench parameter set by a row's 'at', or its default
proc thr::parameter {name default} {
    set key SIGNOFF_$name
    if {![info exists ::env($key)]} {
        return $default
    }
    set value $::env($key)
    if {![string is double -strict $value]} {
        error "$key is '$value', not a number"
    }
    return $value
}

# Trim at 27 C, then the thresholds and cold starts at the corner's
# temperature with the same netlist text and seed
proc thr::bench {} {
    variable levels
    variable feeds
    foreach key {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_TEMP} {
        if {![info exists ::env($key)]} {
            error "$key is not set"
        }
    }
    set netlist  $::env(SIGNOFF_NETLIST)
    set dir      $::env(SIGNOFF_DIR)
    set header   [spice::header $::env(SIGNOFF_HEADER)]
    set header27 [spice::header $::env(SIGNOFF_HEADER) 27]

    set code [trim::search $header27 $netlist [file join $dir trim]]
    set figures [trim::simulate $dir thresholds [trim::deck $header $netlist core $levels] \
        [list ::thr::control $code]]
    lassign [figures $figures] rise hysteresis
    puts "thr: code $code, rise $rise V, hysteresis $hysteresis V"
    puts "rise_v = [format %.4f $rise]"
    puts "hyst_v = [format %.4f $hysteresis]"
    puts "sink_na = [format %.3f [sink_na $figures]]"

    set results [dict create]
    set problems {}
    if {[parameter VOUT_RUN 1]} {
        lassign [powerup::vout_figures $dir $header $netlist $code] results problems
    }
    if {$::env(SIGNOFF_TEMP) <= 0} {
        lassign [powerup::rise_figures $dir $header $netlist $code $feeds] rises missed
        set results [dict merge $results $rises]
        lappend problems {*}$missed
    }
    dict for {name value} $results {
        puts "$name = $value"
    }
    if {[llength $problems]} {
        error [join $problems "; "]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch thr::bench message]} {
        puts stderr "thr: $message"
        exit 1
    }
}
