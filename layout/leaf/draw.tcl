namespace eval leaf {
    # ROW
    variable height 4.0
    variable nbottom 0.70
    variable ptop 3.30
    variable wellbottom 1.80

    # PAD ROWS AND M2 TRACKS
    variable row
    array set row {a 1.50 b 2.05}
    variable track
    array set track {t1 2.90 t2 1.50 t3 2.05 t4 1.00}

    variable width 0
    variable name ""
}

# Lengths are given in um. Magic runs with "snap internal", where one unit is 5 nm.
proc leaf::unit {v} {
    return [expr {int(round($v * 200.0))}]
}

proc leaf::rect {layer x1 y1 x2 y2} {
    box values [unit $x1] [unit $y1] [unit $x2] [unit $y2]
    paint $layer
}

# ROWS, RAILS, TAPS AND WELL

proc leaf::begin {cellname cellwidth} {
    variable height
    variable wellbottom
    variable width $cellwidth
    variable name $cellname
    load $cellname -force
    units internal
    snap internal
    set h $height

    # rails stop 70 nm short of the row edge, so unflipped rows abut with m1 spacing
    rect metal1 0 0.07 $cellwidth 0.51
    rect metal1 0 [expr {$h - 0.51}] $cellwidth [expr {$h - 0.07}]
    rect locali 0 0.085 $cellwidth 0.495
    rect locali 0 [expr {$h - 0.495}] $cellwidth [expr {$h - 0.085}]

    rect psubdiff 0 0.165 $cellwidth 0.415
    rect nsubdiff 0 [expr {$h - 0.43}] $cellwidth [expr {$h - 0.18}]
    # the well reaches 0.19 um past both ends to enclose the taps and pdiff there
    rect nwell -0.19 $wellbottom [expr {$cellwidth + 0.19}] $h

    # one tap and rail contact every 0.36 um, kept 0.12 um inside the ends
    set count [expr {int(floor(($cellwidth - 0.24 - 0.17) / 0.36)) + 1}]
    set span [expr {($count - 1) * 0.36 + 0.17}]
    set x0 [expr {round((($cellwidth - $span) / 2.0) * 200.0) / 200.0}]
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$x0 + $i * 0.36}]
        rect psubdiffcont $x 0.205 [expr {$x + 0.17}] 0.375
        rect viali $x 0.205 [expr {$x + 0.17}] 0.375
        rect nsubdiffcont $x [expr {$h - 0.39}] [expr {$x + 0.17}] [expr {$h - 0.22}]
        rect viali $x [expr {$h - 0.39}] [expr {$x + 0.17}] [expr {$h - 0.22}]
    }
}

# DIFFUSION STRIPS

proc leaf::ndiff_strip {x1 x2 w} {
    variable nbottom
    rect ndiff $x1 $nbottom $x2 [expr {$nbottom + $w}]
}

proc leaf::pdiff_strip {x1 x2 w} {
    variable ptop
    rect pdiff $x1 [expr {$ptop - $w}] $x2 $ptop
}

# y range of a strip of width w
proc leaf::span {side w} {
    variable nbottom
    variable ptop
    if {$side eq "n"} {
        return [list $nbottom [expr {$nbottom + $w}]]
    }
    return [list [expr {$ptop - $w}] $ptop]
}

# GATES

# Poly of length l across y1 to y2 around x. A length such as 0.225 um has no
# centre on the 5 nm grid, so the left edge is rounded and the length kept.
proc leaf::gate_poly {x l y1 y2} {
    set left [expr {round(($x - $l / 2.0) * 200.0) / 200.0}]
    rect poly $left $y1 [expr {$left + $l}] $y2
}

# A vertical gate of length l centred on x. side is n, p or np. A one-sided
# gate stops at the pad row named by stop.
proc leaf::gate {x l side wn wp {stop ""}} {
    variable row
    lassign [span n $wn] nb nt
    lassign [span p $wp] pb pt
    switch -- $side {
        np {set y1 [expr {$nb - 0.13}]; set y2 [expr {$pt + 0.13}]}
        n {set y1 [expr {$nb - 0.13}]; set y2 [expr {$row($stop) + 0.165}]}
        p {set y1 [expr {$row($stop) - 0.165}]; set y2 [expr {$pt + 0.13}]}
    }
    gate_poly $x $l $y1 $y2
}

# A gate whose n and p parts differ in length, joined half way between the strips
proc leaf::split_gate {x ln lp wn wp} {
    lassign [span n $wn] nb nt
    lassign [span p $wp] pb pt
    set middle [expr {round(($nt + $pb) * 100.0) / 200.0}]
    gate_poly $x $ln [expr {$nb - 0.13}] $middle
    gate_poly $x $lp $middle [expr {$pt + 0.13}]
}

# poly contact pad centred on x at height y, with its li
proc leaf::pad_at {x y} {
    rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    rect polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect locali [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
}

# COLUMN PLACEMENT

# Centres of a row of contacts (c), gates (g L) and uncontacted shared nodes
# (n), left to right from the first centre. A gap marked jog joins devices of
# unequal width, so the wider diffusion can reach 0.26 um past its gate and
# still clear the narrower gate's poly.
proc leaf::columns {first items} {
    set x $first
    set centres {}
    set previous ""
    foreach item $items {
        lassign $item kind size flag
        set half [expr {$kind eq "g" ? $size / 2.0 : ($kind eq "c" ? 0.085 : 0.0)}]
        if {$previous ne ""} {
            lassign $previous pkind phalf pflag
            # every gate stands between a contact and a node, never beside a gate
            if {$pkind eq "n" || $kind eq "n"} {
                set gap [expr {($pflag eq "jog" || $flag eq "jog") ? 0.17 : 0.15}]
            } else {
                set gap [expr {($pflag eq "jog" || $flag eq "jog") ? 0.10 : 0.06}]
            }
            set x [expr {$x + $phalf + $gap + $half}]
        }
        lappend centres [expr {round($x * 200.0) / 200.0}]
        set previous [list $kind $half $flag]
    }
    return $centres
}

# diffusion of one device of width w around a gate at x of length l
proc leaf::device_diffusion {side x l w} {
    set reach [expr {$l / 2.0 + 0.26}]
    if {$side eq "n"} {
        ndiff_strip [expr {$x - $reach}] [expr {$x + $reach}] $w
    } else {
        pdiff_strip [expr {$x - $reach}] [expr {$x + $reach}] $w
    }
}

# poly contact pad centred on x in a pad row, with its li
proc leaf::pad {x which} {
    variable row
    pad_at $x $row($which)
}

# Gate input: a pad at x joined to the gate at gatex, brought to a metal 2
# track through m1 and via1
proc leaf::input {x which gatex trackname} {
    variable row
    variable track
    pad $x $which
    poly_bar $x $gatex $which
    mcon $x $row($which)
    m1_wire $x $row($which) $x $track($trackname)
    via1 $x $track($trackname)
}

# horizontal poly in a pad row, joining gates or a gate to its pad
proc leaf::poly_bar {x1 x2 which} {
    variable row
    set y $row($which)
    rect poly $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
}

# CONTACTS AND WIRES

# diffusion contact column centred on x, with its li
proc leaf::contact {x side w} {
    lassign [span $side $w] yb yt
    set layer [expr {$side eq "n" ? "ndiffc" : "pdiffc"}]
    rect $layer [expr {$x - 0.085}] [expr {$yb + 0.06}] [expr {$x + 0.085}] [expr {$yt - 0.06}]
    rect locali [expr {$x - 0.085}] [expr {$yb - 0.02}] [expr {$x + 0.085}] [expr {$yt + 0.02}]
}

# source column tied to its rail on li
proc leaf::source {x side w} {
    variable height
    contact $x $side $w
    lassign [span $side $w] yb yt
    if {$side eq "n"} {
        rect locali [expr {$x - 0.085}] 0.30 [expr {$x + 0.085}] $yt
    } else {
        rect locali [expr {$x - 0.085}] $yb [expr {$x + 0.085}] [expr {$height - 0.30}]
    }
}

proc leaf::mcon {x y} {
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
}

proc leaf::via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}

# drain column: contacts in both strips joined by a vertical m1 line
proc leaf::drain {x wn wp} {
    contact $x n $wn
    contact $x p $wp
    lassign [span n $wn] nb nt
    lassign [span p $wp] pb pt
    set yn [expr {($nb + $nt) / 2.0}]
    set yp [expr {($pb + $pt) / 2.0}]
    mcon $x $yn
    mcon $x $yp
    rect metal1 [expr {$x - 0.115}] [expr {$yn - 0.145}] [expr {$x + 0.115}] [expr {$yp + 0.145}]
}

proc leaf::li_wire {x1 x2 y} {
    rect locali $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
}

proc leaf::m1_wire {x1 y1 x2 y2} {
    rect metal1 [expr {min($x1, $x2) - 0.115}] [expr {min($y1, $y2) - 0.115}] \
        [expr {max($x1, $x2) + 0.115}] [expr {max($y1, $y2) + 0.115}]
}

# m2 track segment
proc leaf::track_wire {which x1 x2} {
    variable track
    set y $track($which)
    rect metal2 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
}

# m2 strap from a track to the top or bottom edge of the row
proc leaf::strap {x which edge} {
    variable track
    variable height
    set y $track($which)
    if {$edge eq "bottom"} {
        rect metal2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] [expr {$y + 0.13}]
    } else {
        rect metal2 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] $height
    }
}

# PORTS

proc leaf::pin {text layer x1 y1 x2 y2} {
    box values [unit $x1] [unit $y1] [unit $x2] [unit $y2]
    label $text c $layer
    # Magic's port command fails when called from inside a namespace
    uplevel #0 {port make}
}

proc leaf::track_pin {label which x1 x2} {
    variable track
    set y $track($which)
    pin $label metal2 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
}

proc leaf::rail_pins {} {
    variable width
    variable height
    pin vdd metal1 0 [expr {$height - 0.51}] $width [expr {$height - 0.07}]
    pin vss metal1 0 0.07 $width 0.51
}

# SAVE

proc leaf::finish {folder script} {
    variable name
    variable width
    variable height
    box values 0 0 [unit $width] [unit $height]
    property FIXED_BBOX "0 0 [unit $width] [unit $height]"
    property generator "layout/leaf/$script"
    save [file join $folder $name]
}
