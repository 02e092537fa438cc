# ============================================================================
# core.tcl  Drawn core of rivwake: rectifier and match bank
# ============================================================================
# Run in Magic with the kit's rc file from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/core.tcl
# The GDS of each cell is written to build/layout/.

set out_dir [file normalize build/layout]
file mkdir $out_dir

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

# Magic's grid is 5 nm; every coordinate is snapped to it.
proc snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc area {x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
}

proc rect_paint {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

# Box centred on (x, y)
proc pad {layer x y half_w {half_h ""}} {
    if {$half_h eq ""} { set half_h $half_w }
    rect_paint $layer [expr {$x - $half_w}] [expr {$y - $half_h}] \
        [expr {$x + $half_w}] [expr {$y + $half_h}]
}

# Device from the kit's generator, centred on (x, y). The generator puts the
# lower left corner of the cell at the box, so the instance is moved after.
proc move_by {dx dy} {
    if {$dx > 0} { move e [snap $dx]um } elseif {$dx < 0} { move w [snap [expr {-$dx}]]um }
    if {$dy > 0} { move n [snap $dy]um } elseif {$dy < 0} { move s [snap [expr {-$dy}]]um }
}

proc device {kind name x y params {flips {}}} {
    area $x $y $x $y
    magic::gencell sg13g2::$kind $name {*}$params
    select cell $name
    foreach flip $flips { $flip }
    lassign [box values] x1 y1 x2 y2
    move_by [expr {$x - ($x1 + $x2) / 2.0}] [expr {$y - ($y1 + $y2) / 2.0}]
    select clear
}

# Stacked via from metal2 or metal3 up to metal5 or TopMetal1, 2 um square
proc stack {x y from to} {
    set layers {metal2 metal3 metal4 metal5 metal6}
    set vias   {via2 via3 via4 via5}
    set first [lsearch $layers $from]
    set last  [lsearch $layers $to]
    for {set i $first} {$i <= $last} {incr i} {
        pad [lindex $layers $i] $x $y 1.0
    }
    for {set i $first} {$i < $last} {incr i} {
        if {[lindex $vias $i] eq "via5"} {
            pad via5 $x $y 0.6
        } else {
            pad [lindex $vias $i] $x $y 0.8
        }
    }
}

proc port_label {name layer x y} {
    area $x $y $x $y
    label $name c $layer
}

proc pin_label {name layer x y index} {
    port_label $name $layer $x $y
    port make $index
}

# ----------------------------------------------------------------------------
# Rectifier stage
# ----------------------------------------------------------------------------
# Column pitch equals the PMOS nwell width, so the nwells of one stage merge
# and every device sits in its own guard ring (substrate or nwell tie).
set pitch    2.45
# Vias are drawn here, not by the generator: its gate via on the contact
# away from the gate buses would face the drain risers, and its source and
# drain vias run too close to the gate via.
set fet      {w 1.5 l 0.13 nf 1 guard 1 viagate 0 viasrc 0 viadrn 0}

# Cell-relative pin places of the generated single-finger device
set sd_x     0.255
set strip_w  0.13
set gate_y   0.97

# NMOS row at y0, PMOS row above it. Buses are metal3, 0.5 um wide at 1 um
# pitch: drains and sources below the NMOS and above the PMOS, gates between.
set pmos_dy  7.5
proc bus_y {y0 name} {
    global pmos_dy
    set table [dict create \
        vlo -3.5 inn_low -4.5 inp_low -5.5 vss -6.5 \
        inp_gate 2.5 inn_gate 3.5 \
        vhi [expr {$pmos_dy + 3.0}] inn_high [expr {$pmos_dy + 4.0}] \
        inp_high [expr {$pmos_dy + 5.0}]]
    return [expr {$y0 + [dict get $table $name]}]
}

proc hbus {y x1 x2} {
    rect_paint metal3 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
}

# Metal2 riser from a device pin at (x, y_pin) to a bus, with its via2
proc riser {x y_pin y_bus {half 0.13} {pin_end 0.15}} {
    set y1 [expr {min($y_pin, $y_bus)}]
    set y2 [expr {max($y_pin, $y_bus)}]
    set y1 [expr {$y1 == $y_pin ? $y1 - $pin_end : $y1 - 0.15}]
    set y2 [expr {$y2 == $y_pin ? $y2 + $pin_end : $y2 + 0.15}]
    rect_paint metal2 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    pad via2 $x $y_bus $half 0.15
}

proc pin_via {x y {half_w 0.13} {half_h 0.15}} {
    pad via1 $x $y $half_w $half_h
}

# Both gate contacts of a device get the metal1 that the generator draws
# with a gate via, for the minimum area and the via1 enclosure.
proc gate_pads {xc yc} {
    global gate_y
    foreach side {1 -1} {
        pad metal1 $xc [expr {$yc + $side * $gate_y}] 0.215 0.105
    }
}

# Dummy: drain, source and gate strapped to its own ring in metal1
proc tie_dummy {xc yc gate_dy} {
    rect_paint metal1 [expr {$xc - 0.845}] [expr {$yc - 0.2}] [expr {$xc - 0.125}] [expr {$yc + 0.2}]
    rect_paint metal1 [expr {$xc + 0.125}] [expr {$yc - 0.2}] [expr {$xc + 0.845}] [expr {$yc + 0.2}]
    set y_pad  [expr {$yc + $gate_dy * 0.865}]
    set y_ring [expr {$yc + $gate_dy * 1.42}]
    rect_paint metal1 [expr {$xc - 0.1}] [expr {min($y_pad, $y_ring)}] [expr {$xc + 0.1}] [expr {max($y_pad, $y_ring)}]
}

# One Kotani stage; rf_side says where the input straps end in their pads
proc stage {tag x0 y0 separate_vss rf_side} {
    global pitch fet sd_x gate_y pmos_dy
    set yp [expr {$y0 + $pmos_dy}]
    set x_left  [expr {$x0 - 1.0}]
    set x_right [expr {$x0 + 6 * $pitch + 1.0}]
    for {set k 0} {$k < 6} {incr k} { set xc($k) [expr {$x0 + $pitch / 2.0 + $k * $pitch}] }

    # NMOS row: dummy, M1, M2 (mirrored), dummy
    device sg13_lv_nmos ${tag}_nd0 $xc(1) $y0 $fet
    device sg13_lv_nmos ${tag}_n1  $xc(2) $y0 $fet
    device sg13_lv_nmos ${tag}_n2  $xc(3) $y0 $fet sideways
    device sg13_lv_nmos ${tag}_nd1 $xc(4) $y0 $fet
    foreach k {1 2 3 4} { gate_pads $xc($k) $y0 }
    tie_dummy $xc(1) $y0 1
    tie_dummy $xc(4) $y0 1

    # PMOS row, common centroid A B B A with dummies: A is M3, B is M4. The
    # row is upside down so that the generator's gate via faces the gate buses.
    device sg13_lv_pmos ${tag}_pd0 $xc(0) $yp $fet upsidedown
    device sg13_lv_pmos ${tag}_p3a $xc(1) $yp $fet upsidedown
    device sg13_lv_pmos ${tag}_p4a $xc(2) $yp $fet upsidedown
    device sg13_lv_pmos ${tag}_p4b $xc(3) $yp $fet {upsidedown sideways}
    device sg13_lv_pmos ${tag}_p3b $xc(4) $yp $fet {upsidedown sideways}
    device sg13_lv_pmos ${tag}_pd1 $xc(5) $yp $fet upsidedown
    foreach k {0 1 2 3 4 5} { gate_pads $xc($k) $yp }
    tie_dummy $xc(0) $yp -1
    tie_dummy $xc(5) $yp -1

    # buses
    set bus_x1 [expr {$x_left - 0.3}]
    set bus_x2 [expr {$x_right + 0.3}]
    foreach name {vlo inn_low inp_low inp_gate inn_gate vhi inn_high inp_high} {
        hbus [bus_y $y0 $name] $bus_x1 $bus_x2
    }
    if {$separate_vss} { hbus [bus_y $y0 vss] $bus_x1 $bus_x2 }

    # ring ties: a metal1 strip joins the rings of a row, via1 at each gap
    set ring_x1 [expr {$xc(1) - 0.845}]
    set ring_x2 [expr {$xc(4) + 0.845}]
    rect_paint metal1 $ring_x1 [expr {$y0 - 2.2}] $ring_x2 [expr {$y0 - 1.26}]
    set tie_bus [expr {$separate_vss ? "vss" : "vlo"}]
    foreach k {1 2 3} {
        set x [expr {$xc($k) + $pitch / 2.0}]
        pin_via $x [expr {$y0 - 1.8}] 0.2 0.2
        riser $x [expr {$y0 - 1.8}] [bus_y $y0 $tie_bus] 0.15
    }
    set ring_x1 [expr {$xc(0) - 0.845}]
    set ring_x2 [expr {$xc(5) + 0.845}]
    rect_paint metal1 $ring_x1 [expr {$yp + 1.26}] $ring_x2 [expr {$yp + 2.2}]
    foreach k {0 1 2 3 4} {
        set x [expr {$xc($k) + $pitch / 2.0}]
        pin_via $x [expr {$yp + 1.8}] 0.2 0.2
        riser $x [expr {$yp + 1.8}] [bus_y $y0 vhi] 0.15
    }

    # NMOS pins: M1 drain INN, gate INP; M2 mirrored, drain INP, gate INN
    foreach {k drain_side drain gate} {2 -1 inn_low inp_gate 3 1 inp_low inn_gate} {
        set xd [expr {$xc($k) + $drain_side * $sd_x}]
        set xs [expr {$xc($k) - $drain_side * $sd_x}]
        pin_via $xd $y0
        riser $xd $y0 [bus_y $y0 $drain]
        pin_via $xs $y0
        riser $xs $y0 [bus_y $y0 vlo]
        pin_via $xc($k) [expr {$y0 + $gate_y}] 0.1 0.1
        riser $xc($k) [expr {$y0 + $gate_y}] [bus_y $y0 $gate] 0.15 0.1
    }

    # PMOS pins, gates from the lower pad
    foreach {k drain_side drain gate} {1 -1 inn_high inp_gate 2 -1 inp_high inn_gate \
                                       3 1 inp_high inn_gate 4 1 inn_high inp_gate} {
        set xd [expr {$xc($k) + $drain_side * $sd_x}]
        set xs [expr {$xc($k) - $drain_side * $sd_x}]
        pin_via $xd $yp
        riser $xd $yp [bus_y $y0 $drain]
        pin_via $xs $yp
        riser $xs $yp [bus_y $y0 vhi]
        pin_via $xc($k) [expr {$yp - $gate_y}] 0.1 0.1
        riser $xc($k) [expr {$yp - $gate_y}] [bus_y $y0 $gate] 0.15 0.1
    }

    # input straps, INP at the left and INN at the right, with their pads
    if {$rf_side eq "low"} {
        set y_pad [expr {$y0 - 10.0}]
    } else {
        set y_pad [expr {$yp + 9.0}]
    }
    foreach {x names} [list $x_left {inp_low inp_gate inp_high} $x_right {inn_low inn_gate inn_high}] {
        rect_paint metal2 [expr {$x - 0.2}] [expr {min($y_pad, [bus_y $y0 inp_low]) - 0.2}] \
            [expr {$x + 0.2}] [expr {max($y_pad, [bus_y $y0 inp_high]) + 0.2}]
        foreach name $names { pad via2 $x [bus_y $y0 $name] 0.2 0.15 }
    }
    return [list $x_left $x_right $y_pad]
}

# ----------------------------------------------------------------------------
# rect: two stages on one axis, coupling capacitors mirrored between them
# ----------------------------------------------------------------------------
# Stage 1 sits above the coupling pair and stage 2 below it, so RFP and RFN,
# INP2 and INN2 are mirror images about x = 7.35 um. The stage and output
# capacitors sit left and right.

load rect
set cap_large {w 35 l 35 lmax 40 wmax 40}
set cap_small {w 20 l 20}
set axis [expr {3 * $pitch}]

lassign [stage s1 0 0 0 low] s1_left s1_right s1_pad
set y2 -58.0
lassign [stage s2 0 $y2 1 high] s2_left s2_right s2_pad

# coupling pair: top plate on the stage-1 input, bottom plate on stage 2
set cap_y -25.0
device cap_cmim ccplp [expr {$axis - 11.5}] $cap_y $cap_small
device cap_cmim ccpln [expr {$axis + 11.5}] $cap_y $cap_small
foreach x [list $s1_left $s1_right] {
    stack $x $s1_pad metal2 metal6
    rect_paint metal6 [expr {$x - 1.0}] [expr {$cap_y + 9.5}] [expr {$x + 1.0}] $s1_pad
}
foreach x [list $s2_left $s2_right] {
    stack $x $s2_pad metal2 metal5
    rect_paint metal5 [expr {$x - 1.0}] $s2_pad [expr {$x + 1.0}] [expr {$cap_y - 10.4}]
}

# stage capacitor: MID from stage 1 (vhi) and stage 2 (vlo) on TopMetal1
set cstage_x -35.0
device cap_cmim ccstage $cstage_x $cap_y $cap_large
foreach y [list [bus_y 0 vhi] [bus_y $y2 vlo]] {
    hbus $y -8.0 [expr {$s1_left - 0.3}]
    stack -7.0 $y metal3 metal6
    rect_paint metal6 [expr {$cstage_x - 1.0}] [expr {$y - 1.0}] -6.0 [expr {$y + 1.0}]
}
rect_paint metal6 [expr {$cstage_x - 1.0}] [expr {$cap_y + 17.0}] [expr {$cstage_x + 1.0}] [expr {[bus_y 0 vhi] + 1.0}]
rect_paint metal6 [expr {$cstage_x - 1.0}] [expr {[bus_y $y2 vlo] - 1.0}] [expr {$cstage_x + 1.0}] [expr {$cap_y - 17.0}]

# VSS of both stages onto the bottom plate of the stage capacitor
set vss_x -25.0
foreach {y reach} [list [bus_y 0 vlo] -11.0 [bus_y $y2 vss] -13.0] {
    hbus $y [expr {$reach - 1.0}] [expr {$s1_left - 0.3}]
    stack $reach $y metal3 metal5
}
rect_paint metal5 [expr {$vss_x - 1.0}] [expr {[bus_y 0 vlo] - 1.0}] -10.0 [expr {[bus_y 0 vlo] + 1.0}]
rect_paint metal5 [expr {$vss_x - 1.0}] [expr {$cap_y + 17.9}] [expr {$vss_x + 1.0}] [expr {[bus_y 0 vlo] + 1.0}]
rect_paint metal5 [expr {$vss_x - 1.0}] [expr {[bus_y $y2 vss] - 1.0}] -12.0 [expr {[bus_y $y2 vss] + 1.0}]
rect_paint metal5 [expr {$vss_x - 1.0}] [expr {[bus_y $y2 vss] - 1.0}] [expr {$vss_x + 1.0}] [expr {$cap_y - 17.9}]

# output capacitor: VSTORE on TopMetal1, VSS of stage 2 on metal5
set cout_x 50.0
device cap_cmim ccout $cout_x $cap_y $cap_large
set y [bus_y $y2 vhi]
hbus $y [expr {$s1_right + 0.3}] 23.0
stack 22.0 $y metal3 metal6
rect_paint metal6 21.0 [expr {$y - 1.0}] 46.0 [expr {$y + 1.0}]
rect_paint metal6 44.0 [expr {$y - 1.0}] 46.0 [expr {$cap_y - 17.0}]
set y [bus_y $y2 vss]
hbus $y [expr {$s1_right + 0.3}] 26.0
stack 25.0 $y metal3 metal5
rect_paint metal5 24.0 [expr {$y - 1.0}] 56.0 [expr {$y + 1.0}]
rect_paint metal5 54.0 [expr {$y - 1.0}] 56.0 [expr {$cap_y - 17.9}]

# ports and probed nets
pin_label RFP    metal3 [expr {$s1_left - 0.1}]  [bus_y 0 inp_gate] 1
pin_label RFN    metal3 [expr {$s1_right + 0.1}] [bus_y 0 inn_gate] 2
pin_label VSTORE metal3 20.0 [bus_y $y2 vhi] 3
pin_label VSS    metal3 -5.0 [bus_y 0 vlo] 4
port_label MID   metal3 -5.0 [bus_y 0 vhi]
port_label INP2  metal3 [expr {$s2_left - 0.1}]  [bus_y $y2 inp_gate]
port_label INN2  metal3 [expr {$s2_right + 0.1}] [bus_y $y2 inn_gate]

select top cell
gds write $out_dir/rect.gds

# ----------------------------------------------------------------------------
# capbank: caps on RFP at the left, caps on RFN at the right, switches on
# the axis, rhigh fields at both sides
# ----------------------------------------------------------------------------

set switch   {w 5 l 0.13 nf 1 guard 1 viagate 0 viasrc 0 viadrn 0}
set sw_gate  2.72
set sw_ring  3.01
set cap_x    17.0
set rf_x     25.0
set res_pitch 3.0

proc cap_params {size} { return [list w $size l $size] }

# Switch row of count single-finger devices, mirrored in pairs; returns the
# drain (X), source (Y), gate and VSS bus heights
proc switch_row {tag yr count} {
    global pitch switch sw_gate sw_ring sd_x
    set y_x [expr {$yr - $sw_gate - 1.5}]
    set y_y [expr {$y_x - 1.0}]
    set y_g [expr {$yr + $sw_ring + 1.5}]
    set y_v [expr {$y_g + 1.0}]
    set half [expr {($count - 1) / 2.0}]
    set x_first [expr {-$half * $pitch}]
    set x_last  [expr {$half * $pitch}]
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {($k - $half) * $pitch}]
        set side [expr {$k % 2 ? 1 : -1}]
        device sg13_lv_nmos ${tag}_m$k $x $yr $switch [expr {$k % 2 ? "sideways" : ""}]
        foreach dy [list $sw_gate [expr {-$sw_gate}]] {
            pad metal1 $x [expr {$yr + $dy}] 0.215 0.105
        }
        set xd [expr {$x + $side * $sd_x}]
        set xs [expr {$x - $side * $sd_x}]
        pin_via $xd $yr
        riser $xd $yr $y_x
        pin_via $xs $yr
        riser $xs $yr $y_y
        pin_via $x [expr {$yr + $sw_gate}] 0.1 0.1
        riser $x [expr {$yr + $sw_gate}] $y_g 0.15 0.1
    }
    rect_paint metal1 [expr {$x_first - 0.845}] [expr {$yr + $sw_ring}] \
        [expr {$x_last + 0.845}] [expr {$yr + $sw_ring + 0.94}]
    for {set k 0} {$k < $count - 1} {incr k} {
        set x [expr {($k - $half) * $pitch + $pitch / 2.0}]
        pin_via $x [expr {$yr + $sw_ring + 0.54}] 0.2 0.2
        riser $x [expr {$yr + $sw_ring + 0.54}] $y_v 0.15
    }
    hbus $y_x -13.0 [expr {$x_last + 0.5}]
    hbus $y_y [expr {$x_first - 0.5}] 13.0
    hbus $y_g [expr {$x_first - 0.5}] [expr {$x_last + 0.5}]
    hbus $y_v [expr {$x_first - 0.5}] [expr {$x_last + 0.5}]
    return [list $y_x $y_y $y_g $y_v]
}

# Left cap: top plate on RFP, bottom plate on the net at y_net (metal5)
proc left_cap {name size y_row y_net} {
    global cap_x rf_x
    set x [expr {-$cap_x}]
    device cap_cmim $name $x $y_row [cap_params $size]
    rect_paint metal6 [expr {-$rf_x}] [expr {$y_row - 1.0}] $x [expr {$y_row + 1.0}]
    stack -12.0 $y_net metal3 metal5
    # one block from the net's strip up to the plate: a strip and a post
    # would leave a Metal5 notch beside the plate (M5.e on the 4.8 um unit)
    rect_paint metal5 [expr {$x - 1.0}] [expr {$y_net - 1.0}] -12.0 $y_row
}

# Right cap: top plate on the net at y_net (TopMetal1), bottom plate on RFN
proc right_cap {name size y_row y_net} {
    global cap_x rf_x
    set x $cap_x
    device cap_cmim $name $x $y_row [cap_params $size]
    stack 12.0 $y_net metal3 metal6
    # one block up to the plate: an L would leave a TopMetal1 notch (TM1.b)
    rect_paint metal6 11.0 [expr {$y_net - 1.0}] [expr {$x + 1.0}] $y_row
    rect_paint metal5 $x [expr {$y_row - 1.0}] $rf_x [expr {$y_row + 1.0}]
    stack $rf_x $y_row metal5 metal6
}

load capbank

# fixed pair: C1 RFP to MID, C2 MID to RFN, MID joined on the axis
set y_fixed    0.0
set fixed_size 2.0
set fixed_half [expr {$fixed_size / 2.0}]
device cap_cmim cbank1 [expr {-$cap_x}] $y_fixed [cap_params $fixed_size]
device cap_cmim cbank2 $cap_x $y_fixed [cap_params $fixed_size]
rect_paint metal6 [expr {-$rf_x}] [expr {$y_fixed - 1.0}] [expr {-$cap_x}] [expr {$y_fixed + 1.0}]
rect_paint metal5 [expr {-$cap_x + $fixed_half}] [expr {$y_fixed - 1.0}] 1.0 [expr {$y_fixed + 1.0}]
rect_paint metal6 -1.0 [expr {$y_fixed - 1.0}] $cap_x [expr {$y_fixed + 1.0}]
stack 0.0 $y_fixed metal4 metal6
rect_paint metal5 $cap_x [expr {$y_fixed - 1.0}] $rf_x [expr {$y_fixed + 1.0}]
stack $rf_x $y_fixed metal5 metal6

# switched units, 1, 2 and 4
set rows {}
foreach {unit size count y_row} {0 3.4 2 -14.0 1 4.8 4 -30.0 2 6.8 8 -46.0} {
    lassign [switch_row sw$unit $y_row $count] y_x y_y y_g y_v
    left_cap  cx$unit $size $y_row $y_x
    right_cap cy$unit $size $y_row $y_y
    lappend rows $unit $y_x $y_y $y_g $y_v
}

# RF buses on TopMetal1
set y_top    [expr {$y_fixed + 4.5}]
set y_bottom [expr {-46.0 - 4.5}]
rect_paint metal6 [expr {-$rf_x - 1.0}] $y_bottom [expr {-$rf_x + 1.0}] $y_top
rect_paint metal6 [expr {$rf_x - 1.0}] $y_bottom [expr {$rf_x + 1.0}] $y_top

# rhigh fields: MID and the X nets at the left, the Y nets at the right.
# Magic's GDS of an rhigh lacks nSD and EXTBlock: layout/rhigh_layers.py
# adds them after the GDS is written.
# The net of the highest row takes the outermost resistor, so that no metal4
# drop crosses another net's run.
set res_y    [expr {$y_bottom - 10.0 - 81.17}]
set res_top  [expr {$res_y + 80.24}]
set res_bot  [expr {$res_y - 80.24}]
set left  [list 0.0 [expr {-$rf_x - 4.0 - 3 * $res_pitch}] \
    [lindex $rows 1] [expr {-$rf_x - 4.0 - 2 * $res_pitch}] \
    [lindex $rows 6] [expr {-$rf_x - 4.0 - 1 * $res_pitch}] \
    [lindex $rows 11] [expr {-$rf_x - 4.0}]]
set right [list [lindex $rows 2] [expr {$rf_x + 4.0 + 2 * $res_pitch}] \
    [lindex $rows 7] [expr {$rf_x + 4.0 + 1 * $res_pitch}] \
    [lindex $rows 12] [expr {$rf_x + 4.0}]]
set index 0
set res_x {}
foreach {y_net x_res} $left {
    set from [expr {$y_net == 0.0 ? 0.0 : -12.0}]
    device rhigh rbank[incr index] $x_res $res_y {w 0.5 l 160 bar 0}
    rect_paint metal4 $x_res [expr {$y_net - 0.25}] $from [expr {$y_net + 0.25}]
    rect_paint metal4 [expr {$x_res - 0.25}] $res_top [expr {$x_res + 0.25}] [expr {$y_net + 0.25}]
    lappend res_x $x_res
}
foreach {y_net x_res} $right {
    device rhigh rbank[incr index] $x_res $res_y {w 0.5 l 160 bar 0}
    rect_paint metal4 12.0 [expr {$y_net - 0.25}] $x_res [expr {$y_net + 0.25}]
    rect_paint metal4 [expr {$x_res - 0.25}] $res_top [expr {$x_res + 0.25}] [expr {$y_net + 0.25}]
    lappend res_x $x_res
}
set res_x [lsort -real $res_x]
foreach x $res_x {
    stack $x $res_top metal2 metal4
    stack $x $res_bot metal2 metal3
}

# VSS: bottom terminals on one metal3 bar, the bodies' rings on a metal1
# strip below, a metal2 spine on the axis up to every switch row
set x_lo [expr {[lindex $res_x 0] - 1.0}]
set x_hi [expr {[lindex $res_x end] + 1.0}]
rect_paint metal3 $x_lo [expr {$res_bot - 0.5}] $x_hi [expr {$res_bot + 0.5}]
set y_strip [expr {$res_y - 81.07}]
foreach group [list [lrange $res_x 0 3] [lrange $res_x 4 end]] {
    set g_lo [expr {[lindex $group 0] - 0.89}]
    set g_hi [expr {[lindex $group end] + 0.89}]
    rect_paint metal1 $g_lo [expr {$y_strip - 1.0}] $g_hi [expr {$y_strip + 0.16}]
    foreach x [lrange $group 0 end-1] {
        set x_gap [expr {$x + $res_pitch / 2.0}]
        pin_via $x_gap [expr {$y_strip - 0.5}] 0.2 0.2
        riser $x_gap [expr {$y_strip - 0.5}] $res_bot 0.15
    }
}
set y_spine_top [lindex $rows 4]
rect_paint metal2 -0.2 [expr {$res_bot - 0.2}] 0.2 [expr {$y_spine_top + 0.2}]
pad via2 0.0 $res_bot 0.2 0.2
foreach {unit y_x y_y y_g y_v} $rows { pad via2 0.0 $y_v 0.2 0.15 }

# ports and probed nets
pin_label RFP    metal6 [expr {-$rf_x}] [expr {$y_top - 1.0}] 1
pin_label RFN    metal6 $rf_x [expr {$y_top - 1.0}] 2
pin_label MATCH0 metal3 0.0 [lindex $rows 3] 3
pin_label MATCH1 metal3 0.0 [lindex $rows 8] 4
pin_label MATCH2 metal3 0.0 [lindex $rows 13] 5
pin_label VSS    metal3 0.0 $res_bot 6
port_label MID   metal5 -5.0 $y_fixed

select top cell
gds write $out_dir/capbank.gds

quit -noprompt
