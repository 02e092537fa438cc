# ============================================================================
# clampoff.tcl  Clamp level at 300 uA after the 27 C trim
# ============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {spice trim} {
    source [file join $root benches lib $library.tcl]
}

namespace eval clampoff {
    variable feed      300e-6
    variable start     1.15
    variable settle    0.02
    variable min_share 0.8
    variable max_share 1.25
    variable level     1.25
    variable rfeed     11e3
    variable steps     {0.5u 0.1u 0.05u 0.025u}
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

# The detector is instantiated first and from the same netlist as in the
# trim search, so that it draws the same mismatch from the same seed.
proc clampoff::deck {header netlist code {step 0.1u}} {
    variable feed
    variable start
    variable level
    variable rfeed
    global root
    set lines [list "* rivwake clamp level at 300 uA, trim code $code" $header]
    # Backward Euler: second-order gear stopped in half the runs at the
    # 0.5 us first step while the comparator decided. The level is read
    # from a settled store, which the first-order method does not bias.
    lappend lines ".option abstol=1e-14 maxord=1" \
        ".include $netlist" \
        ".include [file join $root spice detector.spice]" \
        ".include [file join $root spice clamp.spice]" \
        "xdet vstore trim0 trim1 trim2 trim3 pd pgood vref tap_clamp ibclamp bgood 0 detector" \
        "xclamp vstore vref tap_clamp ibclamp bgood pd bleed clamping 0 clamp" \
        "xswitch vstore pd pgood vout 0 loadswitch" \
        "cvout vout 0 20p" \
        "rpd pd 0 1k" \
        "rbleed bleed 0 1k" \
        "xflagload clamping 0 cparasitic C=5f"
    foreach bit {0 1 2 3} {
        set rail [expr {($code >> $bit) & 1 ? "vstore" : "0"}]
        lappend lines "rtie$bit trim$bit $rail 1k"
    }

    # 1.15 V on 1 nF in 300 us, and the feed source follows it so that its
    # rppd carries nothing. At 1 ms the source steps in 20 us to give the
    # feed at 1.25 V through 11 kOhm, the rppd's value at wcs, so every
    # corner sinks the feed or more. A faster precharge trips the edge
    # booster as bias-good rises, and some mismatch samples then stopped
    # with 'timestep too small' near 0.4 V.
    set charge [expr {$start * 1e-9 / 300e-6}]
    set source [expr {$level + $feed * $rfeed}]
    lappend lines "cstore vstore 0 1n" \
        "ipre 0 vstore pwl(0 0 1u $charge 300u $charge 301u 0)" \
        "vfeed feed 0 pwl(0 0 300u $start 1m $start 1.02m $source)" \
        "xrfeed feed vstore 0 rppd w=2u l=77u b=0 m=1"

    lappend lines ".control" \
        "save v(vstore) v(bgood) @n.xclamp.xmcl.nsg13_hv_nmos\[ids\]" \
        "tran 0.1u 1.2m 0 $step" \
        "meas tran early avg v(vstore) from=1.14m to=1.17m" \
        "meas tran late avg v(vstore) from=1.17m to=1.2m" \
        "meas tran sink avg @n.xclamp.xmcl.nsg13_hv_nmos\[ids\] from=1.17m to=1.2m" \
        "meas tran bgood_end find v(bgood) at=1.2m"
    foreach name {early late sink bgood_end} {
        lappend lines "echo \"@@ $name \$&$name\""
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# ----------------------------------------------------------------------------
# Figure
# ----------------------------------------------------------------------------

# Clamp level from one run: the higher of the two windows, once the level
# has settled, the reference is up and MCL carries the feed.
proc clampoff::level {figures} {
    variable feed
    variable settle
    variable min_share
    variable max_share
    foreach name {early late sink bgood_end} {
        set value [spice::figure $figures $name]
        if {![string is double -strict $value]} {
            error "clampoff: '$name' is '$value', not a number"
        }
        set $name $value
    }
    if {abs($late - $early) > $settle} {
        error "clampoff: VSTORE moved from $early to $late V, not settled"
    }
    if {$bgood_end < 0.5 * $late} {
        error "clampoff: BGOOD at $bgood_end V, the reference is down"
    }
    if {$sink < $min_share * $feed || $sink > $max_share * $feed} {
        error "clampoff: MCL carries $sink A of the $feed A feed"
    }
    return [expr {max($early, $late)}]
}

# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

# ngspice stops now and then with 'timestep too small' where PGOOD rises
# during the precharge, and a smaller maximum step gets past the same point,
# so a run that stops is repeated at smaller steps before the bench fails.
# The settled level at a 0.5 us step equals that at 0.1 us to 1 uV.
proc clampoff::simulate {dir header netlist code} {
    variable steps
    spice::retry $dir clampoff $steps \
        [list clampoff::deck $header $netlist $code] "clampoff:"
}

proc clampoff::main {} {
    foreach key {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists ::env($key)]} {
            error "clampoff: $key is not set"
        }
    }
    set dir $::env(SIGNOFF_DIR)
    set netlist $::env(SIGNOFF_NETLIST)
    set code [trim::search [spice::header $::env(SIGNOFF_HEADER) 27] $netlist \
        [file join $dir trim]]
    set figures [simulate $dir [spice::header $::env(SIGNOFF_HEADER)] $netlist $code]
    puts "trim_code = $code"
    puts "vstore_v = [level $figures]"
}

if {[info script] eq $::argv0} {
    if {[catch clampoff::main message]} {
        puts stderr $message
        exit 1
    }
}
