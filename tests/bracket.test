# ============================================================================
# bracket.test  Tests of the held-point level search
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. benches lib bracket.tcl]

# Net current of a store whose steady level is at level, falling with slope
# per volt, counted in held points
proc linear {level slope vstore} {
    incr ::bracket_calls
    expr {$slope * ($level - $vstore)}
}

proc narrow {level slope starts} {
    set ::bracket_calls 0
    lassign [bracket::narrow [list linear $level $slope] $starts] low high points
    list [format %.4f $low] [format %.4f $high] $::bracket_calls
}

# Known levels
test bracket-1.1 {a level inside the starts ends in a pair at most 20 mV wide around it} -body {
    lassign [narrow 1.123 50e-6 {1.0 1.2}] low high
    list [expr {$low < 1.123 && $high >= 1.123}] [expr {$high - $low <= 0.02}]
} -result {1 1}

test bracket-1.2 {a linear current needs two points past the starts} -body {
    lindex [narrow 1.123 50e-6 {1.0 1.2}] 2
} -result 4

test bracket-1.3 {the starts in either order give the same pair} -body {
    expr {[narrow 0.87 1e-6 {0.95 0.75}] eq [narrow 0.87 1e-6 {0.75 0.95}]}
} -result 1

test bracket-1.4 {a steep and a shallow slope find the same level} -body {
    lassign [narrow 1.05 1e-3 {1.0 1.2}] low_steep high_steep
    lassign [narrow 1.05 1e-7 {1.0 1.2}] low_shallow high_shallow
    list [expr {$low_steep < 1.05 && $high_steep >= 1.05}] \
        [expr {$low_shallow < 1.05 && $high_shallow >= 1.05}]
} -result {1 1}

test bracket-1.5 {a held point at the limit is kept among the points} -body {
    set ::bracket_calls 0
    lassign [bracket::narrow [list linear 1.15 10e-6] {0.98 1.18 1.012}] low high points
    format %.1f [expr {[dict get $points 1.012] * 1e6}]
} -result 1.4

# A clamp that sinks hundreds of uA past its knee at 1.19 V
proc knee {vstore} {
    incr ::bracket_calls
    set current [expr {4e-6 - 10e-6 * ($vstore - 1.16)}]
    if {$vstore > 1.19} {
        set current [expr {$current - 400e-6 * ($vstore - 1.19) / 0.07}]
    }
    return $current
}

test bracket-1.6 {a knee past the high start is found within the point limit} -body {
    set ::bracket_calls 0
    lassign [bracket::narrow knee {1.0636 1.1636}] low high
    list [expr {$low < 1.1927 && $high >= 1.1927}] [expr {$high - $low <= 0.02}] \
        [expr {$::bracket_calls <= 8}]
} -result {1 1 1}

test bracket-1.7 {a prediction inside the pair ends it in two points} -body {
    set ::bracket_calls 0
    bracket::narrow knee {1.0636 1.1636}  {apply {{low high} {return 1.1925}}}
    set ::bracket_calls
} -result 5

test bracket-1.8 {a garbled prediction fails} -body {
    bracket::narrow knee {1.0636 1.1636}  {apply {{low high} {return {}}}}
} -returnCodes error -match glob -result {*not a number*}

# Stepping outward
test bracket-2.1 {both starts charging step upward until the sign flips} -body {
    lassign [narrow 1.32 10e-6 {1.08 1.28}] low high
    list [expr {$low < 1.32 && $high >= 1.32}] [expr {$high - $low <= 0.02}]
} -result {1 1}

test bracket-2.2 {both starts discharging step downward} -body {
    lassign [narrow 0.68 2e-6 {0.75 0.95}] low high
    list [expr {$low < 0.68 && $high >= 0.68}] [expr {$high - $low <= 0.02}]
} -result {1 1}

test bracket-2.3 {a level out of reach gives no figure} -body {
    bracket::narrow [list linear 3.0 1e-6] {1.0 1.2}
} -returnCodes error -match glob -result {*no change of sign*}

# Failing side
test bracket-3.1 {a row with a minimum takes the low end} -body {
    bracket::failing_end min 1.10 1.12
} -result 1.10

test bracket-3.2 {a row with a maximum takes the high end} -body {
    bracket::failing_end max 1.10 1.12
} -result 1.12

test bracket-3.3 {the figure never lies on the passing side of the level} -body {
    set ok 1
    foreach level {0.712 0.95 1.2345 1.299 1.301} {
        lassign [narrow $level 3e-6 {1.1 1.3}] low high
        if {[bracket::failing_end min $low $high] > $level
                || [bracket::failing_end max $low $high] < $level} {
            set ok 0
        }
    }
    set ok
} -result 1

test bracket-3.4 {interpolation inside a pair, and its order} -body {
    list [format %.4f [bracket::interpolate 1.10 3e-6 1.12 -1e-6]] \
        [format %.4f [bracket::interpolate 1.10 1e-6 1.12 -3e-6]]
} -result {1.1150 1.1050}

# Refusals
test bracket-4.1 {a current that rises with VSTORE fails} -body {
    bracket::enclose {0.9 -1e-6 1.0 2e-6}
} -returnCodes error -match glob -result {*rises*}

test bracket-4.2 {a second change of sign fails} -body {
    bracket::enclose {0.9 1e-6 1.0 -1e-6 1.1 1e-6 1.2 -1e-6}
} -returnCodes error -match glob -result {*rises*}

test bracket-4.3 {a garbled current fails} -body {
    bracket::narrow {apply {{v} {return nan}}} {1.0 1.2}
} -returnCodes error -match glob -result {*not a number*}

test bracket-4.4 {one distinct start fails} -body {
    bracket::narrow [list linear 1.1 1e-6] {1.0 1.0}
} -returnCodes error -match glob -result {*two distinct*}

test bracket-4.5 {unknown side} -body {
    bracket::failing_end typ 1.0 1.1
} -returnCodes error -match glob -result {*min or max*}

test bracket-4.6 {a pair that does not enclose the level fails} -body {
    bracket::interpolate 1.10 -1e-6 1.12 -3e-6
} -returnCodes error -match glob -result {*does not enclose*}

cleanupTests
