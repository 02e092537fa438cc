# ============================================================================
# trim.test  Tests of the threshold trim search
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib spice.tcl]
source [file join $here .. benches lib trim.tcl]

# Synthetic thresholds, linear in code
proc linear {offset step code} {
    expr {$offset + $step * $code}
}

proc above_ramp {limit offset step code} {
    set value [expr {$offset + $step * $code}]
    expr {$value > $limit ? "none" : $value}
}

# Known answers
test trim-1.1 {the lower neighbour wins when it is closer} -body {
    trim::choose {linear 0.95 0.021}
} -result 7

test trim-1.2 {the upper neighbour wins when it is closer} -body {
    trim::choose {linear 0.96 0.021}
} -result 7

test trim-1.3 {a closer lower code is kept in the other order} -body {
    trim::choose {linear 0.965 0.021}
} -result 6

test trim-1.4 {twice the step gives another code} -body {
    trim::choose {linear 0.95 0.042}
} -result 4

test trim-1.5 {a falling threshold does not pass as a rising one} -body {
    expr {[trim::choose {linear 1.25 -0.021}] == 7}
} -result 0

# Range ends
test trim-2.1 {every code above the target gives code 0} -body {
    trim::choose {linear 1.2 0.02}
} -result 0

test trim-2.2 {every code below the target gives code 15} -body {
    trim::choose {linear 0.9 0.001}
} -result 15

test trim-2.3 {codes past the top of the ramp count as above} -body {
    trim::choose {above_ramp 1.105 0.95 0.021}
} -result 7

test trim-2.4 {no rise at code 8 still finds the code} -body {
    trim::choose {above_ramp 1.12 0.95 0.03}
} -result 5

# Bad input
test trim-3.1 {a garbled threshold fails} -body {
    trim::choose {apply {{code} {return 1.1x}}}
} -returnCodes error -match glob -result {*not a threshold*}

test trim-3.2 {a missing netlist fails} -body {
    trim::deck "* header" [file join $here cases no_such_netlist.spice]
} -returnCodes error -match glob -result {*no netlist*}

# Linearity
test trim-4.1 {the largest step is found in mV} -body {
    format %.1f [trim::step_max {0.90 0.92 0.945 0.96}]
} -result 25.0

test trim-4.2 {the largest step is found in either order of steps} -body {
    format %.1f [trim::step_max {0.90 0.925 0.935 0.95}]
} -result 25.0

test trim-4.3 {a falling threshold fails} -body {
    trim::step_max {0.90 0.92 0.91}
} -returnCodes error -match glob -result {*falls from code 1 to 2*}

test trim-4.4 {a garbled threshold fails} -body {
    trim::step_max {0.90 none 0.94}
} -returnCodes error -match glob -result {*not a threshold*}

test trim-4.5 {the ratio error is the worst code, in percent} -body {
    format %.2f [trim::ratio_error {1.0 1.1} {1.091 1.2111} 1.091]
} -result 0.92

test trim-4.6 {the ratio error is the worst code in the other order} -body {
    format %.2f [trim::ratio_error {1.1 1.0} {1.2111 1.091} 1.091]
} -result 0.92

test trim-4.7 {a clamp below its rise is an error of its own sign} -body {
    format %.1f [trim::ratio_error {1.0} {1.0} 1.091]
} -result 8.3

test trim-4.8 {unequal lists fail} -body {
    trim::ratio_error {1.0 1.1} {1.091} 1.091
} -returnCodes error -match glob -result {*2 rising and 1 clamp*}

test trim-5.1 {a run builds its deck from a control procedure of the trim namespace} -setup {
    rename spice::run spice::run_real
    proc spice::run {dir name deck} {
        return [dict create deck $deck]
    }
} -body {
    set deck [dict get [trim::simulate [tcltest::temporaryDirectory] rise_8 "* cells" \
        [list control 8 rise]] deck]
    list [string match "\* cells\n.control*" $deck] [regexp {alterparam code=8} $deck] \
        [regexp {tran 1u \S+ 0 5u uic} $deck]
} -cleanup {
    rename spice::run {}
    rename spice::run_real spice::run
} -result {1 1 1}

cleanupTests
