# ============================================================================
# fit.tcl  Parameter fits of the rivwake envelope model
# ============================================================================

namespace eval fit {
    # fixed values of the model, as in model/rivwake.va
    variable l_match  35.3e-9
    variable p_ref    30e-6
    variable v_knee   0.02
    variable w_switch 0.03

    # rectifier parameters in the order the simplex moves them
    variable rectifier_names {c_fixed c_unit q_load g_open v_loss r_ref r_power v_switch g_leak short_scale}
}

proc fit::number {value what} {
    if {![string is double -strict $value]} {
        error "fit: $what is not a number: '$value'"
    }
    return $value
}

# ----------------------------------------------------------------------------
# Straight line
# ----------------------------------------------------------------------------

# Least-squares line through points {x y x y ...}; returns {slope intercept}
proc fit::line {points} {
    if {[llength $points] % 2 != 0} {
        error "fit: points must pair x with y, got [llength $points] values"
    }
    set count [expr {[llength $points] / 2}]
    if {$count < 2} {
        error "fit: a line needs two points or more, got $count"
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach {x y} $points {
        number $x "x"
        number $y "y"
        set sx  [expr {$sx + $x}]
        set sy  [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set spread [expr {$count * $sxx - $sx * $sx}]
    if {$spread == 0} {
        error "fit: every x is the same, so no line fits"
    }
    set slope [expr {($count * $sxy - $sx * $sy) / $spread}]
    list $slope [expr {($sy - $slope * $sx) / $count}]
}

# ----------------------------------------------------------------------------
# Simplex minimiser
# ----------------------------------------------------------------------------

# Nelder and Mead's simplex on cost, a command prefix taking a list of
# values. start holds the first values and scale the first step of each.
# Stops after count evaluations or when the costs of the simplex agree
# within tolerance. Returns {values cost}.
proc fit::simplex {cost start scale {count 4000} {tolerance 1e-12}} {
    set size [llength $start]
    if {$size == 0 || [llength $scale] != $size} {
        error "fit: $size start values and [llength $scale] scales"
    }
    set vertices [list $start]
    for {set index 0} {$index < $size} {incr index} {
        set vertex $start
        lset vertex $index [expr {[lindex $start $index] + [lindex $scale $index]}]
        lappend vertices $vertex
    }
    set costs [lmap vertex $vertices {{*}$cost $vertex}]
    set calls [llength $vertices]

    while {$calls < $count} {
        # order best to worst
        set order [lsort -real -indices $costs]
        set vertices [lmap index $order {lindex $vertices $index}]
        set costs    [lmap index $order {lindex $costs $index}]
        set best  [lindex $costs 0]
        set worst [lindex $costs end]
        if {abs($worst - $best) <= $tolerance * (abs($best) + 1e-30)} {
            break
        }

        # centroid of all but the worst
        set centre [lrepeat $size 0.0]
        foreach vertex [lrange $vertices 0 end-1] {
            set centre [lmap c $centre v $vertex {expr {$c + $v / double($size)}}]
        }
        set far [lindex $vertices end]
        set reflected [lmap c $centre w $far {expr {2 * $c - $w}}]
        set reflected_cost [{*}$cost $reflected]
        incr calls

        if {$reflected_cost < $best} {
            set expanded [lmap c $centre w $far {expr {3 * $c - 2 * $w}}]
            set expanded_cost [{*}$cost $expanded]
            incr calls
            if {$expanded_cost < $reflected_cost} {
                lset vertices end $expanded
                lset costs end $expanded_cost
            } else {
                lset vertices end $reflected
                lset costs end $reflected_cost
            }
            continue
        }
        if {$reflected_cost < [lindex $costs end-1]} {
            lset vertices end $reflected
            lset costs end $reflected_cost
            continue
        }

        # contract towards the centre, or shrink towards the best
        set inner [lmap c $centre w $far {expr {($c + $w) / 2.0}}]
        set inner_cost [{*}$cost $inner]
        incr calls
        if {$inner_cost < $worst} {
            lset vertices end $inner
            lset costs end $inner_cost
            continue
        }
        set first [lindex $vertices 0]
        for {set index 1} {$index <= $size} {incr index} {
            set vertex [lmap b $first v [lindex $vertices $index] {expr {($b + $v) / 2.0}}]
            lset vertices $index $vertex
            lset costs $index [{*}$cost $vertex]
            incr calls
        }
    }
    set order [lsort -real -indices $costs]
    list [lindex $vertices [lindex $order 0]] [lindex $costs [lindex $order 0]]
}

# ----------------------------------------------------------------------------
# Rectifier and match
# ----------------------------------------------------------------------------

proc fit::over {x width} {
    expr {0.5 * (1 + tanh($x / (2.0 * $width)))}
}

# ln(1 + exp(x)), taken as x where exp would overflow
proc fit::soft {x} {
    expr {$x > 30 ? $x : log(1 + exp($x))}
}

# Model card of the envelope model with the given parameters
proc fit::card {name params} {
    set line ".model $name rivwake_env"
    dict for {key value} $params {
        append line " $key=$value"
    }
    return $line
}

# Rectified current of the model at one point, a dict with code, vstore
# (V), pin_dbm and freq (Hz); the bank's pins are tied to VSTORE
proc fit::rectifier_current {params point} {
    variable l_match
    variable p_ref
    variable v_knee
    variable w_switch
    dict with params {}
    set vstore [dict get $point vstore]
    set bits   [dict get $point code]
    set code 0.0
    foreach bit {0 1 2} {
        if {($bits >> $bit) & 1} {
            set code [expr {$code + (1 << $bit) * [over [expr {$vstore - $v_switch}] $w_switch]}]
        }
    }
    set freq [dict get $point freq]
    set f_res [expr {1.0 / (2 * acos(-1) * sqrt($l_match * ($c_fixed + $code * $c_unit)))}]
    set detune [expr {$freq / $f_res - $f_res / $freq}]
    set p_in [expr {1e-3 * pow(10, [dict get $point pin_dbm] / 10.0)
        / (1 + pow($q_load * $detune, 2))}]
    set v_open [expr {$g_open * sqrt($p_in) - $v_loss}]
    set r_out  [expr {$r_ref * pow($p_ref / $p_in, $r_power)}]
    set soft [soft [expr {($v_open - $vstore) / $v_knee}]]
    expr {$v_knee / $r_out * $soft - $g_leak * sqrt($p_in / $p_ref) * $vstore}
}

# Relative misfit over the points; short search runs carry their own scale.
# The source's open voltage, resistance and leakage trade off over two
# powers, so the resistance may only fall with power and the loss stays
# within a diode drop or so, which keeps the fit physical below -14 dBm.
proc fit::rectifier_cost {points values} {
    variable rectifier_names
    set params [dict create]
    foreach name $rectifier_names value $values {
        dict set params $name $value
    }
    dict with params {}
    if {$c_fixed <= 0 || $c_unit < 0 || $q_load <= 0 || $g_open <= 0 || $r_ref <= 0
            || $g_leak < 0 || $v_switch < 0.2 || $v_switch > 0.9
            || $r_power < 0 || $r_power > 2.5 || $v_loss < -0.2 || $v_loss > 1.2
            || $short_scale <= 0.5 || $short_scale > 1.5} {
        return 1e30
    }
    set sum 0.0
    foreach point $points {
        set model [rectifier_current $params $point]
        if {[dict get $point short]} {
            set model [expr {$model * $short_scale}]
        }
        set measured [dict get $point current]
        set sum [expr {$sum + pow(($model - $measured) / max(abs($measured), 1e-6), 2)}]
    }
    return $sum
}

# Points: list of dicts with code, vstore, pin_dbm, freq, current (A) and
# short (1 for a search run). The first guess takes the line through the
# best code's held points at each power and a bank tuned near its code.
proc fit::rectifier {points best} {
    variable l_match
    variable p_ref
    variable rectifier_names
    foreach point $points {
        foreach key {code vstore pin_dbm freq current short} {
            if {![dict exists $point $key]} {
                error "fit: a rectifier point has no $key"
            }
            number [dict get $point $key] $key
        }
    }

    # Thevenin line at each power of the best code, short runs included
    set lines [dict create]
    foreach point $points {
        dict with point {}
        if {$code == $best && $vstore >= 0.9 && $freq == 2.45e9} {
            dict lappend lines $pin_dbm $vstore $current
        }
    }
    set powers [lsort -real -decreasing [dict keys $lines]]
    if {[llength $powers] < 2} {
        error "fit: the best code needs held points at two powers, got [llength $powers]"
    }
    set opens {}
    set resistances {}
    foreach power [lrange $powers 0 1] {
        lassign [line [dict get $lines $power]] slope intercept
        if {$slope >= 0} {
            error "fit: the rectified current rises with VSTORE at $power dBm"
        }
        lappend opens [expr {-$intercept / $slope}]
        lappend resistances [expr {-1.0 / $slope}]
    }
    lassign [lrange $powers 0 1] high low
    set root_high [expr {sqrt(1e-3 * pow(10, $high / 10.0))}]
    set root_low  [expr {sqrt(1e-3 * pow(10, $low / 10.0))}]
    set g_open [expr {([lindex $opens 0] - [lindex $opens 1]) / ($root_high - $root_low)}]
    set v_loss [expr {$g_open * $root_high - [lindex $opens 0]}]
    set r_power [expr {log([lindex $resistances 1] / [lindex $resistances 0])
        / log(pow($root_high / $root_low, 2))}]
    set r_ref [expr {[lindex $resistances 0] * pow($root_high * $root_high / $p_ref, $r_power)}]
    set c_tuned [expr {1.0 / (pow(2 * acos(-1) * 2.45e9, 2) * $l_match)}]
    set r_power [expr {min(max($r_power, 0.05), 2.4)}]
    set v_loss  [expr {min(max($v_loss, -0.15), 1.15)}]

    # several bank steps as starts, because the resonance has two sides
    set result ""
    foreach c_unit {4e-15 8e-15 16e-15} {
        set c_fixed [expr {max(10e-15, $c_tuned - $best * $c_unit)}]
        set start [list $c_fixed $c_unit 5.0 $g_open $v_loss $r_ref $r_power 0.45 1e-8 1.0]
        set scale [list [expr {0.2 * $c_fixed}] [expr {0.3 * $c_unit}] 2.0 \
            [expr {0.1 * $g_open}] 0.05 [expr {0.1 * $r_ref}] 0.1 0.05 1e-7 0.05]
        set trial [simplex [list fit::rectifier_cost $points] $start $scale]
        lassign $trial values cost
        set trial [simplex [list fit::rectifier_cost $points] $values $scale]
        if {$result eq "" || [lindex $trial 1] < [lindex $result 1]} {
            set result $trial
        }
    }
    lassign $result values cost
    set params [dict create]
    foreach name $rectifier_names value $values {
        dict set params $name $value
    }
    dict set params misfit [expr {sqrt($cost / [llength $points])}]
    return $params
}

# ----------------------------------------------------------------------------
# Core currents
# ----------------------------------------------------------------------------

# Quiescent line {conductance current} from points {vstore current ...},
# both below the clamp
proc fit::quiet {points} {
    lassign [line $points] conductance current
    if {$conductance < 0 || $conductance * 1.0 + $current <= 0} {
        error "fit: the quiescent current does not grow with VSTORE"
    }
    list $conductance $current
}

# Clamp from points {vstore current ...} with the quiescent part removed:
# the current of g * w * ln(1 + exp((V - onset) / w)). Returns
# {onset width conductance}.
proc fit::clamp {points} {
    if {[llength $points] < 6 || [llength $points] % 2 != 0} {
        error "fit: the clamp needs three points or more"
    }
    set largest 0.0
    foreach {vstore current} $points {
        number $vstore vstore
        number $current current
        set largest [expr {max($largest, $current)}]
    }
    if {$largest <= 0} {
        error "fit: the clamp drew no current at any point"
    }
    set cost [list apply {{points values} {
        lassign $values onset width conductance
        if {$width <= 1e-4 || $conductance <= 0} {
            return 1e30
        }
        set sum 0.0
        foreach {vstore current} $points {
            set soft [fit::soft [expr {($vstore - $onset) / $width}]]
            set model [expr {$conductance * $width * $soft}]
            # log misfit, so that the onset counts as much as the slope
            set sum [expr {$sum + pow(log(max($model, 1e-15) / max($current, 1e-12)), 2)}]
        }
        return $sum
    }} $points]
    set lowest [lindex [lsort -real -stride 2 -index 0 $points] 0]
    set start [list [expr {$lowest + 0.01}] 0.01 [expr {$largest / 0.03}]]
    lassign [simplex $cost $start [list 0.01 0.005 [expr {$largest / 0.1}]]] values
    lassign [simplex $cost $values [list 0.005 0.002 [expr {$largest / 0.3}]]] values
    return $values
}

# Current beyond the quiescent one on rising VSTORE, from points {slope
# current ...} with the slope in mV/us: a capacitance c_core and the edge
# booster's sink, i_edge * over(slope - s_edge, w_edge). Returns
# {c_core i_edge s_edge w_edge}.
proc fit::edge {points} {
    if {[llength $points] < 8 || [llength $points] % 2 != 0} {
        error "fit: the edge current needs four slopes or more"
    }
    set slopes {}
    foreach {slope current} $points {
        number $slope slope
        number $current current
        if {$slope <= 0} {
            error "fit: slope $slope is not a rise"
        }
        lappend slopes $slope
    }
    if {[llength [lsort -unique -real $slopes]] != [llength $slopes]} {
        error "fit: the edge slopes repeat"
    }

    # The booster turns on within a few percent of its slope, which a simplex
    # cannot follow, so onset and width are searched on a grid and the two
    # currents, linear at a given onset and width, are solved at each step.
    set best ""
    foreach fraction {0.02 0.03 0.05 0.07 0.1} {
        for {set step 10} {$step <= 1000} {incr step} {
            set onset [expr {$step * 0.01}]
            set width [expr {$fraction * $onset}]
            set saa 0.0; set sab 0.0; set sbb 0.0; set sac 0.0; set sbc 0.0
            foreach {slope current} $points {
                set weight [expr {1.0 / pow(max(abs($current), 1e-7), 2)}]
                set a [expr {$slope * 1e3}]
                set b [over [expr {$slope - $onset}] $width]
                set saa [expr {$saa + $weight * $a * $a}]
                set sab [expr {$sab + $weight * $a * $b}]
                set sbb [expr {$sbb + $weight * $b * $b}]
                set sac [expr {$sac + $weight * $a * $current}]
                set sbc [expr {$sbc + $weight * $b * $current}]
            }
            set determinant [expr {$saa * $sbb - $sab * $sab}]
            if {$sbb <= 0 || abs($determinant) <= 1e-12 * $saa * $sbb} {
                continue
            }
            set c_core [expr {($sac * $sbb - $sbc * $sab) / $determinant}]
            set i_edge [expr {($sbc * $saa - $sac * $sab) / $determinant}]
            # a negative part is dropped and the other solved alone
            if {$c_core < 0} {
                set c_core 0.0
                set i_edge [expr {max(0.0, $sbc / $sbb)}]
            } elseif {$i_edge < 0} {
                set i_edge 0.0
                set c_core [expr {max(0.0, $sac / $saa)}]
            }
            set sum 0.0
            foreach {slope current} $points {
                set model [expr {$c_core * $slope * 1e3
                    + $i_edge * [over [expr {$slope - $onset}] $width]}]
                set sum [expr {$sum + pow(($model - $current) / max(abs($current), 1e-7), 2)}]
            }
            if {$best eq "" || $sum < [lindex $best 4]} {
                set best [list $c_core $i_edge $onset $width $sum]
            }
        }
    }
    if {$best eq ""} {
        error "fit: no edge booster fits the currents"
    }
    lrange $best 0 3
}

# ----------------------------------------------------------------------------
# Thresholds
# ----------------------------------------------------------------------------

# Rising threshold against the trim code from {code threshold ...}: returns
# {threshold_at_8 step}. Codes are whole numbers from 0 to 15, and the
# threshold must rise with the code.
proc fit::threshold {points} {
    foreach {code value} $points {
        if {![string is integer -strict $code] || $code < 0 || $code > 15} {
            error "fit: '$code' is not a trim code"
        }
        number $value threshold
        if {$value < 0.3 || $value > 2.0} {
            error "fit: threshold $value V of code $code is out of range"
        }
    }
    lassign [line $points] step at_zero
    if {$step <= 0} {
        error "fit: the threshold falls with the trim code"
    }
    list [expr {$at_zero + 8 * $step}] $step
}
