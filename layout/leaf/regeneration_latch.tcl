source [file join [file dirname [info script]] draw.tcl]

# The TG sits at the left, where the stop line and fz arrive, and the keeper at
# the right, next to the freeze buffer. The keeper's pull-down leaves on weak
# for the keeper_pulldown leaf at the far end of the stage, which the tiler
# reaches from the via on t4.
proc leaf::regeneration_latch {cellname} {
    variable track
    set wn 0.42
    set wp 0.42
    lassign [columns 0.725 {{c} {g 0.15} {c} {g 0.15} {c}}] sm transmission feedback keeper weak
    set cellwidth [expr {$weak + 0.285}]
    begin $cellname $cellwidth

    # DEVICES
    ndiff_strip 0.58 [expr {$weak + 0.145}] $wn
    pdiff_strip 0.58 [expr {$weak + 0.145}] $wp
    drain $sm $wn $wp
    gate $transmission 0.15 n $wn $wp a
    gate $transmission 0.15 p $wn $wp b
    drain $feedback $wn $wp
    gate $keeper 0.15 np $wn $wp
    source $weak p $wp
    contact $weak n $wn

    # STOP INPUTS AT THE LEFT EDGE
    input 0.30 a $transmission t4
    track_wire t4 0 0.46
    input 0.30 b $transmission t3
    track_wire t3 0 $cellwidth

    # MID NODE
    via1 $sm $track(t2)
    track_wire t2 [expr {$sm - 0.16}] $cellwidth

    # KEEPER INPUT FROM THE START LINE
    # The pad stands on the keeper gate between the strips, level with the fb
    # pad, so the start line's poly, li and m1 stay short and clear of the fz
    # and sm tracks. Its via keeps an m1 spacing from the fb column.
    set fbrow [expr {($track(t3) + $track(t1)) / 2.0}]
    set keeperpad [expr {$keeper + 0.18}]
    pad_at $keeperpad $fbrow
    mcon $keeperpad $fbrow
    m1_wire $keeperpad $fbrow $keeperpad $track(t1)
    via1 $keeperpad $track(t1)
    track_wire t1 [expr {$keeperpad - 0.16}] $cellwidth

    # WEAK PULL-DOWN NODE
    mcon $weak 0.91
    via1 $weak $track(t4)

    # FEEDBACK NODE
    # The keeper's output goes up to an m2 pad half way between t3 and t1,
    # where no track passes, so the tiler can land a via2 on it for the
    # boundary gate.
    via1 $feedback $fbrow
    set fbpad [list [expr {$feedback - 0.185}] [expr {$fbrow - 0.14}] [expr {$feedback + 0.185}] [expr {$fbrow + 0.14}]]
    rect metal2 {*}$fbpad

    # PORTS
    track_pin s_out t1 [expr {$cellwidth - 0.30}] $cellwidth
    track_pin f_in t4 0 0.46
    track_pin fz t3 0 0.40
    track_pin sm t2 [expr {$cellwidth - 0.40}] $cellwidth
    track_pin weak t4 [expr {$weak - 0.16}] [expr {$weak + 0.16}]
    pin fb metal2 {*}$fbpad
    rail_pins
    property weak $weak
    property port_fb [format "%.3f %.3f" $feedback $fbrow]
}
