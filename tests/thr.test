# ============================================================================
# thr.test  Tests of the threshold bench's figures
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches thr.tcl]

# Thresholds
test thr-1.1 {rise and hysteresis from one run} -body {
    lassign [thr::figures {rise_v 1.100 fall_v 0.950}] rise hysteresis
    format "%.3f %.3f" $rise $hysteresis
} -result {1.100 0.150}

test thr-1.2 {a fall above the rise fails} -body {
    thr::figures {rise_v 0.950 fall_v 1.100}
} -returnCodes error -match glob -result {*not below the rise*}

test thr-1.3 {a run without a fall fails} -body {
    thr::figures {rise_v 1.100}
} -returnCodes error -match glob -result {*no 'fall_v'*}

test thr-1.4 {a run without a rise fails} -body {
    thr::figures {fall_v 0.950}
} -returnCodes error -match glob -result {*no 'rise_v'*}

test thr-1.5 {a rise in the fast segment fails} -body {
    thr::figures {rise_v 1.040 fall_v 0.900}
} -returnCodes error -match glob -result {*before the slow up ramp*}

test thr-1.6 {a fall in the fast segment fails} -body {
    thr::figures {rise_v 1.150 fall_v 1.065}
} -returnCodes error -match glob -result {*before the slow down ramp*}

# MCL at rest
test thr-2.1 {MCL's current is given in nA} -body {
    format %.2f [thr::sink_na {sink 2.5e-10}]
} -result 0.25

test thr-2.2 {a current out of MCL's drain fails} -body {
    thr::sink_na {sink -3e-9}
} -returnCodes error -match glob -result {*MCL carries*}

test thr-2.3 {a measure that did not run fails} -body {
    thr::sink_na {rise_v 1.1}
} -returnCodes error -match glob -result {*no 'sink'*}

test thr-2.4 {an empty measure fails} -body {
    thr::sink_na [spice::parse "@@ rise_v 1.1"]
} -returnCodes error -match glob -result {*no 'sink'*}

# Control block
test thr-3.1 {the thresholds run reads MCL over the last 300 us of the hold} -body {
    set text [thr::control 9 5u]
    list [regexp {alterparam code=9} $text] \
        [regexp {meas tran sink max @n\.xclamp\.xmcl\.nsg13_hv_nmos\[ids\] from=300e-6 to=600e-6} $text] \
        [regexp {stop when time > 0\.00536667 when v\(pgood\) < } $text] \
        [regexp {tran 1u 0\.0133333 0 5u uic} $text]
} -result {1 1 1 1}

# Parameters
test thr-4.1 {an unset parameter takes its default} -setup {
    array unset ::env SIGNOFF_VOUT_RUN
} -body {
    thr::parameter VOUT_RUN 1
} -result 1

test thr-4.2 {a row's parameter replaces the default} -setup {
    set ::env(SIGNOFF_VOUT_RUN) 0
} -body {
    thr::parameter VOUT_RUN 1
} -cleanup {
    array unset ::env SIGNOFF_VOUT_RUN
} -result 0

test thr-4.3 {a garbled parameter fails} -setup {
    set ::env(SIGNOFF_VOUT_RUN) off
} -body {
    thr::parameter VOUT_RUN 1
} -cleanup {
    array unset ::env SIGNOFF_VOUT_RUN
} -returnCodes error -match glob -result {*not a number*}

cleanupTests
