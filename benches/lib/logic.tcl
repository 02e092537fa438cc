# ============================================================================
# logic.tcl  Expected codes of the match-trim search bench
# ============================================================================

namespace eval logic {
    # working range of the search's excess current at the clamp level
    variable excess_floor 3e-6

    # a code is accepted when its excess is within this share of the best
    variable resolution 0.25
}

# Parameter defaults of the envelope model, read from its Verilog-A text
proc logic::model_defaults {text} {
    set defaults [dict create]
    foreach {- name value} [regexp -all -inline -line \
            {^\s*parameter\s+(?:real|integer)\s+(\w+)\s*=\s*([-+0-9.eE]+)} $text] {
        if {![string is double -strict $value]} {
            error "logic: default of $name is not a number: '$value'"
        }
        dict set defaults $name $value
    }
    foreach name {c_fixed c_unit q_load g_open v_loss r_ref r_power v_switch g_leak
                  g_active i_active clamp_ratio v_rise_mid v_step trim r_on r_bleed} {
        if {![dict exists $defaults $name]} {
            error "logic: the model text sets no default for $name"
        }
    }
    return $defaults
}

# Level at which the clamp engages, from the trimmed rising threshold
proc logic::clamp_level {params} {
    dict with params {}
    expr {$clamp_ratio * ($v_rise_mid + $v_step * ($trim - 8))}
}

# Excess current of each code at the clamp level: rectifier less the
# quiescent draw and the VOUT load (load in Ohm, or none)
proc logic::excesses {params load} {
    set level [clamp_level $params]
    dict with params {}
    set drain [expr {$g_active * $level + $i_active}]
    if {$load ne "none"} {
        if {![string is double -strict $load] || $load <= 0} {
            error "logic: load '$load' is not a resistance"
        }
        set drain [expr {$drain + $level / ($load + $r_on)}]
    }
    set result {}
    foreach code {0 1 2 3 4 5 6 7} {
        set current [fit::rectifier_current $params [dict create code $code \
            vstore $level pin_dbm $pin_dbm freq $freq]]
        lappend result [expr {$current - $drain}]
    }
    return $result
}

# Codes that the search may end on: those within the resolution of the
# best excess. Where the best lies above the bleed, every code that holds
# the clamp against it ends its trials with a sum of zero, so the codes
# within the resolution of the bleed current are accepted. Below the
# working range the search keeps MATCH_PIN.
proc logic::accepted {excesses pin bleed} {
    variable excess_floor
    variable resolution
    if {[llength $excesses] != 8} {
        error "logic: [llength $excesses] excess currents given, 8 expected"
    }
    foreach value [concat $excesses [list $bleed]] {
        if {![string is double -strict $value]} {
            error "logic: '$value' is not a current"
        }
    }
    if {![string is integer -strict $pin] || $pin < 0 || $pin > 7} {
        error "logic: '$pin' is not a bank code"
    }
    set best [tcl::mathfunc::max {*}$excesses]
    set bound [expr {(1 - $resolution) * min($best, $bleed)}]
    set codes {}
    if {$best > 0} {
        foreach code {0 1 2 3 4 5 6 7} {
            if {[lindex $excesses $code] >= $bound} {
                lappend codes $code
            }
        }
    }
    if {$best < $excess_floor && $pin ni $codes} {
        lappend codes $pin
    }
    lsort -integer $codes
}

# Bank code from the three MATCH voltages (LSB first); a level between
# the rails is a garbled output
proc logic::code {levels high} {
    if {[llength $levels] != 3} {
        error "logic: [llength $levels] MATCH levels given, 3 expected"
    }
    set code 0
    foreach level $levels weight {1 2 4} {
        if {![string is double -strict $level]} {
            error "logic: MATCH level '$level' is not a number"
        }
        if {$level > 0.9 * $high} {
            incr code $weight
        } elseif {$level > 0.1 * $high} {
            error "logic: MATCH level $level V lies between the rails"
        }
    }
    return $code
}
