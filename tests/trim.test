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

# Decks and control blocks
test trim-6.1 {the core deck carries the clamp, the switch and the rated load} -body {
    set deck [trim::deck "* header" [file join $here cases header_tt.spice] core]
    list [regexp {xclamp vstore vref tap_clamp ibclamp bgood pd bleed clamping 0 clamp} $deck] \
        [regexp {rvout vout 0 100k} $deck] [regexp {xclampbias} $deck]
} -result {1 1 0}

test trim-6.2 {the stand-in deck carries the diode and no clamp} -body {
    set deck [trim::deck "* header" [file join $here cases header_tt.spice]]
    list [regexp {xclampbias ibclamp ibclamp} $deck] [regexp {xclamp } $deck]
} -result {1 0}

test trim-6.3 {an unknown load fails} -body {
    trim::deck "* header" [file join $here cases header_tt.spice] diode
} -returnCodes error -match glob -result {*standin or core*}

test trim-6.4 {levels replace the profile of one deck only} -body {
    set deck [trim::deck "* header" [file join $here cases header_tt.spice] standin \
        {hold_level 1.0 top_level 1.2}]
    list [regexp {pwl\(0 0 20u 1.0 0.0006 1.0 0.0007 1.03 0.00636667 1.2 } $deck] $trim::hold_level
} -result {1 0.95}

test trim-6.5 {a search run stops past PGOOD's rise at the top's time} -body {
    set text [trim::control 8 rise 5u]
    list [regexp {stop when v\(pgood\) > 0\.85} $text] [regexp {tran 1u 0.0082 0 5u uic} $text]
} -result {1 1}

test trim-6.6 {a two-ramp run stops once PGOOD has fallen after the top} -body {
    set text [trim::control 8 both 5u {} {} {hold_level 1.0 top_level 1.17}]
    list [regexp {stop when time > 0.00536667 when v\(pgood\) < 0\.20} $text] \
        [regexp {tran 1u 0.0133333 0 5u uic} $text] [regexp {fall=1} $text]
} -result {1 1 1}

# Profile
test trim-7.1 {the slow ramps run at 30 uV/us between fast segments ten times quicker} -body {
    set profile [trim::profile]
    lassign [lrange [dict get $profile pwl] 4 end] t1 v1 t2 v2 t3 v3 t4 v4 t5 v5
    list [format %.0f [expr {($v2 - $v1) / ($t2 - $t1)}]] \
        [format %.1f [expr {($v3 - $v2) / ($t3 - $t2)}]] \
        [format %.0f [expr {($v3 - $v4) / ($t4 - $t3)}]] \
        [format %.1f [expr {($v4 - $v5) / ($t5 - $t4)}]]
} -result {300 30.0 300 30.0}

test trim-7.2 {the top's time ends the slow up ramp} -body {
    dict get [trim::profile] top_time
} -result 0.0082

test trim-7.3 {levels out of order fail} -body {
    trim::profile {rise_from 1.3}
} -returnCodes error -match glob -result {*out of order*}

test trim-7.4 {a fall start below the low level fails} -body {
    trim::profile {fall_from 0.8}
} -returnCodes error -match glob -result {*out of order*}

cleanupTests
