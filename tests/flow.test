# ============================================================================
# flow.test  Tests of the flow report parser
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib flowreport.tcl]

proc case_text {name} {
    flowreport::read_text [file join $::here cases $name] test
}

# Route log
test flow-1.1 {last violation count of the router is taken} -body {
    flowreport::violations [case_text flow_route.log]
} -result 0

test flow-1.2 {a count left after the last pass is reported} -body {
    flowreport::violations "Number of violations = 0.\nNumber of violations = 7."
} -result 7

test flow-1.3 {a log without a count fails} -body {
    flowreport::violations "\[INFO DRT-0198\] Complete detail routing.\n"
} -returnCodes error -match glob -result {*no violation count*}

test flow-1.4 {a garbled count fails} -body {
    flowreport::violations "Number of violations = many."
} -returnCodes error -match glob -result {*unreadable violation count*}

test flow-1.5 {a missing log fails} -body {
    flowreport::read_text [file join $::here cases no_such.log] route
} -returnCodes error -match glob -result {*no route report*}

# Timing report
test flow-2.1 {worst of setup and hold at each corner} -body {
    flowreport::slacks [case_text flow_timing.rpt] {slow fast}
} -result {slow 0.183 fast -0.042}

test flow-2.2 {the order of the lines does not matter} -body {
    set lines [lreverse [split [string trim [case_text flow_timing.rpt]] \n]]
    flowreport::slacks [join $lines \n] {slow fast}
} -result {slow 0.183 fast -0.042}

test flow-2.3 {setup worse than hold is taken} -body {
    flowreport::slacks "slack slow setup -1.5\nslack slow hold 2.0" slow
} -result {slow -1.5}

test flow-2.4 {a missing hold line fails} -body {
    flowreport::slacks "slack slow setup 1.0\nslack fast setup 1.0\nslack fast hold 1.0" {slow fast}
} -returnCodes error -match glob -result {*no hold slack at corner slow*}

test flow-2.5 {a garbled line fails} -body {
    flowreport::slacks "slack slow setup 1.0\nslack slow hold INF ns" slow
} -returnCodes error -match glob -result {*unreadable timing line*}

test flow-2.6 {an empty report fails} -body {
    flowreport::slacks "" slow
} -returnCodes error -match glob -result {*no setup slack at corner slow*}

cleanupTests
