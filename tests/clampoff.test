# ============================================================================
# clampoff.test  Tests of the clamp level measurement
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches clampoff.tcl]

proc run_figures {early late sink bgood} {
    spice::parse "@@ early $early\n@@ late $late\n@@ sink $sink\n@@ bgood_end $bgood"
}

# Known answers
test clampoff-1.1 {a settled level is returned} -body {
    clampoff::level [run_figures 1.2480 1.2485 2.9e-4 1.248]
} -result 1.2485

test clampoff-1.2 {the higher window is kept, early first} -body {
    clampoff::level [run_figures 1.2530 1.2490 2.9e-4 1.249]
} -result 1.253

test clampoff-1.3 {the higher window is kept, late first} -body {
    clampoff::level [run_figures 1.2490 1.2530 2.9e-4 1.253]
} -result 1.253

test clampoff-1.4 {a feed up to a quarter high through the wcs-sized rppd is accepted} -body {
    clampoff::level [run_figures 1.2480 1.2481 3.6e-4 1.248]
} -result 1.2481

# Runs that give no level
test clampoff-2.1 {half the feed in MCL fails} -body {
    clampoff::level [run_figures 1.248 1.248 1.5e-4 1.248]
} -returnCodes error -match glob -result {*MCL carries*}

test clampoff-2.6 {MCL carrying far more than the feed fails} -body {
    clampoff::level [run_figures 1.248 1.248 4.2e-4 1.248]
} -returnCodes error -match glob -result {*MCL carries*}

test clampoff-2.2 {a level still moving fails} -body {
    clampoff::level [run_figures 1.20 1.26 2.9e-4 1.26]
} -returnCodes error -match glob -result {*not settled*}

test clampoff-2.3 {a reference that is down fails} -body {
    clampoff::level [run_figures 1.248 1.248 2.9e-4 0.01]
} -returnCodes error -match glob -result {*reference is down*}

test clampoff-2.4 {a missing window fails} -body {
    clampoff::level [spice::parse "@@ early 1.248\n@@ sink 2.9e-4\n@@ bgood_end 1.2"]
} -returnCodes error -match glob -result {*no 'late'*}

test clampoff-2.5 {a garbled figure line fails} -body {
    clampoff::level [spice::parse "@@ early 1.248\n@@ late failed\n@@ sink 2.9e-4"]
} -returnCodes error -match glob -result {*unreadable*}

# Deck
test clampoff-3.1 {trim code 9 ties bits 0 and 3 high} -body {
    set deck [clampoff::deck "* header" /no/cells.spice 9]
    lsort [regexp -all -inline {rtie\d trim\d \S+} $deck]
} -result {{rtie0 trim0 vstore} {rtie1 trim1 0} {rtie2 trim2 0} {rtie3 trim3 vstore}}

test clampoff-3.2 {the detector comes before the clamp} -body {
    set deck [clampoff::deck "* header" /no/cells.spice 8]
    expr {[string first "xdet " $deck] < [string first "xclamp " $deck]}
} -result 1

test clampoff-3.3 {the feed comes through rppd, not from a current source} -body {
    set deck [clampoff::deck "* header" /no/cells.spice 8]
    list [regexp {xrfeed feed vstore 0 rppd} $deck] [regexp -line {^ifeed } $deck]
} -result {1 0}

test clampoff-3.4 {the feed source gives 300 uA at 1.25 V through 11 kOhm} -body {
    set deck [clampoff::deck "* header" /no/cells.spice 8]
    regexp {1\.02m (\S+)\)} $deck -> source
    format %.3f $source
} -result 4.550

test clampoff-3.5 {the deck runs at the maximum step it is given} -body {
    set deck [clampoff::deck "* header" /no/cells.spice 8 0.05u]
    regexp -inline {tran \S+ \S+ 0 \S+} $deck
} -result {{tran 0.1u 1.2m 0 0.05u}}

test clampoff-4.1 {a run that fails without stopping is not repeated} -setup {
    set dir [file join [tcltest::temporaryDirectory] clampoff_fail]
    file mkdir $dir
    set file [open [file join $dir clampoff.log] w]
    puts $file "Error: no such model"
    close $file
    rename spice::run spice::run_real
    proc spice::run {dir name deck} {
        incr ::runs
        error "spice: ngspice failed"
    }
    set ::runs 0
} -body {
    list [catch {clampoff::simulate $dir "* header" /no/cells.spice 8} message] \
        $message $::runs
} -cleanup {
    rename spice::run {}
    rename spice::run_real spice::run
    file delete -force $dir
} -result {1 {spice: ngspice failed} 1}

test clampoff-4.2 {a run that stops at every step fails after four tries} -setup {
    set dir [file join [tcltest::temporaryDirectory] clampoff_stop]
    file mkdir $dir
    set file [open [file join $dir clampoff.log] w]
    puts $file "doAnalyses: TRAN:  Timestep too small; time = 3e-4"
    close $file
    rename spice::run spice::run_real
    proc spice::run {dir name deck} {
        regexp {tran \S+ \S+ 0 (\S+)} $deck -> step
        lappend ::tried $step
        error "spice: ngspice failed"
    }
    set ::tried {}
} -body {
    list [catch {clampoff::simulate $dir "* header" /no/cells.spice 8} message] \
        $message $::tried
} -cleanup {
    rename spice::run {}
    rename spice::run_real spice::run
    file delete -force $dir
} -result {1 {clampoff: stopped at every maximum step (0.5u 0.1u 0.05u 0.025u)} {0.5u 0.1u 0.05u 0.025u}}

test clampoff-4.3 {a run that stops once is repeated at the next step} -setup {
    set dir [file join [tcltest::temporaryDirectory] clampoff_retry]
    file mkdir $dir
    set file [open [file join $dir clampoff.log] w]
    puts $file "doAnalyses: TRAN:  Timestep too small; time = 3e-4"
    close $file
    rename spice::run spice::run_real
    proc spice::run {dir name deck} {
        regexp {tran \S+ \S+ 0 (\S+)} $deck -> step
        if {$step eq "0.5u"} {
            error "spice: ngspice failed"
        }
        return [dict create late 1.25 step $step]
    }
} -body {
    dict get [clampoff::simulate $dir "* header" /no/cells.spice 8] step
} -cleanup {
    rename spice::run {}
    rename spice::run_real spice::run
    file delete -force $dir
} -result 0.1u

cleanupTests
