# ============================================================================
# spice.tcl  ngspice runs for the rivwake command benches
# ============================================================================

namespace eval spice {
    variable marker "@@"
}

proc spice::text {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# Kit header of the corner with its temperature replaced, for the 27 C searches
proc spice::header {path {temp ""}} {
    if {![file readable $path]} {
        error "spice: no header file '$path'"
    }
    set text [text $path]
    if {![regexp -line {^\.temp\s+\S+} $text]} {
        error "spice: header '$path' holds no .temp line"
    }
    if {$temp ne ""} {
        regsub -line {^\.temp\s+\S+} $text ".temp $temp" text
    }
    return $text
}

# ngspice reads .spiceinit from the run folder: the kit's OSDI devices and one
# thread a run.
proc spice::init {dir} {
    set osdi $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi
    set file [open [file join $dir .spiceinit] w]
    puts $file "set num_threads=1"
    puts $file "set ngbehavior=hsa"
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        puts $file "osdi '$osdi/$model.osdi'"
    }
    close $file
}

# Figures are echoed as '@@ name value' lines from the deck's control block
proc spice::parse {text} {
    variable marker
    set figures [dict create]
    foreach line [split $text \n] {
        if {[string first $marker $line] != 0} {
            continue
        }
        if {![regexp {^@@ ([A-Za-z_][A-Za-z0-9_]*) +(\S+)\s*$} $line -> name value]
                || ![regexp {^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$} $value]
                || ![string is double -strict $value]} {
            error "spice: unreadable figure line '$line'"
        }
        dict set figures $name $value
    }
    return $figures
}

# Runs the deck that build returns for each maximum step in turn, until one
# runs through. Only a stop with 'timestep too small' moves on to the next
# step; any other failure ends the bench. label names the run in messages.
proc spice::retry {dir name steps build label} {
    foreach step $steps {
        if {![catch {run $dir $name [{*}$build $step]} figures]} {
            return $figures
        }
        set log [file join $dir $name.log]
        if {![file readable $log]} {
            error $figures
        }
        if {![string match "*Timestep too small*" [text $log]]} {
            error $figures
        }
        puts stderr "$label stopped at a maximum step of $step"
    }
    error "$label stopped at every maximum step ($steps)"
}

proc spice::figure {figures name} {
    if {![dict exists $figures $name]} {
        error "spice: the run printed no '$name'"
    }
    dict get $figures $name
}

# One batch run in its own folder; a non-zero exit or an aborted transient
# stops the bench.
proc spice::run {dir name deck} {
    file mkdir $dir
    if {![file exists [file join $dir .spiceinit]]} {
        init $dir
    }
    set path [file join $dir $name.sp]
    set file [open $path w]
    puts $file $deck
    close $file

    set log [file join $dir $name.log]
    set start [clock milliseconds]
    set status [catch {
        exec sh -c "cd '$dir' && exec ngspice -b '$name.sp' > '$name.log' 2>&1"
    } message]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set text [text $log]
    if {$status} {
        error "spice: ngspice failed on $path: $message"
    }
    if {[regexp -line {^.*(timestep too small|simulation\(s\) aborted|Error:).*$} \
            $text line]} {
        error "spice: $path: $line"
    }
    puts stderr "spice: $name took $seconds s"
    return [parse $text]
}
