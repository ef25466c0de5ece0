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
    # first moves the stop's first edge to 3.1 ns on the unloaded nodes, the
    # second to 3.4 ns with 1 fF on each. A fresh run holds only the second
    # point. Both keep the deck's held cycle.
    proc point {delay load} {
        lassign [lmap offset {0 0.02 1.52 1.54} {format %.2fn [expr {$delay + $offset}]}] rises high falls low
        set stop [list 0 0 $rises 0 $high 1.8 $falls 1.8 $low 0 6.9n 0 6.92n 1.8 10.4n 1.8 10.42n 0]
        return [list "alter @vstop\[pwl\] = \[ $stop \]" "alter cload_slow = $load" "alter cload_fast = $load"]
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
        set product [apart::characterise::delay_run $tile $corner 5p [file join [temporaryDirectory] unused]]
        set names [dict get $product names]
        set point_names [dict get $product point_names]
        set first [point 3.1 1e-21]
        set second [point 3.4 1e-15]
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
    # Results as the delay deck prints them, one point a load step. The
    # arguments change the run's own names, point_arguments those of every
    # point.
    proc results {args} {
        return [results_of $args {}]
    }

    proc results_of {common_changes point_changes} {
        set common {slow_rise_ua 98 slow_fall_ua 61 fast_rise_ua 122 fast_fall_ua 164
            sm1_rest_ff 5.8 sm1_passed_ff 5.3 f2_rest_ff 7.1 f2_passed_ff 7.0}
        set point {slow_rise_ps 178 slow_fall_ps 204 fast_rise_ps 118 fast_fall_ps 111 slow_swing_v 1.9 fast_swing_v 1.9
            slow_reset_ps 431 slow_reset_swing_v 1.97 reset_passed_ps 470 reset_closed_ps 270 reset_held_ps 1600}
        set common [dict merge $common $common_changes]
        set point [dict merge $point $point_changes]
        return [dict create common $common points [list $point $point $point]]
    }

    test characterise-4.1 {each line of the tile gives its edges at three loads} -body {
        variable corner
        variable tile
        set rows [apart::characterise::delay_rows $tile $corner [results]]
        list [llength $rows] [lindex $rows 0] [lmap row $rows {if {[lindex $row 4] != 0} continue; lrange $row 1 3}]
    } -result {15 {tdc_stage3 slow freeze_buffer_1 rise 0 178.00 sm1 5.550 1.9000 98.000} {{slow freeze_buffer_1 rise} {slow freeze_buffer_1 fall} {slow freeze_buffer_1 reset} {fast fast_buffer_1 rise} {fast fast_buffer_1 fall}}}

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

    # RESET ROWS
    test characterise-4.5 {the reset row takes the held cycle's delay and swing and the freeze PMOS current} -body {
        variable corner
        variable tile
        set rows [apart::characterise::delay_rows $tile $corner [results]]
        lsearch -inline -all -index 3 $rows reset
    } -result {{tdc_stage3 slow freeze_buffer_1 reset 0 431.00 sm1 5.550 1.9700 61.000} {tdc_stage3 slow freeze_buffer_1 reset 1 431.00 sm1 5.550 1.9700 61.000} {tdc_stage3 slow freeze_buffer_1 reset 2 431.00 sm1 5.550 1.9700 61.000}}

    test characterise-4.6 {a reset delay of zero fails} -body {
        variable corner
        variable tile
        apart::characterise::delay_rows $tile $corner [results_of {} {slow_reset_ps 0}]
    } -returnCodes error -result {tdc_stage3 at tt_27C: the slow line's reset delay at 0 fF is 0 ps}

    test characterise-4.7 {a negative reset delay fails and 0.01 ps is kept} -body {
        variable corner
        variable tile
        list [catch {apart::characterise::delay_rows $tile $corner [results_of {} {slow_reset_ps -0.01}]} message] $message \
            [lindex [lsearch -inline -index 3 [apart::characterise::delay_rows $tile $corner \
                [results_of {} {slow_reset_ps 0.01}]] reset] 5]
    } -result {1 {tdc_stage3 at tt_27C: the slow line's reset delay at 0 fF is -0.01 ps} 0.01}

    test characterise-4.8 {each margin of the held cycle fails at zero} -body {
        variable corner
        variable tile
        lmap margin {reset_passed_ps reset_closed_ps reset_held_ps} {
            catch {apart::characterise::delay_rows $tile $corner [results_of {} [list $margin 0]]} message
            set message
        }
    } -result {{tdc_stage3 at tt_27C: the stop rose before the start had passed s3 at 0 fF (0.0 ps)} {tdc_stage3 at tt_27C: the start fell before the stop had passed f3 at 0 fF (0.0 ps)} {tdc_stage3 at tt_27C: the stop fell before the start's reset had passed s3 at 0 fF (0.0 ps)}}

    test characterise-4.9 {a margin of 0.1 ps is kept} -body {
        variable corner
        variable tile
        llength [apart::characterise::delay_rows $tile $corner \
            [results_of {} {reset_passed_ps 0.1 reset_closed_ps 0.1 reset_held_ps 0.1}]]
    } -result 15

    test characterise-4.10 {the stop line's tile has no reset rows and skips the held margins} -body {
        variable corner
        set fast_tile [lindex [apart::tiles::choose [apart::tiles::read [file join $root layout pairs]] \
            tdc_stage3_fast_buffer_2] 0]
        set rows [apart::characterise::delay_rows $fast_tile $corner [results_of {} {reset_held_ps -5}]]
        list [llength $rows] [lsort -unique [lmap row $rows {lindex $row 3}]]
    } -result {6 {fall rise}}

    # A stand-in ngspice that prints everything a delay run prints but the
    # reset delay.
    test characterise-4.11 {a run without slow_reset_ps fails and names it} -setup {
        variable corner
        variable tile
        set run [apart::characterise::delay_run $tile $corner 5p [apart_test::folder no_reset]]
        set lines [lmap name [dict get $run names] {string cat "echo '$name = 1'"}]
        foreach number {1 2 3} {
            lappend lines "echo 'point = $number'"
            foreach name [dict get $run point_names] {
                if {$name ne "slow_reset_ps"} {
                    lappend lines "echo '$name = 1'"
                }
            }
        }
        set saved $apart::ngspice::program
        set apart::ngspice::program [apart_test::stand_in no_reset_program [join $lines \n]]
    } -body {
        apart::ngspice::run_all [list $run] 1
    } -cleanup {
        set apart::ngspice::program $saved
    } -returnCodes error -result {tdc_stage3 at tt_27C: point 1 has no slow_reset_ps in the ngspice output}

    test characterise-4.12 {a failed reset measure fails the run and names it} -setup {
        variable corner
        variable tile
        set run [apart::characterise::delay_run $tile $corner 5p [apart_test::folder reset_failed]]
        set saved $apart::ngspice::program
        set apart::ngspice::program [apart_test::stand_in reset_failed_program \
            {echo "meas tran slow_reset_out when v(s2)=0.9 fall=1 td=6n failed!"}]
    } -body {
        apart::ngspice::run_all [list $run] 1
    } -cleanup {
        set apart::ngspice::program $saved
    } -returnCodes error -result {tdc_stage3 at tt_27C: measure slow_reset_out failed}

    # MERGING INTO EARLIER TABLES
    # A table of two tiles a and b, written by an earlier run.
    proc earlier {name {command "bin/apart-time-sizer characterise --tiles a,b"}} {
        set path [file join [apart_test::folder $name] tt_27C.csv]
        apart::characterise::write_table $path $command {tile line delay_ps} {{a slow 100} {a fast 90} {b slow 110}}
        return $path
    }

    proc table {path} {
        set handle [open $path]
        set text [read $handle]
        close $handle
        return [split [string trim $text] \n]
    }

    test characterise-6.1 {a merge keeps the other tile's rows and replaces the named tile's where they stood} -body {
        set path [earlier merge_a]
        apart::characterise::merge_table $path "bin/apart-time-sizer characterise --tiles a" {tile line delay_ps} \
            {{a slow 101} {a fast 91}} tile
        table $path
    } -result {{# written by bin/apart-time-sizer characterise --tiles a,b; bin/apart-time-sizer characterise --tiles a} tile,line,delay_ps a,slow,101 a,fast,91 b,slow,110}

    test characterise-6.2 {a tile the table lacks is added at its end} -body {
        set path [earlier merge_c]
        apart::characterise::merge_table $path "bin/apart-time-sizer characterise --tiles c" {tile line delay_ps} \
            {{c slow 120}} tile
        lrange [table $path] 2 end
    } -result {a,slow,100 a,fast,90 b,slow,110 c,slow,120}

    test characterise-6.3 {a run that replaces every row names itself alone} -body {
        set path [earlier merge_all]
        apart::characterise::merge_table $path "bin/apart-time-sizer characterise" {tile line delay_ps} \
            {{b slow 111} {a slow 102}} tile
        table $path
    } -result {{# written by bin/apart-time-sizer characterise} tile,line,delay_ps a,slow,102 b,slow,111}

    test characterise-6.4 {a command already named is not named twice} -body {
        set path [earlier merge_again]
        apart::characterise::merge_table $path "bin/apart-time-sizer characterise --tiles a,b" {tile line delay_ps} \
            {{b slow 112}} tile
        lindex [table $path] 0
    } -result {# written by bin/apart-time-sizer characterise --tiles a,b}

    test characterise-6.5 {the node table's key is the tile and corner} -body {
        set path [file join [apart_test::folder merge_nodes] nodes.csv]
        apart::characterise::write_table $path "bin/apart-time-sizer capacitance --corners tt_27C,ss_125C" \
            {tile corner node_ff} {{a tt_27C 5.0} {a ss_125C 5.1} {b tt_27C 6.0}}
        apart::characterise::merge_table $path "bin/apart-time-sizer capacitance --tiles a" {tile corner node_ff} \
            {{a tt_27C 5.5}} {tile corner}
        lrange [table $path] 2 end
    } -result {a,tt_27C,5.5 a,ss_125C,5.1 b,tt_27C,6.0}

    test characterise-6.6 {a merged table names its commands to the report} -body {
        set path [earlier merge_named]
        apart::characterise::merge_table $path "bin/apart-time-sizer characterise --tiles b" {tile line delay_ps} \
            {{b slow 113}} tile
        apart::characterise::commands_of $path
    } -result {{bin/apart-time-sizer characterise --tiles a,b} {bin/apart-time-sizer characterise --tiles b}}

    test characterise-6.7 {an earlier table with other columns is not merged into} -body {
        set path [earlier merge_columns]
        apart::characterise::merge_table $path "bin/apart-time-sizer characterise" {tile line delay_ps swing_v} \
            {{a slow 100 1.9}} tile
    } -returnCodes error -match glob -result {*/tt_27C.csv has the columns 'tile,line,delay_ps', not 'tile,line,delay_ps,swing_v', so its rows are not merged}

    test characterise-6.8 {an earlier row with a field too many fails} -body {
        set path [earlier merge_fields]
        set handle [open $path a]
        puts $handle "c,slow,120,1"
        close $handle
        apart::characterise::merge_table $path "bin/apart-time-sizer characterise" {tile line delay_ps} {{a slow 100}} tile
    } -returnCodes error -match glob -result {*/tt_27C.csv line 6 has 4 fields, not 3}

    test characterise-6.9 {an earlier table that names no command fails} -body {
        set path [file join [apart_test::folder merge_unnamed] tt_27C.csv]
        set handle [open $path w]
        puts $handle "tile,line,delay_ps\na,slow,100"
        close $handle
        apart::characterise::merge_table $path "bin/apart-time-sizer characterise" {tile line delay_ps} {{a slow 100}} tile
    } -returnCodes error -match glob -result {*/tt_27C.csv does not name the command that wrote it}

    test characterise-6.10 {an earlier table with a header and no rows takes the new rows} -body {
        set path [file join [apart_test::folder merge_empty] tt_27C.csv]
        apart::characterise::write_table $path "bin/apart-time-sizer characterise --tiles a" {tile line delay_ps} {}
        apart::characterise::merge_table $path "bin/apart-time-sizer characterise --tiles b" {tile line delay_ps} \
            {{b slow 110}} tile
        table $path
    } -result {{# written by bin/apart-time-sizer characterise --tiles b} tile,line,delay_ps b,slow,110}

    test characterise-6.11 {a garbled table in the output folder stops characterise before any run} -body {
        set folder [apart_test::folder merge_garbled]
        set handle [open [file join $folder tt_27C.csv] w]
        puts $handle "# written by bin/apart-time-sizer characterise\ntile;line;delay\na;slow;100"
        close $handle
        apart::characterise::main [list --tiles tdc_stage3 --corners tt_27C --mismatch no --output $folder]
    } -returnCodes error -match glob -result {*/tt_27C.csv has the columns 'tile;line;delay', not 'tile,line,variant,edge,extra_load_ff,delay_ps,node,node_ff,swing_v,current_ua', so its rows are not merged}

    test characterise-6.12 {a garbled arrivals table of a named tile stops characterise before any run} -body {
        set folder [apart_test::folder merge_arrivals]
        file mkdir [file join $folder arrivals]
        set handle [open [file join $folder arrivals tdc_stage3.csv] w]
        puts $handle "# written by bin/apart-time-sizer characterise\nseed,line,arrival_1_ps\n1,slow,100"
        close $handle
        apart::characterise::main [list --tiles tdc_stage3 --corners tt_27C --output $folder]
    } -returnCodes error -match glob -result {*/arrivals/tdc_stage3.csv has the columns 'seed,line,arrival_1_ps', not 'seed,line,arrival_1_ps,*', so its rows are not merged}

    test characterise-6.13 {a garbled node table stops capacitance before any run} -body {
        set folder [apart_test::folder merge_capacitance]
        file copy [apart_test::case garbled.nodes.csv] [file join $folder nodes.csv]
        apart::energy::capacitance_main [list --tiles tdc_stage3 --output $folder]
    } -returnCodes error -match glob -result {*/nodes.csv does not name the command that wrote it}

    # SUMMARY
    test characterise-7.1 {the summary gives the reset beside rise and fall, and none for the stop line} -body {
        set folder [apart_test::folder summary_reset]
        set rows {}
        foreach {line variant node} {slow freeze_buffer_1 sm1 fast fast_buffer_1 f2} {
            foreach {edge delay} {rise 178 fall 204 reset 431} {
                if {$line eq "fast" && $edge eq "reset"} continue
                foreach load {0 1 2} {
                    lappend rows [list tdc_stage3 $line $variant $edge $load [expr {$delay + 10 * $load}].00 $node 5.550 1.9000 98.000]
                }
            }
        }
        apart::characterise::write_table [file join $folder tt_27C.csv] "bin/apart-time-sizer characterise --corners tt_27C" \
            $apart::characterise::delay_columns $rows
        apart::characterise::summary $folder tt_27C
        set handle [open [file join $folder summary.md]]
        set text [read $handle]
        close $handle
        lrange [regexp -all -inline -line {^\| (?:tile|tdc_stage3) \| .*$} $text] 0 2
    } -result {{| tile | line | variant | rise (ps) | fall (ps) | reset (ps) | rise per fF (ps) | node | node (fF) | rise current (uA) | fall current (uA) |} {| tdc_stage3 | slow | freeze_buffer_1 | 178.00 | 204.00 | 431.00 | 10.00 | sm1 | 5.550 | 98.000 | 98.000 |} {| tdc_stage3 | fast | fast_buffer_1 | 178.00 | 204.00 |  | 10.00 | f2 | 5.550 | 98.000 | 98.000 |}}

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
