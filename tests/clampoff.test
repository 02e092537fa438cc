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

cleanupTests
