# =============================================================================
# whelm_quad.tcl  followers and polyphase filter, drawn for Magic
# =============================================================================
# Run from the project root. Old views are removed first, because load would
# otherwise read a stale whelm_quad.mag back in.

drc off
snap internal
foreach old [glob -nocomplain build/layout/*.mag] { file delete $old }
cd build/layout
cellname rename (UNNAMED) whelm_quad
load whelm_quad

# -----------------------------------------------------------------------------
# Drawing helpers
# -----------------------------------------------------------------------------
proc grid {value} { return [expr {round($value * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    set left   [grid [expr {min($x1, $x2)}]]
    set right  [grid [expr {max($x1, $x2)}]]
    set bottom [grid [expr {min($y1, $y2)}]]
    set top    [grid [expr {max($y1, $y2)}]]
    box ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

# straight wires
proc hwire {layer x1 x2 y width} { rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}] }
proc vwire {layer x y1 y2 width} { rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2 }

# contacts with their enclosures
set via_size(viali) {0.17 0.17 li 0.17 0.33 m1 0.23 0.29}
set via_size(via1)  {0.26 0.26 m1 0.26 0.32 m2 0.26 0.32}
set via_size(via2)  {0.28 0.28 m2 0.28 0.37 m3 0.33 0.33}
set via_size(via3)  {0.32 0.32 m3 0.32 0.38 m4 0.33 0.33}
set via_size(via4)  {1.18 1.18 m4 1.18 1.18 m5 1.6 1.6}

proc cut {type x y width height} {
    rect $type [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

proc via {type x y} {
    global via_size
    lassign $via_size($type) width height lower lower_w lower_h upper upper_w upper_h
    cut $lower $x $y $lower_w $lower_h
    cut $upper $x $y $upper_w $upper_h
    cut $type $x $y $width $height
}

# via stacks, li as level 0
proc stack {x y low high} {
    set types {viali via1 via2 via3 via4}
    for {set level $low} {$level < $high} {incr level} {
        via [lindex $types $level] $x $y
        if {$level > $low && $level >= 2} {
            cut [lindex {li m1 m2 m3 m4} $level] $x $y 0.6 0.6
        }
    }
}

proc net_label {name layer x y} {
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c $layer
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# device cells from the kit's generators
proc device {generator args} {
    box 0um 0um 0um 0um
    eval [list magic::gencell sky130::$generator scratch] $args
    set cell [instance list celldef scratch]
    select cell scratch
    delete
    return $cell
}

# instance centred on a point
proc place {cell name x y {orient 0}} {
    if {$orient == 0} {
        getcell $cell child 0 0 parent [grid $x]um [grid $y]um
    } else {
        getcell $cell $orient child 0 0 parent [grid $x]um [grid $y]um
    }
    identify $name
    select clear
}

# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------
# The filter is three stage slots stacked under the followers. Each slot
# holds a resistor row (left) and a capacitor group (right) between two buses
# of horizontal met2 tracks. Phases follow A B C D D C B A along every row.
set phases      {000 090 180 270}
set row_phases  {000 090 180 270 270 180 090 000}

set unit_pitch  7.39
set units       10
set res_left    0.0
set res_right   [expr {$res_left + $units * $unit_pitch}]

set cap_pitch   10.5
set cap_row     8.6
set cap_left    [expr {$res_right + 3.0}]
set cap_right   [expr {$cap_left + 10 * $cap_pitch}]
set middle      [expr {($res_left + $cap_right) / 2.0}]

# vss trunks, met1 left and middle, met3 right
set trunk_left  [list -1.5 0.5]
set trunk_mid   [list [expr {$res_right - 0.5}] [expr {$res_right + 1.5}]]
set trunk_right [list [expr {$cap_right + 0.7}] [expr {$cap_right + 2.2}]]

set track_pitch 1.5
set track_width 0.5

proc unit_x {k} {
    global res_left unit_pitch
    return [expr {$res_left + ($k + 0.5) * $unit_pitch}]
}
proc column_x {c} {
    global cap_left cap_pitch
    return [expr {$cap_left + ($c + 0.5) * $cap_pitch}]
}

# MIM unit geometry about its origin
proc mim_plate {w} { return [list [expr {$w / 2.0 + 0.93}] [expr {$w / 2.0 + 0.2}]] }
proc mim_top_x {w} { return -0.73 }
proc mim_strip_x {w} { return [expr {$w / 2.0 + 0.67}] }

# The generator's top plate is one contact under met4, so met4 drawn here
# must only abut it, never overlap it. Both plates are reached from outside
# the unit: the top plate above it and the bottom plate below it.
proc mim_top_via {x y w {offset -0.73}} {
    set top [expr {$x + $offset}]
    set edge [expr {$y + $w / 2.0 - 0.195}]
    set via_y [expr {$y + [lindex [mim_plate $w] 1] + 0.75}]
    rect m4 [expr {$top - 0.59}] $edge [expr {$top + 0.59}] $via_y
    via via4 $top $via_y
    return $via_y
}
proc mim_low_via {x y w {offset ""}} {
    set strip [expr {$x + [mim_strip_x $w]}]
    set at [expr {$offset eq "" ? $strip : $x + $offset}]
    set plate [lindex [mim_plate $w] 1]
    set via_y [expr {$y - $plate - 0.75}]
    rect m4 [expr {$at - 0.59}] [expr {$via_y - 0.59}] [expr {$at + 0.59}] [expr {$via_y + 0.59}]
    rect m4 [expr {min($at, $strip) - 0.24}] [expr {$via_y - 0.25}] [expr {max($at, $strip) + 0.24}] [expr {$via_y + 0.25}]
    rect m4 [expr {$strip - 0.24}] $via_y [expr {$strip + 0.24}] [expr {$y - $plate + 0.1}]
    via via4 $at $via_y
    return $via_y
}

# dummy MIM, plates shorted
proc mim_short {x y w} {
    set top [expr {$x + [mim_top_x $w]}]
    set strip [expr {$x + [mim_strip_x $w]}]
    set plate [lindex [mim_plate $w] 1]
    rect m4 [expr {$top - 0.59}] [expr {$y + $w / 2.0 - 0.195}] [expr {$top + 0.59}] [expr {$y + $plate + 0.5}]
    rect m4 [expr {$top - 0.59}] [expr {$y + $plate + 0.1}] [expr {$strip + 0.24}] [expr {$y + $plate + 0.5}]
    rect m4 [expr {$strip - 0.24}] [expr {$y + $plate - 0.1}] [expr {$strip + 0.24}] [expr {$y + $plate + 0.5}]
}

# -----------------------------------------------------------------------------
# Buses
# -----------------------------------------------------------------------------
# Every signal track runs the same length, from the first resistor stub to
# the last capacitor stub, so all four phases see the same strap. The vss
# shields between tracks give each track the same neighbours.
set track_start [expr {[unit_x 1] - 2.0}]
set track_end   [expr {[column_x 8] + 3.5}]

# capacitor stub offsets, clear of the column shields
set top_stub -2.0
set low_stub 1.6

proc bus {top nets} {
    global track_pitch track_width track_start track_end trunk_left trunk_mid trunk_right
    set lines {vss}
    foreach net $nets { lappend lines $net vss }
    set y [expr {$top - $track_width / 2.0}]
    set place [dict create]
    foreach net $lines {
        if {$net eq "vss"} {
            dict lappend place shields $y
            hwire m2 [lindex $trunk_left 0] [lindex $trunk_right 1] $y $track_width
            via via1 [expr {[lindex $trunk_left 0] + 0.5}] $y
            via via1 [expr {[lindex $trunk_mid 0] + 1.0}] $y
            via via2 [expr {[lindex $trunk_right 0] + 0.75}] $y
        } else {
            hwire m2 $track_start $track_end $y $track_width
            net_label $net m2 [expr {$track_start + 0.3}] $y
            dict set place $net $y
        }
        set y [expr {$y - $track_pitch}]
    }
    dict set place top $top
    dict set place bottom [expr {$y + $track_pitch - $track_width / 2.0}]
    return $place
}

# Stubs cross every line of a bus and are tapped at their own track only, so
# each phase gets the same strap whichever track it uses.
proc stub_m1 {x from bus net} {
    set y [dict get $bus $net]
    set far [expr {$from > $y ? [dict get $bus bottom] : [dict get $bus top]}]
    vwire m1 $x $from $far 0.5
    via via1 $x $y
}
proc stub_m5 {x from bus net} {
    set y [dict get $bus $net]
    set far [expr {$from > $y ? [dict get $bus bottom] : [dict get $bus top]}]
    vwire m5 $x $from $far 1.6
    stack $x $y 2 5
}
proc stub_m3 {x from bus net} {
    set y [dict get $bus $net]
    set far [expr {$from > $y ? [dict get $bus bottom] : [dict get $bus top]}]
    vwire m3 $x $from $far 0.6
    via via2 $x $y
}

# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------
set stage_length {16.35 25.16 37.50}
set stage_cap    {5.49 5.15 5.04}

foreach stage {1 2 3} length $stage_length side $stage_cap {
    set res_cell($stage) [device sky130_fd_pr__res_high_po_5p73 l $length nx 1 guard 1]
    set cap_cell($stage) [device sky130_fd_pr__cap_mim_m3_1 w $side l $side]
}
set out_cell   [device sky130_fd_pr__cap_mim_m3_1 w 9.85 l 9.85]
set top_cell   [device sky130_fd_pr__cap_mim_m3_1 w 15.66 l 15.66]
set shunt_cell [device sky130_fd_pr__cap_mim_m3_1 w 5.93 l 5.93]
set gate_res   [device sky130_fd_pr__res_high_po_0p35 l 50 guard 1]
set cm_res     [device sky130_fd_pr__res_high_po_0p35 l 20 guard 1]
set follower   [device sky130_fd_pr__nfet_01v8 w 5 l 0.15 nf 34 guard 1]
set sink       [device sky130_fd_pr__nfet_01v8 w 5 l 0.5 nf 34 guard 1]

# -----------------------------------------------------------------------------
# Supply rails and trunks
# -----------------------------------------------------------------------------
set top_edge 0.0
hwire m2 [lindex $trunk_left 0] [lindex $trunk_right 1] -0.6 1.2
via via1 [expr {[lindex $trunk_left 0] + 0.5}] -0.6
via via2 [expr {[lindex $trunk_right 0] + 0.75}] -0.6
pin vss m2 [expr {[lindex $trunk_left 0] + 1.5}] -1.2 [expr {[lindex $trunk_left 0] + 3.5}] 0.0

hwire m3 [expr {$middle - 72}] [expr {$middle + 72}] -2.4 1.2
pin vdd m3 [expr {$middle - 2}] -3.0 [expr {$middle + 2}] -1.8

# -----------------------------------------------------------------------------
# Gate dividers
# -----------------------------------------------------------------------------
# The p side is drawn left of the centre line and the n side mirrored right.
set gate_y     -5.2
set follower_y -12.0
set sink_y     -22.0
set divider_y  -16.0
set shunt_y    -18.5
set bar_y      -10.5
set bus0_top   -28.0
set sf_bias_y  -26.3

foreach side {p n} sign {-1 1} {
    set x [expr {$middle + $sign * 44}]
    place $gate_res Rgate_$side $x $gate_y 90

    # ring tie and both ends
    rect li [expr {$x - 0.3}] [expr {$gate_y + 0.655}] [expr {$x + 0.3}] [expr {$gate_y + 1.6}]
    via viali $x [expr {$gate_y + 1.35}]
    via via1 $x [expr {$gate_y + 1.35}]
    vwire m2 $x [expr {$gate_y + 1.35}] -0.6 0.5
    set supply_end [expr {$x + $sign * 26}]
    set gate_end   [expr {$x - $sign * 26}]
    foreach end [list $supply_end $gate_end] {
        rect m1 [expr {$end - 0.7}] [expr {$gate_y - 0.25}] [expr {$end + 0.7}] [expr {$gate_y + 0.25}]
        stack $end $gate_y 1 3
    }
    vwire m3 $supply_end $gate_y -1.8 0.6

    # divider capacitor and tank pin
    set cx [expr {$middle + $sign * 50}]
    place $top_cell Ctop_$side $cx $divider_y
    set tank_x [expr {$cx + [mim_top_x 15.66]}]
    vwire m4 $tank_x [expr {$divider_y + 15.66 / 2.0 - 0.195}] $top_edge 2.0
    pin tank_$side m4 [expr {$tank_x - 1.0}] [expr {$top_edge - 1.0}] [expr {$tank_x + 1.0}] $top_edge

    # gate bar and spine
    set plate_edge [expr {$cx - $sign * [lindex [mim_plate 15.66] 0]}]
    hwire m3 $plate_edge $gate_end $bar_y 1.0
    vwire m3 $gate_end $gate_y [expr {$follower_y - 5.6}] 0.6

    # shunt capacitor
    set sx [expr {$middle + $sign * 31}]
    place $shunt_cell Cshunt_$side $sx $shunt_y
    set shunt_top [expr {$sx + [mim_top_x 5.93]}]
    vwire m4 $shunt_top [expr {$shunt_y + 5.93 / 2.0 - 0.195}] [expr {$bar_y + 0.5}] 1.0
    via via3 $shunt_top $bar_y
    vwire m3 $sx [expr {$shunt_y - 2.0}] [expr {$bus0_top - 0.5}] 0.6
    via via2 $sx [expr {$bus0_top - 0.25}]
}
net_label gate_p m3 [expr {$middle - 18}] -12.0
net_label gate_n m3 [expr {$middle + 18}] -12.0

# -----------------------------------------------------------------------------
# Followers and sinks
# -----------------------------------------------------------------------------
# One finger array each, 16 two-finger units in A B B A order with a dummy
# finger at each end. Odd strips and both end strips carry the array's rail
# (vdd for the followers, vss for the sinks); even strips are the unit nets.
place $follower Mfollow $middle $follower_y
place $sink Msink $middle $sink_y

proc unit_net {strip} {
    set unit [expr {$strip / 2 - 1}]
    return [expr {($unit % 4 == 0 || $unit % 4 == 3) ? "p" : "n"}]
}

proc strip_rails {y pitch} {
    global middle
    for {set strip 0} {$strip <= 34} {incr strip} {
        set x [expr {$middle + ($strip - 17) * $pitch}]
        if {$strip % 2 == 1 || $strip == 0 || $strip == 34} {
            set rail_y $y
        } elseif {[unit_net $strip] eq "p"} {
            set rail_y [expr {$y + 1.3}]
        } else {
            set rail_y [expr {$y - 1.3}]
        }
        via via1 $x $rail_y
    }
}

# follower rails
strip_rails $follower_y 0.48
hwire m2 [expr {$middle - 15.8}] [expr {$middle + 8.6}] [expr {$follower_y + 1.3}] 0.6
hwire m2 [expr {$middle - 8.6}] [expr {$middle + 8.6}] $follower_y 0.6
hwire m2 [expr {$middle - 8.6}] [expr {$middle + 15.8}] [expr {$follower_y - 1.3}] 0.6
via via2 $middle $follower_y
vwire m3 $middle $follower_y -1.8 0.6

# follower gates, odd fingers contacted on top
set gate_rail(p) 5.3
set gate_rail(n) 4.3
foreach level {1 -1} {
    set p_rail [expr {$follower_y + $level * $gate_rail(p)}]
    set n_rail [expr {$follower_y + $level * $gate_rail(n)}]
    hwire m2 [expr {$middle - 18.3}] [expr {$middle + 8.6}] $p_rail 0.6
    hwire m2 [expr {$middle - 8.6}] [expr {$middle + 18.3}] $n_rail 0.6
    via via2 [expr {$middle - 18}] $p_rail
    via via2 [expr {$middle + 18}] $n_rail
}
for {set finger 0} {$finger < 34} {incr finger} {
    set x [expr {$middle + ($finger - 16.5) * 0.48}]
    set level [expr {$finger % 2 == 1 ? 1 : -1}]
    set pad [expr {$follower_y + $level * 2.775}]
    if {$finger == 0 || $finger == 33} {
        vwire m1 $x $pad [expr {$follower_y + $level * 3.285}] 0.29
        via viali $x [expr {$follower_y + $level * 3.285}]
        continue
    }
    set side [unit_net [expr {2 * (($finger - 1) / 2) + 2}]]
    vwire m1 $x $pad [expr {$follower_y + $level * 5.6}] 0.29
    via via1 $x [expr {$follower_y + $level * $gate_rail($side)}]
}

# sink rails and gate bar
strip_rails $sink_y 0.79
hwire m2 [expr {$middle - 15.8}] [expr {$middle + 13.9}] [expr {$sink_y + 1.3}] 0.6
hwire m2 [expr {$middle - 14.6}] [expr {$middle + 14.6}] $sink_y 0.6
hwire m2 [expr {$middle - 13.9}] [expr {$middle + 15.8}] [expr {$sink_y - 1.3}] 0.6
via via2 $middle $sink_y
vwire m3 $middle $sink_y [expr {$bus0_top - 0.5}] 0.6
via via2 $middle [expr {$bus0_top - 0.25}]

set first [expr {$middle - 15.5 * 0.79}]
set last  [expr {$middle + 15.5 * 0.79}]
hwire m1 [expr {$first - 0.23}] [expr {$last + 0.23}] [expr {$sink_y - 2.775}] 0.23
vwire m1 $middle [expr {$sink_y - 2.775}] [expr {$sf_bias_y - 0.3}] 0.3
via via1 $middle $sf_bias_y
hwire m2 [lindex $trunk_left 0] $middle $sf_bias_y 0.6
pin vbn_sf m2 [lindex $trunk_left 0] [expr {$sf_bias_y - 0.3}] [expr {[lindex $trunk_left 0] + 1.0}] [expr {$sf_bias_y + 0.3}]
foreach finger {0 33} {
    set x [expr {$middle + ($finger - 16.5) * 0.79}]
    foreach level {1 -1} {
        vwire m1 $x [expr {$sink_y + $level * 2.775}] [expr {$sink_y + $level * 3.285}] 0.3
        via viali $x [expr {$sink_y + $level * 3.285}]
    }
}

# The generator's rings sit too close to the outer strips for a met1 tie on
# their sides, so li is taken out of each ring and contacted outside it.
foreach sign {-1 1} {
    set tie [expr {$middle + $sign * 14.6}]
    foreach {y half} [list $follower_y 8.465 $sink_y 13.735] {
        set ring [expr {$middle + $sign * $half}]
        rect li $ring [expr {$y - 0.3}] [expr {$tie - $sign * 0.1}] [expr {$y + 0.3}]
        via viali [expr {$tie - $sign * 0.35}] $y
    }
    hwire m1 [expr {$middle + $sign * 9.0}] $tie $follower_y 0.5
    vwire m1 $tie $follower_y $sink_y 0.5
    rect m1 [expr {$tie - 0.6}] [expr {$sink_y - 0.25}] [expr {$tie + 0.6}] [expr {$sink_y + 0.25}]
    via via1 $tie $sink_y
}

# drive spines
set drive_x(p) [expr {$middle - 15.5}]
set drive_x(n) [expr {$middle + 15.5}]
foreach side {p n} level {1.3 -1.3} {
    via via2 $drive_x($side) [expr {$follower_y + $level}]
    via via2 $drive_x($side) [expr {$sink_y + $level}]
}

# -----------------------------------------------------------------------------
# Polyphase stages
# -----------------------------------------------------------------------------
# Stage 1 takes drive_p at its 000 and 090 inputs and drive_n at 180 and 270.
# Each capacitor of a stage runs from the input one phase ahead (X + 90) to
# its own output X.
proc input_net {stage phase} {
    if {$stage > 1} { return stage[expr {$stage - 1}]_$phase }
    return [expr {$phase eq "000" || $phase eq "090" ? "drive_p" : "drive_n"}]
}
proc ahead {phase} {
    return [dict get {000 090 090 180 180 270 270 000} $phase]
}

set bus(0) [bus $bus0_top {drive_p drive_n}]
foreach side {p n} level {1.3 -1.3} {
    stub_m3 $drive_x($side) [expr {$follower_y + $level}] $bus(0) drive_$side
}

set top [dict get $bus(0) bottom]
foreach stage {1 2 3} length $stage_length side $stage_cap {
    set ring_half [expr {$length / 2.0 + 2.91}]
    set half [expr {max($ring_half, $cap_row + [lindex [mim_plate $side] 1] + 0.4)}]
    set y [expr {$top - 1.0 - $half}]
    set below [expr {$y - $half - 1.0}]
    set nets {}
    foreach phase $phases { lappend nets stage${stage}_$phase }
    set bus($stage) [bus $below $nets]
    set above $bus([expr {$stage - 1}])

    # resistor row, dummy at each end
    for {set k 0} {$k < $units} {incr k} {
        place $res_cell($stage) R${stage}_$k [unit_x $k] $y
        if {$k > 0} {
            set edge [expr {$res_left + $k * $unit_pitch}]
            rect li [expr {$edge - 0.35}] [expr {$y - $ring_half + 1.0}] [expr {$edge + 0.35}] [expr {$y + $ring_half - 1.0}]
            rect viali [expr {$edge - 0.085}] [expr {$y - $ring_half + 1.5}] [expr {$edge + 0.085}] [expr {$y + $ring_half - 1.5}]
        }
    }
    set pad_low [expr {$y + $length / 2.0 - 0.025}]
    foreach k {1 2 3 4 5 6 7 8} phase $row_phases {
        set x [unit_x $k]
        stub_m1 [expr {$x + 1.5}] [expr {$pad_low + 0.3}] $above [input_net $stage $phase]
        stub_m1 [expr {$x - 1.5}] [expr {2 * $y - $pad_low - 0.3}] $bus($stage) stage${stage}_$phase
    }
    set pad_inner [expr {$length / 2.0 - 0.025}]
    foreach k {0 9} trunk [list [lindex $trunk_left 0] [lindex $trunk_mid 1]] {
        set x [unit_x $k]
        foreach level {1 -1} {
            rect m1 $trunk [expr {$y + $level * $pad_inner}] $x [expr {$y + $level * ($pad_inner + 1.0)}]
        }
    }
    foreach edge [list [expr {$res_left + 0.265}] [expr {$res_right - 0.265}]] {
        rect viali [expr {$edge - 0.085}] [expr {$y - $ring_half + 1.0}] [expr {$edge + 0.085}] [expr {$y + $ring_half - 1.0}]
    }
    vwire m1 [expr {[lindex $trunk_mid 0] + 1.0}] [dict get $above top] [dict get $bus($stage) bottom] 2.0

    # capacitor group inside a dummy ring
    lassign [mim_plate $side] plate_x plate_y
    set top_plate [expr {$side / 2.0 - 0.195}]
    for {set column 0} {$column < 10} {incr column} {
        set x [column_x $column]
        foreach row {1 0 -1} {
            set cy [expr {$y + $row * $cap_row}]
            place $cap_cell($stage) C${stage}_${column}_[expr {$row + 1}] $x $cy
            set active [expr {$row == 0 && $column > 0 && $column < 9}]
            if {$active} {
                set phase [lindex $row_phases [expr {$column - 1}]]
                set via_y [mim_top_via $x $cy $side $top_stub]
                stub_m5 [expr {$x + $top_stub}] $via_y $above [input_net $stage [ahead $phase]]
                set via_y [mim_low_via $x $cy $side $low_stub]
                stub_m5 [expr {$x + $low_stub}] $via_y $bus($stage) stage${stage}_$phase
                continue
            }
            mim_short $x $cy $side
            if {$row != 0 && $column < 9} {
                hwire m3 [expr {$x + $plate_x}] [expr {[column_x [expr {$column + 1}]] - $plate_x}] $cy 1.0
            }
            if {$row != 0 && $column == 9} {
                hwire m3 [expr {$x + $plate_x}] [lindex $trunk_right 1] $cy 1.0
            }
        }
        if {$column == 0 || $column == 9} {
            vwire m3 $x [expr {$y - $cap_row}] [expr {$y + $cap_row}] 1.0
        }
        if {$column > 0} {
            vwire m3 [expr {$x - $cap_pitch / 2.0}] [expr {$y - $cap_row}] [expr {$y + $cap_row}] 0.5
        }
    }
    set top [dict get $bus($stage) bottom]
}

# -----------------------------------------------------------------------------
# Output coupling
# -----------------------------------------------------------------------------
# The coupling capacitors sit under the resistor block, where bus 3 holds no
# met5 from above. Their stubs lie midway between resistor stubs, two units
# apart, and each output leaves the cell on the same met5 path past its bias
# resistor.
set out_side    9.85
set out_pitch   [expr {2 * $unit_pitch}]
lassign [mim_plate $out_side] out_plate_x out_plate_y
set out_y       [expr {$top - 1.5 - $out_plate_y}]
set bias_half   [expr {20 / 2.0 + 2.91}]
set bias_y      [expr {$out_y - $out_plate_y - 1.5 - $bias_half}]
set vcm_y       [expr {$bias_y - 11.0}]
set floor_y     [expr {$bias_y - $bias_half - 1.5}]
set bottom_edge [expr {$floor_y - 1.5}]

set first_out [expr {[unit_x 2] + 2.195 + 0.73}]
foreach site {-1 0 1 2 3 4} net {"" i_p i_n q_p q_n ""} phase {"" 000 180 090 270 ""} {
    set x [expr {$first_out + $site * $out_pitch}]
    place $out_cell Cout_$site $x $out_y
    set strip [expr {$x + [mim_strip_x $out_side]}]
    if {$net eq ""} {
        mim_short $x $out_y $out_side
        vwire m3 $x [expr {$out_y + $out_plate_y - 0.5}] [expr {[dict get $bus(3) bottom] + 0.5}] 1.0
        via via2 $x [expr {[dict get $bus(3) bottom] + 0.25}]
        continue
    }
    set stub [expr {$x + [mim_top_x $out_side]}]
    set via_y [mim_top_via $x $out_y $out_side]
    stub_m5 $stub $via_y $bus(3) stage3_$phase
    foreach side {-1 1} {
        set shield [expr {$stub + $side * $unit_pitch}]
        vwire m5 $shield [dict get $bus(3) top] [dict get $bus(3) bottom] 1.6
        stack $shield [lindex [dict get $bus(3) shields] 0] 2 5
    }

    # output and bias resistor
    set via_y [mim_low_via $x $out_y $out_side]
    vwire m5 $strip $via_y $bottom_edge 1.6
    pin $net m5 [expr {$strip - 0.8}] $bottom_edge [expr {$strip + 0.8}] [expr {$bottom_edge + 1.6}]

    place $cm_res Rcm_$net $strip $bias_y
    foreach level {1 -1} {
        rect m1 [expr {$strip - 0.25}] [expr {$bias_y + $level * 10.3}] [expr {$strip + 0.25}] [expr {$bias_y + $level * 11.7}]
    }
    stack $strip [expr {$bias_y + 11.0}] 1 5
    via via1 $strip $vcm_y

    # ring tie
    rect li [expr {$strip - 1.9}] [expr {$bias_y - 0.3}] [expr {$strip - 0.655}] [expr {$bias_y + 0.3}]
    via viali [expr {$strip - 1.6}] $bias_y
    vwire m1 [expr {$strip - 1.6}] [expr {$bias_y + 0.3}] $floor_y 0.4
}
hwire m2 [expr {$first_out + [mim_strip_x $out_side] - 1.0}] [lindex $trunk_right 1] $vcm_y 0.6
pin vcm m2 [expr {[lindex $trunk_right 1] - 1.0}] [expr {$vcm_y - 0.3}] [lindex $trunk_right 1] [expr {$vcm_y + 0.3}]

# -----------------------------------------------------------------------------
# Shields between neighbouring stubs
# -----------------------------------------------------------------------------
# A vss line at every unit and column boundary gives each stub the same
# neighbours whatever the phase order, so the coupling between phases stays
# the same for all four.
set shield_top    [dict get $bus(0) top]
set shield_bottom [dict get $bus(3) bottom]
for {set k 1} {$k < $units} {incr k} {
    set x [expr {$res_left + $k * $unit_pitch}]
    vwire m1 $x $shield_top $shield_bottom 0.4
    foreach stage {0 1 2 3} {
        foreach y [dict get $bus($stage) shields] { via via1 $x $y }
    }
}
for {set c 0} {$c <= 10} {incr c} {
    set x [expr {$cap_left + $c * $cap_pitch}]
    vwire m5 $x $shield_top $shield_bottom 1.6
    foreach stage {0 1 2 3} {
        stack $x [lindex [dict get $bus($stage) shields] 0] 2 5
    }
}

# -----------------------------------------------------------------------------
# Trunks and floor rail
# -----------------------------------------------------------------------------
vwire m1 [expr {[lindex $trunk_left 0] + 1.0}] $top_edge $floor_y 2.0
vwire m3 [expr {[lindex $trunk_right 0] + 0.75}] $top_edge $floor_y 1.5
hwire m1 [lindex $trunk_left 0] [lindex $trunk_right 1] $floor_y 1.0
stack [expr {[lindex $trunk_right 0] + 0.75}] $floor_y 1 3

# -----------------------------------------------------------------------------
# Write
# -----------------------------------------------------------------------------
select top cell
port renumber
writeall force
gds write whelm_quad.gds
quit -noprompt
