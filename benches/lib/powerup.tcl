# ============================================================================
# powerup.tcl  Cold starts of the trimmed core from a current feed
# ============================================================================

namespace eval powerup {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # The edge booster holds the store's rise near its slope threshold once
    # bias-good is up, so a cold start on 1 nF reaches PGOOD after 0.1 to
    # 1.2 ms whatever the feed. A rise run stops at PGOOD's rise.
    variable rise_end   1.5e-3

    # Cold start on 20 uA into the rated load, VOUT read before the feed
    # steps by 300 uA, then the clamp level from two windows after the step
    variable vout_feed  20e-6
    variable vout_from  0.9e-3
    variable step_time  1.0e-3
    variable step_ramp  20e-6
    variable clamp_feed 300e-6
    variable windows    {1.14e-3 1.17e-3 1.2e-3}
    variable settle     0.02
    variable min_share  0.8
    variable max_share  1.25

    variable steps      {0.5u 0.1u 50n 25n}
}

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

# The detector comes first and from the same netlist as in the trim search,
# so that it draws the same mismatch from the same seed.
proc powerup::core {header netlist code} {
    variable root
    if {![file readable $netlist]} {
        error "powerup: no netlist '$netlist'"
    }
    set lines [list $header]
    # nA branches, and backward Euler as in the cold-start deck, because
    # second-order gear stops with 'timestep too small' at PGOOD's decision
    lappend lines ".option abstol=1e-14 maxord=1" \
        ".include $netlist" \
        ".include [file join $root spice detector.spice]" \
        ".include [file join $root spice clamp.spice]" \
        "xdet vstore trim0 trim1 trim2 trim3 pd pgood vref tap_clamp ibclamp bgood 0 detector" \
        "xclamp vstore vref tap_clamp ibclamp bgood pd bleed clamping 0 clamp" \
        "xswitch vstore pd pgood vout 0 loadswitch" \
        "rvout vout 0 100k" \
        "cvout vout 0 20p" \
        "rpd pd 0 1k" \
        "rbleed bleed 0 1k" \
        "xflagload clamping 0 cparasitic C=5f" \
        "cstore vstore 0 1n" \
        "rfeed vstore 0 10meg"
    foreach bit {0 1 2 3} {
        set rail [expr {($code >> $bit) & 1 ? "vstore" : "0"}]
        lappend lines "rtie$bit trim$bit $rail 1k"
    }
    return $lines
}

# PGOOD's first rise from 0 V on a constant feed; the run stops there
proc powerup::rise_deck {header netlist code feed step} {
    variable rise_end
    set lines [list "* rivwake cold start on [format %g $feed] A, trim code $code"]
    lappend lines {*}[core $header $netlist $code] \
        "ifeed 0 vstore pwl(0 0 1u [format %g $feed])" \
        ".control" \
        "save v(vstore) v(pgood)" \
        "stop when v(pgood) > 0.9" \
        "tran 0.1u [format %g $rise_end] 0 $step" \
        {*}[rise_measures] \
        ".endc" ".end"
    return [join $lines \n]
}

# Cold start on the VOUT feed, then the step that loads the clamp
proc powerup::vout_deck {header netlist code step} {
    variable vout_feed
    variable vout_from
    variable step_time
    variable step_ramp
    variable clamp_feed
    variable windows
    lassign [lmap value [list {*}$windows $vout_feed $vout_from $step_time] {format %g $value}] \
        early late tstop feed from start
    set ramp_end [format %g [expr {$step_time + $step_ramp}]]
    set total [format %g [expr {$vout_feed + $clamp_feed}]]
    set lines [list "* rivwake cold start on [format %g $vout_feed] A and\
        clamp at [format %g $clamp_feed] A, trim code $code"]
    lappend lines {*}[core $header $netlist $code] \
        "ifeed 0 vstore pwl(0 0 1u $feed $start $feed $ramp_end $total)" \
        ".control" \
        "save v(vstore) v(pgood) v(vout) v(bgood) @n.xclamp.xmcl.nsg13_hv_nmos\[ids\]" \
        "tran 0.1u $tstop 0 $step" \
        {*}[rise_measures] \
        "meas tran vout_avg avg v(vout) from=$from to=$start" \
        "meas tran early avg v(vstore) from=$early to=$late" \
        "meas tran late avg v(vstore) from=$late to=$tstop" \
        "meas tran sink avg @n.xclamp.xmcl.nsg13_hv_nmos\[ids\] from=$late to=$tstop" \
        "meas tran bgood_end find v(bgood) at=$tstop"
    foreach {name vector} {vout vout_avg early early late late sink sink bgood_end bgood_end} {
        lappend lines "echo \"@@ $name \$&$vector\""
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# VSTORE at PGOOD's first rise and the store's peak over the run
proc powerup::rise_measures {} {
    list \
        "let margin = v(pgood) - 0.5 * v(vstore)" \
        "meas tran pgood_max max margin" \
        "meas tran peak max v(vstore)" \
        "echo \"@@ peak \$&peak\"" \
        "if pgood_max > 0" \
        "meas tran vstore_rise find v(vstore) when margin=0 rise=1" \
        "echo \"@@ rise \$&vstore_rise\"" \
        "end"
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# VSTORE at PGOOD's first rise
proc powerup::rise {figures} {
    if {![dict exists $figures rise]} {
        error "powerup: PGOOD did not rise, VSTORE peaked at\
            [format %.4f [spice::figure $figures peak]] V"
    }
    return [dict get $figures rise]
}

# Clamp level from the stepped run: the higher of the two windows, once the
# level has settled, the reference is up and MCL carries the feed
proc powerup::level {figures} {
    variable clamp_feed
    variable settle
    variable min_share
    variable max_share
    foreach name {early late sink bgood_end} {
        set value [spice::figure $figures $name]
        if {![string is double -strict $value]} {
            error "powerup: '$name' is '$value', not a number"
        }
        set $name $value
    }
    if {abs($late - $early) > $settle} {
        error "powerup: VSTORE moved from $early to $late V, not settled"
    }
    if {$bgood_end < 0.5 * $late} {
        error "powerup: BGOOD at $bgood_end V, the reference is down"
    }
    if {$sink < $min_share * $clamp_feed || $sink > $max_share * $clamp_feed} {
        error "powerup: MCL carries $sink A of the $clamp_feed A feed"
    }
    return [expr {max($early, $late)}]
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# A run that stops with 'timestep too small' is repeated at smaller steps
proc powerup::simulate {dir name build} {
    variable steps
    spice::retry $dir $name $steps $build "powerup: $name"
}

proc powerup::label {feed} {
    format %.0fu [expr {$feed * 1e6}]
}

# The VOUT run's figures, 'rise_<uA>u_v', 'vout_v' and 'clamp_v', and the
# list of those it could not give
proc powerup::vout_figures {dir header netlist code} {
    variable vout_feed
    set figures [simulate $dir vout [list powerup::vout_deck $header $netlist $code]]
    set result [dict create vout_v [format %.4f [spice::figure $figures vout]]]
    set problems {}
    foreach {name command} [list rise_[label $vout_feed]_v rise clamp_v level] {
        if {[catch {$command $figures} value]} {
            lappend problems "$name: $value"
        } else {
            dict set result $name [format %.4f $value]
        }
    }
    list $result $problems
}

# First rise of each feed as 'rise_<uA>u_v', and the list of feeds whose
# PGOOD did not rise
proc powerup::rise_figures {dir header netlist code feeds} {
    set result [dict create]
    set problems {}
    foreach feed $feeds {
        set label [label $feed]
        set figures [simulate $dir rise_$label \
            [list powerup::rise_deck $header $netlist $code $feed]]
        if {[catch {rise $figures} value]} {
            lappend problems "rise_${label}_v: $value"
        } else {
            dict set result rise_${label}_v [format %.4f $value]
        }
    }
    list $result $problems
}
