# ============================================================================
# powerup.test  Tests of the cold-start figures
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib spice.tcl]
source [file join $here .. benches lib powerup.tcl]

proc run_figures {early late sink bgood} {
    spice::parse "@@ early $early\n@@ late $late\n@@ sink $sink\n@@ bgood_end $bgood"
}

# Clamp level, known answers
test powerup-1.1 {a settled level is returned} -body {
    powerup::level [run_figures 1.2480 1.2485 2.9e-4 1.248]
} -result 1.2485

test powerup-1.2 {the higher window is kept, early first} -body {
    powerup::level [run_figures 1.2530 1.2490 2.9e-4 1.249]
} -result 1.253

test powerup-1.3 {the higher window is kept, late first} -body {
    powerup::level [run_figures 1.2490 1.2530 2.9e-4 1.253]
} -result 1.253

test powerup-1.4 {a feed up to a quarter high is accepted} -body {
    powerup::level [run_figures 1.2480 1.2481 3.6e-4 1.248]
} -result 1.2481

# Runs that give no level
test powerup-2.1 {half the feed in MCL fails} -body {
    powerup::level [run_figures 1.248 1.248 1.5e-4 1.248]
} -returnCodes error -match glob -result {*MCL carries*}

test powerup-2.2 {MCL carrying far more than the feed fails} -body {
    powerup::level [run_figures 1.248 1.248 4.2e-4 1.248]
} -returnCodes error -match glob -result {*MCL carries*}

test powerup-2.3 {a level still moving fails} -body {
    powerup::level [run_figures 1.20 1.26 2.9e-4 1.26]
} -returnCodes error -match glob -result {*not settled*}

test powerup-2.4 {a reference that is down fails} -body {
    powerup::level [run_figures 1.248 1.248 2.9e-4 0.01]
} -returnCodes error -match glob -result {*reference is down*}

test powerup-2.5 {a missing window fails} -body {
    powerup::level [spice::parse "@@ early 1.248\n@@ sink 2.9e-4\n@@ bgood_end 1.2"]
} -returnCodes error -match glob -result {*no 'late'*}

test powerup-2.6 {a garbled figure line fails} -body {
    powerup::level [spice::parse "@@ early 1.248\n@@ late failed\n@@ sink 2.9e-4"]
} -returnCodes error -match glob -result {*unreadable*}

# First rise
test powerup-3.1 {the rise is VSTORE at PGOOD's first rise} -body {
    powerup::rise [spice::parse "@@ peak 1.21\n@@ rise 1.1042"]
} -result 1.1042

test powerup-3.2 {a PGOOD that never rose fails with the store's peak} -body {
    powerup::rise [spice::parse "@@ peak 0.7012"]
} -returnCodes error -match glob -result {*did not rise, VSTORE peaked at 0.7012 V*}

test powerup-3.3 {a feed is labelled in whole uA} -body {
    list [powerup::label 10e-6] [powerup::label 94e-6] [powerup::label 2e-5]
} -result {10u 94u 20u}

# Figures of one sample, from canned runs
test powerup-4.1 {a stalled store keeps its VOUT and clamp figures and names the missing rise} -setup {
    rename powerup::simulate powerup::simulate_real
    proc powerup::simulate {dir name build} {
        spice::parse "@@ peak 0.70\n@@ vout 0\n@@ early 1.248\n@@ late 1.2481\n@@ sink 3.1e-4\n@@ bgood_end 1.248"
    }
} -body {
    lassign [powerup::vout_figures /no/dir "* header" /no/cells.spice 8] figures problems
    list [dict get $figures vout_v] [dict get $figures clamp_v] [dict exists $figures rise_20u_v] \
        [string match "rise_20u_v: *did not rise*" [lindex $problems 0]]
} -cleanup {
    rename powerup::simulate {}
    rename powerup::simulate_real powerup::simulate
} -result {0.0000 1.2481 0 1}

test powerup-4.2 {each feed's rise is named by its current} -setup {
    rename powerup::simulate powerup::simulate_real
    proc powerup::simulate {dir name build} {
        if {$name eq "rise_45u"} {
            return [spice::parse "@@ peak 0.90"]
        }
        spice::parse "@@ peak 1.2\n@@ rise 1.10"
    }
} -body {
    lassign [powerup::rise_figures /no/dir "* header" /no/cells.spice 8 {10e-6 45e-6 94e-6}] \
        figures problems
    list [dict keys $figures] [llength $problems] [string match "rise_45u_v:*" [lindex $problems 0]]
} -cleanup {
    rename powerup::simulate {}
    rename powerup::simulate_real powerup::simulate
} -result {{rise_10u_v rise_94u_v} 1 1}

# Decks
test powerup-5.1 {trim code 9 ties bits 0 and 3 high} -body {
    set deck [powerup::rise_deck "* header" [file join $here cases header_tt.spice] 9 10e-6 0.5u]
    lsort [regexp -all -inline {rtie\d trim\d \S+} $deck]
} -result {{rtie0 trim0 vstore} {rtie1 trim1 0} {rtie2 trim2 0} {rtie3 trim3 vstore}}

test powerup-5.2 {the VOUT run steps to the clamp feed after the VOUT window} -body {
    set deck [powerup::vout_deck "* header" [file join $here cases header_tt.spice] 8 0.5u]
    list [regexp {ifeed 0 vstore pwl\(0 0 1u 2e-05 0.001 2e-05 0.00102 0.00032\)} $deck] \
        [regexp {meas tran vout_avg avg v\(vout\) from=0.0009 to=0.001} $deck] \
        [regexp {tran 0.1u 0.0012 0 0.5u} $deck] [regexp {stop when} $deck]
} -result {1 1 1 0}

test powerup-5.3 {a rise run stops past PGOOD's rise} -body {
    set deck [powerup::rise_deck "* header" [file join $here cases header_tt.spice] 8 94e-6 0.5u]
    list [regexp {ifeed 0 vstore pwl\(0 0 1u 9.4e-05\)} $deck] [regexp {stop when v\(pgood\) > 0.9} $deck]
} -result {1 1}

test powerup-5.4 {a missing netlist fails} -body {
    powerup::rise_deck "* header" /no/such/cells.spice 8 10e-6 0.5u
} -returnCodes error -match glob -result {*no netlist*}

cleanupTests
