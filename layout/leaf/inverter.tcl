source [file join [file dirname [info script]] draw.tcl]

# A minimum inverter of one or two fingers whose input arrives on one metal 2
# track and whose output leaves on another at the right edge. Two fingers
# share their drain. The input track runs to inputend, or across the leaf.
proc leaf::inverter {cellname fingers inputname inputrow inputtrack inputend outputname outputtrack} {
    variable track
    set wn 0.42
    set wp 0.42
    set items {c}
    for {set i 0} {$i < $fingers} {incr i} {
        lappend items {g 0.15} {c}
    }
    set centres [columns 0.725 $items]
    set last [lindex $centres end]
    set cellwidth [expr {$last + 0.285}]
    set drain [lindex $centres 2]
    begin $cellname $cellwidth
    if {$inputend eq ""} {
        set inputend $cellwidth
    }

    # DEVICES
    ndiff_strip 0.58 [expr {$last + 0.145}] $wn
    pdiff_strip 0.58 [expr {$last + 0.145}] $wp
    foreach x $centres index [lsearch -all $centres *] {
        if {$index % 4 == 0} {
            source $x n $wn
            source $x p $wp
        } elseif {$index % 2 == 0} {
            drain $x $wn $wp
        } else {
            gate $x 0.15 np $wn $wp
        }
    }

    # INPUT AND OUTPUT
    input 0.30 $inputrow [lindex $centres end-1] $inputtrack
    track_wire $inputtrack 0 $inputend
    via1 $drain $track($outputtrack)
    track_wire $outputtrack $drain $cellwidth

    # PORTS
    track_pin $inputname $inputtrack 0 $inputend
    track_pin $outputname $outputtrack [expr {$cellwidth - 0.285}] $cellwidth
    rail_pins
}

# ENCODER INVERTERS

# qb runs on t2 across the leaf, so that it passes on to the muxes of the row
# as their selb, and q leaves on t1 at the right edge as their sel.
proc leaf::select_inverter {cellname} {
    inverter $cellname 1 qb a t2 "" q t1
}

# Fingers of NMOS 0.42/0.15 and PMOS 0.84/0.15 sharing their drains. enb comes
# in on t2 at the left edge from the NAND's output, and en goes back out on t4
# at the same edge, which the NAND leaves free.
proc leaf::enable_driver {cellname fingers} {
    variable track
    set wn 0.42
    set wp 0.84
    set items {c}
    for {set i 0} {$i < $fingers} {incr i} {
        lappend items {g 0.15} {c}
    }
    set centres [columns 0.725 $items]
    set last [lindex $centres end]
    set cellwidth [expr {$last + 0.285}]
    begin $cellname $cellwidth

    # DEVICES
    ndiff_strip 0.58 [expr {$last + 0.145}] $wn
    pdiff_strip 0.58 [expr {$last + 0.145}] $wp
    set drains {}
    foreach x $centres index [lsearch -all $centres *] {
        if {$index % 4 == 0} {
            source $x n $wn
            source $x p $wp
        } elseif {$index % 2 == 0} {
            drain $x $wn $wp
            lappend drains $x
        } else {
            gate $x 0.15 np $wn $wp
        }
    }

    # INPUT AND OUTPUT
    input 0.30 a [lindex $centres end-1] t2
    track_wire t2 0 0.46
    foreach x $drains {
        via1 $x $track(t4)
    }
    track_wire t4 0 [expr {[lindex $drains end] + 0.16}]

    # PORTS
    track_pin enb t2 0 0.46
    track_pin en t4 0 0.40
    rail_pins
}
