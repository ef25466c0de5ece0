source [file join [file dirname [info script]] draw.tcl]

# One long NMOS with its gate tied to vdd. The tiler brings weak to the latch
# on metal 3 from the via on t3.
proc leaf::keeper_pulldown {cellname weak} {
    variable row
    variable track
    lassign $weak w l
    lassign [columns 0.725 [list {c} [list g $l] {c}]] vss gate drain
    set cellwidth [expr {$drain + 0.285}]
    begin $cellname $cellwidth

    # DEVICE
    ndiff_strip 0.58 [expr {$drain + 0.145}] $w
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
    m1_wire $drain 0.91 $drain $track(t3)
    via1 $drain $track(t3)

    # PORTS
    track_pin weak t3 [expr {$drain - 0.16}] [expr {$drain + 0.16}]
    rail_pins
}
