source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval apart_test::boundary {
    namespace import ::tcltest::*
    variable stages $apart::boundary::stages

    # A point of a run, every bit at its rail for the code unless given
    proc point {passed args} {
        set point [dict create passed $passed line_fj 1000.0 encoder_fj 100.0 encoder_ps 0.0 \
            active_edges [expr {$passed > 0 ? 1 : 0}]]
        for {set bit 0} {$bit < 6} {incr bit} {
            set high [expr {($passed >> $bit) & 1}]
            dict set point code${bit}_v [expr {1.8 * $high}]
            dict set point code${bit}_rises $high
        }
        return [dict merge $point $args]
    }

    proc bare {} {
        return [lmap code {0 4 8 16} {point $code line_fj [expr {1000.0 + 10 * $code}] encoder_fj 0.0}]
    }

    # Line nets of the 32 stages, with the count of gate inputs on each
    proc loads {form offset} {
        variable stages
        set count {}
        for {set k 1} {$k <= $stages} {incr k} {
            foreach {net rows} [apart::boundary::inputs $form $offset $k] {
                dict incr count $net
            }
        }
        foreach net [apart::boundary::dummies $form $offset] {
            dict incr count $net
        }
        set wanted {}
        for {set i 0} {$i < $stages} {incr i} {
            foreach net [list s[expr {$i + 1}] fb$i [expr {$form eq "nor" ? "fz$i" : "f$i"}]] {
                lappend wanted $net [expr {[dict exists $count $net] ? [dict get $count $net] : 0}]
            }
        }
        return $wanted
    }

    # CODE READ

    test boundary-1.1 {bits at their rails give the code} -body {
        apart::boundary::code_of [point 21] 1.8
    } -result 21

    test boundary-1.2 {a low bit just past a tenth of the supply is off its rails} -body {
        apart::boundary::code_of [point 4 code0_v 0.181] 1.8
    } -result -1

    test boundary-1.3 {a low bit just inside a tenth of the supply reads 0} -body {
        apart::boundary::code_of [point 4 code0_v 0.179] 1.8
    } -result 4

    test boundary-1.4 {a high bit just past a tenth below the supply is off its rails} -body {
        apart::boundary::code_of [point 4 code2_v 1.619] 1.8
    } -result -1

    # FIGURES

    test boundary-2.1 {a clean run has no wrong code, glitch or extra edge} -body {
        set row [apart::boundary::figures [bare] [bare] nand 1.8]
        list [dict get $row wrong] [dict get $row glitches] [dict get $row extra_edges] [dict get $row reached]
    } -result {{} 0 0 {0 4 8 16}}

    test boundary-2.2 {code 4 read as 8 is named} -body {
        set points [list [point 4 code2_v 0.0 code3_v 1.8] [point 8]]
        dict get [apart::boundary::figures $points [bare] nand 1.8] wrong
    } -result {{4 read as 8}}

    test boundary-2.3 {code 8 read as 4 is named} -body {
        set points [list [point 4] [point 8 code2_v 1.8 code3_v 0.0]]
        dict get [apart::boundary::figures $points [bare] nand 1.8] wrong
    } -result {{8 read as 4}}

    test boundary-2.4 {a bit off its rails is a wrong code} -body {
        dict get [apart::boundary::figures [list [point 16 code4_v 0.9]] [bare] nand 1.8] wrong
    } -result {{16 read as a bit off its rails}}

    test boundary-2.5 {boundary lines that rise beyond the one of the code are glitches} -body {
        set points [list [point 0 active_edges 2] [point 8 active_edges 4]]
        dict get [apart::boundary::figures $points [bare] nor 1.8] glitches
    } -result 5

    test boundary-2.6 {the tree has no boundary lines to count} -body {
        dict get [apart::boundary::figures [list [point 8 active_edges 9]] [bare] tree 1.8] glitches
    } -result 0

    test boundary-2.7 {a bit that rises twice is one extra edge} -body {
        dict get [apart::boundary::figures [list [point 8 code3_rises 2 code1_rises 1]] [bare] nand 1.8] extra_edges
    } -result 2

    test boundary-2.8 {line loads are taken against the bare line at the same code} -body {
        set points [list [point 4 line_fj 1100.0 encoder_fj 50.0] [point 16 line_fj 1200.0 encoder_fj 150.0]]
        set row [apart::boundary::figures $points [bare] nand 1.8]
        list [dict get $row encoder_pj] [dict get $row added_pj] [dict get $row share_pj]
    } -result {0.1 0.05 0.15}

    test boundary-2.9 {the latest code after done is the larger, in either order} -body {
        set first [apart::boundary::figures [list [point 4 encoder_ps 300.0] [point 8 encoder_ps 700.0]] [bare] nand 1.8]
        set second [apart::boundary::figures [list [point 4 encoder_ps 700.0] [point 8 encoder_ps 300.0]] [bare] nand 1.8]
        list [dict get $first delay_ps] [dict get $second delay_ps]
    } -result {700.0 700.0}

    test boundary-2.10 {a code beyond the bare line's reach fails} -body {
        apart::boundary::figures [list [point 20]] [bare] nand 1.8
    } -returnCodes error -result {the bare line never reached code 20 or a code on each side of it}

    test boundary-2.13 {a code between two the bare line reached takes their straight line} -body {
        dict get [apart::boundary::figures [list [point 6 line_fj 1100.0]] [bare] nand 1.8] added_pj
    } -result 0.04

    test boundary-2.11 {no points fail} -body {
        apart::boundary::figures {} [bare] nand 1.8
    } -returnCodes error -result {no candidate points}

    test boundary-2.12 {a missing figure in a point fails} -body {
        apart::boundary::figures [list [dict remove [point 4] encoder_fj]] [bare] nand 1.8
    } -returnCodes error -match glob -result {key "encoder_fj" not known*}

    # EQUAL LOADS

    test boundary-3.1 {every line net of the NOR form carries one input at g = 0 and g = 1} -body {
        set counts {}
        foreach offset {0 1} {
            dict for {net count} [loads nor $offset] {
                if {$count != 1} {
                    lappend counts "$net at g = $offset: $count"
                }
            }
        }
        set counts
    } -result {}

    test boundary-3.2 {every line net of the NAND form carries one input at g = 0 and g = 1} -body {
        set counts {}
        foreach offset {0 1} {
            dict for {net count} [loads nand $offset] {
                if {$count != 1} {
                    lappend counts "$net at g = $offset: $count"
                }
            }
        }
        set counts
    } -result {}

    test boundary-3.3 {the NAND form at g = 1 takes every input from its own row} -body {
        lsort -unique [concat {*}[lmap k [apart::boundary::range 1 $stages] {
            lmap {net rows} [apart::boundary::inputs nand 1 $k] {set rows}
        }]]
    } -result 0

    test boundary-3.4 {the NOR form's h32 leaves s open} -body {
        apart::boundary::inputs nor 0 32
    } -result {fb31 1 0 0 fz32 0}

    # CODE TREES

    test boundary-4.1 {every code line reaches one first-level gate of each bit it sets} -body {
        set reach {}
        foreach group [apart::boundary::groups] {
            lassign $group bit row members
            foreach k $members {
                dict lappend reach $k $bit
            }
        }
        set wrong {}
        for {set k 1} {$k < $stages} {incr k} {
            set bits [expr {[dict exists $reach $k] ? [lsort -integer [dict get $reach $k]] : {}}]
            set wanted [lmap bit {0 1 2 3 4} {expr {($k >> $bit) & 1 ? $bit : [continue]}}]
            if {$bits ne $wanted} {
                lappend wrong $k
            }
        }
        list [llength [apart::boundary::groups]] $wrong
    } -result {20 {}}

    # TILE

    test boundary-5.1 {a tile without a latch's feedback net fails} -setup {
        set path [makeFile ".subckt tile_x s0 f0 vdd vss\nX1 fz0 s0 vss vss nfet\n.ends" tile_x.spice \
            [apart_test::folder tile_x]]
    } -body {
        apart::boundary::tile_subckt $path tile_x
    } -returnCodes error -match glob -result {*has no net xlatch0_fb}

    test boundary-5.2 {a netlist without the tile fails} -setup {
        set path [makeFile ".subckt other s0 vdd vss\n.ends" other.spice [apart_test::folder other]]
    } -body {
        apart::boundary::tile_subckt $path tile_x
    } -returnCodes error -match glob -result {*holds no subcircuit tile_x}

    test boundary-5.3 {the copy takes the feedback and fz nets as ports} -setup {
        set text ".subckt tile_x s0 f0 vdd vss\n"
        foreach i {0 1 2} {
            append text "X$i xlatch${i}_fb fz$i s0 vss nfet\n"
        }
        set path [makeFile "$text.ends" tile_y.spice [apart_test::folder tile_y]]
    } -body {
        lindex [split [apart::boundary::tile_subckt $path tile_x] \n] 0
    } -result {.subckt line_tile s0 f0 vdd vss xlatch0_fb fz0 xlatch1_fb fz1 xlatch2_fb fz2}

    # RESULT LINES
    # A stand-in ngspice prints the lines of one point, the second time with
    # one line garbled or left out.

    proc run_case {name lines} {
        set saved $apart::ngspice::program
        set apart::ngspice::program [apart_test::stand_in $name "cat <<'EOF'\n[join $lines \n]\nEOF"]
        try {
            set run [dict create name $name folder [apart_test::folder ${name}_run] deck "" \
                names {line_leak_fc encoder_leak_fc slow_stage_ps fast_stage_ps} \
                point_names {line_fj encoder_fj passed encoder_ps active_edges} points 1]
            return [apart::ngspice::run_all [list $run] 1]
        } finally {
            set apart::ngspice::program $saved
        }
    }

    variable lines {
        "line_leak_fc = 0.01" "encoder_leak_fc = 0.02" "slow_stage_ps = 154.0" "fast_stage_ps = 135.5"
        "point = 1" "line_fj = 2147.0" "encoder_fj = 20.0" "passed = 4" "encoder_ps = 0" "active_edges = 1"
    }

    test boundary-6.1 {the result lines of a point read} -body {
        dict get [lindex [dict get [run_case good $lines] good points] 0] passed
    } -result 4

    test boundary-6.2 {a garbled result line fails} -body {
        run_case garbled [lreplace $lines 7 7 "passed = four"]
    } -returnCodes error -match glob -result {*result line 'passed = four' does not parse}

    test boundary-6.3 {a missing result line fails} -body {
        run_case missing [lreplace $lines 6 6]
    } -returnCodes error -match glob -result {*point 1 has no encoder_fj*}
}

apart_test::finish
