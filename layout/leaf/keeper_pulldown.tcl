source [file join [file dirname [info script]] draw.tcl]

# One long NMOS with its gate tied to vdd. Its drain is at the far left, away
# from the stop line, and the tiler brings weak from the via on t4 to the latch.
proc leaf::keeper_pulldown {cellname weak} {
    variable row
    variable track
    lassign $weak w l
    lassign [columns 0.725 [list {c} [list g $l] {c}]] drain gate vss
    set cellwidth [expr {$vss + 0.285}]
    begin $cellname $cellwidth

    # DEVICE
    ndiff_strip 0.58 [expr {$vss + 0.145}] $w
    source $vss n $w
    gate $gate $l n $w $w a
    contact $drain n $w

    # GATE TIED TO VDD
    set tie [expr {$gate - $l / 2.0 + 0.30}]
    pad $tie a
    mcon $tie $row(a)
    m1_wire $tie $row(a) $tie 3.60

    # DRAIN TO THE TRACK
    mcon $drain 0.91
    via1 $drain $track(t4)

    # PORTS
    track_pin weak t4 [expr {$drain - 0.16}] [expr {$drain + 0.16}]
    rail_pins
    property weak $drain
}
