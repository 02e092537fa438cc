# ============================================================================
# long.tcl  Long whole-chain runs recorded outside CI
# ============================================================================

set ::rf_library 1
source [file join [file dirname [file normalize [info script]]] rf.tcl]

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# A 100 pF store settles within a few us, where 1 nF would need about 150 us
# of carrier. The steady level does not depend on the store.
set long_store  100p
set long_time   10e-6
set long_window 2e-6

proc long_bench {bench} {
    global long_store long_time long_window
    set header   [spice::header $::env(SIGNOFF_HEADER)]
    set header27 [spice::header $::env(SIGNOFF_HEADER) 27]
    set base [dict create \
        pin_dbm [parameter pin_dbm -10] freq [parameter freq 2.45e9] \
        coil_q [parameter coil_q 10] pd 0 trim 8 match 0 \
        cstore $long_store load vout pgood0 1 idle 0 \
        tstop $long_time average $long_window]

    dict set base match [match_search $header27 $base]
    set levels [trim_levels]
    dict set base trim [dict get $levels trim]
    set rise [dict get $levels rise]
    set centre [expr {([dict get $levels fall] + $::clamp_ratio * $rise) / 2}]

    switch -- $bench {
        long_rf_vout {
            # The clamp's amplifier runs on nA, so its gate needs tens of us
            # to follow a store that charges into it. The run starts with
            # every node at its operating point at a given VSTORE (the held
            # bracket's level, as vstart), or else at the clamp's onset, and
            # the store then moves toward the level where the currents
            # balance.
            set onset [expr {$::clamp_ratio * $rise}]
            set run [dict merge $base [dict create title "long rf_vout" \
                vstart [format %.4f [parameter vstart $onset]]]]
            set figures [ladder_run chain $header $bench $run]
            check_state rf_vout $run $figures
            puts "long_vstore_v = [format %.4f [spice::figure $figures vstore_avg]]"
            puts "long_vstore_end_v = [format %.4f [spice::figure $figures vstore_end]]"
            puts "long_vout_v = [format %.4f [spice::figure $figures vout_avg]]"
        }
        long_main {
            set run [dict merge $base [dict create title "long main" \
                vstart [format %.4f [expr {$rise - 0.03}]] pgood0 0 cstore 220p \
                tstop 20e-6]]
            set figures [ladder_run chain $header $bench $run]
            set vstore [spice::figure $figures vstore_end]
            if {[spice::figure $figures pgood_end] < $vstore / 2} {
                error "long_main: PGOOD did not rise"
            }
            if {[spice::figure $figures gate_end] > $vstore / 2} {
                error "long_main: the switch did not close"
            }
            puts "long_vout_v = [format %.4f [spice::figure $figures vout_avg]]"
        }
        rf_step {
            # step_time and points lengthen the run and coarsen its carrier
            # step, for a store that the clamp's edge booster holds back;
            # vstart starts the store at a given level instead of the centre
            set run [dict merge $base [dict create title "step to -5 dBm" \
                pin_dbm -5 cstore 1n vstart [format %.4f [parameter vstart $centre]] \
                tstop [parameter step_time 10e-6] average 1e-6 \
                points [parameter points 50]]]
            set figures [ladder_run chain $header $bench $run]
            puts "step_peak_v = [format %.4f [spice::figure $figures vstore_max]]"
            puts "step_end_v = [format %.4f [spice::figure $figures vstore_end]]"
        }
        default {
            error "long: unknown run '$bench'"
        }
    }
}

if {[catch {long_bench [lindex $argv 0]} message]} {
    puts stderr "long: $message"
    exit 1
}
