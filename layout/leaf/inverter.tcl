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

# ENCODER INVERTER
# a comes in on t1 at the left edge, where a gate's output leaves, and y goes
# out on t2 at the right edge. The pin centres are kept for the encoder's
# assembly.
proc leaf::code_inverter {cellname} {
    variable width
    variable track
    inverter $cellname 1 a a t1 0.46 y t2
    property port_a [format "%.3f %.3f" 0.23 $track(t1)]
    property port_y [format "%.3f %.3f" [expr {$width - 0.10}] $track(t2)]
}
