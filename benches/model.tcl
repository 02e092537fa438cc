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
set clamp_steps  {-0.02 -0.01 0.0 0.01 0.02 0.04 0.06 0.08}
set check_codes  {0 8 15}
set fit_codes    {0 15}
set edge_slopes  {0.5 1.5 2 2.5 3 5 10}
set edge_levels  {0.85 1.03}
set cold_store   1e-9
set cold_stop    4e-3

# ----------------------------------------------------------------------------
# Transistor runs
# ----------------------------------------------------------------------------

# Front end alone at a held VSTORE. Short runs, as in the match search, serve
# the code sweep and the extra levels, and the fit gives them a scale of
# their own against the reference's held points.
proc front_current {header base name settings} {
    set run [dict merge $base [dict create title $name] $settings]
    spice::figure [ladder_run front $header $name $run] inet
}

# The match search's short runs at 27 C, kept so that the code sweep at a
# corner of 27 C reuses them
set searched [dict create]
rename match_current search_current
proc match_current {header base code} {
    set current [search_current $header $base $code]
    dict set ::searched [list $header $code] $current
    return $current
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
        if {$freq == 2.45e9 && [dict exists $::searched [list $header $code]]} {
            set current [dict get $::searched [list $header $code]]
        } else {
            set current [front_current $header $base $name [dict create match $code \
                pin_dbm -10 freq $freq vstart $::search_level tstop $::search_time]]
        }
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
            pin_dbm $pin_dbm freq 2.45e9 vstart $vstore tstop $::search_time]]
        lappend data [dict create code $code vstore $vstore pin_dbm $pin_dbm \
            freq 2.45e9 current $current short 1]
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

# Quiescent lines in both PD states between the fall and the clamp, PGOOD
# high where PD is low, then the clamp with PD high and the PD line taken off
proc core_points {header base clamp} {
    set lines [dict create]
    foreach pd {0 1} {
        set points {}
        foreach vstore $::quiet_levels {
            lappend points $vstore [core_draw $header $base \
                [format "quiet_%d_%04d" $pd [expr {round($vstore * 1e3)}]] \
                [dict create pd $pd pgood0 [expr {!$pd}] idle 1 vstart $vstore load none]]
        }
        dict set lines $pd [fit::quiet $points]
    }
    lassign [dict get $lines 1] conductance current
    set points {}
    set draws {}
    foreach step $::clamp_steps {
        set vstore [format %.4f [expr {$clamp + $step}]]
        set draw [core_draw $header $base \
            [format "clamp_%04d" [expr {round($vstore * 1e3)}]] \
            [dict create pd 1 pgood0 0 idle 0 vstart $vstore load none]]
        lappend points $vstore [expr {$draw - $conductance * $vstore - $current}]
        lappend draws $vstore $draw
    }
    dict set lines draws $draws
    dict set lines clamp [fit::clamp $points]
    return $lines
}

# Core on a VSTORE ramp from below the thresholds, PGOOD low, at a slope
# in mV/us; returns the current drawn over the ramp's second half
proc ramp_draw {header base slope} {
    lassign $::edge_levels start end
    set rise [expr {($end - $start) / ($slope * 1e3)}]
    set name [format "ramp_%05.1f" $slope]
    set run [dict merge $base [dict create title $name pd 0 pgood0 0 vstart $start \
        load none op_options [lindex $::op_ladder 0]]]
    set lines [deck_head $header "core on a ramp, $name" [dict get $run op_options]]
    lappend lines "xrest vstore vout pgood pd trim0 trim1 trim2 trim3 bleed clamping\
        0 rivwake_core"
    lappend lines {*}[static_ties $run rest]
    lappend lines "vhold vstore 0 pwl(0 $start 1u $start [expr {1e-6 + $rise}] $end)"
    lappend lines ".ic [join [core_start rest $run]]"
    set stop [expr {1e-6 + $rise}]
    set step [expr {$rise / 2000}]
    lappend lines ".control" "save i(vhold) v(pgood)" "tran $step $stop 0 $step" \
        {*}[measures [list inet "avg i(vhold) from=[expr {1e-6 + $rise / 2}] to=$stop" \
            pgood_max "max v(pgood)"]] ".endc" ".end"
    set figures [spice::run $::env(SIGNOFF_DIR) $name [join $lines \n]]
    if {[spice::figure $figures pgood_max] > $start / 2} {
        error "model: PGOOD rose on the $slope mV/us ramp"
    }
    expr {-[spice::figure $figures inet]}
}

# Current beyond the quiescent line on rising VSTORE, at each slope
proc edge_points {header base active} {
    lassign $active conductance current
    set middle [expr {([lindex $::edge_levels 0] + [lindex $::edge_levels 1]) / 2
        + ([lindex $::edge_levels 1] - [lindex $::edge_levels 0]) / 4}]
    set points {}
    foreach slope $::edge_slopes {
        set draw [ramp_draw $header $base $slope]
        lappend points $slope [expr {$draw - $conductance * $middle - $current}]
    }
    puts "model: edge currents $points"
    fit::edge $points
}

# Rising threshold of one code on the trim bench's ramp, moved to start
# 0.25 V below the nominal threshold and to end 0.35 V above it, because the
# ends of the trim lie outside the 27 C search's range, an untrimmed part
# sits up to 50 mV off, and a slip in the string must still give a figure.
# The slow ramp starts 0.15 V below the nominal threshold, and a rise before
# it gives none.
proc ramp_rise {header netlist dir code} {
    set nominal [expr {$trim::target + $trim::step * ($code - 8)}]
    set levels [dict create \
        hold_level [format %.3f [expr {$nominal - 0.25}]] \
        rise_from  [format %.3f [expr {$nominal - 0.15}]] \
        top_level  [format %.3f [expr {$nominal + 0.35}]] \
        fall_from  [format %.3f [expr {$nominal + 0.35}]]]
    set value [trim::rise $header $netlist $dir $code $levels]
    if {$value eq "none"} {
        error "model: PGOOD did not rise at code $code on the ramp"
    }
    if {$value < [dict get $levels rise_from] + 0.02} {
        error "model: PGOOD rose at code $code before the slow ramp, at $value V"
    }
    return $value
}

# Rising thresholds at the corner's temperature, of the codes that the
# model is fitted on and, where asked, of those it is checked on
proc threshold_points {header codes} {
    set netlist $::env(SIGNOFF_NETLIST)
    set dir [file join $::env(SIGNOFF_DIR) thresholds]
    set rises [dict create]
    foreach code [lsort -integer -unique $codes] {
        dict set rises $code [ramp_rise $header $netlist $dir $code]
    }
    return $rises
}

# Transistors' VOUT at -10 dBm: the held bracket of rf_vout, narrowed, and
# the level interpolated inside it, since this comparison has two sides
proc reference_vout {header base} {
    set limit [vout_limit_point model $header $base]
    set clamp [expr {$::clamp_ratio * [dict get $base rise]}]
    set centre [expr {([dict get $base fall] + $clamp) / 2}]

    # the bracket of a minimum row, without the row's limit point, which
    # this comparison does not need
    set ::held_points [dict create]
    dict set base front_time $::short_time
    set starts [lmap level [list [expr {$centre - $::offset}] [expr {$centre + $::offset}]] {
        format %.4f $level
    }]
    dict set base idle_below [lindex $starts 1]
    bracket::narrow [list held_point model $header $base] $starts \
        [list guess model $header $base]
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

# The booster's steep onset stalls the trapezoidal rule on a fast cold
# start, so the model runs with gear as the transistor benches do
proc model_head {title} {
    if {![file readable $::osdi]} {
        error "model: no compiled model '$::osdi' (make model)"
    }
    list "* rivwake envelope model, $title" ".option method=gear"
}

# Cold start from 0 V on 1 nF, then VOUT into its load once PGOOD is up
proc model_start {params match} {
    set lines [model_head "cold start"]
    lappend lines [fit::card env $params]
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
        lappend lines [fit::card env$code [dict merge $params \
            [dict create pin_dbm -80 trim $code]]]
        lappend lines "vramp$code src$code 0 pwl(0 0.6 4m 1.8)" \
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
    lappend lines ".control" "pre_osdi $::osdi" "tran 1u 4m 0 1u uic" \
        {*}[measures $names] ".endc" ".end"
    join $lines \n
}

# Levels against input power from a cold start, averaged over the last
# millisecond: VOUT into 100 kOhm and 20 pF, and VSTORE into 10 MOhm with
# VOUT open. Where the store cannot hold the load, PGOOD cycles and VOUT is
# its average.
proc model_powers {params match powers} {
    set lines [model_head "levels against power"]
    set from [expr {$::cold_stop - 1e-3}]
    set names {}
    foreach power $powers {
        set tag [expr {round(-$power)}]
        lappend lines [fit::card env$tag [dict merge $params [dict create pin_dbm $power]]]
        foreach load {vout low} {
            set suffix ${load}_$tag
            lappend lines \
                "nenv$suffix vstore$suffix vout$suffix pgood$suffix clamping$suffix\
                    pd$suffix match0_$suffix match1_$suffix match2_$suffix bleed$suffix 0 env$tag" \
                "rpd$suffix pd$suffix 0 1k" "rbleed$suffix bleed$suffix 0 1k" \
                "cstore$suffix vstore$suffix 0 $::cold_store"
            foreach bit {0 1 2} {
                set level [expr {($match >> $bit) & 1 ? "vstore$suffix" : "0"}]
                lappend lines "rmatch${bit}_$suffix match${bit}_$suffix $level 1k"
            }
            if {$load eq "vout"} {
                lappend lines "rload$suffix vout$suffix 0 100k" "cload$suffix vout$suffix 0 20p"
                lappend names $suffix "avg v(vout$suffix) from=$from to=$::cold_stop"
            } else {
                lappend lines "rload$suffix vstore$suffix 0 10meg"
                lappend names $suffix "avg v(vstore$suffix) from=$from to=$::cold_stop"
            }
        }
    }
    lappend lines ".control" "pre_osdi $::osdi" "tran 2u $::cold_stop 0 4u uic" \
        {*}[measures $names] ".endc" ".end"
    join $lines \n
}

# Current drawn with PD high and RF off against VSTORE
proc model_clamp {params} {
    set lines [model_head "clamp"]
    lappend lines [fit::card env [dict merge $params {pin_dbm -80}]] \
        "vhold vstore 0 dc 1.1" \
        "nenv vstore vout pgood clamping pd match0 match1 match2 bleed 0 env" \
        "rpd pd vstore 1k" "rbleed bleed 0 1k" "rload vout 0 100k"
    foreach bit {0 1 2} {
        lappend lines "rmatch$bit match$bit 0 1k"
    }
    lappend lines ".control" "pre_osdi $::osdi" "dc vhold 1.10 1.32 0.01" \
        "let draw = -i(vhold)" "print draw" ".endc" ".end"
    join $lines \n
}

# Curves for the datasheet, written to curves.csv in the run folder
proc write_curves {params match rises clamp_points} {
    set dir [file join $::env(SIGNOFF_DIR) model]
    set corner $::env(SIGNOFF_CORNER)
    set rows [list "curve,corner,source,x,y"]

    set powers {-20 -18 -16 -14 -12 -10 -8 -6 -5}
    set figures [spice::run $dir powers [model_powers $params $match $powers]]
    foreach power $powers {
        set tag [expr {round(-$power)}]
        lappend rows "vout_power,$corner,model,$power,[spice::figure $figures vout_$tag]"
        lappend rows "vstore_power,$corner,model,$power,[spice::figure $figures low_$tag]"
    }

    set codes {}
    for {set code 0} {$code < 16} {incr code} {
        lappend codes $code
    }
    set figures [spice::run $dir trim_codes [model_thresholds $params $codes]]
    foreach code $codes {
        lappend rows "rise_code,$corner,model,$code,[spice::figure $figures vstore_$code]"
    }
    dict for {code value} $rises {
        lappend rows "rise_code,$corner,transistors,$code,$value"
    }

    spice::run $dir clamp [model_clamp $params]
    set text [spice::text [file join $dir clamp.log]]
    set count 0
    foreach line [split $text \n] {
        if {[regexp {^\s*\d+\s+(\S+)\s+(\S+)\s*$} $line -> vstore draw]
                && [string is double -strict $vstore] && [string is double -strict $draw]} {
            lappend rows "clamp_draw,$corner,model,$vstore,$draw"
            incr count
        }
    }
    if {$count == 0} {
        error "model: the clamp sweep printed no current"
    }
    foreach {vstore draw} $clamp_points {
        lappend rows "clamp_draw,$corner,transistors,$vstore,$draw"
    }

    set file [open [file join $::env(SIGNOFF_DIR) curves.csv] w]
    puts $file [join $rows \n]
    close $file
}

# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

proc threshold_params {rises} {
    set points {}
    foreach code $::fit_codes {
        lappend points $code [dict get $rises $code]
    }
    lassign [fit::threshold $points] mid step
    dict create v_rise_mid $mid v_step $step
}

proc threshold_errors {params rises} {
    set figures [spice::run [file join $::env(SIGNOFF_DIR) model] thresholds \
        [model_thresholds $params $::check_codes]]
    foreach code $::check_codes {
        set model [spice::figure $figures vstore_$code]
        set transistors [dict get $rises $code]
        set error [expr {1e3 * abs($model - $transistors)}]
        puts "model: code $code rises at [format %.4f $model] V, transistors\
            [format %.4f $transistors] V"
        puts "thr${code}_error_mv = [format %.2f $error]"
    }
}

proc model_bench {} {
    set header   [spice::header $::env(SIGNOFF_HEADER)]
    set header27 [spice::header $::env(SIGNOFF_HEADER) 27]
    set thresholds_only [parameter thr_only 0]
    set codes $::fit_codes
    if {$thresholds_only} {
        set codes [concat $::fit_codes $::check_codes]
    }
    set rises [threshold_points $header $codes]
    set params [threshold_params $rises]
    if {$thresholds_only} {
        threshold_errors $params $rises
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
    dict set params fall_ratio [expr {[dict get $levels fall] / [dict get $levels rise]}]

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
    lassign [edge_points $header $base [dict get $core 0]] c_core i_edge s_edge w_edge
    dict set params c_core $c_core
    dict set params i_edge $i_edge
    dict set params s_edge $s_edge
    dict set params w_edge $w_edge
    puts "model: [fit::card env $params]"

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
    write_curves $params $best $rises [dict get $core draws]
}

if {[catch model_bench message]} {
    puts stderr "model: $message"
    exit 1
}
