source [file join [file dirname [info script]] draw.tcl]

# The encoder's metal 3 columns stand one pitch apart, and a mux is three
# pitches wide. The pitch is the least that keeps 0.30 um between the 0.34 um
# pads of via2.
namespace eval leaf {
    variable pitch 0.64
}

# A 2:1 mux of two transmission gates in one pair of strips: lower, out and
# upper columns with a gate between each pair. The gates are crossed, so the
# left gate is selb on its NMOS and sel on its PMOS, and the right gate the
# other way round. sel comes in from a pad at the left edge on a poly bar
# that passes the left gate between its halves. The two selb halves meet on
# li, which crosses that bar and reaches a contact beside the pad. selb runs
# on t2 and sel on t1 across the whole leaf, so that the muxes of a select
# row join by abutment, and the two stay apart since they switch together in
# opposite directions.
proc leaf::transmission_mux {cellname} {
    variable row
    variable track
    variable pitch
    set w 0.42
    lassign [columns 0.725 {{c} {g 0.15} {c} {g 0.15} {c}}] lower left out right upper
    set cellwidth [expr {3 * $pitch}]
    begin $cellname $cellwidth

    # DEVICES
    ndiff_strip [expr {$lower - 0.145}] [expr {$upper + 0.145}] $w
    pdiff_strip [expr {$lower - 0.145}] [expr {$upper + 0.145}] $w
    foreach x [list $lower $out $upper] {
        drain $x $w $w
    }
    lassign [span n $w] nb nt
    lassign [span p $w] pb pt

    # SEL GATES
    # The bar in pad row b joins the left PMOS gate and the right NMOS gate.
    set bar $row(b)
    pad 0.30 b
    poly_bar 0.30 [expr {$right + 0.075}] b
    gate_poly $left 0.15 $bar [expr {$pt + 0.13}]
    gate_poly $right 0.15 [expr {$nb - 0.13}] [expr {$bar + 0.085}]
    mcon 0.30 $bar
    m1_wire 0.30 $bar 0.30 $track(t1)
    via1 0.30 $track(t1)

    # SELB GATES
    # The right PMOS gate's pad stands 0.21 um of poly above the bar.
    set high [expr {$bar + 0.085 + 0.21 + 0.165}]
    gate_poly $left 0.15 [expr {$nb - 0.13}] $row(a)
    pad_at $left $row(a)
    gate_poly $right 0.15 $high [expr {$pt + 0.13}]
    pad_at $right $high
    rect locali 0.215 [expr {$row(a) - 0.085}] [expr {$right + 0.085}] [expr {$row(a) + 0.085}]
    rect locali [expr {$right - 0.085}] [expr {$row(a) - 0.085}] [expr {$right + 0.085}] [expr {$high + 0.165}]
    mcon 0.30 $track(t2)
    via1 0.30 $track(t2)

    # TRACKS
    track_wire t2 0 $cellwidth
    track_wire t1 0 $cellwidth

    # DATA PADS
    # Each pad takes a via2 from metal 3. lower and upper share one column,
    # the lower pad under the upper one, since lower comes from a row below
    # and upper from a row above. out stands one pitch to the right, and its
    # pad reaches that column from the out drain.
    set low $track(t4)
    set high $track(t3)
    via1 $upper $high
    rect metal2 [expr {$lower - 0.185}] [expr {$high - 0.14}] [expr {$upper + 0.16}] [expr {$high + 0.14}]
    # The lower and out pads lie 0.17 um apart, so their m2 encloses via1
    # above and below rather than at the sides.
    via1_cut $lower $low
    rect metal2 [expr {$lower - 0.14}] [expr {$low - 0.185}] [expr {$lower + 0.14}] [expr {$low + 0.185}]
    set outpad [expr {$lower + $pitch}]
    via1_cut $out $low
    rect metal2 [expr {$out - 0.13}] [expr {$low - 0.16}] [expr {$outpad + 0.185}] [expr {$low + 0.16}]

    # PORTS
    pin lower metal2 [expr {$lower - 0.14}] [expr {$low - 0.185}] [expr {$lower + 0.14}] [expr {$low + 0.185}]
    pin upper metal2 [expr {$lower - 0.185}] [expr {$high - 0.14}] [expr {$upper + 0.16}] [expr {$high + 0.14}]
    pin out metal2 [expr {$out - 0.13}] [expr {$low - 0.16}] [expr {$outpad + 0.185}] [expr {$low + 0.16}]
    track_pin sel t1 0 0.40
    track_pin selb t2 0 0.40
    rail_pins
    property lower [format "%.3f %.3f" $lower $low]
    property upper [format "%.3f %.3f" $lower $high]
    property out [format "%.3f %.3f" $outpad $low]
}

# via1 with its m1 alone, for pads whose m2 is drawn apart
proc leaf::via1_cut {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
