set here [file dirname [file normalize [info script]]]
source [file join $here leaf draw.tcl]
source [file join $here .. cells encoder.tcl]
addpath [file join [pwd] leaf]

namespace eval assembly {
    # COLUMNS
    # Metal 3 and metal 4 run in columns one pad pitch apart. The first keeps
    # a metal 3 spacing from the vss strap.
    variable first 1.50
    variable pitch 0.64
    variable width 9.00

    # m3 power straps at the left edge
    variable power
    array set power {vdd 0.22 vss 0.86}

    # PLACEMENT
    # Left edge of the first gate of each first-level row. The gates of a row
    # take the same four lines, so they abut and share each pad's track. A
    # row's own line must reach its column left of the gates' outputs, and
    # each output goes right to the column of its group net.
    variable rowleft {
        4 1.175
        5 2.455
        6 1.815
        10 4.375
        12 1.175
        13 1.815
        14 3.095
        18 1.815
        20 2.455
        21 2.455
        22 0.535
        26 2.455
        28 1.175
        29 2.455
        30 0.535
    }

    # Row and left edge of each bit's NOR4, with its inverter abutted on the
    # right. The rows hold no first-level gate.
    variable bitplace {
        0 {16 4.375}
        1 {19 3.735}
        2 {15 2.455}
        3 {24 4.375}
        4 {25 3.735}
    }

    # The end gate's s_out pin stands in this column and done two columns on.
    variable end_column 6

    # TRUNKS
    # Layer and column of every boundary line and group net. A line runs on
    # m3 from its row to the rows of its groups, a group net on m3 or m4 from
    # its gate's output to its NOR. We searched the placement, the pad orders
    # and these columns for the narrowest cell first and then for the least
    # wire, each group net weighted four times a line since it switches at
    # four codes. DRC and LVS check what the tables give.
    variable trunks {
        hb1 {m3 0} hb2 {m3 3} hb3 {m3 4} hb4 {m3 0} hb5 {m3 1} hb6 {m3 3}
        hb7 {m3 2} hb8 {m3 0} hb9 {m3 1} hb10 {m3 3} hb11 {m3 4} hb12 {m3 1}
        hb13 {m3 2} hb14 {m3 4} hb15 {m3 0} hb16 {m3 0} hb17 {m3 1} hb18 {m3 3}
        hb19 {m3 2} hb20 {m3 1} hb21 {m3 4} hb22 {m3 0} hb23 {m3 8} hb24 {m3 2}
        hb25 {m3 0} hb26 {m3 1} hb27 {m3 4} hb28 {m3 0} hb29 {m3 2} hb30 {m3 1}
        hb31 {m3 3}
        group0_0 {m3 7} group0_1 {m4 6} group0_2 {m3 6} group0_3 {m4 7}
        group1_0 {m3 5} group1_1 {m3 8} group1_2 {m3 7} group1_3 {m3 5}
        group2_0 {m4 4} group2_1 {m3 6} group2_2 {m4 3} group2_3 {m4 2}
        group3_0 {m3 9} group3_1 {m3 10} group3_2 {m3 8} group3_3 {m3 6}
        group4_0 {m4 4} group4_1 {m3 7} group4_2 {m3 9} group4_3 {m3 10}
    }

    variable sizes
    variable points
    variable leaves {}
    variable pads
    variable outputs
    variable pins
}

# Widths and pin centres of the leaves, read before the top cell is loaded
proc assembly::read_leaves {} {
    variable sizes
    variable points
    set keys {nand4 {a b c d y} nor4 {a b c d y} code_inverter {a y} end_gate {s_out done hb}}
    foreach {cellname names} $keys {
        load $cellname
        set bbox [property FIXED_BBOX]
        set sizes($cellname) [expr {([lindex $bbox 2] - [lindex $bbox 0]) / 200.0}]
        foreach key $names {
            set value [property port_$key]
            if {[llength $value] != 2} {
                error "$cellname has no port_$key property"
            }
            set points($cellname,$key) $value
        }
    }
}

proc assembly::cellwidth {cellname} {
    variable sizes
    return $sizes($cellname)
}

proc assembly::point {cellname key} {
    variable points
    return $points($cellname,$key)
}

proc assembly::column {index} {
    variable first
    variable pitch
    return [expr {round(($first + $index * $pitch) * 200.0) / 200.0}]
}

proc assembly::base {row} {
    return [expr {$row * $leaf::height}]
}

proc assembly::track {row name} {
    return [expr {[base $row] + $leaf::track($name)}]
}

proc assembly::place {cellname x row} {
    variable leaves
    lappend leaves [list $cellname $x $row]
    return [expr {$x + [cellwidth $cellname]}]
}

proc assembly::place_instance {cellname x row} {
    box values [leaf::unit $x] [leaf::unit [base $row]] [leaf::unit $x] [leaf::unit [base $row]]
    getcell $cellname
}

# Pin of a placed leaf in the cell's coordinates
proc assembly::pin_at {cellname left row key} {
    lassign [point $cellname $key] x y
    return [list [expr {$left + $x}] [expr {[base $row] + $y}]]
}

# VIAS AND WIRES

proc assembly::via2 {x y} {
    leaf::rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    leaf::rect metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
}

# via2 onto a 0.26 um track, whose m2 is widened to hold it
proc assembly::track_via {x y} {
    leaf::rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    via2 $x $y
}

# A via3 over the via2 lifts a net to m4. Its m3 is drawn 0.71 um tall for
# the minimum area, since no m3 wire leaves it.
proc assembly::stack {x y} {
    track_via $x $y
    leaf::rect metal3 [expr {$x - 0.17}] [expr {$y - 0.355}] [expr {$x + 0.17}] [expr {$y + 0.355}]
    leaf::rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    leaf::rect metal4 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
}

# Verticals are as wide as a via's pad, so two vias of one net close above
# each other leave no notch between them.
proc assembly::vertical {layer x y1 y2} {
    leaf::rect $layer [expr {$x - 0.17}] [expr {min($y1, $y2)}] [expr {$x + 0.17}] [expr {max($y1, $y2)}]
}

proc assembly::horizontal {layer x1 x2 y} {
    set half [expr {$layer eq "metal2" ? 0.13 : 0.15}]
    leaf::rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

# m2 from a column's via to pads at the same height
proc assembly::jog {x xs y} {
    set xs [concat $x $xs]
    horizontal metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.185}] [expr {[tcl::mathfunc::max {*}$xs] + 0.185}] $y
}

# ROWS

# First-level gates. Each line keeps the centres of its pads row by row, and
# each gate keeps its output pin under its own name.
proc assembly::group_rows {} {
    variable rowleft
    variable pads
    variable outputs
    set gate [cellwidth nand4]
    set placed {}
    foreach entry [encoder::gates] {
        lassign $entry name row inputs
        if {![dict exists $rowleft $row]} {
            error "no left edge for row $row"
        }
        set index [expr {[dict exists $placed $row] ? [dict get $placed $row] : 0}]
        dict set placed $row [expr {$index + 1}]
        set left [expr {[dict get $rowleft $row] + $index * $gate}]
        place nand4 $left $row
        foreach net $inputs key {a b c d} {
            lassign [pin_at nand4 $left $row $key] x y
            dict lappend pads $net [list $row $x $y]
        }
        set outputs($name) [concat [pin_at nand4 $left $row y] $row]
    }
}

# NOR4 and inverter of each code bit below the top one. The code bit leaves
# on t2 to the right edge.
proc assembly::bit_rows {} {
    variable bitplace
    variable pads
    variable width
    variable pins
    for {set bit 0} {$bit < $encoder::bits - 1} {incr bit} {
        lassign [dict get $bitplace $bit] row left
        set right [place nor4 $left $row]
        place code_inverter $right $row
        foreach net [encoder::bit_inputs $bit] key {a b c d} {
            lassign [pin_at nor4 $left $row $key] x y
            dict lappend pads $net [list $row $x $y]
        }
        lassign [pin_at code_inverter $right $row y] x y
        horizontal metal2 $x $width $y
        set pins(code$bit) [list metal2 [expr {$width - 0.40}] [expr {$y - 0.13}] $width [expr {$y + 0.13}]]
    }
}

# The end gate and the inverter of code5 in the top row. s32 and done come
# down from the top edge on m3, and hb32 steps up from t2 to t1 on m2 at the
# gates' common edge.
proc assembly::end_row {top} {
    variable end_column
    variable width
    variable pins
    set row [expr {$encoder::stages - 1}]
    lassign [point end_gate s_out] sx
    set left [expr {[column $end_column] - $sx}]
    set right [place end_gate $left $row]
    place code_inverter $right $row
    foreach key {s_out done} net [list s$encoder::stages done] {
        lassign [pin_at end_gate $left $row $key] x y
        track_via $x $y
        vertical metal3 $x $y $top
        set pins($net) [list metal3 [expr {$x - 0.17}] [expr {$top - 0.40}] [expr {$x + 0.17}] $top]
    }
    leaf::rect metal2 [expr {$right - 0.26}] [expr {[track $row t2] - 0.13}] $right [expr {[track $row t1] + 0.13}]
    lassign [pin_at code_inverter $right $row y] x y
    horizontal metal2 $x $width $y
    set pins(code[expr {$encoder::bits - 1}]) [list metal2 [expr {$width - 0.40}] [expr {$y - 0.13}] $width [expr {$y + 0.13}]]
}

# TRUNKS

proc assembly::trunk {net} {
    variable trunks
    if {![dict exists $trunks $net]} {
        error "no trunk for $net"
    }
    lassign [dict get $trunks $net] layer index
    if {$layer ni {m3 m4}} {
        error "$net runs on $layer, not m3 or m4"
    }
    return [list $layer [column $index]]
}

# A line enters on t1 at the left edge in its own row and runs up or down its
# column, where a via and an m2 jog reach its pad in each row that takes it.
proc assembly::line_wires {} {
    variable pins
    for {set k 1} {$k < $encoder::stages} {incr k} {
        set net hb$k
        lassign [trunk $net] layer x
        if {$layer ne "m3"} {
            error "$net must run on m3 to enter from its row's m2"
        }
        set y [track $k t1]
        horizontal metal2 0 $x $y
        track_via $x $y
        set pins($net) [list metal2 0 [expr {$y - 0.13}] 0.20 [expr {$y + 0.13}]]
        set heights [list $y]
        foreach {row entries} [rows_of $net] {
            set height [lindex $entries 0 1]
            track_via $x $height
            jog $x [lmap entry $entries {lindex $entry 0}] $height
            lappend heights $height
        }
        vertical metal3 $x [tcl::mathfunc::min {*}$heights] [tcl::mathfunc::max {*}$heights]
    }
}

# Pads of a net by row, each a list of x and y
proc assembly::rows_of {net} {
    variable pads
    if {![dict exists $pads $net]} {
        error "$net reaches no pad"
    }
    set rows {}
    foreach entry [dict get $pads $net] {
        lassign $entry row x y
        dict lappend rows $row [list $x $y]
    }
    return $rows
}

# Each group net leaves its gate on t1 to its column and lands in the NOR's
# row beside the pad.
proc assembly::group_wires {} {
    variable outputs
    foreach name [lsort [array names outputs]] {
        lassign $outputs($name) xo yo
        lassign [trunk $name] layer x
        if {[llength [rows_of $name]] != 2} {
            error "$name reaches more than one NOR"
        }
        lassign [rows_of $name] row entries
        lassign [lindex $entries 0] xp yp
        horizontal metal2 $xo $x $yo
        if {$layer eq "m3"} {
            track_via $x $yo
            track_via $x $yp
            vertical metal3 $x $yo $yp
        } else {
            stack $x $yo
            stack $x $yp
            vertical metal4 $x $yo $yp
        }
        jog $x $xp $yp
    }
}

# POWER
# Every row that holds leaves has its rails drawn from the left edge to its
# first leaf, so that both reach the straps.

proc assembly::rail_via {x y} {
    leaf::rect metal2 [expr {$x - 0.20}] [expr {$y - 0.17}] [expr {$x + 0.20}] [expr {$y + 0.17}]
    leaf::rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    leaf::rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc assembly::power_straps {top} {
    variable power
    variable leaves
    variable pins
    foreach entry $leaves {
        lassign $entry cellname x row
        if {![info exists start($row)] || $x < $start($row)} {
            set start($row) $x
        }
    }
    foreach row [array names start] {
        set base [base $row]
        if {$start($row) > 0} {
            leaf::rect metal1 0 [expr {$base + 0.07}] [expr {$start($row) + 0.01}] [expr {$base + 0.51}]
            leaf::rect metal1 0 [expr {$base + $leaf::height - 0.51}] [expr {$start($row) + 0.01}] [expr {$base + $leaf::height - 0.07}]
        }
    }
    foreach net {vdd vss} {
        set x $power($net)
        leaf::rect metal3 [expr {$x - 0.17}] 0.07 [expr {$x + 0.17}] [expr {$top - 0.07}]
        foreach row [array names start] {
            set base [base $row]
            rail_via $x [expr {$net eq "vdd" ? $base + $leaf::height - 0.29 : $base + 0.29}]
        }
        set pins($net) [list metal3 [expr {$x - 0.17}] [expr {$top - 0.60}] [expr {$x + 0.17}] [expr {$top - 0.07}]]
    }
}

# PORTS
# Labels go in the order of the schematic's ports.
proc assembly::labels {} {
    variable pins
    foreach net [encoder::ports] {
        if {![info exists pins($net)]} {
            error "port $net has no pin"
        }
        leaf::pin $net {*}$pins($net)
    }
}

# Magic stays at its prompt after a script error, so every error exits here.
if {[catch {
    assembly::read_leaves
    set top [expr {$encoder::stages * $leaf::height}]

    # PLACEMENT
    assembly::group_rows
    load tdc_encoder -force
    units internal
    snap internal

    # WIRING
    assembly::bit_rows
    assembly::end_row $top
    assembly::line_wires
    assembly::group_wires
    set routed [expr {$encoder::stages - 1 + [array size assembly::outputs]}]
    if {[dict size $assembly::trunks] != $routed} {
        error "the trunk table holds [dict size $assembly::trunks] nets for $routed"
    }
    foreach entry $assembly::leaves {
        lassign $entry cellname x row
        if {$x < -0.001 || $x + [assembly::cellwidth $cellname] > $assembly::width + 0.001} {
            error "$cellname in row $row stands outside the cell"
        }
        assembly::place_instance {*}$entry
    }
    assembly::power_straps $top
    assembly::labels
    property FIXED_BBOX "0 0 [leaf::unit $assembly::width] [leaf::unit $top]"
    save tdc_encoder
    gds write tdc_encoder.gds
} message]} {
    puts stderr "tdc_encoder: $message"
    exit 1
}
puts "tdc_encoder: [format %.2f $assembly::width] um by [format %.2f $top] um"
exit 0
