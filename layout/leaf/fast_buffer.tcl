source [file join [file dirname [info script]] draw.tcl]

# Two inverters of n fingers each in one pair of strips, sharing the source
# column between them. The first inverter starts on a drain when n is odd and
# on a source when n is even, so that both meet on a source. The long unit
# widens and lengthens the edge-carrying devices, the first NMOS and the second
# PMOS, so the strips jog where the inverters meet. The matched unit gives all
# four devices the long size, and its strips run straight.
proc leaf::fast_buffer {cellname fingers firstp firstn secondp secondn} {
    variable track
    variable row
    lassign $firstn firstnw firstnl
    lassign $secondp secondpw secondpl
    # shared source columns take the narrower of the devices they serve
    set sourcenw [expr {min($firstnw, [lindex $secondn 0])}]
    set sourcepw [expr {min([lindex $firstp 0], $secondpw)}]
    set jog [expr {$firstnw != [lindex $secondn 0] || $secondpw != [lindex $firstp 0] ? "jog" : ""}]
    set firstl [expr {max($firstnl, [lindex $firstp 1])}]
    set secondl [expr {max($secondpl, [lindex $secondn 1])}]

    # COLUMNS
    set kind [expr {$fingers % 2 ? "first" : "source"}]
    set items {{c}}
    set roles [list $kind]
    foreach stage {first second} l [list $firstl $secondl] {
        for {set i 0} {$i < $fingers} {incr i} {
            lappend items [list g $l]
            lappend roles gate$stage
            set kind [expr {$kind eq "source" ? $stage : "source"}]
            set last [expr {$stage eq "first" && $i == $fingers - 1}]
            lappend items [list c 0 [expr {$last ? $jog : ""}]]
            lappend roles $kind
        }
    }
    set centres [columns 0.725 $items]
    set end [lindex $centres end]
    set cellwidth [expr {$end + 0.28}]
    begin $cellname $cellwidth

    # POLY BARS
    # The first gates meet on the input's pad row. The second PMOS of the long
    # unit reaches down to 2.04 um, so the mid node's bar runs below pad row b.
    set bar(first) $row(a)
    set bar(second) 1.70

    # DEVICES
    set gates(first) {}
    set gates(second) {}
    set drains(first) {}
    set drains(second) {}
    foreach role $roles x $centres {
        switch -- $role {
            gatefirst - gatesecond {
                set stage [string range $role 4 end]
                lassign [set ${stage}n] nw nl
                lassign [set ${stage}p] pw pl
                device_diffusion n $x $nl $nw
                device_diffusion p $x $pl $pw
                joined_gate $x $nl $pl $nw $pw [join_height $nw $pw $nl $pl $bar($stage)]
                lappend gates($stage) $x
            }
            source {
                rect ndiff [expr {$x - 0.145}] 0.70 [expr {$x + 0.145}] [expr {0.70 + $sourcenw}]
                rect pdiff [expr {$x - 0.145}] [expr {3.30 - $sourcepw}] [expr {$x + 0.145}] 3.30
                source $x n $sourcenw
                source $x p $sourcepw
            }
            default {
                lassign [set ${role}n] nw nl
                lassign [set ${role}p] pw pl
                rect ndiff [expr {$x - 0.145}] 0.70 [expr {$x + 0.145}] [expr {0.70 + $nw}]
                rect pdiff [expr {$x - 0.145}] [expr {3.30 - $pw}] [expr {$x + 0.145}] 3.30
                drain $x $nw $pw
                lappend drains($role) $x
            }
        }
    }

    # STRAP
    # The stop line passes from row to row at the last output drain, so the
    # output needs no run back across the leaf. The input arrives there from
    # the row below on metal 2 alone and runs along t4 to the input pad.
    set strap [lindex $drains(second) end]
    rect metal2 [expr {$strap - 0.13}] 0 [expr {$strap + 0.13}] [expr {$track(t4) + 0.13}]
    rect metal2 [expr {$strap - 0.13}] [expr {$track(t1) - 0.13}] [expr {$strap + 0.13}] 4.0

    # INPUT
    input 0.30 a [lindex $gates(first) end] t4
    track_wire t4 0.14 $cellwidth

    # MID NODE TO THE SECOND INVERTER
    set middle $bar(second)
    set second [lindex $gates(second) 0]
    rect poly $second [expr {$middle - 0.085}] [lindex $gates(second) end] [expr {$middle + 0.085}]
    pad_at $second $middle
    foreach x $drains(first) {
        mcon $x $middle
    }
    li_wire [expr {[lindex $drains(first) 0] - 0.085}] [expr {$second + 0.085}] $middle

    # OUTPUT
    foreach x $drains(second) {
        via1 $x $track(t1)
    }
    if {[llength $drains(second)] > 1} {
        track_wire t1 [expr {[lindex $drains(second) 0] - 0.16}] [expr {$strap + 0.16}]
    }

    # PORTS
    pin f_in metal2 [expr {$strap - 0.13}] 0 [expr {$strap + 0.13}] 0.40
    pin f_out metal2 [expr {$strap - 0.13}] 3.60 [expr {$strap + 0.13}] 4.0
    rail_pins
    property strap $strap
}

# A gate of unequal n and p lengths, as split_gate draws it, with its parts
# meeting at the given height
proc leaf::joined_gate {x ln lp wn wp middle} {
    lassign [span n $wn] nb nt
    lassign [span p $wp] pb pt
    gate_poly $x $ln [expr {$nb - 0.13}] $middle
    gate_poly $x $lp $middle [expr {$pt + 0.13}]
}

# Height where a split gate's n and p parts meet. Half way between the strips
# serves while the longer part reaches the poly bar that joins the gates of
# its inverter. A reset-edge device may make the part away from the bar the
# longer one, whose shoulder would then leave a notch under the poly spacing
# below or above the bar, so the join moves to the bar's near edge.
proc leaf::join_height {nw pw nl pl bar} {
    lassign [span n $nw] nb nt
    lassign [span p $pw] pb pt
    set middle [expr {round(($nt + $pb) * 100.0) / 200.0}]
    if {$nl > $pl && $bar - 0.085 > $middle} {
        return [expr {$bar - 0.085}]
    }
    if {$pl > $nl && $bar + 0.085 < $middle} {
        return [expr {$bar + 0.085}]
    }
    return $middle
}
