source [file join [file dirname [info script]] draw.tcl]

# The starved stacks come first, each an input NMOS over a footer, with the
# sm drains shared between pairs of fingers. The forward inverter stands on
# strips of its own at the right, so that its gate pad clears the last footer.
# The freeze PMOS takes one finger or two, which share their width. With
# footers 1 the inputs share one footer, and their stack nodes are contacted
# and joined on metal 1.
proc leaf::freeze_buffer {cellname fingers footer forward input {pullup {0.42 0.15}} {pullupfingers 1} {footers ""}} {
    variable track
    lassign $footer footerw footerl
    lassign $forward forwardw forwardl
    lassign $input inputw inputl
    lassign $pullup pullupw pullupl
    if {[llength $pullup] != 2 || ![string is double -strict $pullupw] || ![string is double -strict $pullupl]} {
        error "a freeze PMOS takes W and L in um, not {$pullup}"
    }
    if {$footers eq ""} {
        set footers $fingers
    }
    if {$footers != $fingers && $footers != 1} {
        error "a freeze buffer takes one footer for each stack or one for all, not $footers for $fingers stacks"
    }
    set jog [expr {$footerw != $inputw ? "jog" : ""}]

    # A column beside a footer takes the narrower of the footer and input
    # widths. Over a footer narrower than the input, a column of the input's
    # width would come within 0.04 um of the footer poly above its diffusion.
    set sourcew [expr {min($footerw, $inputw)}]

    # STACK COLUMNS
    # An odd count starts on an sm drain and an even count on a vss source, so
    # that the stacks always end on vss.
    if {$footers == $fingers} {
        set kind [expr {$fingers % 2 ? "sm" : "vss"}]
        set items [list [list c]]
        set roles [list $kind]
        for {set i 0} {$i < $fingers} {incr i} {
            if {$kind eq "sm"} {
                # footer pads either side of a shared source need the wider gap
                lappend items [list g $inputl] [list n 0 $jog] [list g $footerl] [list c 0 jog]
                lappend roles input node footer vss
                set kind vss
            } else {
                lappend items [list g $footerl] [list n 0 $jog] [list g $inputl] [list c]
                lappend roles footer node input sm
                set kind sm
            }
        }
    } else {
        # SHARED FOOTER
        # The inputs alternate between sm drains and stack sources, so that
        # the last one ends on a stack column beside the one footer.
        set kind [expr {$fingers % 2 ? "sm" : "stack"}]
        set items [list [list c]]
        set roles [list $kind]
        for {set i 0} {$i < $fingers} {incr i} {
            set kind [expr {$kind eq "sm" ? "stack" : "sm"}]
            lappend items [list g $inputl] [list c 0 [expr {$i == $fingers - 1 ? $jog : ""}]]
            lappend roles input $kind
        }
        lappend items [list g $footerl] [list c 0 jog]
        lappend roles footer vss
    }
    set centres [columns 0.725 $items]
    set last [lindex $centres end]

    # FORWARD COLUMNS
    set forwardspan [expr {max($forwardl, 0.15)}]
    set forward [columns [expr {$last + 0.56}] [list {c} [list g $forwardspan] {c}]]
    lassign $forward forwardsource forwardgate forwardout
    set forwardpad [expr {$last + 0.40}]
    set cellwidth [expr {$forwardout + 0.285}]
    begin $cellname $cellwidth

    # ROWS
    # The footer pads stand 0.09 um from the li of the columns beside them,
    # so they also clear its top by 0.17 um. That sets the row where the
    # footer and input widths differ by less than 0.08 um.
    set footertop [expr {0.70 + max($footerw, $inputw)}]
    set sourcetop [expr {0.70 + $sourcew + 0.02}]
    set footerrow [expr {max(1.48, round(($footertop + 0.275) * 200.0) / 200.0,
        round(($sourcetop + 0.17 + 0.165) * 200.0) / 200.0)}]
    set inputrow [expr {$footerrow + 0.46}]

    # FREEZE PMOS COLUMNS
    # One finger stands on the first input gate next to an sm drain. Two
    # fingers take the first sm drain with an input gate either side, and
    # their sources sit over the stack nodes beyond those gates.
    switch -- $pullupfingers {
        1 {
            set index [lsearch $roles input]
            set freezegates [list [lindex $centres $index]]
            set freezedrain [lindex $centres [expr {$index + ($fingers % 2 ? -1 : 1)}]]
            set freezesources [list [lindex $centres [expr {$index + ($fingers % 2 ? 1 : -1)}]]]
        }
        2 {
            set index -1
            foreach sm [lsearch -all $roles sm] {
                if {[lindex $roles $sm-1] eq "input" && [lindex $roles $sm+1] eq "input"} {
                    set index $sm
                    break
                }
            }
            if {$index < 0} {
                error "a freeze PMOS of two fingers needs an sm drain between two input gates, which $fingers stacks lack"
            }
            set freezegates [list [lindex $centres $index-1] [lindex $centres $index+1]]
            set freezedrain [lindex $centres $index]
            set freezesources [list [lindex $centres $index-2] [lindex $centres $index+2]]
        }
        default {
            error "a freeze PMOS takes one or two fingers, not $pullupfingers"
        }
    }

    # The start input's poly runs along the input row under the p strip, and
    # the strip must clear it by 0.075 um.
    set freezew [expr {$pullupw / $pullupfingers}]
    set widest [expr {3.30 - ($inputrow + 0.085 + 0.075)}]
    if {$freezew > $widest + 1e-9} {
        error [format "a freeze PMOS finger of %.3f um does not fit over the input row, which leaves %.3f um" $freezew $widest]
    }

    # STACK DEVICES
    set smcolumns {}
    set stackcolumns {}
    foreach role $roles x $centres {
        switch -- $role {
            input {
                device_diffusion n $x $inputl $inputw
                gate_poly $x $inputl 0.57 [expr {$inputrow + 0.085}]
            }
            footer {
                device_diffusion n $x $footerl $footerw
                gate_poly $x $footerl 0.57 $footerrow
                pad_at $x $footerrow
                mcon $x $footerrow
                m1_wire $x $footerrow $x $track(t3)
                via1 $x $track(t3)
            }
            vss {
                rect ndiff [expr {$x - 0.145}] 0.70 [expr {$x + 0.145}] [expr {0.70 + $sourcew}]
                source $x n $sourcew
            }
            sm {
                rect ndiff [expr {$x - 0.145}] 0.70 [expr {$x + 0.145}] [expr {0.70 + $inputw}]
                contact $x n $inputw
                lappend smcolumns $x
            }
            stack {
                set stackw [expr {$x == [lindex $centres [expr {[lsearch $roles footer] - 1}]] ? $sourcew : $inputw}]
                rect ndiff [expr {$x - 0.145}] 0.70 [expr {$x + 0.145}] [expr {0.70 + $stackw}]
                contact $x n $stackw
                mcon $x 0.91
                lappend stackcolumns $x
            }
        }
    }

    # SHARED STACK NODE
    # The stack columns join on metal 1 at the height of the sm contacts, so
    # an sm drain between them rises on li instead, to its track and, for the
    # freeze PMOS drain, on to the p strip.
    set crossed {}
    if {[llength $stackcolumns] > 1} {
        set first [lindex $stackcolumns 0]
        set final [lindex $stackcolumns end]
        m1_wire $first 0.91 $final 0.91
        foreach x $smcolumns {
            if {$x > $first && $x < $final} {
                lappend crossed $x
            }
        }
    }

    # FREEZE PMOS
    set ends [lsort -real [concat $freezesources $freezedrain]]
    pdiff_strip [expr {[lindex $ends 0] - 0.145}] [expr {[lindex $ends end] + 0.145}] $freezew
    foreach x $freezegates {
        gate_poly $x $pullupl $inputrow [expr {3.30 + 0.13}]
    }
    foreach x $freezesources {
        source $x p $freezew
    }
    if {$freezedrain in $crossed} {
        contact $freezedrain p $freezew
        rect locali [expr {$freezedrain - 0.085}] [expr {0.70 + $inputw}] [expr {$freezedrain + 0.085}] [expr {3.30 - $freezew}]
    } else {
        drain $freezedrain $inputw $freezew
    }

    # SM DRAINS TO THE TRACK
    foreach x $smcolumns {
        if {$x in $crossed} {
            rect locali [expr {$x - 0.085}] [expr {0.70 + $inputw}] [expr {$x + 0.085}] [expr {$track(t2) + 0.085}]
            mcon $x $track(t2)
        } elseif {$x != $freezedrain} {
            mcon $x 0.91
            m1_wire $x 0.91 $x $track(t2)
        }
        via1 $x $track(t2)
    }

    # START INPUT, STRAP FROM THE ROW BELOW
    strap 0.30 t4 bottom
    via1 0.30 $track(t4)
    m1_wire 0.30 $track(t4) 0.30 $inputrow
    mcon 0.30 $inputrow
    pad_at 0.30 $inputrow
    rect poly 0.30 [expr {$inputrow - 0.085}] [expr {[lindex $centres [lindex [lsearch -all $roles input] end]] + 0.075}] [expr {$inputrow + 0.085}]

    # FORWARD INVERTER
    ndiff_strip [expr {$forwardsource - 0.145}] [expr {$forwardout + 0.145}] 0.42
    pdiff_strip [expr {$forwardsource - 0.145}] [expr {$forwardout + 0.145}] $forwardw
    source $forwardsource n 0.42
    source $forwardsource p $forwardw
    split_gate $forwardgate 0.15 $forwardl 0.42 $forwardw
    drain $forwardout 0.42 $forwardw

    # FORWARD GATE FROM SM
    pad_at $forwardpad $track(t2)
    rect poly $forwardpad [expr {$track(t2) - 0.165}] $forwardgate [expr {$track(t2) + 0.165}]
    mcon $forwardpad $track(t2)
    via1 $forwardpad $track(t2)

    # OUTPUT, STRAP TO THE ROW ABOVE
    via1 $forwardout $track(t1)
    strap 0.30 t1 top

    # TRACKS
    track_wire t2 0 [expr {$forwardpad + 0.16}]
    track_wire t3 0 [expr {[lindex $centres [lindex [lsearch -all $roles footer] end]] + 0.16}]
    track_wire t1 0 $cellwidth

    # PORTS
    pin s_in metal2 0.17 0 0.43 0.40
    track_pin fz t3 0 0.40
    track_pin sm t2 0 0.40
    track_pin s_out t1 [expr {$cellwidth - 0.40}] $cellwidth
    rail_pins
}
