source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval apart_test::regeneration {
    namespace import ::tcltest::*
    variable root $apart_test::root

    # BRACKET
    # An LSB of 6.4 ps closes the bracket at 0.1 ps.
    test regeneration-1.1 {a bracket just wider than the LSB over 64 fails} -body {
        apart::regeneration::bracket tt_27C 10.0 10.1001 6.4 20
    } -returnCodes error \
        -result {tt_27C: the bisection did not close within 20 steps, its bracket is 0.1001 ps against 0.1000 ps, the LSB over 64}

    test regeneration-1.2 {a bracket just inside the LSB over 64 passes} -body {
        format %.4f [apart::regeneration::bracket tt_27C 10.0 10.0999 6.4 14]
    } -result 0.0999

    test regeneration-1.3 {a bracket whose ends are the wrong way round fails} -body {
        apart::regeneration::bracket tt_27C 10.05 10.0 6.4 14
    } -returnCodes error -result {tt_27C: the bracket runs from 10.05 to 10.0 ps}

    test regeneration-1.4 {an LSB of zero fails} -body {
        apart::regeneration::bracket tt_27C 10.0 10.05 0 14
    } -returnCodes error -result {tt_27C: the LSB is 0 ps, and a bracket needs a positive one}

    test regeneration-1.5 {a safe range whose low end leaves s2 high fails} -body {
        apart::regeneration::ends ss_n40C 1.8 0.9001 1.8
    } -returnCodes error \
        -result {ss_n40C: s2 ends at 0.9001 V with the stop -500 ps after the start, so the safe range's low end is not low}

    test regeneration-1.6 {a safe range whose high end leaves s2 low fails} -body {
        apart::regeneration::ends ss_n40C 1.8 0.0 0.8999
    } -returnCodes error \
        -result {ss_n40C: s2 ends at 0.8999 V with the stop 1000 ps after the start, so the safe range's high end is not high}

    # SIDES
    proc point {args} {
        return [dict merge {freeze_s 1e-9 end_v 1.8 settle_s 2e-9 end_s 6e-9} $args]
    }

    test regeneration-2.1 {a side runs from f1 at half the supply to the last entry into the band} -body {
        set side [apart::regeneration::side tt_27C high 1.8 [point]]
        list [format %.1f [dict get $side regeneration_ps]] [format %.1f [dict get $side margin_ps]]
    } -result {1000.0 4000.0}

    test regeneration-2.2 {a high side just inside the band passes and one just outside never settles} -body {
        list [format %.1f [dict get [apart::regeneration::side tt_27C high 1.8 [point end_v 1.6201]] regeneration_ps]] \
            [catch {apart::regeneration::side tt_27C high 1.8 [point end_v 1.6199]} message] $message
    } -result {1000.0 1 {tt_27C: s2 on the high side has not settled within 10 % of the supply by the end of the run, it ends at 1.6199 V}}

    test regeneration-2.3 {a low side just inside the band passes and one just outside never settles} -body {
        list [format %.1f [dict get [apart::regeneration::side ff_125C low 1.8 [point end_v 0.1799]] regeneration_ps]] \
            [catch {apart::regeneration::side ff_125C low 1.8 [point end_v 0.1801]} message] $message
    } -result {1000.0 1 {ff_125C: s2 on the low side has not settled within 10 % of the supply by the end of the run, it ends at 0.1801 V}}

    test regeneration-2.4 {a low side that ends high fails} -body {
        apart::regeneration::side tt_27C low 1.8 [point end_v 1.79]
    } -returnCodes error -result {tt_27C: the low side of the bracket ends high, at 1.79 V}

    test regeneration-2.5 {a side settled before the freeze fails rather than giving a time of zero or less} -body {
        apart::regeneration::side tt_27C high 1.8 [point settle_s 0.9e-9]
    } -returnCodes error -result {tt_27C: s2 on the high side settled 100.0 ps before f1 reached half the supply}

    test regeneration-2.6 {a side without its settling time fails} -body {
        apart::regeneration::side tt_27C high 1.8 [dict remove [point] settle_s]
    } -returnCodes error -result {tt_27C: the high side gives no settle_s}

    # LARGEST
    test regeneration-3.1 {the larger of two unequal sides, in both orders} -body {
        list [apart::regeneration::largest {low 886.8 high 946.4}] [apart::regeneration::largest {low 946.4 high 886.8}] \
            [apart::regeneration::largest {high 886.8 low 946.4}]
    } -result {high low low}

    test regeneration-3.2 {the worst corner of unequal values, in both orders} -body {
        set tt {corner tt_27C worst_ps 946.4}
        set ss {corner ss_n40C worst_ps 2074.4}
        list [dict get [apart::regeneration::worst_row [list $tt $ss]] corner] \
            [dict get [apart::regeneration::worst_row [list $ss $tt]] corner]
    } -result {ss_n40C ss_n40C}

    test regeneration-3.3 {of equal values the first is taken} -body {
        apart::regeneration::largest {tt_27C 900 ss_n40C 900}
    } -result tt_27C

    test regeneration-3.4 {nothing to pick from fails} -body {
        apart::regeneration::largest {}
    } -returnCodes error -result {no values to pick the largest of}

    # RESULTS
    # Lines as the deck prints them at tt_27C, the safe range and the
    # bracket before the two sides.
    variable output {
low_end_v           =  5.830000e-08
high_end_v          =  1.800009e+00
steps = 1.300000000000e+01
bracket_low_ps = 7.183837890625e+01
bracket_high_ps = 7.202148437500e+01
point = 1
freeze_s            =  7.874160e-10
end_v               =  5.830000e-08
settle_s            =  1.674216e-09
end_s = 5.69218e-09
point = 2
freeze_s            =  7.876150e-10
end_v               =  1.800009e+00
settle_s            =  1.734015e-09
end_s = 5.69236e-09
}

    proc parse {text} {
        return [apart::ngspice::parse run $text $apart::regeneration::names $apart::regeneration::point_names 2]
    }

    variable corner [apart_test::corner name tt_27C]

    test regeneration-4.1 {a run's output gives its row with both sides and the larger} -body {
        variable output
        variable corner
        set row [apart::regeneration::corner_row $corner 18.19 [parse $output]]
        list [dict get $row steps] [format %.1f [dict get $row low_ps]] [format %.1f [dict get $row high_ps]] \
            [dict get $row worst_side] [format %.1f [dict get $row worst_ps]] [format %.0f [dict get $row margin_ps]]
    } -result {13 886.8 946.4 high 946.4 3958}

    test regeneration-4.2 {a missing result line fails} -body {
        variable output
        parse [regsub -line {^bracket_high_ps = .*$} $output ""]
    } -returnCodes error -result {run: no bracket_high_ps in the ngspice output}

    test regeneration-4.3 {a garbled result line fails} -body {
        variable output
        parse [string map {"settle_s            =  1.734015e-09" "settle_s            =  1.73401s5e-09"} $output]
    } -returnCodes error -result {run: result line 'settle_s            =  1.73401s5e-09' does not parse}

    test regeneration-4.4 {a side's missing line fails} -body {
        variable output
        parse [string map {"end_s = 5.69236e-09\n" ""} $output]
    } -returnCodes error -result {run: point 2 has no end_s in the ngspice output}

    test regeneration-4.5 {a failed settling measure fails} -body {
        variable output
        parse [string map {"settle_s            =  1.734015e-09" \
            " meas tran settle_s when v(s2)=1.62 cross=last failed!"} $output]
    } -returnCodes error -result {run: measure settle_s failed}

    test regeneration-4.6 {a side that never settles fails its row and names the corner} -body {
        variable output
        variable corner
        apart::regeneration::corner_row $corner 18.19 \
            [parse [string map {"end_v               =  1.800009e+00" "end_v               =  1.207000e+00"} $output]]
    } -returnCodes error \
        -result {tt_27C: s2 on the high side has not settled within 10 % of the supply by the end of the run, it ends at 1.2070 V}

    test regeneration-4.7 {a bisection that did not close fails its row} -body {
        variable output
        variable corner
        apart::regeneration::corner_row $corner 10.0 [parse [string map {"steps = 1.300000000000e+01" "steps = 2.000000000000e+01"} $output]]
    } -returnCodes error \
        -result {tt_27C: the bisection did not close within 20 steps, its bracket is 0.1831 ps against 0.1562 ps, the LSB over 64}

    test regeneration-4.8 {an aborted transient in the log fails and names the run} -body {
        set folder [apart_test::folder aborted]
        makeFile "doAnalyses: TRAN:  Timestep too small; time = 6e-09, timestep = 6.25e-24\ntran simulation(s) aborted\n" \
            ngspice.log $folder
        apart::regeneration::check_log "tile at tt_27C" $folder
    } -returnCodes error -match glob -result {tile at tt_27C: a transient was aborted (*Timestep too small*)}

    test regeneration-4.9 {a run through a stand-in ngspice gives its row} -setup {
        variable output
        set saved $apart::ngspice::program
        set apart::ngspice::program [apart_test::stand_in whole "cat <<'END'\n$output\nEND"]
    } -body {
        variable corner
        set folder [apart_test::folder stand_in_run]
        set run [apart_test::run "tile at tt_27C" $folder "" $apart::regeneration::names \
            $apart::regeneration::point_names 2]
        set result [dict get [apart::ngspice::run_all [list $run] 1] "tile at tt_27C"]
        apart::regeneration::check_log "tile at tt_27C" $folder
        format %.1f [dict get [apart::regeneration::corner_row $corner 18.19 $result] worst_ps]
    } -cleanup {
        set apart::ngspice::program $saved
    } -result 946.4

    # BENCH
    variable netlist [makeFile {* a stand-in tile
.subckt tile_under_test s0 f0 s1 f1 s2 f2 s3 f3 hb0 hb1 hb2 vdd vss
R1 s0 vss 1k
.ends
} tile.spice [apart_test::folder bench]]

    test regeneration-5.1 {a tile with the bench's nets gives its ports, vss on ground} -body {
        variable netlist
        apart::regeneration::check_ports $netlist tile_under_test
    } -result {s0 f0 s1 f1 s2 f2 s3 f3 hb0 hb1 hb2 vdd 0}

    test regeneration-5.2 {a tile without the probed s2 fails} -body {
        set path [makeFile ".subckt gated s0 f0 s1 f1 s3 f3 vdd vss\n.ends\n" gated.spice [apart_test::folder gated]]
        apart::regeneration::check_ports $path gated
    } -returnCodes error -match glob \
        -result {*gated.spice: gated has no port s2, which the bench drives or probes}

    test regeneration-5.5 {a tile without its own hb ports is placed by name} -body {
        set path [makeFile ".subckt bare f0 s0 s1 f1 s2 f2 s3 f3 vdd vss\n.ends\n" bare.spice [apart_test::folder bare]]
        apart::regeneration::check_ports $path bare
    } -result {f0 s0 s1 f1 s2 f2 s3 f3 vdd 0}

    test regeneration-5.3 {a netlist without the tile fails} -body {
        variable netlist
        apart::regeneration::check_ports $netlist tdc_stage3
    } -returnCodes error -match glob -result {*tile.spice does not define the subcircuit tdc_stage3}

    test regeneration-5.4 {the deck bisects in one run, with one thread, and runs the two sides as points} -body {
        variable netlist
        set corners [apart::corners::read [file join $root signoff tdc.limits.toml]]
        set run [apart::regeneration::run tile_under_test $netlist [apart::corners::named $corners ff_125C] \
            6.4 1p [file join [temporaryDirectory] unused]]
        set deck [dict get $run deck]
        list [dict get $run name] [dict get $run points] \
            [regexp -line {^set num_threads=1$} $deck] \
            [regexp -all -line {^while } $deck] \
            [regexp -all -line {^echo "point = \d"$} $deck] \
            [regexp -line {^let width = 1\.000000e-13$} $deck] \
            [regexp -line {^Xtile s0 f0 s1 f1 s2 f2 s3 f3 hb0 hb1 hb2 vdd 0 tile_under_test$} $deck] \
            [regexp {@[A-Z_]+@} $deck]
    } -result {{tile_under_test at ff_125C} 2 1 1 2 1 1 0}

    # NOTE
    variable rows [list \
        {corner tt_27C lsb_ps 18.19 steps 13 bracket_low_ps 71.8384 bracket_high_ps 72.0215 low_ps 886.8 high_ps 946.4
            worst_side high worst_ps 946.4 margin_ps 3958 cpu_s 26.8} \
        {corner ss_n40C lsb_ps 30.59 steps 12 bracket_low_ps 85.9375 bracket_high_ps 86.3037 low_ps 2074.4 high_ps 1647.4
            worst_side low worst_ps 2074.4 margin_ps 2819 cpu_s 29.2}]

    proc note {step} {
        variable rows
        set path [file join [apart_test::folder note_$step] regeneration.md]
        apart::regeneration::write_note $path "bin/apart-time-sizer regeneration" build/sizes.tcl tile_under_test $step $rows
        set handle [open $path]
        set text [read $handle]
        close $handle
        return $text
    }

    test regeneration-7.1 {the note gives a row a corner and the worst corner with its side} -body {
        set text [note $apart::regeneration::step]
        list [regexp -line {^\| ss_n40C \| 30.59 \| 85.9375 to 86.3037 \| 2074.4 \| 1647.4 \| 2074.4 \| 29.2 \|$} $text] \
            [regexp {The longest regeneration is 2074.4 ps, at ss_n40C on the low side\.} $text] \
            [regexp {at least 2819 ps before the end} $text] [regexp {finer than the characterisation's 5 ps} $text]
    } -result {1 1 1 1}

    test regeneration-7.2 {a note at another print step says so} -body {
        regexp {The print step is 5 ps, not the tool's} [note 5p]
    } -result 1

    # OPTIONS
    test regeneration-6.1 {a print step not in ps fails} -body {
        apart::regeneration::main {--step 1n}
    } -returnCodes error -result {regeneration: --step takes a print step in ps such as 1p, not '1n'}

    test regeneration-6.2 {an option the command does not take fails} -body {
        apart::regeneration::main {--cell tdc_stage3}
    } -returnCodes error -match glob -result {regeneration takes *, not '--cell'}
}

apart_test::finish
