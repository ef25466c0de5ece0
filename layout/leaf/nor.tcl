source [file join [file dirname [info script]] draw.tcl]

# A minimum NOR2 drawn on the mux's plan. The NMOS pair shares y between its
# gates, and the PMOS stack runs from vdd at the left through a to b and y at
# the right. b comes in from a pad at the left edge on a poly bar that passes
# the a gate between its halves, and the two a halves meet on li, which
# reaches a contact under that pad. b runs on t3 across the leaf, so that the
# leaves of a row share it by abutment. a lands on a t4 pad whose via2 stands
# at the right gate, and y leaves on t1 at the right edge.
proc leaf::code_nor {cellname} {
    variable row
    variable track
    set w 0.42
    lassign [columns 0.725 {{c} {g 0.15} {c} {g 0.15} {c}}] rail first output second drain
    set cellwidth [expr {$drain + 0.315}]
    begin $cellname $cellwidth

    # DEVICES
    ndiff_strip [expr {$rail - 0.145}] [expr {$drain + 0.145}] $w
    pdiff_strip [expr {$rail - 0.145}] [expr {$drain + 0.145}] $w
    source $rail n $w
    source $rail p $w
    source $drain n $w
    contact $output n $w
    contact $drain p $w
    lassign [span n $w] nb nt
    lassign [span p $w] pb pt

    # B GATE
    pad 0.30 b
    poly_bar 0.30 [expr {$second + 0.075}] b
    gate_poly $second 0.15 [expr {$nb - 0.13}] [expr {$pt + 0.13}]
    mcon 0.30 $row(b)
    via1 0.30 $track(t3)

    # A GATE
    # Its PMOS half has a pad 0.21 um of poly above the bar.
    set high [expr {$row(b) + 0.085 + 0.21 + 0.165}]
    gate_poly $first 0.15 [expr {$nb - 0.13}] $row(a)
    pad_at $first $row(a)
    gate_poly $first 0.15 $high [expr {$pt + 0.13}]
    pad_at $first $high
    rect locali 0.215 [expr {$row(a) - 0.085}] [expr {$first + 0.085}] [expr {$row(a) + 0.085}]
    rect locali [expr {$first - 0.085}] [expr {$row(a) - 0.085}] [expr {$first + 0.085}] [expr {$high + 0.165}]
    rect locali 0.215 [expr {$track(t4) - 0.085}] 0.385 [expr {$row(a) + 0.085}]
    mcon 0.30 $track(t4)
    via1 0.30 $track(t4)
    set apad [expr {$second - 0.02}]
    rect metal2 0.14 [expr {$track(t4) - 0.14}] [expr {$apad + 0.185}] [expr {$track(t4) + 0.14}]

    # OUTPUT
    # The NMOS drain joins the PMOS drain on m1 along the bottom of the strips.
    set yn [expr {($nb + $nt) / 2.0}]
    set yp [expr {($pb + $pt) / 2.0}]
    mcon $output $yn
    mcon $drain $yp
    rect metal1 [expr {$output - 0.115}] [expr {$yn - 0.145}] [expr {$drain + 0.115}] [expr {$yn + 0.145}]
    rect metal1 [expr {$drain - 0.115}] [expr {$yn - 0.145}] [expr {$drain + 0.115}] [expr {$yp + 0.145}]
    via1 $drain $track(t1)
    track_wire t1 [expr {$drain - 0.16}] $cellwidth

    # TRACK
    track_wire t3 0 $cellwidth

    # PORTS
    pin a metal2 0.14 [expr {$track(t4) - 0.14}] [expr {$apad + 0.185}] [expr {$track(t4) + 0.14}]
    track_pin b t3 0 0.40
    track_pin y t1 [expr {$cellwidth - 0.30}] $cellwidth
    rail_pins
    property a [format "%.3f %.3f" $apad $track(t4)]
    property y [format "%.3f %.3f" $drain $track(t1)]
}
