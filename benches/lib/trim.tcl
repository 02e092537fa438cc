# ============================================================================
# trim.tcl  Threshold trim search of the rivwake detector at 27 C
# ============================================================================

namespace eval trim {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable target 1.10
    variable step   0.0213

    # VSTORE profile: a fast rise to the hold level, a settling hold, then
    # slow ramps up and down across the thresholds, entered and left at ten
    # times their rate. The string lags a ramp by about 50 us, so a faster
    # ramp moves both thresholds outwards; a fast segment's lag has decayed
    # 20 mV into the slow ramp.
    variable hold_level 0.95
    variable hold_end   600e-6
    variable rise_from  1.03
    variable top_level  1.25
    variable fall_from  1.08
    variable low_level  0.85
    variable slow       30.0
    variable fast       300.0
    variable level      0.55
    variable steps      {5u 2u 1u 0.5u}
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

# Levels and times of the VSTORE profile, with levels replacing any of the
# namespace's values, and its pwl corners
proc trim::profile {{levels {}}} {
    set names {hold_level hold_end rise_from top_level fall_from low_level slow fast}
    foreach name $names {
        set $name [set [namespace current]::$name]
        if {[dict exists $levels $name]} {
            set $name [dict get $levels $name]
        }
    }
    if {!($hold_level <= $rise_from && $rise_from < $top_level
            && $low_level < $fall_from && $fall_from <= $top_level)} {
        error "trim: profile levels out of order: hold $hold_level, rise from\
            $rise_from, top $top_level, fall from $fall_from, low $low_level"
    }
    set rise_start [expr {$hold_end + ($rise_from - $hold_level) / $fast}]
    set top_time   [expr {$rise_start + ($top_level - $rise_from) / $slow}]
    set fall_start [expr {$top_time + ($top_level - $fall_from) / $fast}]
    set low_time   [expr {$fall_start + ($fall_from - $low_level) / $slow}]
    set corners [list 0 0 20u $hold_level]
    foreach {time value} [list $hold_end $hold_level $rise_start $rise_from \
            $top_time $top_level $fall_start $fall_from $low_time $low_level] {
        lappend corners [format %.6g $time] $value
    }
    set result [dict create pwl $corners top_time [format %.6g $top_time] \
        low_time [format %.6g $low_time]]
    foreach name $names {
        dict set result $name [set $name]
    }
    return $result
}

# Detector netlist shared by the search and the measurement, so both draw the
# same mismatch from the same seed. The code is a parameter that the control
# block sets with alterparam. loads is 'standin', a diode on IBCLAMP and the
# switch gate's capacitance, or 'core', the clamp and the switch into the
# rated load as the macro wires them. levels may replace any of the profile's
# variables for this deck.
proc trim::deck {header netlist {loads standin} {levels {}}} {
    variable root
    set corners [dict get [profile $levels] pwl]
    if {![file readable $netlist]} {
        error "trim: no netlist '$netlist'"
    }
    if {$loads ni {standin core}} {
        error "trim: loads must be standin or core, not '$loads'"
    }
    set lines [list "* rivwake detector, slow VSTORE ramps" $header]
    # The reference runs on a few nA and its nodes hold about 1 fC, so the
    # default current and charge tolerances stop the run with 'timestep too
    # small' where PGOOD switches. For the same reason the source is 0.1 Ohm,
    # since 10 Ohm into the 1 nF store stalled ngspice in a quarter of the
    # mismatch runs.
    lappend lines ".option abstol=1e-14 chgtol=1e-18"
    lappend lines ".include $netlist" ".include [file join $root spice detector.spice]"
    lappend lines \
        ".param code=8" \
        ".param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}" \
        ".param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)}" \
        "vsrc src 0 pwl($corners)" \
        "rsrc src vstore 0.1" \
        "cstore vstore 0 1n" \
        "xdet vstore trim0 trim1 trim2 trim3 pd pgood vref tap_clamp ibclamp bgood 0 detector"
    # each pin is tied through 1 kOhm to VSTORE or VSS, the other side of it
    # open at 1 TOhm, so a new code needs no change to the netlist text
    foreach bit {0 1 2 3} {
        lappend lines \
            "rtrimhigh$bit trim$bit vstore {1k+(1-b$bit)*1e12}" \
            "rtrimlow$bit trim$bit 0 {1k+b$bit*1e12}"
    }
    lappend lines "rpd pd 0 1k"
    if {$loads eq "core"} {
        lappend lines \
            ".include [file join $root spice clamp.spice]" \
            "xclamp vstore vref tap_clamp ibclamp bgood pd bleed clamping 0 clamp" \
            "xswitch vstore pd pgood vout 0 loadswitch" \
            "rvout vout 0 100k" \
            "cvout vout 0 20p" \
            "rbleed bleed 0 1k" \
            "xflagload clamping 0 cparasitic C=5f"
    } else {
        # clamp OTA's bias diode stands in for the clamp's load on IBCLAMP
        lappend lines \
            "xclampbias ibclamp ibclamp vstore vstore sg13_lv_pmos w=1u l=4u" \
            "xpgload pgood 0 cparasitic C=20f"
    }
    return [join $lines \n]
}

# Control block for one code: the up ramp alone, which stops at PGOOD's
# rise, or up and down, which stops once PGOOD has fallen after the top of
# the ramp. saves and measures add vectors and control lines to the run.
proc trim::control {code stop {step 2u} {saves {}} {measures {}} {levels {}}} {
    variable level
    set profile [profile $levels]
    dict with profile {}
    set tstop [dict get [dict create rise $top_time both $low_time] $stop]
    set lines [list ".control" "alterparam code=$code" "reset" \
        "save v(vstore) v(pgood) $saves"]
    # each stop lies well past the crossing that the measures read
    if {$stop eq "rise"} {
        lappend lines "stop when v(pgood) > [format %.2f [expr {$level + 0.3}]]"
    } else {
        lappend lines "stop when time > $top_time when v(pgood) <\
            [format %.2f [expr {$level - 0.35}]]"
    }
    lappend lines "tran 1u $tstop 0 $step uic" \
        "meas tran pgood_max max v(pgood)" \
        "if pgood_max > $level" \
        "meas tran vstore_rise find v(vstore) when v(pgood)=$level rise=1" \
        "echo \"@@ rise_v \$&vstore_rise\"" \
        "end"
    if {$stop eq "both"} {
        lappend lines \
            "let pgood_end = v(pgood)\[length(v(pgood)) - 1\]" \
            "if pgood_max > $level & pgood_end < $level" \
            "meas tran vstore_fall find v(vstore) when v(pgood)=$level fall=1" \
            "echo \"@@ fall_v \$&vstore_fall\"" \
            "end"
    }
    lappend lines {*}$measures ".endc" ".end"
    return [join $lines \n]
}

# Rising threshold of one code, or "none" when PGOOD did not rise by the top
# of the ramp
proc trim::rise {header netlist dir code {levels {}}} {
    set figures [simulate $dir rise_$code [deck $header $netlist standin $levels] \
        [list rise_control $code $levels]]
    if {[dict exists $figures rise_v]} {
        return [dict get $figures rise_v]
    }
    return none
}

proc trim::rise_control {code levels step} {
    control $code rise $step {} {} $levels
}

# Divider and reference levels of one code on the hold before the ramps
proc trim::taps {header netlist dir code} {
    set figures [simulate $dir taps_$code [deck $header $netlist] [list taps_control $code]]
    set levels [dict create]
    foreach name {vstore vref rise clamp} {
        dict set levels $name [spice::figure $figures $name]
    }
    return $levels
}

proc trim::taps_control {code step} {
    variable hold_end
    set from [expr {0.8 * $hold_end}]
    set to   [expr {0.97 * $hold_end}]
    set lines [list ".control" "alterparam code=$code" "reset" \
        "save v(vstore) v(vref) v(xdet.tap_rise) v(tap_clamp)" \
        "tran 1u $hold_end 0 $step uic"]
    foreach {name vector} {vstore v(vstore) vref v(vref) rise v(xdet.tap_rise) clamp v(tap_clamp)} {
        lappend lines "meas tran ${name}_avg avg $vector from=$from to=$to" \
            "echo \"@@ $name \$&${name}_avg\""
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# ----------------------------------------------------------------------------
# Linearity
# ----------------------------------------------------------------------------

# Largest step of a threshold list ordered by code, in mV. A threshold that
# does not rise with the code fails.
proc trim::step_max {thresholds} {
    if {[llength $thresholds] < 2} {
        error "trim: need two codes or more, got [llength $thresholds]"
    }
    set largest 0.0
    set previous ""
    set code 0
    foreach value $thresholds {
        if {![string is double -strict $value]} {
            error "trim: code $code gave '$value', not a threshold"
        }
        if {$previous ne ""} {
            set step [expr {$value - $previous}]
            if {$step <= 0} {
                error "trim: the threshold falls from code [expr {$code - 1}] to $code"
            }
            set largest [expr {max($largest, $step)}]
        }
        set previous $value
        incr code
    }
    return [expr {1000.0 * $largest}]
}

# Worst deviation of clamp over rise from its nominal ratio, in percent
proc trim::ratio_error {rises clamps nominal} {
    if {[llength $rises] == 0 || [llength $rises] != [llength $clamps]} {
        error "trim: [llength $rises] rising and [llength $clamps] clamp levels"
    }
    set worst 0.0
    foreach rise $rises clamp $clamps {
        if {![string is double -strict $rise] || ![string is double -strict $clamp]
                || $rise <= 0} {
            error "trim: unreadable levels '$rise' and '$clamp'"
        }
        set error [expr {abs($clamp / $rise / $nominal - 1) * 100}]
        set worst [expr {max($worst, $error)}]
    }
    return $worst
}

# ngspice stops now and then with 'timestep too small' where PGOOD or
# bias-good switch, and a smaller maximum step gets past the same point, so a
# run that stops is repeated at smaller steps before the bench fails. A 5 us
# step reads the thresholds within 0.05 mV of a 2 us step in half the time.
proc trim::simulate {dir name netlist control} {
    variable steps
    # the control command may name a procedure of this namespace
    spice::retry $dir $name $steps \
        [list apply {{netlist control step} {
            return "$netlist\n[{*}$control $step]"
        } ::trim} $netlist $control] "trim: $name"
}

# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

# Starts at code 8, jumps by the nominal step towards the target, then walks
# one code at a time until two neighbours bracket it. A code whose threshold
# lies above the ramp counts as above the target. Returns the code closest to
# the target; a tie keeps the lower code.
proc trim::choose {evaluate} {
    variable target
    variable step
    set values [dict create]
    set first [value $evaluate 8 values]
    set code 8
    if {$first ne "none"} {
        set code [expr {8 + round(($target - $first) / $step)}]
        set code [expr {max(0, min(15, $code))}]
    }
    set value [value $evaluate $code values]

    if {[above $value]} {
        while {$code > 0 && [above [value $evaluate [expr {$code - 1}] values]]} {
            incr code -1
        }
        set high $code
        set low [expr {$code - 1}]
    } else {
        while {$code < 15 && ![above [value $evaluate [expr {$code + 1}] values]]} {
            incr code
        }
        set low $code
        set high [expr {$code + 1}]
    }
    if {$low < 0} {
        return $high
    }
    if {$high > 15 || [dict get $values $high] eq "none"} {
        return $low
    }
    set below [expr {$target - [dict get $values $low]}]
    set over  [expr {[dict get $values $high] - $target}]
    return [expr {$over < $below ? $high : $low}]
}

proc trim::above {value} {
    variable target
    expr {$value eq "none" || $value > $target}
}

proc trim::value {evaluate code valuesVar} {
    upvar 1 $valuesVar values
    if {![dict exists $values $code]} {
        set result [{*}$evaluate $code]
        if {$result ne "none" && ![string is double -strict $result]} {
            error "trim: code $code gave '$result', not a threshold"
        }
        dict set values $code $result
    }
    dict get $values $code
}

# Header text at 27 C, path of the cell netlist, run folder
proc trim::search {header27 netlist dir} {
    file mkdir $dir
    set code [choose [list trim::rise $header27 $netlist $dir]]
    puts "trim: code $code"
    return $code
}
