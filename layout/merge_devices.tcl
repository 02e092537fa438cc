# ============================================================================
# merge_devices.tcl  Extracted netlist with null dummies and parallel fingers folded
# ============================================================================
# Usage: tclsh layout/merge_devices.tcl EXTRACTED.spice OUT.spice
#
# A dummy whose drain, gate, source and body are one net carries no current
# and holds no charge, and equal fingers on the same nets are one device with
# m. Both change nothing in a simulation, but each PSP instance costs a model
# evaluation at every RF step.

namespace eval merge {}

# Kit MOS models; their lines are X name d g s b model params
proc merge::is_mos {model} {
    regexp -nocase {^sg13_(lv|hv)_(nmos|pmos)$} $model
}

# Netlist text with continuation lines joined to the line above
proc merge::joined_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Parameters as a sorted dict; a token that is no name=value fails
proc merge::params {tokens line} {
    set params [dict create]
    foreach token $tokens {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $token -> name value]} {
            error "unreadable parameter '$token' in: $line"
        }
        dict set params [string tolower $name] $value
    }
    return [lsort -stride 2 -index 0 $params]
}

# Source and drain may be exchanged only where their junctions are equal
proc merge::symmetric {params} {
    foreach {a b} {ad as pd ps} {
        set va [expr {[dict exists $params $a] ? [dict get $params $a] : ""}]
        set vb [expr {[dict exists $params $b] ? [dict get $params $b] : ""}]
        if {$va ne $vb} { return 0 }
    }
    return 1
}

# Returns the folded text and a summary {dropped N devices N kept N}
proc merge::fold {text} {
    set out {}
    set in_subckt 0
    set subckts 0
    set dropped 0
    set devices 0
    set kept 0
    foreach line [joined_lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]

        # subcircuit bounds
        if {$first eq ".subckt"} {
            if {$in_subckt} { error "nested .subckt: $line" }
            set in_subckt 1
            incr subckts
            set groups [dict create]
            set order {}
        } elseif {$first eq ".ends"} {
            if {!$in_subckt} { error ".ends without .subckt" }
            set in_subckt 0
            foreach key $order {
                lassign [dict get $groups $key] index count words_kept
                set folded [join $words_kept]
                if {$count > 1} { append folded " m=$count" }
                lset out $index $folded
                incr kept
            }
        }

        # kit MOS devices
        if {$in_subckt && [string match x* $first] && [llength $words] >= 6 \
                && [is_mos [lindex $words 5]]} {
            lassign $words name drain gate source body model
            set params [params [lrange $words 6 end] $line]
            incr devices
            if {$drain eq $gate && $gate eq $source && $source eq $body} {
                incr dropped
                continue
            }
            if {[dict exists $params m]} {
                error "device already multiplied: $line"
            }
            set ends [list $drain $source]
            if {[symmetric $params]} { set ends [lsort $ends] }
            set key [list [string tolower $model] $gate $body $ends $params]
            if {[dict exists $groups $key]} {
                dict set groups $key [lreplace [dict get $groups $key] 1 1 \
                    [expr {[lindex [dict get $groups $key] 1] + 1}]]
            } else {
                dict set groups $key [list [llength $out] 1 $words]
                lappend order $key
                lappend out {}
            }
            continue
        } elseif {$in_subckt && [string match x* $first] && [llength $words] < 6 \
                && [llength $words] > 1 && [is_mos [lindex $words end]]} {
            error "device line with too few nets: $line"
        }
        lappend out $line
    }
    if {$in_subckt} { error "no .ends after the last .subckt" }
    if {$subckts == 0} { error "no .subckt in the netlist" }
    return [list [join $out \n] [list dropped $dropped devices $devices kept $kept]]
}

proc merge::main {in_path out_path} {
    if {![file readable $in_path]} { error "no extracted netlist: $in_path" }
    set channel [open $in_path]
    set text [read $channel]
    close $channel
    lassign [fold $text] folded summary
    set channel [open $out_path w]
    puts -nonewline $channel $folded
    close $channel
    dict with summary {
        puts "[file tail $in_path]: $devices MOS lines, $dropped null dummies\
            dropped, $kept devices written"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh merge_devices.tcl EXTRACTED.spice OUT.spice"
        exit 2
    }
    if {[catch {merge::main {*}$argv} message]} {
        puts stderr "merge_devices: $message"
        exit 1
    }
}
