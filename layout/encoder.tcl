set here [file dirname [file normalize [info script]]]
source [file join $here leaf draw.tcl]
source [file join $here .. cells encoder.tcl]
addpath [file join [pwd] leaf]

namespace eval assembly {
    # Metal 3 columns stand one pitch apart, as the mux's pads give it. A mux
    # is three pitches wide, with lower and upper in one column and out in the
    # next.
    variable pitch

    # Root slots left to right. Each level below a root stands one pitch to
    # the left of its parent, so that a child's out lies in its parent's input
    # column. The bit 3 root takes the first slot, since its inputs come
    # straight from the taps and are free to jog.
    variable slot
    array set slot {3 0 0 1 1 2 2 3}

    # Code gates stand next to the root, each under or over the column of its
    # tree output. code4 takes qb15 from the root's row.
    variable coderow
    array set coderow {code0 16 code1 16 code2 16 code3 14 code4 14}

    # m3 power straps at the left edge
    variable power
    array set power {vdd 0.22 vss 0.86}

    # The last row's select inverter gives code5, and the enable gates stand
    # in the row under it, where qb30 alone runs on t2.
    variable last [expr {$encoder::rows - 1}]
    variable enable [expr {$encoder::rows - 2}]

    variable inverters
    variable width
    variable origin
    variable leaves {}
    variable pins
    variable rowspan
    variable gate
    variable sizes
    variable points
}

# Widths and pad centres of the leaves, read before the top cell is loaded
proc assembly::read_leaves {} {
    variable sizes
    variable points
    set keys {transmission_mux {lower upper out} code_nor {a y} enable_nand {port_start port_done port_enb}
        select_inverter {} enable_driver {}}
    foreach {cellname names} $keys {
        load $cellname
        set bbox [property FIXED_BBOX]
        set sizes($cellname) [expr {([lindex $bbox 2] - [lindex $bbox 0]) / 200.0}]
        foreach key $names {
            set value [property $key]
            if {[llength $value] != 2} {
                error "$cellname has no $key property"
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

proc assembly::place_instance {cellname x row} {
    box values [leaf::unit $x] [leaf::unit [expr {$row * $leaf::height}]] [leaf::unit $x] [leaf::unit [expr {$row * $leaf::height}]]
    getcell $cellname
}

proc assembly::place {cellname x row} {
    variable leaves
    variable rowspan
    set w [cellwidth $cellname]
    lappend leaves [list $cellname $x $row]
    if {[info exists rowspan($row)]} {
        lassign $rowspan($row) left right
        set rowspan($row) [list [expr {min($left, $x)}] [expr {max($right, $x + $w)}]]
    } else {
        set rowspan($row) [list $x [expr {$x + $w}]]
    }
    return [list $x [expr {$x + $w}]]
}

proc assembly::column {index} {
    variable origin
    variable pitch
    return [expr {round(($origin + $index * $pitch) * 200.0) / 200.0}]
}

proc assembly::track {row name} {
    return [expr {$row * $leaf::height + $leaf::track($name)}]
}

# Bit and depth below the root of a mux, from its output's name
proc assembly::level {out} {
    if {[regexp {^tree(\d)$} $out -> bit]} {
        return [list $bit 0]
    }
    if {[regexp {^bit(\d)_level(\d)_\d+$} $out -> bit level]} {
        return [list $bit [expr {4 - $bit - $level}]]
    }
    error "no tree level for $out"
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

proc assembly::via3 {x y} {
    leaf::rect metal3 [expr {$x - 0.17}] [expr {$y - 0.19}] [expr {$x + 0.17}] [expr {$y + 0.19}]
    leaf::rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    leaf::rect metal4 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
}

proc assembly::vertical {x y1 y2} {
    leaf::rect metal3 [expr {$x - 0.15}] [expr {min($y1, $y2)}] [expr {$x + 0.15}] [expr {max($y1, $y2)}]
}

proc assembly::horizontal {layer x1 x2 y} {
    set half [expr {$layer eq "metal2" ? 0.13 : 0.15}]
    leaf::rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

# m3 from one via2 to another in the same column
proc assembly::drop {x y1 y2} {
    via2 $x $y1
    via2 $x $y2
    vertical $x $y1 $y2
}

# ROWS

# Muxes and select inverters. Each select inverter abuts the first mux of
# its row, and qb reaches it on t2 from the left edge.
proc assembly::tree_rows {} {
    variable pitch
    variable slot
    variable pins
    variable origin
    variable rowspan
    variable power
    variable inverters
    variable last
    set inverter [cellwidth select_inverter]
    set muxwidth [cellwidth transmission_mux]
    foreach key {lower upper out} {
        set offset($key) [point transmission_mux $key]
    }
    set inside [lindex $offset(lower) 0]
    set pitch [expr {[lindex $offset(out) 0] - $inside}]
    set span [expr {round($muxwidth / $pitch)}]
    if {$pitch < 0.64 || abs($span * $pitch - $muxwidth) > 0.001} {
        error "transmission_mux is $muxwidth um wide with its out pad $pitch um from its inputs"
    }
    # The jog column, one pitch left of the first, keeps a column spacing
    # from the vss strap.
    set clear [expr {$power(vss) + 0.17 + $pitch - 0.30 + 0.15 + $pitch}]
    set origin [expr {max($inverter + $inside, round($clear * 200.0) / 200.0)}]
    set first [expr {$origin - $inside}]

    foreach mux [encoder::muxes] {
        lassign $mux row lower upper out
        lassign [level $out] bit depth
        set index [expr {$span * $slot($bit) - $depth}]
        lassign [place transmission_mux [expr {$first + $index * $pitch}] $row] left
        set base [expr {$row * $leaf::height}]
        foreach key {lower upper out} net [list $lower $upper $out] {
            lassign $offset($key) x y
            lappend pins($net) [list $key [expr {$left + $x}] [expr {$base + $y}] $row]
        }
    }
    set inverters [concat [encoder::select_rows] $last]
    foreach row $inverters {
        set left [expr {[info exists rowspan($row)] ? [lindex $rowspan($row) 0] - $inverter : 0}]
        place select_inverter $left $row
    }
}

# A pin of net by its role, or nothing
proc assembly::pin {net role} {
    variable pins
    if {![info exists pins($net)]} {
        return {}
    }
    foreach entry $pins($net) {
        if {[lindex $entry 0] eq $role} {
            return $entry
        }
    }
    return {}
}

# Code gates, each with its a pin in the column of its input
proc assembly::code_rows {} {
    variable coderow
    variable pins
    variable gate
    variable pitch
    lassign [point code_nor a] ax ay
    foreach {code input} [encoder::outputs] {
        set row $coderow($code)
        set source [pin $input out]
        if {$source ne ""} {
            set x [lindex $source 1]
        } else {
            # qb15 drops from the root's row one column right of code0's
            # input, which leaves that row upwards from below t2
            set x [expr {[lindex [pin tree0 out] 1] + $pitch}]
        }
        lassign [place code_nor [expr {$x - $ax}] $row] left
        lappend pins($input) [list a $x [expr {$row * $leaf::height + $ay}] $row]
        set gate($code) $left
    }
}

# ENABLE
# start and done come down from the top edge. The NAND's start pin stands
# over the via of qb30, whose column is free above it, and done falls between
# two free columns. The driver abuts the NAND to take enb on t2.
proc assembly::enable_row {} {
    variable enable
    lassign [point enable_nand port_start] sx sy
    lassign [place enable_nand [expr {[column 0] - $sx}] $enable] left right
    place enable_driver $right $enable
    return [list $left $right]
}

# DATA WIRES

# Every net of the tree runs in one m3 column from its pad to the pads
# that take it, a parent mux or a code gate.
proc assembly::tree_wires {} {
    variable pins
    foreach mux [encoder::muxes] {
        set out [lindex $mux 3]
        lassign [pin $out out] - x1 y1
        foreach entry $pins($out) {
            lassign $entry role x2 y2
            if {$role eq "out"} {
                continue
            }
            if {abs($x1 - $x2) > 0.001} {
                error "$out leaves at x = $x1 and arrives at x = $x2"
            }
            drop $x1 $y1 $y2
        }
    }
}

# Each tap's thermometer bit leaves its row on t2 in the column of the mux or
# gate that takes it, and the m2 of the row reaches that column.
proc assembly::tap_wires {} {
    variable pins
    variable rowspan
    variable pitch
    set root [lindex [pin tree0 out] 3]
    for {set i 0} {$i < $encoder::rows} {incr i} {
        set net qb$i
        set t2 [track $i t2]
        set reach 0.20
        if {[info exists pins($net)]} {
            foreach entry $pins($net) {
                lassign $entry role x y row
                if {$row == $root && $role in {lower upper}} {
                    # The root's tap inputs share their column with the first
                    # level's muxes, so they come one pitch to the left and
                    # step over on m4 beside the pad. The turn stands far
                    # enough from the pad for the m3 between to meet its
                    # minimum area.
                    set jog [expr {$x - $pitch}]
                    set turn [expr {$role eq "lower" ? $y - 0.36 : $y + 0.36}]
                    track_via $jog $t2
                    vertical $jog $t2 $turn
                    via3 $jog $turn
                    horizontal metal4 $jog $x $turn
                    via3 $x $turn
                    vertical $x $turn $y
                    via2 $x $y
                    set reach [expr {max($reach, $jog + 0.185)}]
                } else {
                    track_via $x $t2
                    drop $x $t2 $y
                    set reach [expr {max($reach, $x + 0.185)}]
                }
            }
        }

        # t2 from the left edge to the leaves of the row, and on past them
        if {[info exists rowspan($i)] && $i in $assembly::inverters} {
            lassign $rowspan($i) left right
            if {$left > 0} {
                horizontal metal2 0 [expr {$left + 0.01}] $t2
            }
            if {$reach > $right} {
                horizontal metal2 [expr {$right - 0.01}] $reach $t2
            }
        } else {
            horizontal metal2 0 $reach $t2
        }
    }
}

# code5 runs along t1 of its own row to code1's input column, which is free
# down to the code gates over the root, and from their t3 on down to those
# under it in the next column. t3 joins the gates of a row across the gaps
# between them.
proc assembly::code5_wires {} {
    variable width
    variable coderow
    variable pitch
    variable last
    set t1 [track $last t1]
    horizontal metal2 [expr {[cellwidth select_inverter] - 0.01}] $width $t1
    set upper [track $coderow(code1) t3]
    set lower [track $coderow(code4) t3]
    set x [lindex [pin tree1 a] 1]
    track_via $x $t1
    track_via $x $upper
    vertical $x $t1 $upper
    set down [expr {$x + $pitch}]
    track_via $down $upper
    track_via $down $lower
    vertical $down $upper $lower
    foreach row [list $coderow(code1) $coderow(code4)] {
        lassign [gate_span $row] left right
        horizontal metal2 $left [expr {max($right, $down + 0.185)}] [track $row t3]
    }
    return $t1
}

# Code outputs leave on t1 to the right edge: on m2 where the row is clear
# to its end, otherwise from a stack one column right of the gate's a pin on
# m4, one pitch lower for each gate further left. The stack's m3 is drawn
# 0.71 um tall for its minimum area.
proc assembly::code_wires {} {
    variable gate
    variable coderow
    variable width
    variable pitch
    lassign [point code_nor y] - yy
    set nor [cellwidth code_nor]
    set exits {}
    foreach row [lsort -unique [lmap {code input} [encoder::outputs] {set coderow($code)}]] {
        set gates {}
        foreach {code input} [encoder::outputs] {
            if {$coderow($code) == $row} {
                lappend gates [list $gate($code) $code]
            }
        }
        set gates [lsort -real -decreasing -index 0 $gates]
        set level 0
        foreach entry $gates {
            lassign $entry left code
            set y [expr {$row * $leaf::height + $yy}]
            if {$level == 0} {
                horizontal metal2 [expr {$left + $nor - 0.01}] $width $y
                lappend exits $code metal2 $y
            } else {
                set x [expr {$left + [lindex [point code_nor a] 0] + $pitch}]
                horizontal metal2 [expr {$left + $nor - 0.01}] [expr {$x + 0.185}] $y
                track_via $x $y
                via3 $x $y
                leaf::rect metal3 [expr {$x - 0.17}] [expr {$y - 0.355}] [expr {$x + 0.17}] [expr {$y + 0.355}]
                set run [expr {$y - ($level - 1) * $pitch}]
                leaf::rect metal4 [expr {$x - 0.17}] [expr {$run - 0.15}] [expr {$x + 0.17}] [expr {$y + 0.17}]
                horizontal metal4 [expr {$x - 0.17}] $width $run
                lappend exits $code metal4 $run
            }
            incr level
        }
    }
    return $exits
}

# Left edge of the first code gate in a row and right edge of the last
proc assembly::gate_span {row} {
    variable gate
    variable coderow
    set edges {}
    foreach code [array names gate] {
        if {$coderow($code) == $row} {
            lappend edges $gate($code)
        }
    }
    set nor [cellwidth code_nor]
    return [list [tcl::mathfunc::min {*}$edges] [expr {[tcl::mathfunc::max {*}$edges] + $nor}]]
}

# POWER
# Rails are drawn from the left edge to the first leaf of each row and
# across any gap between leaves, so that every leaf reaches the straps. The
# well is filled across such gaps too, which are narrower than the spacing
# between two wells.

proc assembly::rail_via {x y} {
    leaf::rect metal2 [expr {$x - 0.20}] [expr {$y - 0.17}] [expr {$x + 0.20}] [expr {$y + 0.17}]
    leaf::rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    leaf::rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc assembly::power_straps {top} {
    variable power
    variable rowspan
    variable leaves
    foreach entry $leaves {
        lassign $entry cellname x row
        lappend spans($row) [list $x [expr {$x + [cellwidth $cellname]}]]
    }
    foreach row [array names spans] {
        set base [expr {$row * $leaf::height}]
        set end 0
        foreach span [lsort -real -index 0 $spans($row)] {
            lassign $span left right
            if {$left > $end + 0.001} {
                leaf::rect metal1 $end [expr {$base + 0.07}] [expr {$left + 0.01}] [expr {$base + 0.51}]
                leaf::rect metal1 $end [expr {$base + $leaf::height - 0.51}] [expr {$left + 0.01}] [expr {$base + $leaf::height - 0.07}]
            }
            if {$left > $end + 0.001 && $end > 0} {
                leaf::rect nwell $end [expr {$base + $leaf::wellbottom}] $left [expr {$base + $leaf::height}]
            }
            set end [expr {max($end, $right)}]
        }
    }
    foreach net {vdd vss} {
        set x $power($net)
        leaf::rect metal3 [expr {$x - 0.17}] 0.07 [expr {$x + 0.17}] [expr {$top - 0.07}]
        foreach row [array names rowspan] {
            set base [expr {$row * $leaf::height}]
            rail_via $x [expr {$net eq "vdd" ? $base + $leaf::height - 0.29 : $base + 0.29}]
        }
    }
}

# start and done come down from the top edge on m3, and en leaves on t4 at
# the left edge over the NAND, which keeps that track free.
proc assembly::enable_wires {span top} {
    variable enable
    foreach net {start done} {
        lassign [point enable_nand port_$net] x y
        set x [expr {[lindex $span 0] + $x}]
        set y [expr {$enable * $leaf::height + $y}]
        track_via $x $y
        vertical $x $y $top
    }
    horizontal metal2 0 [expr {[lindex $span 1] + 0.01}] [track $enable t4]
}

# PORTS
# Labels go in the order of the schematic's ports, each on metal of the top
# cell.

proc assembly::labels {span code5 exits top} {
    variable width
    variable power
    for {set i 0} {$i < $encoder::rows} {incr i} {
        set y [track $i t2]
        horizontal metal2 0 0.20 $y
        leaf::pin qb$i metal2 0 [expr {$y - 0.13}] 0.20 [expr {$y + 0.13}]
    }
    foreach net {start done} {
        lassign [point enable_nand port_$net] x y
        set x [expr {[lindex $span 0] + $x}]
        leaf::pin $net metal3 [expr {$x - 0.15}] [expr {$top - 0.40}] [expr {$x + 0.15}] $top
    }
    set y [track $assembly::enable t4]
    leaf::pin en metal2 0 [expr {$y - 0.13}] 0.20 [expr {$y + 0.13}]
    foreach {code layer y} [concat $exits code5 metal2 $code5] {
        set exit($code) [list $layer $y]
    }
    foreach code {code0 code1 code2 code3 code4 code5} {
        lassign $exit($code) layer y
        set half [expr {$layer eq "metal2" ? 0.13 : 0.15}]
        horizontal $layer [expr {$width - 0.40}] $width $y
        leaf::pin $code $layer [expr {$width - 0.40}] [expr {$y - $half}] $width [expr {$y + $half}]
    }
    foreach net {vdd vss} {
        set x $power($net)
        leaf::pin $net metal3 [expr {$x - 0.17}] [expr {$top - 0.60}] [expr {$x + 0.17}] [expr {$top - 0.07}]
    }
}

# Magic stays at its prompt after a script error, so every error exits here.
if {[catch {
    assembly::read_leaves

    # PLACEMENT
    assembly::tree_rows
    assembly::code_rows
    set span [assembly::enable_row]
    set assembly::width 0
    foreach row [array names assembly::rowspan] {
        set assembly::width [expr {max($assembly::width, [lindex $assembly::rowspan($row) 1])}]
    }
    set top [expr {$encoder::rows * $leaf::height}]

    load tdc_encoder -force
    units internal
    snap internal
    foreach entry $assembly::leaves {
        assembly::place_instance {*}$entry
    }

    # WIRING
    assembly::tree_wires
    assembly::tap_wires
    set code5 [assembly::code5_wires]
    set exits [assembly::code_wires]
    assembly::enable_wires $span $top

    assembly::power_straps $top
    assembly::labels $span $code5 $exits $top
    property FIXED_BBOX "0 0 [leaf::unit $assembly::width] [leaf::unit $top]"
    save tdc_encoder
    gds write tdc_encoder.gds
} message]} {
    puts stderr "tdc_encoder: $message"
    exit 1
}
puts "tdc_encoder: [format %.2f $assembly::width] um by [format %.2f $top] um"
exit 0
