source [file join [file dirname [info script]] draw.tcl]

# A minimum NAND2 whose first input drives the bottom NMOS. The second
# input's pad stands right of its gate, so that the PMOS drain's li can come
# down between the gates, and it carries an m2 pad large enough for a via2.
# Returns the centre of that pad.
proc leaf::nand {cellname} {
    variable row
    variable track
    set w 0.42
    lassign [columns 0.725 {{c} {g 0.15} {n} {g 0.15} {c}}] rail first shared second drain
    set pad [expr {$second + 0.115}]
    # the output via keeps the t2 track clear of an m3 strap over the pad
    set output [expr {$drain + 0.365}]
    set cellwidth [expr {$output + 0.20}]
    begin $cellname $cellwidth

    # DEVICES
    ndiff_strip [expr {$rail - 0.145}] [expr {$drain + 0.145}] $w
    pdiff_strip [expr {$rail - 0.145}] [expr {$drain + 0.145}] $w
    source $rail n $w
    source $rail p $w
    gate $first 0.15 np $w $w
    gate $second 0.15 np $w $w
    contact $shared p $w
    contact $drain n $w
    source $drain p $w

    # FIRST INPUT
    input 0.30 b $first t1
    track_wire t1 0 0.46

    # SECOND INPUT
    pad_at $pad $row(b)
    mcon $pad $row(b)
    via1 $pad $row(b)
    rect metal2 [expr {$pad - 0.185}] [expr {$row(b) - 0.14}] [expr {$pad + 0.185}] [expr {$row(b) + 0.14}]

    # OUTPUT
    # The PMOS drain comes down on li between the gates and meets the NMOS
    # drain on a band just over the n strip, which runs on to the output via.
    lassign [span n $w] nb nt
    set band [expr {$nt + 0.02}]
    rect locali [expr {$shared - 0.085}] $band [expr {$shared + 0.085}] [lindex [span p $w] 0]
    rect locali [expr {$shared - 0.085}] $band [expr {$output + 0.085}] [expr {$band + 0.17}]
    mcon $output [expr {$band + 0.085}]
    via1 $output $track(t2)
    rect metal1 [expr {$output - 0.115}] [expr {$band + 0.085}] [expr {$output + 0.115}] $track(t2)
    track_wire t2 [expr {$output - 0.16}] $cellwidth

    return [list $pad $row(b)]
}

proc leaf::centre {x y} {
    return [format "%.3f %.3f" $x $y]
}

# s_out and done come down on m3 from the top edge of the encoder, so both
# pins are on m2, and each pin's centre is kept as a property for its
# assembly.
proc leaf::end_gate {cellname} {
    variable width
    variable track
    lassign [nand $cellname] x y

    # PORTS
    track_pin s_out t1 0 0.46
    pin done metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    track_pin hb t2 [expr {$width - 0.20}] $width
    rail_pins
    property port_s_out [centre 0.23 $track(t1)]
    property port_done [centre $x $y]
    property port_hb [centre [expr {$width - 0.10}] $track(t2)]
}
