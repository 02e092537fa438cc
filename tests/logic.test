# ============================================================================
# logic.test  Tests of the expected codes of the search bench
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib fit.tcl]
source [file join $here .. benches lib logic.tcl]

proc case_defaults {} {
    set file [open [file join $::here cases model_params.va]]
    set text [read $file]
    close $file
    logic::model_defaults $text
}

# Model defaults
test logic-1.1 {defaults are read from the model text} -body {
    set defaults [case_defaults]
    list [dict get $defaults g_open] [dict get $defaults trim] [dict get $defaults c_fixed]
} -result {120 8 90e-15}

test logic-1.2 {a model text without a needed default fails} -body {
    logic::model_defaults "parameter real g_open = 120;"
} -returnCodes error -match glob -result {*sets no default for c_fixed*}

# Accepted codes
set rising  {0 1e-6 2e-6 9e-6 13e-6 10.5e-6 0.5e-6 0}
set falling [lreverse $rising]

test logic-2.1 {codes within a quarter of the best are accepted} -body {
    logic::accepted $rising 3 20e-6
} -result {4 5}

test logic-2.2 {the mirrored currents give the mirrored codes} -body {
    logic::accepted $falling 3 20e-6
} -result {2 3}

test logic-2.3 {a code 30 % below the best is refused} -body {
    logic::accepted {0 0 0 9.1e-6 13e-6 0 0 0} 3 20e-6
} -result 4

test logic-2.4 {below the working range MATCH_PIN is accepted too} -body {
    logic::accepted {0 0 0 1e-6 2e-6 0 0 0} 3 20e-6
} -result {3 4}

test logic-2.5 {above the bleed every code near the bleed is accepted} -body {
    logic::accepted {0 0 0 12e-6 30e-6 26e-6 7.5e-6 0} 3 20e-6
} -result {4 5}

test logic-2.5a {the same currents in the other order} -body {
    logic::accepted {0 7.5e-6 26e-6 30e-6 12e-6 0 0 0} 4 20e-6
} -result {2 3}

test logic-2.6 {every code below its load accepts only MATCH_PIN} -body {
    logic::accepted {-1e-6 -2e-6 -1e-6 -3e-6 -1e-6 -2e-6 -5e-6 -4e-6} 6 20e-6
} -result 6

test logic-2.7 {seven currents fail} -body {
    logic::accepted {0 1e-6 2e-6 9e-6 13e-6 10.5e-6 0.5e-6} 3 20e-6
} -returnCodes error -match glob -result {*7 excess currents*}

test logic-2.8 {a garbled current fails} -body {
    logic::accepted {0 1e-6 2e-6 9e-6 oops 10.5e-6 0.5e-6 0} 3 20e-6
} -returnCodes error -match glob -result {*'oops' is not a current*}

test logic-2.9 {a code outside the bank fails} -body {
    logic::accepted $rising 8 20e-6
} -returnCodes error -match glob -result {*not a bank code*}

# Excess currents from the model's equations
test logic-3.1 {the clamp level follows the trim} -body {
    format %.4f [logic::clamp_level [dict merge [case_defaults] {trim 10}]]
} -result 1.2466

test logic-3.2 {the best code at 2.45 GHz and -10 dBm is 4, with 8.2 and 12.3 uA} -body {
    set params [dict merge [case_defaults] {g_open 168.5 pin_dbm -10 freq 2.45e9}]
    set excesses [logic::excesses $params none]
    list [lsearch -exact $excesses [tcl::mathfunc::max {*}$excesses]] \
        [format %.1f [expr {1e6 * [lindex $excesses 3]}]] \
        [format %.1f [expr {1e6 * [lindex $excesses 4]}]]
} -result {4 8.2 12.3}

test logic-3.3 {a VOUT load takes its current from every code} -body {
    set params [dict merge [case_defaults] {g_open 168.5 pin_dbm -10 freq 2.45e9}]
    set open   [logic::excesses $params none]
    set loaded [logic::excesses $params 240e3]
    format %.2f [expr {1e6 * ([lindex $open 4] - [lindex $loaded 4])}]
} -result 4.98

test logic-3.4 {a load that is not a resistance fails} -body {
    logic::excesses [dict merge [case_defaults] {pin_dbm -10 freq 2.45e9}] 0
} -returnCodes error -match glob -result {*not a resistance*}

# MATCH levels to a code
test logic-4.1 {levels are read LSB first} -body {
    list [logic::code {1.2 0 0} 1.2] [logic::code {0 0 1.19} 1.2] [logic::code {1.2 1.2 0.01} 1.2]
} -result {1 4 3}

test logic-4.2 {a level between the rails fails} -body {
    logic::code {1.2 0.6 0} 1.2
} -returnCodes error -match glob -result {*between the rails*}

test logic-4.3 {two levels fail} -body {
    logic::code {1.2 0} 1.2
} -returnCodes error -match glob -result {*2 MATCH levels*}

cleanupTests
