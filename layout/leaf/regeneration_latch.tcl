source [file join [file dirname [info script]] draw.tcl]

# The long keeper device sits at the left, away from the line nets, and the
# transmission gate at the right edge, next to the freeze buffer's sm drain.
proc leaf::regeneration_latch {cellname weak} {
    variable row
    variable track
    set wn 0.42
    set wp 0.42
    lassign [columns 0.725 [list {c} [list g $weak] {n} {g 0.15} {c} {g 0.15} {c}]] \
        vss weakgate node keeper feedback transmission sm
    set gatepads [expr {$sm + 0.43}]
    set cellwidth [expr {$gatepads + 0.30}]
    begin $cellname $cellwidth

    # DEVICES
    ndiff_strip [expr {$vss - 0.145}] [expr {$sm + 0.145}] $wn
    pdiff_strip [expr {$node - 0.145}] [expr {$sm + 0.145}] $wp
    source $vss n $wn
    gate $weakgate $weak n $wn $wp a
    gate $keeper 0.15 np $wn $wp
    source $node p $wp
    drain $feedback $wn $wp
    gate $transmission 0.15 n $wn $wp a
    gate $transmission 0.15 p $wn $wp b
    drain $sm $wn $wp

    # WEAK GATE TIED TO VDD
    set tie [expr {$weakgate - $weak / 2.0 + 0.30}]
    pad $tie a
    mcon $tie $row(a)
    m1_wire $tie $row(a) $tie 3.60

    # KEEPER INPUT FROM THE START LINE
    set keeperpad [expr {$keeper - 0.60}]
    input $keeperpad b $keeper t1
    track_wire t1 [expr {$keeperpad - 0.16}] $cellwidth

    # STOP INPUTS AT THE RIGHT EDGE
    input $gatepads a $transmission t4
    track_wire t4 0 [expr {$gatepads + 0.16}]
    input $gatepads b $transmission t3
    track_wire t3 0 $cellwidth

    # MID NODE
    via1 $sm $track(t2)
    track_wire t2 [expr {$sm - 0.16}] $cellwidth

    # PORTS
    track_pin s_out t1 [expr {$cellwidth - 0.40}] $cellwidth
    track_pin f_in t4 0 0.40
    track_pin fz t3 0 0.40
    track_pin sm t2 [expr {$cellwidth - 0.40}] $cellwidth
    rail_pins
}
