# ============================================================================
# model.tcl  Envelope model fitted at a corner and held to the transistors
# ============================================================================

set rf_library 1
source [file join [file dirname [file normalize [info script]]] rf.tcl]
source [file join $root benches lib fit.tcl]

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

set osdi         [file join $root build model rivwake.osdi]
set edge_freqs   {2.40e9 2.50e9}
set low_points   {{0 0.3} {0 0.6} {best 0.6}}
set weak_dbm     -14
set weak_levels  {0.9 1.1}
set quiet_levels {1.0 1.15}
set clamp_steps  {-0.02 -0.01 0.0 0.01 0.02 0.04}
set check_codes  {0 8 15}
set fit_codes    {0 15}
set cold_store   1e-9
set cold_stop    4e-3

# ----------------------------------------------------------------------------
# Transistor runs
# ----------------------------------------------------------------------------

# Front end alone at a held VSTORE. A short run serves the code sweep, as in
# the match search; the rest run as long as a held point of a minimum row.
proc front_current {header base name settings} {
    set run [dict merge $base [dict create title $name] $settings]
    spice::figure [ladder_run front $header $name $run] inet
}

# Rectified current of every code at 2.45 GHz and of the neighbours of the
# best code at the band edges, at the corner's temperature
proc code_points {header base best} {
    set points {}
    foreach code {0 1 2 3 4 5 6 7} {
        lappend points [list $code 2.45e9]
    }
    foreach freq $::edge_freqs {
        foreach code [list [expr {max(0, $best - 1)}] [expr {min(7, $best + 1)}]] {
            lappend points [list $code $freq]
        }
    }
    set data {}
    foreach point $points {
        lassign $point code freq
        set name [format "code_%d_%04.0f" $code [expr {$freq / 1e6}]]
        set current [front_current $header $base $name [dict create match $code \
            pin_dbm -10 freq $freq vstart $::search_level tstop $::search_time]]
        lappend data [dict create code $code vstore $::search_level pin_dbm -10 \
            freq $freq current $current short 1]
    }
    return $data
}

# Bank open at low VSTORE, the best code where its switches start to close,
# and the best code at a weaker power
proc extra_points {header base best} {
    set settings {}
    foreach point $::low_points {
        lassign $point code vstore
        if {$code eq "best"} {
            set code $best
        }
        lappend settings [list $code $vstore -10]
    }
    foreach vstore $::weak_levels {
        lappend settings [list $best $vstore $::weak_dbm]
    }
    set data {}
    foreach setting $settings {
        lassign $setting code vstore pin_dbm
        set name [format "extra_%d_%04d_%d" $code [expr {round($vstore * 1e3)}] [expr {-$pin_dbm}]]
        set current [front_current $header $base $name [dict create match $code \
            pin_dbm $pin_dbm freq 2.45e9 vstart $vstore tstop $::short_time]]
        lappend data [dict create code $code vstore $vstore pin_dbm $pin_dbm \
            freq 2.45e9 current $current short 0]
    }
    return $data
}

# Current that the core draws from a held VSTORE, with no carrier
proc core_draw {header base name settings} {
    set run [dict merge $base [dict create title $name tstop $::run_time] $settings]
    set figures [ladder_run rest $header $name $run]
    check_state model $run $figures
    expr {-[spice::figure $figures inet]}
}

# Quiescent lines in both PD states below the thresholds, then the clamp
# with PD high and the PD line taken off
proc core_points {header base clamp} {
    set lines [dict create]
    foreach pd {0 1} {
        set points {}
        foreach vstore $::quiet_levels {
            lappend points $vstore [core_draw $header $base \
                [format "quiet_%d_%04d" $pd [expr {round($vstore * 1e3)}]] \
                [dict create pd $pd pgood0 0 idle 1 vstart $vstore load none]]
        }
        dict set lines $pd [fit::quiet $points]
    }
    lassign [dict get $lines 1] conductance current
    set points {}
    foreach step $::clamp_steps {
        set vstore [format %.4f [expr {$clamp + $step}]]
        set draw [core_draw $header $base \
            [format "clamp_%04d" [expr {round($vstore * 1e3)}]] \
            [dict create pd 1 pgood0 0 idle 0 vstart $vstore load none]]
        lappend points $vstore [expr {$draw - $conductance * $vstore - $current}]
    }
    dict set lines clamp [fit::clamp $points]
    return $lines
}

# Rising threshold of one code on the trim bench's ramp, moved to start
# 0.15 V below the nominal threshold and to end 0.15 V above it, because the
# ends of the trim lie outside the 27 C search's range. The slope stays at
# the search's 30 uV/us.
proc ramp_rise {header netlist dir code} {
    set saved [list $trim::hold_level $trim::top_level $trim::top_time]
    set nominal [expr {$trim::target + $trim::step * ($code - 8)}]
    set slope [expr {($trim::top_level - $trim::hold_level) / ($trim::top_time - $trim::hold_end)}]
    set trim::hold_level [format %.3f [expr {$nominal - 0.15}]]
    set trim::top_level  [format %.3f [expr {$nominal + 0.15}]]
    set trim::top_time   [expr {$trim::hold_end + 0.3 / $slope}]
    set status [catch {trim::rise $header $netlist $dir $code} value]
    lassign $saved trim::hold_level trim::top_level trim::top_time
    if {$status} {
        error $value
    }
    return $value
}

# Rising thresholds at the corner's temperature, and the fall of code 8
proc threshold_points {header} {
    set netlist $::env(SIGNOFF_NETLIST)
    set dir [file join $::env(SIGNOFF_DIR) thresholds]
    set figures [trim::simulate $dir both_8 [trim::deck $header $netlist] \
        [list trim::control 8 both]]
    set rises [dict create 8 [spice::figure $figures rise_v]]
    set ratio [expr {[spice::figure $figures fall_v] / [spice::figure $figures rise_v]}]
    foreach code [lsort -unique [concat $::check_codes $::fit_codes]] {
        if {$code == 8} {
            continue
        }
        set value [ramp_rise $header $netlist $dir $code]
        if {$value eq "none"} {
            error "model: PGOOD did not rise at code $code on the ramp"
        }
        dict set rises $code $value
    }
    dict create rises $rises fall_ratio $ratio
}

# Transistors' VOUT at -10 dBm: the held bracket of rf_vout, narrowed, and
# the level interpolated inside it, since this comparison has two sides
proc reference_vout {header base} {
    set limit [vout_limit_point model $header $base]
    set clamp [expr {$::clamp_ratio * [dict get $base rise]}]
    level model $header $base min [expr {([dict get $base fall] + $clamp) / 2}] $limit
    set currents [dict create]
    dict for {vstore point} $::held_points {
        dict set currents $vstore [dict get $point inet]
    }
    lassign [bracket::enclose $currents] low current_low high current_high
    set vstore [bracket::interpolate $low $current_low $high $current_high]
    set share [expr {($vstore - $low) / ($high - $low)}]
    set vout_low  [dict get $::held_points $low vout_avg]
    set vout_high [dict get $::held_points $high vout_avg]
    set vout [expr {$vout_low + $share * ($vout_high - $vout_low)}]
    puts "model: transistors settle at VSTORE [format %.4f $vstore] V, VOUT [format %.4f $vout] V"
    dict create vstore $vstore vout $vout limit $limit
}

# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

proc model_card {name params} {
    set line ".model $name rivwake_env"
    dict for {key value} $params {
        append line " $key=$value"
    }
    return $line
}

proc model_head {title} {
    if {![file readable $::osdi]} {
        error "model: no compiled model '$::osdi' (make model)"
    }
    list "* rivwake envelope model, $title"
}

# Cold start from 0 V on 1 nF, then VOUT into its load once PGOOD is up
proc model_start {params match} {
    set lines [model_head "cold start"]
    lappend lines [model_card env $params]
    lappend lines "nenv vstore vout pgood clamping pd match0 match1 match2 bleed 0 env"
    foreach bit {0 1 2} {
        lappend lines [tie match$bit [expr {($match >> $bit) & 1}]]
    }
    lappend lines [tie pd 0] [tie bleed 0] \
        "cstore vstore 0 $::cold_store" "rload vout 0 100k" "cload vout 0 20p" \
        ".ic v(vstore)=0 v(vout)=0"
    set end $::cold_stop
    set before [expr {0.9 * $end}]
    lappend lines ".control" "pre_osdi $::osdi" "tran 1u $end 0 2u uic" \
        {*}[measures [list \
            pgood_time  "when v(pgood)=0.5 rise=1" \
            vout_end    "find v(vout) at=$end" \
            vout_before "find v(vout) at=$before" \
            vstore_end  "find v(vstore) at=$end"]] \
        ".endc" ".end"
    join $lines \n
}

# Rising threshold of each code on a slow ramp with RF off
proc model_thresholds {params codes} {
    set lines [model_head "thresholds"]
    set names {}
    foreach code $codes {
        lappend lines [model_card env$code [dict merge $params \
            [dict create pin_dbm -80 trim $code]]]
        lappend lines "vramp$code src$code 0 pwl(0 0.9 2m 1.3)" \
            "rsrc$code src$code vstore$code 0.1" \
            "nenv$code vstore$code vout$code pgood$code clamping$code pd$code\
                match0_$code match1_$code match2_$code bleed$code 0 env$code" \
            "rpd$code pd$code 0 1k" "rbleed$code bleed$code 0 1k" \
            "rload$code vout$code 0 100k"
        foreach bit {0 1 2} {
            lappend lines "rmatch${bit}_$code match${bit}_$code 0 1k"
        }
        lappend names rise_$code "when v(pgood$code)=0.5 rise=1" \
            vstore_$code "find v(vstore$code) when v(pgood$code)=0.5 rise=1"
    }
    lappend lines ".control" "pre_osdi $::osdi" "tran 1u 2m 0 1u" \
        {*}[measures $names] ".endc" ".end"
    join $lines \n
}

# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

proc threshold_params {thresholds} {
    set points {}
    foreach code $::fit_codes {
        lappend points $code [dict get $thresholds rises $code]
    }
    lassign [fit::threshold $points] mid step
    dict create v_rise_mid $mid v_step $step fall_ratio [dict get $thresholds fall_ratio]
}

proc threshold_errors {params thresholds} {
    set figures [spice::run [file join $::env(SIGNOFF_DIR) model] thresholds \
        [model_thresholds $params $::check_codes]]
    foreach code $::check_codes {
        set model [spice::figure $figures vstore_$code]
        set transistors [dict get $thresholds rises $code]
        set error [expr {1e3 * abs($model - $transistors)}]
        puts "model: code $code rises at [format %.4f $model] V, transistors\
            [format %.4f $transistors] V"
        puts "thr${code}_error_mv = [format %.2f $error]"
    }
}

proc model_bench {} {
    set header   [spice::header $::env(SIGNOFF_HEADER)]
    set header27 [spice::header $::env(SIGNOFF_HEADER) 27]
    set thresholds [threshold_points $header]
    set params [threshold_params $thresholds]
    if {[parameter thr_only 0]} {
        threshold_errors $params $thresholds
        return
    }

    set base [dict create \
        pin_dbm -10 freq [parameter freq 2.45e9] coil_q [parameter coil_q 10] \
        pd 0 trim 8 match 0 load none pgood0 0 idle 1 idle_below 0]
    dict set base match [match_search $header27 $base]
    set best [dict get $base match]
    set levels [trim_levels]
    dict set base trim [dict get $levels trim]
    dict set base rise [dict get $levels rise]
    dict set base fall [dict get $levels fall]

    # transistors' own VOUT, with PGOOD high and the switch on
    set reference [reference_vout $header [dict merge $base {load vout pgood0 1}]]

    # rectifier: held points of the reference, code sweep, low levels
    set data {}
    dict for {vstore point} $::held_points {
        lappend data [dict create code $best vstore $vstore pin_dbm -10 \
            freq [dict get $base freq] current [dict get $point rectifier] short 0]
    }
    lappend data {*}[code_points $header $base $best]
    lappend data {*}[extra_points $header $base $best]
    set rectifier [fit::rectifier $data $best]
    puts "model: rectifier fit [dict get $rectifier misfit] rms relative misfit"

    set clamp [expr {$::clamp_ratio * [dict get $base rise]}]
    set core [core_points $header $base $clamp]
    lassign [dict get $core 0] g_active i_active
    lassign [dict get $core 1] g_pd i_pd
    lassign [dict get $core clamp] onset w_clamp g_clamp
    set trimmed [expr {[dict get $params v_rise_mid]
        + [dict get $params v_step] * ([dict get $base trim] - 8)}]

    dict for {name value} $rectifier {
        if {$name ni {short_scale misfit}} {
            dict set params $name $value
        }
    }
    dict set params pin_dbm -10
    dict set params freq [dict get $base freq]
    dict set params trim [dict get $base trim]
    dict set params g_active $g_active
    dict set params i_active $i_active
    dict set params g_pd $g_pd
    dict set params i_pd $i_pd
    dict set params clamp_ratio [expr {$onset / $trimmed}]
    dict set params w_clamp $w_clamp
    dict set params g_clamp $g_clamp
    dict set params r_on [expr {100e3 * ([dict get $reference limit] - $::vout_limit) / $::vout_limit}]
    puts "model: [model_card env $params]"

    set figures [spice::run [file join $::env(SIGNOFF_DIR) model] start \
        [model_start $params $best]]
    set vout [spice::figure $figures vout_end]
    if {abs($vout - [spice::figure $figures vout_before]) > 1e-3} {
        error "model: VOUT still moves at the end of the run"
    }
    set error [expr {100 * abs($vout - [dict get $reference vout]) / [dict get $reference vout]}]
    puts "model: VOUT [format %.4f $vout] V against [format %.4f [dict get $reference vout]] V"
    puts "vout_v = [format %.4f $vout]"
    puts "vout_error_pct = [format %.3f $error]"
    puts "coldstart_ms = [format %.4f [expr {1e3 * [spice::figure $figures pgood_time]}]]"
}

if {[catch model_bench message]} {
    puts stderr "model: $message"
    exit 1
}
