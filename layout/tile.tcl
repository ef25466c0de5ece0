set here [file dirname [file normalize [info script]]]
source [file join $here leaf draw.tcl]
addpath [file join [pwd] leaf]
set netlists [file join [pwd] .. netlist]

namespace eval tile {
    # The keeper's long pull-down stands at the left end, where no line net
    # passes, and the boundary gate at the right, next to the encoder. The
    # freeze buffer, the latch and the isolation inverter are drawn mirrored,
    # so that the fast buffer comes last before the gate and the stop line
    # reaches the gate from the strap at its last drain.
    variable order {pulldown freeze latch isolation fast boundary}
    variable mirrored {freeze latch isolation}
    variable leaves
    variable widths
    variable strap
    variable weak
    variable feedback
    variable pads
    variable power
    # m3 power straps over the long pull-down device, clear of every m2 strap
    # and of the weak wire
    array set power {vdd 1.60 vss 2.30}
    # Heights of the runs to the boundary gate. s runs on m3 over the vss rail,
    # under the weak wire's last stretch and clear of the latch's weak via,
    # and f on m3 over the vdd rail, above the f strap's via. fb runs on m4 at
    # the height of the latch's pad.
    variable run
    array set run {s 0.29 f 3.55}
}

# Leaves of the default pair, or of the tile named by TILE in layout/pairs (or
# in the file that PAIRS names). A TILE named <tile>_bare is that tile drawn
# without its boundary gates and their wires, whose node capacitances give
# what the gates add to the line.
proc tile::choose {} {
    global env here
    set choice [dict create slow freeze_buffer_1 fast fast_buffer_1 \
        isolation isolation_inverter_1 pulldown keeper_pulldown_1]
    if {![info exists env(TILE)]} {
        return [list tdc_stage3 $choice]
    }
    set path [expr {[info exists env(PAIRS)] ? $env(PAIRS) : [file join $here pairs]}]
    set handle [open $path]
    set lines [split [read $handle] "\n"]
    close $handle
    foreach line $lines {
        set fields [regexp -inline -all {\S+} $line]
        if {[llength $fields] == 0 || [string index [lindex $fields 0] 0] eq "#"} {
            continue
        }
        if {[lindex $fields 0] ne $env(TILE) && "[lindex $fields 0]_bare" ne $env(TILE)} {
            continue
        }
        if {[llength $fields] != 5} {
            error "$path: $env(TILE) needs a slow, fast, isolation and pull-down leaf"
        }
        lassign $fields name slow fast isolation pulldown
        if {"${name}_bare" eq $env(TILE)} {
            variable order
            set order [lrange $order 0 end-1]
            set name $env(TILE)
        }
        return [list $name [dict create slow $slow fast $fast isolation $isolation pulldown $pulldown]]
    }
    error "$path has no tile $env(TILE)"
}

proc tile::width {cellname} {
    load $cellname
    set bbox [property FIXED_BBOX]
    return [expr {([lindex $bbox 2] - [lindex $bbox 0]) / 200.0}]
}

# A mirrored leaf keeps its left edge at x.
proc tile::place {cellname x y {mirror 0}} {
    box values [leaf::unit $x] [leaf::unit $y] [leaf::unit $x] [leaf::unit $y]
    if {$mirror} {
        return [getcell $cellname h]
    }
    return [getcell $cellname]
}

# x of a point that lies offset from a leaf's own left edge
proc tile::point {edges role offset} {
    variable mirrored
    variable widths
    array set left $edges
    if {$role in $mirrored} {
        return [expr {$left($role) + $widths($role) - $offset}]
    }
    return [expr {$left($role) + $offset}]
}

# STAGE

# Abuts the six leaves of one stage and returns their left edges by role. It
# also reads where the fast leaf's strap, the two ends of weak, the latch's
# fb pad and the boundary gate's pins lie.
proc tile::stage {cellname choice} {
    variable order
    variable mirrored
    variable leaves
    variable widths
    array set leaves [list pulldown [dict get $choice pulldown] fast [dict get $choice fast] \
        isolation [dict get $choice isolation] latch regeneration_latch freeze [dict get $choice slow] \
        boundary nand3]
    variable strap
    variable weak
    variable feedback
    variable pads
    foreach role $order {
        set widths($role) [width $leaves($role)]
    }
    load $leaves(fast)
    set strap [property strap]
    foreach role {pulldown latch} {
        load $leaves($role)
        set weak($role) [property weak]
    }
    set feedback [property port_fb]
    if {"boundary" in $order} {
        load $leaves(boundary)
        foreach pin {a b c} {
            set pads($pin) [property port_$pin]
        }
    }

    load $cellname -force
    units internal
    snap internal
    set x 0.0
    set edges {}
    foreach role $order {
        place $leaves($role) $x 0 [expr {$role in $mirrored}]
        lappend edges $role $x
        set x [expr {$x + $widths($role)}]
    }
    return [list $edges $x]
}

# Rectangle of a stage port in row index. The s strap sits 0.30 um inside the
# freeze leaf's own left edge and the f strap where the fast leaf's strap
# property puts it. hb leaves on track t1 at the right edge.
proc tile::port_rect {edges stagewidth net index edge} {
    set h $leaf::height
    set y [expr {$index * $h}]
    if {$net eq "hb"} {
        set t1 [expr {$y + $leaf::track(t1)}]
        return [list [expr {$stagewidth - 0.30}] [expr {$t1 - 0.13}] $stagewidth [expr {$t1 + 0.13}]]
    }
    if {$net eq "s"} {
        set x [point $edges freeze 0.30]
    } else {
        set x [point $edges fast $tile::strap]
    }
    if {$edge eq "bottom"} {
        return [list [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$y + 0.40}]]
    }
    return [list [expr {$x - 0.13}] [expr {$y + $h - 0.40}] [expr {$x + 0.13}] [expr {$y + $h}]]
}

# s and f ports of rows 0 to rows, then hb of each row, in schematic order
proc tile::line_labels {edges stagewidth rows} {
    for {set i 0} {$i <= $rows} {incr i} {
        foreach net {s f} {
            if {$i < $rows} {
                set rect [port_rect $edges $stagewidth $net $i bottom]
            } else {
                set rect [port_rect $edges $stagewidth $net [expr {$i - 1}] top]
            }
            leaf::pin $net$i metal2 {*}$rect
        }
    }
    if {"boundary" ni $tile::order} {
        return
    }
    for {set i 0} {$i < $rows} {incr i} {
        leaf::pin hb$i metal2 {*}[port_rect $edges $stagewidth hb $i ""]
    }
}

proc tile::line_ports {rows} {
    set ports {}
    for {set i 0} {$i <= $rows} {incr i} {
        lappend ports s$i f$i
    }
    if {"boundary" in $tile::order} {
        for {set i 0} {$i < $rows} {incr i} {
            lappend ports hb$i
        }
    }
    return [concat $ports vdd vss]
}

proc tile::save_views {cellname} {
    save $cellname
    gds write $cellname.gds
}

# KEEPER PULL-DOWN WIRE

# via2 and via3 stacked on a leaf's via1, with their pads
proc tile::via_stack {x y} {
    leaf::rect metal2 [expr {$x - 0.20}] [expr {$y - 0.17}] [expr {$x + 0.20}] [expr {$y + 0.17}]
    leaf::rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    leaf::rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    leaf::rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    leaf::rect metal4 [expr {$x - 0.23}] [expr {$y - 0.23}] [expr {$x + 0.23}] [expr {$y + 0.23}]
}

# weak runs on metal 4 from the pull-down's drain to the latch's via, both on
# t4, over the vss rail. Two levels above the line's metal 2 and over the rail,
# it couples little to the start line's strap that it crosses.
proc tile::weak_wire {edges y} {
    variable weak
    set drain [point $edges pulldown $weak(pulldown)]
    set latch [point $edges latch $weak(latch)]
    set via [expr {$y + $leaf::track(t4)}]
    set run [expr {$y + 0.29}]
    via_stack $drain $via
    via_stack $latch $via
    leaf::rect metal4 [expr {$drain - 0.15}] [expr {$run - 0.15}] [expr {$drain + 0.15}] $via
    leaf::rect metal4 [expr {$drain - 0.15}] [expr {$run - 0.15}] [expr {$latch + 0.15}] [expr {$run + 0.15}]
    leaf::rect metal4 [expr {$latch - 0.15}] [expr {$run - 0.15}] [expr {$latch + 0.15}] $via
}

# STOP LINE BRIDGE

# The fast leaf's input track stops 0.14 um short of its left edge, so an m2
# piece on t4 joins it to the isolation inverter's track on its left.
proc tile::stop_bridge {edges y} {
    array set left $edges
    set t4 [expr {$y + $leaf::track(t4)}]
    leaf::rect metal2 $left(fast) [expr {$t4 - 0.13}] [expr {$left(fast) + 0.20}] [expr {$t4 + 0.13}]
}

# BOUNDARY GATE INPUTS

# via2 on an m2 pad, with its m3 pad
proc tile::via2_pad {x y} {
    leaf::rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    leaf::rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    leaf::rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

# m3 from x1, y1 along y1 to the column x2, then down or up to y2. The
# column is as wide as a via2's m3 pad, since a narrower one would leave a
# notch under the m3 spacing between its pad and the corner.
proc tile::m3_run {x1 y1 x2 y2} {
    leaf::rect metal3 [expr {min($x1, $x2) - 0.15}] [expr {$y1 - 0.15}] [expr {max($x1, $x2) + 0.15}] [expr {$y1 + 0.15}]
    leaf::rect metal3 [expr {$x2 - 0.165}] [expr {min($y1, $y2) - 0.165}] [expr {$x2 + 0.165}] [expr {max($y1, $y2) + 0.165}]
}

# m4 from a via stack on the m2 pad at x1, y1 along y1 to the column x2,
# then down or up on m3 to y2. The via3 at the column stands 0.125 um left of
# it, so that its m3 pad keeps the m3 spacing from the next column on the
# right.
proc tile::m4_run {x1 y1 x2 y2} {
    via2_pad $x1 $y1
    set drop [expr {$x2 - 0.125}]
    foreach x [list $x1 $drop] {
        leaf::rect metal3 [expr {$x - 0.25}] [expr {$y1 - 0.25}] [expr {$x + 0.25}] [expr {$y1 + 0.25}]
        leaf::rect via3 [expr {$x - 0.16}] [expr {$y1 - 0.16}] [expr {$x + 0.16}] [expr {$y1 + 0.16}]
        leaf::rect metal4 [expr {$x - 0.23}] [expr {$y1 - 0.23}] [expr {$x + 0.23}] [expr {$y1 + 0.23}]
    }
    leaf::rect metal4 [expr {min($x1, $drop) - 0.15}] [expr {$y1 - 0.15}] [expr {max($x1, $drop) + 0.15}] [expr {$y1 + 0.15}]
    m3_run $x2 $y1 $x2 $y2
}

# The m2 tracks are taken across the latch, the isolation inverter and the
# fast buffer, so the three inputs run above them to the gate's pad columns.
# The farthest source, s, runs lowest and takes the leftmost column a, and the
# nearest, f, runs highest and takes the rightmost column c, so no run crosses
# another. s comes from the strap that rises from the row below and f from
# the strap that goes on to the row above. fb runs on m4 between them, since
# on m3 it coupled to both over their whole common length.
proc tile::boundary_wires {edges y} {
    variable order
    if {"boundary" ni $order} {
        return
    }
    variable strap
    variable feedback
    variable pads
    variable run
    lassign $feedback fbx fby
    set sources [list \
        a [point $edges freeze 0.30] [expr {$y + $run(s)}] \
        b [point $edges latch $fbx] [expr {$y + $fby}] \
        c [point $edges fast $strap] [expr {$y + $run(f)}]]
    foreach {pin x1 y1} $sources {
        lassign $pads($pin) padx pady
        set x2 [point $edges boundary $padx]
        set y2 [expr {$y + $pady}]
        if {$pin eq "b"} {
            m4_run $x1 $y1 $x2 $y2
        } else {
            via2_pad $x1 $y1
            m3_run $x1 $y1 $x2 $y2
        }
        via2_pad $x2 $y2
    }
}

# POWER STRAPS

# via1 and via2 on a rail, at the centre x, y
proc tile::rail_via {x y} {
    leaf::rect metal2 [expr {$x - 0.20}] [expr {$y - 0.17}] [expr {$x + 0.20}] [expr {$y + 0.17}]
    leaf::rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    leaf::rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc tile::power_straps {pulldown rows} {
    variable power
    set h $leaf::height
    set top [expr {$rows * $h}]
    foreach net {vdd vss} {
        set x [expr {$pulldown + $power($net)}]
        leaf::rect metal3 [expr {$x - 0.20}] 0.07 [expr {$x + 0.20}] [expr {$top - 0.07}]
        for {set row 0} {$row < $rows} {incr row} {
            set base [expr {$row * $h}]
            set y [expr {$net eq "vdd" ? $base + $h - 0.29 : $base + 0.29}]
            rail_via $x $y
        }
    }
}

# SCHEMATICS

# the six leaves of stage i, with nets named by stage
proc tile::stage_netlist {i} {
    variable leaves
    set next [expr {$i + 1}]
    set text "xpulldown$i weak$i vdd vss $leaves(pulldown)\n"
    append text "xfast$i f$i f$next vdd vss $leaves(fast)\n"
    append text "xisolation$i f$i fz$i vdd vss $leaves(isolation)\n"
    append text "xlatch$i s$next f$i fz$i sm$i weak$i fb$i vdd vss $leaves(latch)\n"
    append text "xfreeze$i s$i fz$i sm$i s$next vdd vss $leaves(freeze)\n"
    if {"boundary" in $tile::order} {
        append text "xboundary$i s$i fb$i f$next hb$i vdd vss $leaves(boundary)\n"
    }
    return $text
}

proc tile::line_netlist {cellname rows} {
    set text ".subckt $cellname [line_ports $rows]\n"
    for {set i 0} {$i < $rows} {incr i} {
        append text [stage_netlist $i]
    }
    return "$text.ends\n"
}

proc tile::write_netlist {path text} {
    set handle [open $path w]
    puts -nonewline $handle "* Written by layout/tile.tcl from the leaf order of the layout\n$text"
    close $handle
}

# Magic stays at its prompt after a script error, so every error exits here.
if {[catch {
    lassign [tile::choose] tilename choice
    file mkdir $netlists

    # TDC_STAGE
    # Only the default pair saves its one-stage tile.

    set stagename [expr {$tilename eq "tdc_stage3" ? "tdc_stage" : "${tilename}_row"}]
    lassign [tile::stage $stagename $choice] edges stagewidth
    tile::weak_wire $edges 0
    tile::stop_bridge $edges 0
    tile::boundary_wires $edges 0
    if {$tilename eq "tdc_stage3"} {
        tile::line_labels $edges $stagewidth 1
        leaf::pin vdd metal1 0 [expr {$leaf::height - 0.51}] $stagewidth [expr {$leaf::height - 0.07}]
        leaf::pin vss metal1 0 0.07 $stagewidth 0.51
        property FIXED_BBOX "0 0 [leaf::unit $stagewidth] [leaf::unit $leaf::height]"
        tile::save_views tdc_stage
        tile::write_netlist [file join $netlists tdc_stage.spice] [tile::line_netlist tdc_stage 1]
    }

    # TDC_STAGE3

    # Three rows, unflipped, so that each stage's output strap meets the input
    # strap of the row above. Each row keeps its own rails, and the m3 straps join them.
    load $tilename -force
    units internal
    snap internal
    for {set row 0} {$row < 3} {incr row} {
        set y [expr {$row * $leaf::height}]
        foreach {role x} $edges {
            tile::place $tile::leaves($role) $x $y [expr {$role in $tile::mirrored}]
        }
        tile::weak_wire $edges $y
        tile::stop_bridge $edges $y
        tile::boundary_wires $edges $y
    }
    array set left $edges
    tile::power_straps $left(pulldown) 3
    tile::line_labels $edges $stagewidth 3
    set top [expr {3 * $leaf::height}]
    set x $left(pulldown)
    leaf::pin vdd metal3 [expr {$x + $tile::power(vdd) - 0.20}] [expr {$top - 0.60}] [expr {$x + $tile::power(vdd) + 0.20}] [expr {$top - 0.07}]
    leaf::pin vss metal3 [expr {$x + $tile::power(vss) - 0.20}] 0.07 [expr {$x + $tile::power(vss) + 0.20}] 0.60
    property FIXED_BBOX "0 0 [leaf::unit $stagewidth] [leaf::unit $top]"
    tile::save_views $tilename
    tile::write_netlist [file join $netlists $tilename.spice] [tile::line_netlist $tilename 3]
} message]} {
    puts stderr "tile: $message"
    exit 1
}
exit 0
