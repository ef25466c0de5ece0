source [file join [file dirname [info script]] draw.tcl]

# Two inverters of n fingers each in one strip, sharing a source between
# them: D1 g S g D1 ... g S g D2 ... g D2.
proc leaf::fast_buffer {cellname fingers} {
    variable row
    variable track
    set wn 0.42
    set wp 0.84
    set pitch 0.22
    set columns [expr {2 * $fingers + 1}]
    set first 0.725
    set last [expr {$first + 2 * $pitch * ($columns - 1)}]
    set cellwidth [expr {$last + 0.145 + 0.135}]
    begin $cellname $cellwidth

    # DEVICES
    ndiff_strip 0.58 [expr {$last + 0.145}] $wn
    pdiff_strip 0.58 [expr {$last + 0.145}] $wp
    set drains1 {}
    set drains2 {}
    set gates1 {}
    set gates2 {}
    for {set i 0} {$i < $columns} {incr i} {
        set x [expr {$first + 2 * $pitch * $i}]
        if {$i % 2 == 1} {
            source $x n $wn
            source $x p $wp
        } elseif {$i < $fingers} {
            drain $x $wn $wp
            lappend drains1 $x
        } else {
            drain $x $wn $wp
            lappend drains2 $x
        }
        if {$i < $columns - 1} {
            set g [expr {$x + $pitch}]
            gate $g 0.15 np $wn $wp
            if {$i < $fingers} {lappend gates1 $g} else {lappend gates2 $g}
        }
    }

    # INPUT, STRAP FROM THE ROW BELOW
    strap 0.30 t4 bottom
    input 0.30 a [lindex $gates1 end] t4
    track_wire t4 0 $cellwidth

    # MID NODE TO THE SECOND INVERTER
    set g2 [lindex $gates2 0]
    poly_bar $g2 [lindex $gates2 end] b
    pad $g2 b
    foreach x $drains1 {
        mcon $x $row(b)
    }
    li_wire [expr {[lindex $drains1 0] - 0.085}] [expr {$g2 + 0.085}] $row(b)

    # OUTPUT, STRAP TO THE ROW ABOVE
    foreach x $drains2 {
        via1 $x $track(t1)
    }
    set end [expr {[lindex $drains2 end] + 0.16}]
    track_wire t1 0.17 $end
    strap 0.30 t1 top

    # PORTS
    pin f_in metal2 0.17 0 0.43 0.40
    pin f_out metal2 0.17 3.60 0.43 4.0
    rail_pins
}
