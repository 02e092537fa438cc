# ============================================================================
# bracket.tcl  Steady level from held VSTORE points
# ============================================================================

namespace eval bracket {
    variable width 0.02
    variable step  0.1
    variable most  10
}

# A held point's net current is positive where the store would charge, so
# the steady level lies where the current changes from positive to zero or
# negative with rising VSTORE.

proc bracket::number {value} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        error "bracket: not a number: '$value'"
    }
    return $value
}

# Points as a dict of VSTORE to net current. Returns the two neighbours that
# enclose the steady level, {low current_low high current_high}, or {} when
# every current has one sign. A current that rises with VSTORE fails,
# because the level would then be ambiguous or unstable.
proc bracket::enclose {points} {
    set levels [lsort -real [dict keys $points]]
    set found {}
    set previous ""
    foreach level $levels {
        set current [number [dict get $points $level]]
        if {$previous ne "" && [dict get $points $previous] > 0 && $current <= 0} {
            set found [list $previous [dict get $points $previous] $level $current]
        }
        if {$previous ne "" && [dict get $points $previous] <= 0 && $current > 0} {
            error "bracket: the net current rises from [format %.3f $previous] V\
                to [format %.3f $level] V"
        }
        set previous $level
    }
    return $found
}

# Narrows the level between held points. evaluate is a command prefix that
# takes a VSTORE and returns the net current there; starts holds the first
# points (both bracket starts and the row's limit). Same-sign points step
# outward by the step size. A found pair is narrowed with a point either
# side of a guess, so that one or two points end it. The guess is the secant
# root, or what predict returns for the pair when it is given (a command
# prefix taking low and high). Returns {low high points}; every held point
# is kept in points.
proc bracket::narrow {evaluate starts {predict ""}} {
    variable width
    variable step
    variable most
    set points [dict create]
    foreach level $starts {
        set level [number $level]
        if {![dict exists $points $level]} {
            dict set points $level [number [{*}$evaluate $level]]
        }
    }
    if {[dict size $points] < 2} {
        error "bracket: need two distinct starts"
    }

    while {[set pair [enclose $points]] eq ""} {
        if {[dict size $points] >= $most} {
            error "bracket: no change of sign within [dict size $points] points"
        }
        set levels [lsort -real [dict keys $points]]
        if {[dict get $points [lindex $levels 0]] > 0} {
            set next [expr {[lindex $levels end] + $step}]
        } else {
            set next [expr {[lindex $levels 0] - $step}]
        }
        set next [format %.4f $next]
        dict set points $next [number [{*}$evaluate $next]]
    }

    lassign $pair low current_low high current_high
    set count [dict size $points]
    set guess ""
    while {$high - $low > $width + 1e-9} {
        if {[incr count] > $most} {
            error "bracket: still [format %.1f [expr {($high - $low) * 1e3}]] mV\
                wide after [expr {$count - 1}] points"
        }
        # A guess is kept while it still lies inside the pair
        if {$guess eq "" || $guess <= $low || $guess >= $high} {
            if {$predict ne ""} {
                set guess [number [{*}$predict $low $high]]
            } else {
                set guess [expr {$low + $current_low * ($high - $low)
                    / ($current_low - $current_high)}]
            }
            # Across a knee the secant root hugs one end; halve instead
            set span [expr {$high - $low}]
            if {$span > 4 * $width && ($guess - $low < 0.1 * $span
                    || $high - $guess < 0.1 * $span)} {
                set guess [expr {($low + $high) / 2.0}]
            }
        }
        set next [expr {$guess - 0.45 * $width}]
        if {$next <= $low + 0.05 * $width} {
            set next [expr {$guess + 0.45 * $width}]
        }
        if {$next >= $high - 0.05 * $width} {
            set next [expr {($low + $high) / 2.0}]
        }
        set next [format %.4f $next]
        if {$next <= $low || $next >= $high} {
            error "bracket: no held point fits between $low and $high V"
        }
        set current [number [{*}$evaluate $next]]
        dict set points $next $current
        if {$current > 0} {
            set low $next
            set current_low $current
        } else {
            set high $next
            set current_high $current
        }
    }
    return [list $low $high $points]
}

# The end of a narrowed pair that a row cannot pass by mistake: the low end
# for a row with a minimum, the high end for a row with a maximum
proc bracket::failing_end {side low high} {
    switch -- $side {
        min { return $low }
        max { return $high }
        default { error "bracket: side must be min or max, not '$side'" }
    }
}

# Level by linear interpolation inside a narrowed pair, for a two-sided
# comparison that has no failing side
proc bracket::interpolate {low current_low high current_high} {
    foreach value [list $low $current_low $high $current_high] {
        number $value
    }
    if {$current_low <= 0 || $current_high > 0} {
        error "bracket: the pair does not enclose the level"
    }
    expr {$low + $current_low * ($high - $low) / ($current_low - $current_high)}
}
