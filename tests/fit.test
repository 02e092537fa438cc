# ============================================================================
# fit.test  Tests of the envelope model's parameter fits
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. benches lib fit.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Points of a known rectifier: every code at 2.45 GHz in short runs, the
# best code's neighbours at the band edges, held levels at two powers and
# the bank open at low VSTORE
set truth [dict create c_fixed 105e-15 c_unit 5e-15 q_load 3.0 g_open 250.0 \
    v_loss 0.5 r_ref 110e3 r_power 0.5 v_switch 0.45 g_leak 2e-6 short_scale 0.95]

proc known_points {truth} {
    set settings {}
    foreach code {0 1 2 3 4 5 6 7} {
        lappend settings [list $code 1.1 -10 2.45e9 1]
    }
    foreach freq {2.40e9 2.50e9} {
        foreach code {2 4} {
            lappend settings [list $code 1.1 -10 $freq 1]
        }
    }
    foreach vstore {0.97 1.05 1.12 1.2 1.27} {
        lappend settings [list 3 $vstore -10 2.45e9 0]
    }
    foreach vstore {0.9 1.1} {
        lappend settings [list 3 $vstore -14 2.45e9 0]
    }
    lappend settings {0 0.3 -10 2.45e9 0} {0 0.6 -10 2.45e9 0} {3 0.6 -10 2.45e9 0}
    set points {}
    foreach setting $settings {
        lassign $setting code vstore pin_dbm freq short
        set point [dict create code $code vstore $vstore pin_dbm $pin_dbm freq $freq short $short]
        set current [fit::rectifier_current $truth $point]
        if {$short} {
            set current [expr {$current * [dict get $truth short_scale]}]
        }
        lappend points [dict set point current $current]
    }
    return $points
}

# ----------------------------------------------------------------------------
# Line and simplex
# ----------------------------------------------------------------------------

test fit-1.1 {a line through known points} -body {
    lmap value [fit::line {0 1 1 3 2 5 3 7}] {format %.6f $value}
} -result {2.000000 1.000000}

test fit-1.2 {a line needs two points} -body {
    fit::line {1 2}
} -returnCodes error -match glob -result {*two points or more*}

test fit-1.3 {a garbled value fails} -body {
    fit::line {0 1 1 abc}
} -returnCodes error -match glob -result {*not a number*}

test fit-1.4 {an unpaired value fails} -body {
    fit::line {0 1 1}
} -returnCodes error -match glob -result {*pair*}

test fit-1.5 {the simplex finds a known minimum} -body {
    lassign [fit::simplex {apply {{values} {
        lassign $values x y
        expr {pow($x - 3, 2) + 2 * pow($y + 1, 2)}
    }}} {0 0} {1 1}] values
    lmap value $values {format %.3f $value}
} -result {3.000 -1.000}

# ----------------------------------------------------------------------------
# Rectifier
# ----------------------------------------------------------------------------

test fit-2.1 {the known bank comes back within 2 percent} -body {
    set found [fit::rectifier [known_points $truth] 3]
    set wrong {}
    foreach name {c_fixed c_unit short_scale} {
        if {![near [dict get $found $name] [dict get $truth $name] 0.02]} {
            lappend wrong $name
        }
    }
    set wrong
} -result {}

# The source's open voltage, resistance and leakage trade off against each
# other over two powers, so the fit is judged on currents it was not given.
# Between the two powers it is known within about 10 percent.
test fit-2.1b {the known rectifier's currents at unseen points within 10 percent} -body {
    set found [fit::rectifier [known_points $truth] 3]
    set wrong {}
    foreach setting {{3 0.8 -12 2.45e9} {3 0.9 -11 2.45e9} {3 1.0 -11 2.42e9}
                     {5 1.0 -10 2.45e9} {1 0.9 -10 2.48e9}} {
        lassign $setting code vstore pin_dbm freq
        set point [dict create code $code vstore $vstore pin_dbm $pin_dbm freq $freq]
        if {![near [fit::rectifier_current $found $point] \
                [fit::rectifier_current $truth $point] 0.1]} {
            lappend wrong $setting
        }
    }
    list $wrong [expr {[dict get $found misfit] < 0.01}]
} -result {{} 1}

test fit-2.2 {currents twice as large are fitted twice as large} -body {
    set doubled [lmap point [known_points $truth] {
        dict set point current [expr {2 * [dict get $point current]}]
    }]
    set found [fit::rectifier $doubled 3]
    set point [dict create code 3 vstore 1.1 pin_dbm -10 freq 2.45e9]
    near [fit::rectifier_current $found $point] \
        [expr {2 * [fit::rectifier_current $truth $point]}] 0.03
} -result 1

test fit-2.3 {a point without its current fails} -body {
    set points [known_points $truth]
    lset points 0 [dict remove [lindex $points 0] current]
    fit::rectifier $points 3
} -returnCodes error -match glob -result {*has no current*}

test fit-2.4 {one power alone fails} -body {
    set points [lsearch -all -inline -not [known_points $truth] {*pin_dbm -14*}]
    fit::rectifier $points 3
} -returnCodes error -match glob -result {*two powers*}

test fit-2.5 {a current that rises with VSTORE fails} -body {
    set points [lmap point [known_points $truth] {
        if {![dict get $point short]} {
            dict set point current [expr {1e-6 * [dict get $point vstore]}]
        }
        set point
    }]
    fit::rectifier $points 3
} -returnCodes error -match glob -result {*rises with VSTORE*}

# ----------------------------------------------------------------------------
# Core currents
# ----------------------------------------------------------------------------

proc clamp_points {onset width conductance} {
    set points {}
    foreach vstore {1.18 1.19 1.20 1.21 1.22 1.24} {
        set x [expr {($vstore - $onset) / $width}]
        lappend points $vstore [expr {$conductance * $width * log(1 + exp($x))}]
    }
    return $points
}

test fit-3.1 {a known clamp comes back} -body {
    lassign [fit::clamp [clamp_points 1.2 0.01 5e-3]] onset width conductance
    list [format %.4f $onset] [format %.4f $width] [near $conductance 5e-3 0.01]
} -result {1.2000 0.0100 1}

test fit-3.2 {a clamp 20 mV higher is found 20 mV higher} -body {
    lassign [fit::clamp [clamp_points 1.22 0.01 5e-3]] onset
    format %.4f $onset
} -result 1.2200

test fit-3.3 {a clamp that draws nothing fails} -body {
    fit::clamp {1.18 0 1.2 0 1.22 0}
} -returnCodes error -match glob -result {*no current*}

test fit-3.4 {the quiescent line of a known store} -body {
    lassign [fit::quiet {1.0 0.25e-6 1.15 0.28e-6}] conductance current
    list [format %.4g $conductance] [format %.4g $current]
} -result {2e-07 5e-08}

test fit-3.5 {a quiescent current falling with VSTORE fails} -body {
    fit::quiet {1.0 0.3e-6 1.15 0.1e-6}
} -returnCodes error -match glob -result {*does not grow*}

proc edge_points {c_core i_edge s_edge w_edge} {
    set points {}
    foreach slope {0.5 1.5 2 2.5 3 10} {
        lappend points $slope [expr {$c_core * $slope * 1e3
            + $i_edge * [fit::over [expr {$slope - $s_edge}] $w_edge]}]
    }
    return $points
}

test fit-3.6 {a known edge booster comes back} -body {
    lassign [fit::edge [edge_points 20e-12 150e-6 2.1 0.063]] c_core i_edge s_edge w_edge
    list [near $c_core 20e-12 0.02] [near $i_edge 150e-6 0.02] [near $s_edge 2.1 0.02] \
        [near $w_edge 0.063 0.02]
} -result {1 1 1 1}

test fit-3.7 {slopes given in the other order give the same booster} -body {
    set points [edge_points 20e-12 150e-6 2.1 0.063]
    set reversed {}
    foreach {slope current} $points {
        set reversed [linsert $reversed 0 $slope $current]
    }
    lassign [fit::edge $reversed] c_core i_edge s_edge w_edge
    list [near $c_core 20e-12 0.02] [near $i_edge 150e-6 0.02] [near $s_edge 2.1 0.02]
} -result {1 1 1}

test fit-3.8 {a falling slope fails} -body {
    fit::edge {1 1e-6 -3 2e-6 10 1e-5 20 1e-5}
} -returnCodes error -match glob -result {*not a rise*}

# ----------------------------------------------------------------------------
# Thresholds
# ----------------------------------------------------------------------------

test fit-4.1 {threshold at code 8 and step from the ends of the trim} -body {
    lmap value [fit::threshold {0 0.92 15 1.2575}] {format %.4f $value}
} -result {1.1000 0.0225}

test fit-4.2 {codes and thresholds swapped fail} -body {
    fit::threshold {0.92 0 1.2575 15}
} -returnCodes error -match glob -result {*not a trim code*}

test fit-4.3 {a threshold falling with the code fails} -body {
    fit::threshold {0 1.2575 15 0.92}
} -returnCodes error -match glob -result {*falls with the trim code*}

test fit-4.4 {a missing threshold fails} -body {
    fit::threshold {0 0.92 15}
} -returnCodes error -match glob -result {*not a number*}

test fit-5.1 {the soft step is ln 2 at zero and linear far above} -body {
    list [near [fit::soft 0.0] [expr {log(2)}] 1e-12] [fit::soft 40.0] \
        [expr {[fit::soft -40.0] < 1e-17}]
} -result {1 40.0 1}

test fit-5.2 {a model card lists every parameter in order} -body {
    fit::card env3 [dict create g_open 250.0 trim 8]
} -result {.model env3 rivwake_env g_open=250.0 trim=8}

cleanupTests
