# ============================================================================
# rf.test  Tests of the RF benches' decks and state checks
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
set ::rf_library 1
set ::env(SIGNOFF_NETLIST) cells.spice
source [file join [file dirname [file normalize [info script]]] .. benches rf.tcl]

proc rf_state {args} {
    dict merge {pgood_min 1.05 pgood_max 1.1 gate_min 0.0 gate_max 0.01
        clamp_max 2e-9 clamp_min 1e-12} $args
}
set rf_on  {title on vstart 1.08 pgood0 1 pd 0 idle 1}
set rf_off {title off vstart 0.85 pgood0 0 pd 0 idle 1}
set rf_run {title t pin_dbm -10 freq 2.45e9 coil_q 10 pd 0 trim 8 match 3
    vstart 1.1 load none pgood0 0 tstop 1e-6 op_options "gmin=1e-15"}

# Source and ties
test rf-1.1 {-10 dBm gives 0.1 V on each 25 Ohm half, in antiphase} -body {
    set deck [front_deck "* header" $rf_run]
    list [regexp {sin\(0 0\.1 2\.45e9\)} $deck] [regexp {sin\(0 -0\.1 2\.45e9\)} $deck] \
        [regexp {rsrcp srcp blkp 25\n} $deck]
} -result {1 1 1}

test rf-1.2 {match code 3 ties MATCH0 and MATCH1 high and MATCH2 low in the front end} -body {
    set deck [front_deck "* header" $rf_run]
    list [regexp {rtie_match0 match0 vstore} $deck] [regexp {rtie_match1 match1 vstore} $deck] \
        [regexp {rtie_match2 match2 0 } $deck] [regexp {rtie_trim} $deck] [regexp {rtie_pd} $deck]
} -result {1 1 1 0 0}

test rf-1.3 {trim code 8 and PD high tie the core's pins, and no carrier reaches it} -body {
    set deck [rest_deck "* header" [dict merge $rf_run {pd 1}]]
    list [regexp {rtie_trim3 trim3 vstore} $deck] [regexp {rtie_trim0 trim0 0 } $deck] \
        [regexp {rtie_pd pd vstore} $deck] [regexp {sin\(} $deck] [regexp {rtie_match} $deck]
} -result {1 1 1 0 0}

test rf-1.4 {an unknown load stops the deck} -body {
    rest_deck "* header" [dict merge $rf_run {load short}]
} -returnCodes error -match glob -result {*unknown load*}

test rf-1.5 {both parts hold VSTORE at the same level} -body {
    list [regexp {vhold vstore 0 dc 1\.1\n} [front_deck "* header" $rf_run]] \
        [regexp {vhold vstore 0 dc 1\.1\n} [rest_deck "* header" $rf_run]]
} -result {1 1}

test rf-1.6 {the front end steps at 1/50 of the carrier and the core does not} -body {
    list [regexp {tran 8\.16326530612\d*e-12 1e-6 } [front_deck "* header" $rf_run]] \
        [regexp {tran 10e-9 1e-6 } [rest_deck "* header" $rf_run]]
} -result {1 1}

# Probes
test rf-2.1 {the probe names the kit device inside MCL in each kind of deck} -body {
    list [probe rest clamp_device] [probe chain clamp_device]
} -result {n.xrest.xclamp.xmcl.nsg13_hv_nmos n.xdut.xcore.xclamp.xmcl.nsg13_hv_nmos}

test rf-2.2 {a front-end deck holds no core to probe} -body {
    probe front switch_gate
} -returnCodes error -match glob -result {*holds no core*}

# State checks
test rf-3.1 {a run that stays in its state passes} -body {
    check_state rf_vout $rf_on [rf_state]
} -result {}

test rf-3.2 {PGOOD falling voids the run} -body {
    check_state rf_vout $rf_on [rf_state pgood_min 0.02]
} -returnCodes error -match glob -result {*PGOOD fell*}

test rf-3.3 {PGOOD rising voids a low-state run} -body {
    check_state rf_low $rf_off [rf_state pgood_min 0.0 pgood_max 0.84 gate_min 0.85 gate_max 0.85]
} -returnCodes error -match glob -result {*PGOOD rose*}

test rf-3.4 {the switch gate rising voids an on-state run} -body {
    check_state rf_vout $rf_on [rf_state gate_max 0.9]
} -returnCodes error -match glob -result {*switch gate rose*}

test rf-3.5 {the clamp drawing 150 nA voids an idle run but not a clamp run} -body {
    list [catch {check_state rf_vout $rf_on [rf_state clamp_max 150e-9]}] \
        [catch {check_state rf_clamp [dict merge $rf_on {idle 0}] [rf_state clamp_max 150e-9]}]
} -result {1 0}

test rf-3.6 {a clamp probe that reads exactly zero voids the run} -body {
    check_state rf_clamp [dict merge $rf_on {idle 0}] [rf_state clamp_max 0 clamp_min 0]
} -returnCodes error -match glob -result {*probe read nothing*}

test rf-3.7 {a missing figure voids the run} -body {
    check_state rf_vout $rf_on [dict remove [rf_state] gate_max]
} -returnCodes error -match glob -result {*printed no 'gate_max'*}

# Held points
set ::fake_rectifier 22.4e-6
proc fake_run {kind header name settings} {
    set vstore [dict get $settings vstart]
    if {$kind eq "front"} {
        dict set ::front_times $vstore [dict get $settings tstop]
        return [dict create inet [expr {$::fake_rectifier - 10e-6 * $vstore}]]
    }
    return [dict merge [rf_state] [dict create inet [expr {-($vstore - 0.01) / 100e3}] \
        vout_avg [expr {$vstore - 0.01}]]]
}

proc use_fake_runs {} {
    rename ladder_run real_ladder_run
    rename fake_run ladder_run
}
proc use_real_runs {} {
    rename ladder_run fake_run
    rename real_ladder_run ladder_run
}

test rf-4.1 {the net current is the rectifier's less the core's, at the same VSTORE} -setup use_fake_runs -cleanup use_real_runs -body {
    set ::env(SIGNOFF_DIR) [makeDirectory rf]
    set net [held_point rf_vout "* header" [dict merge $rf_on {idle_below 1.2 front_time 6e-7}] 1.01]
    format %.3f [expr {$net * 1e6}]
} -result 2.300

test rf-4.2 {the limit point lands where VOUT is 1.0 V through the switch drop} -setup use_fake_runs -cleanup use_real_runs -body {
    set limit [vout_limit_point rf_vout "* header" $rf_on]
    format %.4f $limit
} -result 1.0100

test rf-4.3 {a min row prints the low end of the narrowed pair, below the level} -setup use_fake_runs -cleanup use_real_runs -body {
    set figures [level rf_vout "* header" [dict merge $rf_on {idle_below 0}] min 1.08 1.01]
    # rectifier 22.4 - 10 V uA against the core's (V - 0.01) / 100k: level 1.125 V
    list [expr {[dict get $figures vstore] <= 1.125}] \
        [expr {[dict get $figures vstore] > 1.125 - 0.02}]
} -result {1 1}

test rf-4.4 {a min row runs its front end 0.6 us, a max row 1 us, at every point} -setup use_fake_runs -cleanup use_real_runs -body {
    set ::front_times [dict create]
    level rf_vout "* header" [dict merge $rf_on {idle_below 0}] min 1.08 1.01
    set low [lsort -unique [dict values $::front_times]]
    set ::front_times [dict create]
    level rf_clamp "* header" [dict merge $rf_on {idle 0 idle_below 0}] max 1.08 1.30
    list $low [lsort -unique [dict values $::front_times]] [dict size $::front_times]
} -result {6e-7 1e-6 5}

test rf-4.5 {PGOOD follows the level above the rising threshold where the row lets it} -body {
    set base [dict merge $rf_off {idle_below 1.0 pgood_above 1.094}]
    list [dict get [point_run rf_low $base 1.05 1e-6] pgood0] \
        [dict get [point_run rf_low $base 1.15 1e-6] pgood0] \
        [dict get [point_run rf_low [dict remove $base pgood_above] 1.15 1e-6] pgood0]
} -result {0 1 0}

test rf-4.8 {a level below 0.5 V gives no figure} -setup use_fake_runs -cleanup use_real_runs -body {
    held_point rf_low "* header" [dict merge $rf_off {idle_below 1.0}] 0.45
} -returnCodes error -match glob -result {*below 0.50 V*}

test rf-4.9 {a min row losing charge at its limit and at 0.5 V stops after those two points} -setup use_fake_runs -cleanup {
    use_real_runs
    set ::fake_rectifier 22.4e-6
} -body {
    set ::front_times [dict create]
    set ::fake_rectifier 1e-6
    list [catch {level rf_vout "* header" [dict merge $rf_on {idle_below 0}] min 1.08 0.70} message] \
        [string match "*below the floor*" $message] [lsort [dict keys $::front_times]]
} -result {1 1 {0.5000 0.7000}}

test rf-4.10 {a level between 0.5 V and the limit is still narrowed, the floor's point kept} -setup use_fake_runs -cleanup {
    use_real_runs
    set ::fake_rectifier 22.4e-6
} -body {
    # net current 11.9 - 20 V uA plus 0.1 uA: level 0.6 V
    set ::fake_rectifier 11.9e-6
    set figures [level rf_vout "* header" [dict merge $rf_on {idle_below 0}] min 1.08 0.70]
    list [expr {[dict get $figures vstore] <= 0.6}] [expr {[dict get $figures vstore] > 0.58}]
} -result {1 1}

test rf-4.6 {the rectifier current between held points follows their curvature} -body {
    # points of 4 - 3 (V - 1)^2 uA
    set ::held_points [dict create]
    foreach vstore {0.7 0.9 1.1} {
        dict set ::held_points $vstore rectifier [expr {(4 - 3 * pow($vstore - 1, 2)) * 1e-6}]
    }
    list [format %.3f [expr {[rectifier_between 0.9 1.1 1.0] * 1e6}]] \
        [format %.3f [expr {[rectifier_between 1.1 0.9 0.95] * 1e6}]]
} -result {4.000 3.993}

test rf-4.7 {a pair alone is taken as a line} -body {
    set ::held_points [dict create 0.9 {rectifier 2e-6} 1.1 {rectifier -2e-6}]
    format %.3f [expr {[rectifier_between 0.9 1.1 1.05] * 1e6}]
} -result -1.000

cleanupTests
