# ============================================================================
# logic.tcl  Match-trim search around the envelope model
# ============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {spice fit logic} {
    source [file join $root benches lib $library.tcl]
}

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

set rtl      [file join $root rtl match_search.sv]
set model_va [file join $root model rivwake.va]
set work     [file join $root build logic]
if {[info exists env(SIGNOFF_DIR)]} {
    set work [file join $env(SIGNOFF_DIR) logic]
}
set osdi     [file join $work rivwake.osdi]

set logic_high 1.2
set edge       5e-9
set period     1e-6
set release    3e-6
set settle     10e-6
set vstart     1.19

# name, store, power (dBm), carrier (Hz), VOUT load, MATCH_PIN, run (s),
# and the times at which AUTO falls and rises again, if it does
set all_cases {
    {open_1n   1e-9  -10 2.45e9  none 0  1.5e-3 {120e-6 140e-6}}
    {open_1u   1e-6  -10 2.45e9  none 0  3.0e-3 {}}
    {loaded_1n 1e-9  -10 2.45e9 100e3 3  4.0e-3 {}}
    {strong_1n 1e-9   -9 2.45e9  none 3 16.0e-3 {}}
}
# LOGIC_CASES picks some cases by name while designing
set cases $all_cases
if {[info exists env(LOGIC_CASES)]} {
    set cases [lmap case $all_cases {
        if {[lindex $case 0] ni $env(LOGIC_CASES)} continue
        set case
    }]
    if {[llength $cases] != [llength $env(LOGIC_CASES)]} {
        puts stderr "logic: LOGIC_CASES names a case that does not exist"
        exit 1
    }
}

# ----------------------------------------------------------------------------
# Compiled parts
# ----------------------------------------------------------------------------

proc compile {output top sources} {
    file mkdir [file dirname $output]
    file delete -force $output
    if {[catch {exec iverilog -g2012 -Wall -s $top -o $output {*}$sources 2>@1} message]} {
        error "logic: iverilog failed on $top: $message"
    }
    if {![file exists $output]} {
        error "logic: iverilog wrote no $output"
    }
}

# ----------------------------------------------------------------------------
# Reset test
# ----------------------------------------------------------------------------

proc reset_test {} {
    set image [file join $::work reset.vvp]
    compile $image logic_reset [list $::rtl [file join $::root benches logic_reset.sv]]
    if {[catch {exec vvp -n $image 2>@1} text]} {
        error "logic: the reset test stopped: $text"
    }
    set figures [dict create]
    foreach name {reset_unknowns reset_wrong} {
        if {![regexp -line "^$name = (\\d+)\$" $text -> value]} {
            error "logic: the reset test printed no $name"
        }
        dict set figures $name $value
    }
    return $figures
}

# ----------------------------------------------------------------------------
# Deck of one case
# ----------------------------------------------------------------------------

proc source_line {name node level} {
    if {$level} {
        return "r$name $node vstore 1k"
    }
    return "r$name $node 0 1k"
}

proc case_deck {image params store load pin stop auto} {
    set card [fit::card env $params]
    set high $::logic_high
    set threshold [expr {$high / 2}]
    set lines [list "* rivwake match-trim search, model plant" $card \
        "nenv vstore vout pgood clamping pd match0 match1 match2 bleed 0 env" \
        "cstore vstore 0 $store" "cvout vout 0 20p" "rpd pd 0 1k" \
        ".ic v(vstore)=$::vstart"]
    if {$load ne "none"} {
        lappend lines "rload vout 0 $load"
    }

    # clock, bias-good and static pins through their source resistance
    set rise $::edge
    set half [expr {$::period / 2 - $rise}]
    lappend lines \
        "vclk clk_source 0 pulse(0 $high [expr {$::period / 4}] $rise $rise $half $::period)" \
        "rclk clk_source clk 1k" "cclk clk 0 5f" \
        "vbgood bgood_source 0 pwl(0 0 $::release 0 [expr {$::release + $rise}] $high)" \
        "rbgood bgood_source bgood 1k" "cbgood bgood 0 5f"
    if {[llength $auto] == 2} {
        lassign $auto fall back
        lappend lines "vauto auto_source 0 pwl(0 $high $fall $high [expr {$fall + $rise}] 0\
            $back 0 [expr {$back + $rise}] $high)" "rauto auto_source auto 1k"
    } else {
        lappend lines [source_line auto auto 1]
    }
    foreach bit {2 1 0} {
        lappend lines [source_line pin$bit pin$bit [expr {($pin >> $bit) & 1}]]
    }
    foreach node {pgood clamping} {
        lappend lines "c$node $node 0 5f"
    }

    # logic between its bridges
    lappend lines \
        "abridge_in \[clk bgood auto pgood clamping pin2 pin1 pin0\]\
            \[d_clk d_bgood d_auto d_pgood d_clamping d_pin2 d_pin1 d_pin0\] bridge_in" \
        ".model bridge_in adc_bridge in_low=$threshold in_high=$threshold" \
        "alogic \[d_clk d_bgood d_auto d_pgood d_clamping d_pin2 d_pin1 d_pin0\]\
            \[d_match2 d_match1 d_match0 d_bleed d_done\] search" \
        ".model search d_cosim simulation=\"ivlng\" sim_args=\[\"$image\"\]" \
        "abridge_out \[d_match2 d_match1 d_match0 d_bleed d_done\]\
            \[out_match2 out_match1 out_match0 out_bleed done\] bridge_out" \
        ".model bridge_out dac_bridge out_low=0 out_high=$high t_rise=$rise t_fall=$rise"
    foreach node {match2 match1 match0 bleed} {
        lappend lines "r$node out_$node $node 1k" "c$node $node 0 5f"
    }
    lappend lines "cdone done 0 5f"

    set names [list \
        match0_end   "find v(match0) at=$stop" \
        match1_end   "find v(match1) at=$stop" \
        match2_end   "find v(match2) at=$stop" \
        done_end     "find v(done) at=$stop" \
        bleed_end    "find v(bleed) at=$stop" \
        pgood_min    "min v(pgood) from=$::settle to=$stop" \
        vstore_min   "min v(vstore) from=$::settle to=$stop"]
    lappend lines ".control" "pre_osdi $::osdi" \
        "save v(vstore) v(pgood) v(done) v(bleed) v(match0) v(match1) v(match2)" \
        "tran 20n $stop 0 100n uic"
    foreach {name measure} $names {
        lappend lines "meas tran $name $measure" "echo \"@@ $name \$&$name\""
    }
    lappend lines ".endc" ".end"
    join $lines \n
}

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

# d_cosim only warns when Icarus cannot load the image or the port counts
# differ, and the run then goes on with the logic's outputs held low.
proc cosim_ran {log} {
    set text [spice::text $log]
    if {[regexp -line {^.*(mismatched XSPICE/co-simulator|Unable to open).*$} $text line]} {
        error "logic: $log: $line"
    }
    if {![string match "*logic_cosim: match_search running*" $text]} {
        error "logic: $log: the logic did not start in Icarus"
    }
}

proc check {name passed message} {
    if {!$passed} {
        incr ::failures
        puts "logic: $name: FAIL $message"
    } else {
        puts "logic: $name: pass $message"
    }
}

proc run_case {image defaults case} {
    lassign $case name store dbm freq load pin stop auto
    set params [dict merge $defaults [dict create pin_dbm $dbm freq $freq]]
    set excesses [logic::excesses $params $load]
    set level [logic::clamp_level $params]
    set bleed [expr {$level / [dict get $params r_bleed]}]
    set accepted [logic::accepted $excesses $pin $bleed]
    puts "logic: $name: excess at [format %.4f $level] V by code (uA):\
        [lmap value $excesses {format %.2f [expr {1e6 * $value}]}]"

    set start [clock milliseconds]
    set figures [spice::run [file join $::work $name] $name \
        [case_deck $image [dict create pin_dbm $dbm freq $freq] $store $load $pin $stop $auto]]
    puts "logic: $name: ngspice took [expr {([clock milliseconds] - $start) / 1000.0}] s"
    cosim_ran [file join $::work $name $name.log]

    set levels [lmap bit {0 1 2} {spice::figure $figures match${bit}_end}]
    set chosen [logic::code $levels $::logic_high]
    check $name [expr {$chosen in $accepted}] \
        "MATCH_PIN $pin, ended on code $chosen, accepted {$accepted}"
    set done [spice::figure $figures done_end]
    check $name [expr {$done > 0.9 * $::logic_high}] "DONE at the end [format %.3f $done] V"
    set bleed_end [spice::figure $figures bleed_end]
    check $name [expr {$bleed_end < 0.1 * $::logic_high}] \
        "BLEED at the end [format %.3f $bleed_end] V"
    set pgood [spice::figure $figures pgood_min]
    set vstore [spice::figure $figures vstore_min]
    set note "lowest PGOOD [format %.3f $pgood] V, lowest VSTORE [format %.3f $vstore] V"
    if {$load eq "none"} {
        check $name [expr {$pgood > 0.5 * $::logic_high}] $note
    } else {
        puts "logic: $name: $note"
    }
}

proc logic_bench {} {
    foreach path [list $::model_va $::rtl] {
        if {![file readable $path]} {
            error "logic: missing '$path'"
        }
    }
    file mkdir $::work

    # the model is compiled here, so that the bench does not depend on a
    # build of another tree
    file delete -force $::osdi
    if {[catch {exec openvaf $::model_va -o $::osdi 2>@1} message]
            || ![file exists $::osdi]} {
        error "logic: openvaf failed on $::model_va: $message"
    }
    set image [file join $::work search.vvp]
    compile $image logic_cosim [list $::rtl [file join $::root benches logic_cosim.sv]]

    set init [open [file join $::work .spiceinit] w]
    puts $init "set num_threads=1"
    close $init

    set ::failures 0
    set reset [reset_test]
    check reset [expr {[dict get $reset reset_wrong] == 0}] \
        "[dict get $reset reset_wrong] resets left MATCH off MATCH_PIN or BLEED or DONE high"

    set defaults [logic::model_defaults [spice::text $::model_va]]
    foreach case $::cases {
        set folder [file join $::work [lindex $case 0]]
        file mkdir $folder
        file copy -force [file join $::work .spiceinit] $folder
        run_case $image $defaults $case
    }

    puts "reset_unknowns = [dict get $reset reset_unknowns]"
    puts "failures = $::failures"
}

if {[catch logic_bench message]} {
    puts stderr "logic: $message"
    exit 1
}
