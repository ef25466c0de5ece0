source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval apart_test::characterise {
    namespace import ::tcltest::*
    variable root $apart_test::root

    # SPREAD
    test characterise-1.1 {spread of one sample fails} -body {
        apart::characterise::spread {{10 20 30}}
    } -returnCodes error -result {a sigma needs at least two samples, not 1}

    test characterise-1.2 {spread of samples with unequal stage counts fails} -body {
        apart::characterise::spread {{10 20 30} {11 21}}
    } -returnCodes error -result {samples hold 2 and 3 stages}

    # Stage 1 holds 10 and 12: mean 11, sample variance 2. Stage 2 holds 20
    # and 26: mean 23, sample variance 18. The mean is (11 + 23) / 2 = 17 and
    # the pooled sigma sqrt((2 + 18) / 2) = sqrt(10).
    test characterise-1.3 {spread of two samples by hand} -body {
        lassign [apart::characterise::spread {{10 20} {12 26}}] mean sigma
        list $mean [expr {abs($sigma - sqrt(10)) < 1e-12}]
    } -result {17.0 1}

    test characterise-1.4 {stage k of the arrivals runs from node k to node k + 1} -body {
        set arrivals [lmap node [apart::characterise::lsequence 33] {expr {$node * $node}}]
        set delays [apart::characterise::stage_delays $arrivals]
        list [llength $delays] [lindex $delays 0] [lindex $delays end]
    } -result {31 3 63}

    # DELAY RUN
    variable corner [apart::corners::named \
        [apart::corners::read [file join $root signoff tdc.limits.toml]] tt_27C]
    variable tile [lindex [apart::tiles::read [file join $root layout pairs]] 0]

    test characterise-2.1 {the delay run of tdc_stage3 steps three loads on the extracted tile} -body {
        variable corner
        variable tile
        set run [apart::characterise::delay_run $tile $corner 5p [file join [temporaryDirectory] unused]]
        set deck [dict get $run deck]
        list [dict get $run name] [dict get $run points] \
            [regexp -all -line {^echo "point = \d"$} $deck] \
            [regexp -all -line {^alter cload_fast = (1e-21|1e-15|2e-15)$} $deck] \
            [regexp {@[A-Z_]+@} $deck] \
            [expr {[string first [file join $root build extracted tdc_stage3.spice] $deck] >= 0}]
    } -result {{tdc_stage3 at tt_27C} 3 3 3 0 1}

    test characterise-2.2 {the mismatch run takes the seed and launches each line alone} -body {
        variable corner
        variable tile
        set run [apart::characterise::mismatch_run $tile $corner 3 5p [file join [temporaryDirectory] unused]]
        list [dict get $run name] [dict get $run points] [llength [dict get $run point_names]] \
            [regexp -line {^\.options seed=3$} [dict get $run deck]] [regexp {@[A-Z_]+@} [dict get $run deck]]
    } -result {{tdc_stage3, seed 3} 2 34 1 0}

    # ALTER AGAINST A FRESH RUN
    # The product template with delay_run's fills and points of our own: the
    # first moves the stop edge to 3.1 ns on the unloaded nodes, the second to
    # 3.4 ns with 1 fF on each. A fresh run holds only the second point.
    proc point {delay load} {
        return [list "alter @vstop\[pulse\] = \[ 0 1.8 $delay 20p 20p 1.5n 20n \]" \
            "alter cload_slow = $load" "alter cload_fast = $load"]
    }

    proc deck {corner tile points} {
        set fills [dict create \
            @HEADER@ [apart::corners::header $corner] \
            @NETLIST@ [apart::characterise::extracted [dict get $tile name]] \
            @SLOW_LEAF@ [apart::characterise::leaf [dict get $tile slow]] \
            @FAST_LEAF@ [apart::characterise::leaf [dict get $tile fast]] \
            @SLOW@ [dict get $tile slow] \
            @FAST@ [dict get $tile fast] \
            @CELL@ [dict get $tile name] \
            @HALF@ [expr {[dict get $corner vdd] / 2.0}] \
            @STEP@ 5p]
        set path [file join $apart_test::root benches stage3_characterise.sp]
        set handle [open $path]
        set template [read $handle]
        close $handle
        return [apart::ngspice::render $template $fills $points]
    }

    test characterise-3.1 {a point stepped by alter gives the delay of a fresh run within 0.1 ps} -body {
        variable corner
        variable tile
        set folder [apart_test::folder alter]
        set names {slow_rise_ua slow_fall_ua fast_rise_ua fast_fall_ua sm1_rest_ff sm1_passed_ff f2_rest_ff f2_passed_ff}
        set point_names {slow_rise_ps slow_fall_ps fast_rise_ps fast_fall_ps slow_swing_v fast_swing_v}
        set first [point 3.1n 1e-21]
        set second [point 3.4n 1e-15]
        set runs [list \
            [apart_test::run stepped [file join $folder stepped] \
                [deck $corner $tile [list $first $second]] $names $point_names 2] \
            [apart_test::run fresh [file join $folder fresh] \
                [deck $corner $tile [list $second]] $names $point_names 1]]
        set results [apart::ngspice::run_all $runs 2]

        lassign [dict get $results stepped points] unloaded stepped
        set fresh [lindex [dict get $results fresh points] 0]
        set stepped_ps [dict get $stepped fast_rise_ps]
        set fresh_ps [dict get $fresh fast_rise_ps]
        # The 1 fF really was stepped in: it slows the fast line by picoseconds.
        list [expr {abs($stepped_ps - $fresh_ps) < 0.1 ? "same" : "$stepped_ps ps stepped, $fresh_ps ps fresh"}] \
            [expr {$stepped_ps - [dict get $unloaded fast_rise_ps] > 1.0}]
    } -result {same 1}

    # ROWS OF A DELAY RUN
    # Results as the delay deck prints them, one point a load step.
    proc results {args} {
        set common {slow_rise_ua 98 slow_fall_ua 61 fast_rise_ua 122 fast_fall_ua 164
            sm1_rest_ff 5.8 sm1_passed_ff 5.3 f2_rest_ff 7.1 f2_passed_ff 7.0}
        set point {slow_rise_ps 178 slow_fall_ps 204 fast_rise_ps 118 fast_fall_ps 111 slow_swing_v 1.9 fast_swing_v 1.9}
        set common [dict merge $common $args]
        return [dict create common $common points [list $point $point $point]]
    }

    test characterise-4.1 {each line of the tile gives two edges at three loads} -body {
        variable corner
        variable tile
        set rows [apart::characterise::delay_rows $tile $corner [results]]
        list [llength $rows] [lindex $rows 0]
    } -result {12 {tdc_stage3 slow freeze_buffer_1 rise 0 178.00 sm1 5.550 1.9000 98.000}}

    test characterise-4.2 {a node capacitance of zero fails} -body {
        variable corner
        variable tile
        apart::characterise::delay_rows $tile $corner [results sm1_rest_ff 0 sm1_passed_ff 0]
    } -returnCodes error -result {tdc_stage3 at tt_27C: the capacitance of sm1 is 0.000 fF}

    test characterise-4.3 {a drive current just below zero fails} -body {
        variable corner
        variable tile
        apart::characterise::delay_rows $tile $corner [results fast_fall_ua -0.001]
    } -returnCodes error -result {tdc_stage3 at tt_27C: the fast line's fall current is -0.001 uA}

    test characterise-4.4 {a delay of zero fails} -body {
        variable corner
        variable tile
        set run [results]
        dict set run points [lreplace [dict get $run points] 1 1 \
            [dict merge [lindex [dict get $run points] 1] {slow_fall_ps 0}]]
        apart::characterise::delay_rows $tile $corner $run
    } -returnCodes error -result {tdc_stage3 at tt_27C: the slow line's fall delay at 1 fF is 0 ps}

    # OPTIONS
    test characterise-5.1 {one mismatch seed is too few} -body {
        apart::characterise::main {--seeds 1}
    } -returnCodes error -result {characterise: --seeds takes a whole number of at least 2}

    test characterise-5.2 {an option the command does not take fails} -body {
        apart::characterise::main {--corner tt_27C}
    } -returnCodes error -match glob -result {characterise takes *, not '--corner'}

    test characterise-5.3 {a corner that is not locked fails before any run} -body {
        apart::characterise::main {--corners tt_27C,ss_27C --mismatch no}
    } -returnCodes error -match glob -result {corner ss_27C is not in the locked limits *}
}

apart_test::finish
