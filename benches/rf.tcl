# ============================================================================
# rf.tcl  RF benches of rivwake at a held or free store
# ============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {spice bracket search trim} {
    source [file join $root benches lib $library.tcl]
}

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

# Instance paths of the two parts in each kind of deck
set parts {
    chain {rf xdut.xrf core xdut.xcore}
    front {rf xfe}
    rest  {core xrest}
}

set offset        0.1
set run_time      1.0e-6
set short_time    0.6e-6
set rest_step     10e-9
set search_time   0.15e-6
set search_level  1.1
set idle_limit    100e-9
set clamp_ratio   1.091
set state_floor   0.5
set vout_limit    1.0

# Held points of the bracket in progress
set held_points [dict create]

# Solver settings tried in turn for the operating point
set op_ladder {
    "rshunt=1e15 gmin=1e-15"
    "rshunt=1e15 gmin=1e-15 noopiter"
    "rshunt=1e14 gmin=1e-15 noopiter"
    "rshunt=1e15 gmin=1e-14"
    "rshunt=1e14 gmin=1e-16"
    "rshunt=1e12"
}

proc parameter {name {default ""}} {
    set key SIGNOFF_[string toupper $name]
    if {[info exists ::env($key)] && $::env($key) ne "" && $::env($key) ne "none"} {
        return $::env($key)
    }
    if {$default eq ""} {
        error "rf: no value for $name ($key)"
    }
    return $default
}

# Path of a net or device inside one part of a deck
proc inner {kind part path} {
    set parts [dict get $::parts $kind]
    if {![dict exists $parts $part]} {
        error "rf: a $kind deck holds no $part part"
    }
    return [dict get $parts $part].$path
}

proc probe {kind name} {
    switch -- $name {
        switch_gate  { inner $kind core xswitch.gate }
        clamp_device { return n.[inner $kind core xclamp.xmcl.nsg13_hv_nmos] }
        default      { error "rf: unknown probe '$name'" }
    }
}

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

proc tie {pin level} {
    if {$level} {
        return "rtie_$pin $pin vstore 1k"
    }
    return "rtie_$pin $pin 0 1k"
}

proc deck_head {header title options} {
    set lines [list "* rivwake $title" $header]
    # The operating point with the forced state often fails at the default
    # gmin, and ngspice's fallback ignores .ic. rshunt of 1e15 Ohm leaks 1 fA
    # a node and 1e12 Ohm 1 pA, as much as the default gmin.
    lappend lines ".option $options"
    lappend lines ".include $::env(SIGNOFF_NETLIST)"
    foreach level {detector clamp rivwake} {
        lappend lines ".include [file join $::root spice $level.spice]"
    }
    return $lines
}

# Balanced source: two 25 Ohm halves in antiphase about ground, board DC
# blocks and pad capacitance
proc source_lines {pin_dbm freq} {
    set amplitude [expr {sqrt(8 * 50 * 1e-3 * pow(10, $pin_dbm / 10.0)) / 2}]
    list \
        "vsrcp srcp 0 dc 0 sin(0 $amplitude $freq)" \
        "vsrcn srcn 0 dc 0 sin(0 [expr {-$amplitude}] $freq)" \
        "rsrcp srcp blkp 25" \
        "rsrcn srcn blkn 25" \
        "cblkp blkp rfp 10p" \
        "cblkn blkn rfn 10p" \
        "xpadp rfp 0 cparasitic C=80f" \
        "xpadn rfn 0 cparasitic C=80f"
}

proc static_ties {run kind} {
    dict with run {}
    set lines {}
    if {$kind ne "rest"} {
        foreach bit {0 1 2} {
            lappend lines [tie match$bit [expr {($match >> $bit) & 1}]]
        }
    }
    if {$kind ne "front"} {
        foreach bit {0 1 2 3} {
            lappend lines [tie trim$bit [expr {($trim >> $bit) & 1}]]
        }
        lappend lines [tie pd $pd]
        lappend lines [tie bleed 0] "xflagload clamping 0 cparasitic C=5f"
    }
    return $lines
}

proc load_lines {load} {
    switch -- $load {
        vout    { list "rload vout 0 100k" "cload vout 0 20p" }
        low     { list "rload vstore 0 10meg" }
        none    { list }
        default { error "rf: unknown load '$load'" }
    }
}

# The board DC blocks charge over microseconds from the rectifier's small
# net current, so the RF nodes and the stage nodes start near their settled
# DC levels, which scale with VSTORE.
proc rf_start {kind vstart} {
    set rf_level    [format %.4f [expr {0.272 * $vstart}]]
    set stage_level [format %.4f [expr {0.75 * $vstart}]]
    set nodes [list "v(rfp)=$rf_level" "v(rfn)=$rf_level"]
    foreach {path level} [list rfpi $rf_level rfni $rf_level \
            xrect.inp2 $stage_level xrect.inn2 $stage_level \
            xrect.mid [expr {$vstart / 2.0}]] {
        lappend nodes "v([inner $kind rf $path])=$level"
    }
    return $nodes
}

# PGOOD and the switch gate forced into the run's intended state. Bias-good
# starts high, since a held level is one the store reaches after start-up;
# without it the operating point below about 0.8 V finds no solution.
proc core_start {kind run} {
    dict with run {}
    set pgood_level [expr {$pgood0 ? $vstart : 0}]
    set gate_level  [expr {$pgood0 && !$pd ? 0 : $vstart}]
    list "v(pgood)=$pgood_level" "v([probe $kind switch_gate])=$gate_level" \
        "v([inner $kind core bgood])=$vstart"
}

proc measures {names} {
    set lines {}
    foreach {name measure} $names {
        lappend lines "meas tran $name $measure" "echo \"@@ $name \$&$name\""
    }
    return $lines
}

proc core_measures {kind window tstop} {
    set gate v([probe $kind switch_gate])
    set clamp @[probe $kind clamp_device]\[ids\]
    list \
        vout_avg   "avg v(vout) from=$window to=$tstop" \
        pgood_min  "min v(pgood)" \
        pgood_max  "max v(pgood)" \
        gate_min   "min $gate" \
        gate_max   "max $gate" \
        clamp_max  "max $clamp from=$window to=$tstop" \
        clamp_min  "min $clamp from=$window to=$tstop"
}

# 50 points a carrier cycle; 25 read the rectified current 3% low
proc carrier_step {freq {points 50}} {
    expr {1.0 / ($freq * $points)}
}

# Front end alone at a held VSTORE: its current is the rectifier's charge
proc front_deck {header run} {
    dict with run {}
    set lines [deck_head $header "front end, $title" $op_options]
    lappend lines {*}[source_lines $pin_dbm $freq]
    lappend lines "xfe rfp rfn vstore match0 match1 match2 0 rivwake_rf coil_q=$coil_q"
    lappend lines {*}[static_ties $run front]
    lappend lines "vhold vstore 0 dc $vstart"
    lappend lines ".ic [join [rf_start front $vstart]]"
    set step [carrier_step $freq]
    lappend lines ".control" "save i(vhold)" "tran $step $tstop 0 $step"
    if {![info exists op_only]} {
        lappend lines {*}[measures [list inet "avg i(vhold) from=[expr {$tstop / 2}] to=$tstop"]]
    }
    lappend lines ".endc" ".end"
    join $lines \n
}

# Rest of the macro at the same held VSTORE, without a carrier
proc rest_deck {header run} {
    dict with run {}
    set lines [deck_head $header "core, $title" $op_options]
    lappend lines "xrest vstore vout pgood pd trim0 trim1 trim2 trim3 bleed clamping\
        0 rivwake_core"
    lappend lines {*}[static_ties $run rest]
    lappend lines {*}[load_lines $load]
    lappend lines "vhold vstore 0 dc $vstart"
    lappend lines ".ic [join [core_start rest $run]]"
    set window [expr {$tstop / 2}]
    lappend lines ".control" \
        "save i(vhold) v(vout) v(pgood) v([probe rest switch_gate]) @[probe rest clamp_device]\[ids\]" \
        "tran $::rest_step $tstop 0 $::rest_step"
    if {![info exists op_only]} {
        lappend lines {*}[measures [list inet "avg i(vhold) from=$window to=$tstop"]]
        lappend lines {*}[measures [core_measures rest $window $tstop]]
    }
    lappend lines ".endc" ".end"
    join $lines \n
}

# Whole chain on a free store, for runs whose VSTORE moves
proc chain_deck {header run} {
    dict with run {}
    set lines [deck_head $header "whole chain, $title" $op_options]
    lappend lines {*}[source_lines $pin_dbm $freq]
    lappend lines "xdut rfp rfn vstore vout pgood pd trim0 trim1 trim2 trim3\
        match0 match1 match2 bleed clamping 0 rivwake coil_q=$coil_q"
    lappend lines {*}[static_ties $run chain]
    lappend lines "cstore vstore 0 $cstore"
    lappend lines {*}[load_lines $load]
    lappend lines ".ic v(vstore)=$vstart [join [core_start chain $run]]\
        [join [rf_start chain $vstart]]"

    if {[info exists points]} {
        set step [carrier_step $freq $points]
    } else {
        set step [carrier_step $freq]
    }
    set window [expr {[info exists average] ? $tstop - $average : $tstop / 2}]
    # A long run's last time point can fall a rounding error short of tstop
    set end [expr {[info exists average] ? $tstop - $step : $tstop}]
    lappend lines ".control" \
        "save v(vstore) v(vout) v(pgood) v([probe chain switch_gate]) @[probe chain clamp_device]\[ids\]" \
        "tran $step $tstop 0 $step"
    if {![info exists op_only]} {
        lappend lines {*}[measures [list \
            vstore_avg "avg v(vstore) from=$window to=$tstop" \
            vstore_end "find v(vstore) at=$end" \
            vstore_max "max v(vstore)" \
            vout_end   "find v(vout) at=$end" \
            pgood_end  "find v(pgood) at=$end" \
            gate_end   "find v([probe chain switch_gate]) at=$end"]]
        lappend lines {*}[measures [core_measures chain $window $tstop]]
    }
    lappend lines ".endc" ".end"
    join $lines \n
}

proc op_failed {dir name} {
    set log [spice::text [file join $dir $name.log]]
    expr {[string first "Transient op started" $log] >= 0}
}

# The fallback transient operating point drops every .ic, so a run that used
# it would not start in its intended state. A run of four time steps finds
# settings whose operating point converges before a long run; the core's
# runs take about a second, so they are simply repeated.
proc ladder_run {kind header name run} {
    set dir $::env(SIGNOFF_DIR)
    if {$kind eq "rest"} {
        foreach options $::op_ladder {
            set full [dict merge $run [dict create op_options $options]]
            set figures [spice::run $dir $name [rest_deck $header $full]]
            if {![op_failed $dir $name]} {
                return $figures
            }
        }
        error "[dict get $run title]: the operating point failed, so the initial state was not set"
    }
    set trial_stop [expr {4 * [carrier_step [dict get $run freq]]}]
    foreach options $::op_ladder {
        set trial [dict merge $run [dict create op_options $options op_only 1 \
            tstop $trial_stop]]
        spice::run $dir ${name}_op [${kind}_deck $header $trial]
        if {![op_failed $dir ${name}_op]} {
            set full [dict merge $run [dict create op_options $options]]
            set figures [spice::run $dir $name [${kind}_deck $header $full]]
            if {[op_failed $dir $name]} {
                break
            }
            return $figures
        }
    }
    error "[dict get $run title]: the operating point failed, so the initial state was not set"
}

# ----------------------------------------------------------------------------
# Searches at 27 C
# ----------------------------------------------------------------------------

# Match code: most rectified current at -10 dBm and 2.45 GHz with VSTORE held
# at 1.1 V, whatever the power and frequency of the bench
proc match_current {header base code} {
    set run [dict merge $base [dict create title "match code $code" match $code \
        pin_dbm -10 freq 2.45e9 vstart $::search_level tstop $::search_time]]
    spice::figure [ladder_run front $header match_$code $run] inet
}

proc match_search {header base} {
    lassign [search::climb 0 7 [list match_current $header $base]] code current
    puts "match code $code, [format %.2f [expr {$current * 1e6}]] uA at $::search_level V"
    return $code
}

# Trim code at 27 C, then the rising and falling thresholds of that code at
# the corner's temperature, which place every bracket in its state
proc trim_levels {} {
    set netlist $::env(SIGNOFF_NETLIST)
    set dir [file join $::env(SIGNOFF_DIR) trim]
    set code [trim::search [spice::header $::env(SIGNOFF_HEADER) 27] $netlist $dir]
    set figures [trim::simulate $dir thresholds \
        [trim::deck [spice::header $::env(SIGNOFF_HEADER)] $netlist] \
        [list trim::control $code both]]
    set rise [spice::figure $figures rise_v]
    set fall [spice::figure $figures fall_v]
    puts "trim code $code: PGOOD rises at [format %.4f $rise] V and falls at\
        [format %.4f $fall] V, clamp near [format %.3f [expr {$::clamp_ratio * $rise}]] V"
    dict create trim $code rise $rise fall $fall
}

# ----------------------------------------------------------------------------
# Held points
# ----------------------------------------------------------------------------

# A run that leaves its intended state gives no figure
proc check_state {bench run figures} {
    dict with run {}
    set half [expr {$vstart / 2}]
    set pgood_min [spice::figure $figures pgood_min]
    set pgood_max [spice::figure $figures pgood_max]
    set gate_min  [spice::figure $figures gate_min]
    set gate_max  [spice::figure $figures gate_max]
    if {$pgood0 && $pgood_min < $half} {
        error "$title: PGOOD fell during the run"
    }
    if {!$pgood0 && $pgood_max > $half} {
        error "$title: PGOOD rose during the run"
    }
    set switch_on [expr {$pgood0 && !$pd}]
    if {$switch_on && $gate_max > $half} {
        error "$title: the switch gate rose during the run"
    }
    if {!$switch_on && $gate_min < $half} {
        error "$title: the switch gate fell during the run"
    }
    # ngspice saves zeros for a device path it does not know, and a real
    # device always leaks, so a current of exactly zero means a wrong probe
    set clamp [spice::figure $figures clamp_max]
    if {$clamp == 0 && [spice::figure $figures clamp_min] == 0} {
        error "$title: the clamp current probe read nothing"
    }
    if {$idle && $clamp > $::idle_limit} {
        error "$title: the clamp drew [format %.3g $clamp] A where it should idle"
    }
}

# Both parts at one held VSTORE; the net current is their sum, positive
# where the store would charge
proc point_run {bench base vstore tstop} {
    set run [dict merge $base [dict create title "$bench at $vstore V" \
        vstart $vstore tstop $tstop]]
    dict set run idle [expr {[dict get $base idle] && $vstore <= [dict get $base idle_below]}]
    # PGOOD follows the level where a row lets it, as a store charging from
    # below would have it
    if {[dict exists $base pgood_above]} {
        dict set run pgood0 [expr {$vstore > [dict get $base pgood_above]}]
    }
    return $run
}

# The core runs 1 us at every point. The front end runs 0.6 us for a row
# with a minimum, which reads the rectified current 0.01 to 1.2% below a
# 1 us run because the stage capacitors are still charging (design note
# 1.11), so the level can only read low, on the failing side. A row with a
# maximum keeps 1 us.
proc held_point {bench header base vstore} {
    # Below about 0.5 V the static pins read low and the reference is not
    # up, so no held point there is in any bench's state
    if {$vstore < $::state_floor} {
        error "$bench: the level lies below [format %.2f $::state_floor] V, where the\
            core is out of its state"
    }
    if {[dict exists $::held_points $vstore]} {
        return [dict get $::held_points $vstore inet]
    }
    set name [format "%s_%05d" $bench [expr {round($vstore * 1e4)}]]
    set run [point_run $bench $base $vstore $::run_time]
    set front_run [dict merge $run [dict create tstop [dict get $base front_time]]]
    set front [ladder_run front $header ${name}_front $front_run]
    set rest  [ladder_run rest $header ${name}_rest $run]
    check_state $bench $run $rest
    set inet [expr {[spice::figure $front inet] + [spice::figure $rest inet]}]
    dict set ::held_points $vstore [dict merge $rest [dict create inet $inet \
        rectifier [spice::figure $front inet]]]
    puts "$bench: [format %.4f $vstore] V, rectifier\
        [format %+.3f [expr {[spice::figure $front inet] * 1e6}]] uA, core\
        [format %+.3f [expr {[spice::figure $rest inet] * 1e6}]] uA, net\
        [format %+.3f [expr {$inet * 1e6}]] uA"
    return $inet
}

# Core current alone at a VSTORE, for guesses between held points
proc core_current {bench header base vstore} {
    set name [format "%s_guess_%05d" $bench [expr {round($vstore * 1e4)}]]
    set run [point_run $bench [dict merge $base {idle 0}] $vstore $::run_time]
    spice::figure [ladder_run rest $header $name $run] inet
}

# Rectifier current at a VSTORE, by a parabola through the pair and the
# held point nearest to it, or by the line through the pair alone
proc rectifier_between {low high vstore} {
    set others [lsearch -all -inline -not -exact [lsort -real [dict keys $::held_points]] $low]
    set others [lsearch -all -inline -not -exact $others $high]
    set nearest ""
    foreach level $others {
        set distance [expr {min(abs($level - $low), abs($level - $high))}]
        if {$nearest eq "" || $distance < $best} {
            set nearest $level
            set best $distance
        }
    }
    set levels [list $low $high]
    if {$nearest ne ""} {
        lappend levels $nearest
    }
    set sum 0.0
    foreach level $levels {
        set weight 1.0
        foreach other $levels {
            if {$other != $level} {
                set weight [expr {$weight * ($vstore - $other) / ($level - $other)}]
            }
        }
        set sum [expr {$sum + $weight * [dict get $::held_points $level rectifier]}]
    }
    return $sum
}

# Guess of the level inside a held pair. The rectifier's current is smooth
# and is interpolated between held points, while the core's, which bends
# sharply where the clamp starts, is simulated at each step of a bisection.
# Core runs take about a second, a front-end run about 16.
proc guess {bench header base low high} {
    set below $low
    set above $high
    for {set step 0} {$step < 7} {incr step} {
        set middle [format %.5f [expr {($below + $above) / 2.0}]]
        set rectifier [rectifier_between $low $high $middle]
        if {$rectifier + [core_current $bench $header $base $middle] > 0} {
            set below $middle
        } else {
            set above $middle
        }
    }
    expr {($below + $above) / 2.0}
}

# Steady level from both starts and the row's limit point, narrowed to the
# bracket width; returns the figures of the held point at the failing end
proc level {bench header base side centre limit} {
    set ::held_points [dict create]
    dict set base front_time [expr {$side eq "min" ? $::short_time : $::run_time}]
    set starts [list [expr {$centre - $::offset}] [expr {$centre + $::offset}] $limit]
    set starts [lmap level $starts {format %.4f $level}]
    dict set base idle_below [lindex $starts 1]
    # Where a row with a minimum loses charge at its limit, the floor is held
    # next, because a level below it gives no figure at all
    if {$side eq "min" && [held_point $bench $header $base [lindex $starts 2]] <= 0} {
        if {[held_point $bench $header $base [format %.4f $::state_floor]] <= 0} {
            error "$bench: the store loses charge at the limit point [lindex $starts 2] V and\
                at [format %.2f $::state_floor] V, so the level lies below the floor, where the\
                core is out of its state"
        }
    }
    lassign [bracket::narrow [list held_point $bench $header $base] $starts \
        [list guess $bench $header $base]] low high
    set limit [format %.4f $limit]
    puts "$bench: net current [format %+.3f [expr {[dict get $::held_points $limit inet] * 1e6}]] uA\
        at the limit point [format %.4f $limit] V; level between [format %.4f $low] and\
        [format %.4f $high] V"
    set end [bracket::failing_end $side $low $high]
    dict merge [dict get $::held_points $end] [dict create vstore $end]
}

# VSTORE at which VOUT through the switch is the row's limit, from the core
# alone. The switch's drop barely moves over a few mV, so two secant steps
# from 1.0 V land within 0.1 mV.
proc vout_limit_point {bench header base} {
    set vstore $::vout_limit
    for {set step 0} {$step < 3} {incr step} {
        set run [dict merge $base [dict create title "$bench limit search" \
            vstart [format %.5f $vstore] tstop $::run_time idle 0]]
        set figures [ladder_run rest $header ${bench}_limit_$step $run]
        check_state $bench $run $figures
        set vout [spice::figure $figures vout_avg]
        if {abs($vout - $::vout_limit) < 1e-4} {
            break
        }
        set vstore [expr {$vstore + $::vout_limit - $vout}]
    }
    if {abs($vout - $::vout_limit) >= 1e-4} {
        error "$bench: VOUT stays [format %.4f $vout] V near the limit point"
    }
    puts "$bench: VOUT is [format %.4f $vout] V at VSTORE [format %.4f $vstore] V"
    return $vstore
}

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

proc main_bench {bench} {
    set header   [spice::header $::env(SIGNOFF_HEADER)]
    set header27 [spice::header $::env(SIGNOFF_HEADER) 27]
    set base [dict create \
        pin_dbm [parameter pin_dbm -10] freq [parameter freq 2.45e9] \
        coil_q [parameter coil_q 10] pd [parameter pd 0] trim 8 match 0 \
        load none pgood0 0 idle 1 idle_below 0]

    # Every RF figure depends on the threshold or the clamp level through the
    # state it must hold, so every bench trims first.
    dict set base match [match_search $header27 $base]
    set levels [trim_levels]
    dict set base trim [dict get $levels trim]
    set rise  [dict get $levels rise]
    set fall  [dict get $levels fall]
    set clamp [expr {$::clamp_ratio * $rise}]

    switch -- $bench {
        rf_vout - main {
            dict set base pd 0
            dict set base load vout
            if {$bench eq "main"} {
                main_rise $header $base $rise
            }
            dict set base pgood0 1
            set limit [vout_limit_point $bench $header $base]
            set figures [level $bench $header $base min [expr {($fall + $clamp) / 2}] $limit]
            puts "vout_v = [format %.4f [spice::figure $figures vout_avg]]"
        }
        rf_low {
            dict set base pd 0
            dict set base load low
            dict set base pgood_above $rise
            set figures [level $bench $header $base min [expr {($fall + $clamp) / 2}] 0.70]
            puts "vstore_v = [format %.4f [dict get $figures vstore]]"
        }
        rf_clamp {
            dict set base pgood0 [expr {![dict get $base pd]}]
            dict set base idle 0
            set figures [level $bench $header $base max [expr {$clamp + 0.02}] 1.30]
            puts "vstore_v = [format %.4f [dict get $figures vstore]]"
        }
        default {
            error "rf: unknown bench '$bench'"
        }
    }
}

# main: from just below the rising threshold on a small store, PGOOD must
# rise and the switch close within the run. On 220 pF VSTORE passes the
# threshold within about 0.3 us, and stays above PGOOD's fall when the switch
# charges the 20 pF load. At slow_cold the comparator decides about 1.3 us
# after the crossing on this 67 mV/us edge, so the run lasts 2 us. It proves
# the sequence and gives no figure, so it runs at 25 points a carrier cycle,
# which charges the store about 3% slower (design note 1.12).
proc main_rise {header base rise} {
    set run [dict merge $base [dict create title "main rise" \
        cstore 220p vstart [format %.4f [expr {$rise - 0.015}]] pgood0 0 \
        tstop 2e-6 points 25]]
    set figures [ladder_run chain $header main_rise $run]
    set vstore [spice::figure $figures vstore_end]
    if {[spice::figure $figures pgood_end] < $vstore / 2} {
        error "main: PGOOD did not rise within the run"
    }
    if {[spice::figure $figures gate_end] > $vstore / 2} {
        error "main: the switch did not close within the run"
    }
    puts "main rise: PGOOD high, switch closed, VSTORE [format %.3f $vstore] V,\
        VOUT [format %.3f [spice::figure $figures vout_end]] V at 2 us"
}

# benches/long.tcl sources this file for its procedures alone
if {[info exists ::rf_library]} {
    return
}
if {[catch {main_bench [lindex $argv 0]} message]} {
    puts stderr "rf: $message"
    exit 1
}
