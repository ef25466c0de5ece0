source [file join [file dirname [info script]] draw.tcl]

# Input pads stand one encoder pitch apart, so that a metal 3 column can drop
# onto each from above or below without meeting its neighbour's via2. The
# outer pads keep an m2 spacing and half an m3 spacing inside the edges, so
# that abutted leaves meet on neither layer.
namespace eval leaf {
    variable padpitch 0.64
    variable padedge 0.325

    # Each input pad has an m2 row of its own. b and c stay on their poly pad
    # rows. The output's m1 runs along the parallel strip, so a goes down to
    # t4 in a NAND and up to t1 in a NOR, and d takes the row between t3 and
    # t1.
    variable padrow
    array set padrow {
        nand,a 1.00 nand,b 2.05 nand,c 1.50 nand,d 2.475
        nor,a 2.90 nor,b 2.05 nor,c 1.50 nor,d 2.475
    }
}

# A static NAND or NOR of minimum devices. The gates stand left to right in
# input order from the rail contact, so a drives the series device at the
# rail. The series strip has contacts at its ends only, and the parallel strip
# one in every gap, alternately rail and output. The parallel outputs meet on
# m1 along their strip, which turns down or up beyond the last contact to the
# series output and to the output via on t1.
proc leaf::logic_gate {cellname kind inputs} {
    variable row
    variable track
    variable padpitch
    variable padedge
    variable padrow
    set w 0.42
    set names [lrange {a b c d} 0 [expr {$inputs - 1}]]
    if {$kind ni {nand nor} || [llength $names] != $inputs || $inputs < 2} {
        error "no $kind gate of $inputs inputs"
    }
    set parallel [expr {$kind eq "nand" ? "p" : "n"}]
    set series [expr {$kind eq "nand" ? "n" : "p"}]

    # WIDTH
    # The pad columns or the devices set it. The rail column stands 0.28 um
    # in at the least, for half a diffusion spacing at the edge, and the
    # output column 0.165 um past the last contact, which keeps its m1 an m1
    # spacing from the last input's via. The gates are centred under the
    # pads where the width leaves room.
    set spread [expr {($inputs - 1) * $padpitch}]
    set devices [expr {0.28 + 0.44 * $inputs + 0.165 + 0.13 + 0.07}]
    set cellwidth [expr {max(2 * $padedge + $spread, $devices)}]
    set cellwidth [expr {round($cellwidth * 200.0) / 200.0}]
    set first [expr {round(($cellwidth - $spread) * 100.0) / 200.0}]
    set rail [expr {$cellwidth / 2.0 - 0.22 * $inputs}]
    set rail [expr {min(max($rail, 0.28), $cellwidth - 0.44 * $inputs - 0.365)}]
    set rail [expr {round($rail * 200.0) / 200.0}]

    set items {{c}}
    foreach name $names {
        lappend items {g 0.15} {c}
    }
    set centres [columns $rail $items]
    set gaps [lmap {x -} $centres {set x}]
    set gates [lmap {- x} [lrange $centres 0 end-1] {set x}]
    set last [lindex $gaps end]
    set output [expr {$last + 0.165}]
    begin $cellname $cellwidth

    # DEVICES
    ndiff_strip [expr {$rail - 0.145}] [expr {$last + 0.145}] $w
    pdiff_strip [expr {$rail - 0.145}] [expr {$last + 0.145}] $w
    foreach x $gates {
        gate $x 0.15 np $w $w
    }
    lassign [span n $w] nb nt
    lassign [span p $w] pb pt
    set middle(n) [expr {($nb + $nt) / 2.0}]
    set middle(p) [expr {($pb + $pt) / 2.0}]
    foreach x $gaps index [lsearch -all $gaps *] {
        if {$index % 2 == 0} {
            source $x $parallel $w
        } else {
            contact $x $parallel $w
            mcon $x $middle($parallel)
        }
    }
    source $rail $series $w
    contact $last $series $w
    mcon $last $middle($series)

    # OUTPUT
    rect metal1 [expr {[lindex $gaps 1] - 0.115}] [expr {$middle($parallel) - 0.145}] \
        [expr {$output + 0.115}] [expr {$middle($parallel) + 0.145}]
    rect metal1 [expr {$last - 0.115}] [expr {$middle($series) - 0.145}] \
        [expr {$output + 0.115}] [expr {$middle($series) + 0.145}]
    rect metal1 [expr {$output - 0.115}] [expr {$middle(n) - 0.145}] \
        [expr {$output + 0.115}] [expr {$middle(p) + 0.145}]
    via1 $output $track(t1)
    track_wire t1 [expr {$output - 0.16}] $cellwidth

    # INPUTS
    # Neighbouring poly pads alternate between rows a and b, since two pads
    # in one row would stand closer than the poly spacing. Each pad rises or
    # falls on m1 at its gate to its m2 row, and the m2 runs to its column.
    # Magic reads a property named c as one of its own options, so each pin's
    # centre is kept as port_a, port_b and so on.
    foreach name $names x $gates index [lsearch -all $names *] {
        set polyrow [expr {$index % 2 == 0 ? $row(a) : $row(b)}]
        set y $padrow($kind,$name)
        set column [expr {$first + $index * $padpitch}]
        pad_at $x $polyrow
        mcon $x $polyrow
        m1_wire $x $polyrow $x $y
        via1 $x $y
        set left [expr {min($column - 0.185, $x - 0.16)}]
        set right [expr {max($column + 0.185, $x + 0.16)}]
        rect metal2 $left [expr {$y - 0.14}] $right [expr {$y + 0.14}]
        pin $name metal2 [expr {$column - 0.185}] [expr {$y - 0.14}] [expr {$column + 0.185}] [expr {$y + 0.14}]
        property port_$name [format "%.3f %.3f" $column $y]
    }

    # PORTS
    track_pin y t1 [expr {$cellwidth - 0.30}] $cellwidth
    rail_pins
    property port_y [format "%.3f %.3f" [expr {$cellwidth - 0.15}] $track(t1)]
}
