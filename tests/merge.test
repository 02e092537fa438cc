# ============================================================================
# merge.test  Tests of the extracted-netlist device merge
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. layout merge_devices.tcl]

proc case_text {name} {
    set channel [open [file join $::here cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

proc mos_lines {text} {
    lmap line [split $text \n] {
        if {![string match -nocase x* $line] || ![string match *sg13_* $line]} continue
        set line
    }
}

# Folding
test merge-1.1 {three equal fingers, one turned and one continued, become m=3} -body {
    lassign [merge::fold [case_text merge_fingers.spice]] text summary
    list [mos_lines $text] $summary
} -result {{{X1 A G B VSS sg13_lv_nmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.13u m=3} {X4 A G B VSS sg13_lv_nmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.26u}} {dropped 1 devices 5 kept 2}}

test merge-1.2 {capacitors and other lines pass unchanged and in order} -body {
    lassign [merge::fold [case_text merge_fingers.spice]] text
    lmap line [split $text \n] {
        if {[string match X* $line] && [string match *sg13_* $line]} continue
        set line
    }
} -result {{* three fingers, one of them turned, a dummy and a longer device} {.subckt cell A B G VSS} {X6 A VSS cap_cmim l=7u w=7u} {C1 A VSS 1e-15} {.ends cell} {}}

test merge-1.3 {a turned device with unequal junctions stays apart} -body {
    lassign [merge::fold [case_text merge_uneven.spice]] text summary
    list [llength [mos_lines $text]] [lindex [mos_lines $text] 0] $summary
} -result {2 {X1 A G B VSS sg13_hv_pmos ad=2p pd=10u as=1p ps=5u w=5u l=0.45u m=2} {dropped 0 devices 3 kept 2}}

test merge-1.4 {a device on four different nets is no dummy} -body {
    lassign [merge::fold ".subckt c A B G S\nX1 A G S B sg13_lv_pmos w=1u l=1u\n.ends c\n"] text summary
    list [mos_lines $text] $summary
} -result {{{X1 A G S B sg13_lv_pmos w=1u l=1u}} {dropped 0 devices 1 kept 1}}

# Faulty input
test merge-2.1 {a subcircuit without .ends fails} -body {
    merge::fold [case_text merge_open.spice]
} -returnCodes error -match glob -result {*no .ends*}

test merge-2.2 {a netlist without a subcircuit fails} -body {
    merge::fold "* nothing here\nX1 A G B VSS sg13_lv_nmos w=1u l=1u\n"
} -returnCodes error -match glob -result {*no .subckt*}

test merge-2.3 {a garbled parameter fails} -body {
    merge::fold ".subckt c A G B\nX1 A G B B sg13_lv_nmos w=1u l\n.ends c\n"
} -returnCodes error -match glob -result {*unreadable parameter 'l'*}

test merge-2.4 {a device that already has m fails} -body {
    merge::fold ".subckt c A G B\nX1 A G B B sg13_lv_nmos w=1u l=1u m=2\n.ends c\n"
} -returnCodes error -match glob -result {*already multiplied*}

test merge-2.5 {a missing netlist fails} -body {
    merge::main [file join $here cases no_such.spice] [file join [temporaryDirectory] out.spice]
} -returnCodes error -match glob -result {*no extracted netlist*}

cleanupTests
