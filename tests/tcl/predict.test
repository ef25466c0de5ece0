source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval apart_test::predict {
    namespace import ::tcltest::*
    variable root $apart_test::root
    variable predicted {tt_27C {slow_ps 100 fast_ps 80 lsb_ps 20}}

    # A race won by 10 ps at the predicted LSB, so that the delay and LSB
    # tests below never lose it
    variable race {reset_ps 100 fast_fall_ps 90}

    # The misses at tt_27C when the simulation differs from the prediction
    # only in the figures given.
    proc misses {args} {
        variable predicted
        variable race
        set simulated [dict create tt_27C [dict merge [dict get $predicted tt_27C] $race $args]]
        return [dict get [lindex [apart::predict::compare $predicted $simulated] 0] misses]
    }

    # DELAYS
    test predict-1.1 {a delay 10.1 % long or short misses, on either line} -body {
        list [misses slow_ps 110.1] [misses slow_ps 89.9] [misses fast_ps 88.08] [misses fast_ps 71.92]
    } -result {slow slow fast fast}

    test predict-1.2 {a delay 9.9 % long or short does not miss, on either line} -body {
        list [misses slow_ps 109.9] [misses slow_ps 90.1] [misses fast_ps 87.92] [misses fast_ps 72.08]
    } -result {{} {} {} {}}

    # LSB
    test predict-1.3 {an LSB 1.6 ps above or below the prediction misses} -body {
        list [misses lsb_ps 21.6] [misses lsb_ps 18.4]
    } -result {lsb lsb}

    test predict-1.4 {an LSB 1.4 ps above or below the prediction does not miss} -body {
        list [misses lsb_ps 21.4] [misses lsb_ps 18.6]
    } -result {{} {}}

    test predict-1.5 {a row gives both figures and the signed errors, in the prediction's order} -body {
        apart::predict::compare \
            {ss_125C {slow_ps 160 fast_ps 140 lsb_ps 20} tt_27C {slow_ps 100 fast_ps 80 lsb_ps 20 race_margin_ps 2.5}} \
            {tt_27C {slow_ps 90.1 fast_ps 80 lsb_ps 10.1 reset_ps 95 fast_fall_ps 90} ss_125C {slow_ps 160 fast_ps 140 lsb_ps 20 reset_ps 180 fast_fall_ps 150}}
    } -result [list \
        {corner ss_125C predicted_slow_ps 160 simulated_slow_ps 160 slow_error_pct 0.00 predicted_fast_ps 140 simulated_fast_ps 140 fast_error_pct 0.00 predicted_lsb_ps 20 simulated_lsb_ps 20 lsb_error_ps 0.00 reset_ps 180 fast_fall_ps 150 race_margin_ps -10.00 predicted_race_margin_ps {} misses race} \
        {corner tt_27C predicted_slow_ps 100 simulated_slow_ps 90.1 slow_error_pct -9.90 predicted_fast_ps 80 simulated_fast_ps 80 fast_error_pct 0.00 predicted_lsb_ps 20 simulated_lsb_ps 10.1 lsb_error_ps -9.90 reset_ps 95 fast_fall_ps 90 race_margin_ps 5.10 predicted_race_margin_ps 2.5 misses lsb}]

    # CORNERS AND FIGURES
    test predict-1.6 {a corner predicted but not simulated fails} -body {
        variable predicted
        apart::predict::compare [dict merge $predicted {ss_125C {slow_ps 160 fast_ps 140 lsb_ps 20}}] $predicted
    } -returnCodes error -result {ss_125C is predicted but was not simulated}

    test predict-1.7 {a corner simulated but not predicted fails} -body {
        variable predicted
        variable race
        apart::predict::compare $predicted [dict create tt_27C [dict merge [dict get $predicted tt_27C] $race] \
            ss_125C [dict merge {slow_ps 160 fast_ps 140 lsb_ps 20} $race]]
    } -returnCodes error -result {ss_125C was simulated but has no prediction}

    test predict-1.8 {a simulated figure that is not a number fails} -body {
        misses fast_ps 80ps
    } -returnCodes error -result {the simulated fast_ps at tt_27C is '80ps', not a number}

    test predict-1.9 {a predicted NaN fails} -body {
        apart::predict::compare {tt_27C {slow_ps 100 fast_ps 80 lsb_ps NaN}} {tt_27C {slow_ps 100 fast_ps 80 lsb_ps 20}}
    } -returnCodes error -result {the predicted lsb_ps at tt_27C is 'NaN', not a number}

    test predict-1.10 {a figure left out fails} -body {
        apart::predict::compare {tt_27C {slow_ps 100 lsb_ps 20}} {tt_27C {slow_ps 100 fast_ps 80 lsb_ps 20}}
    } -returnCodes error -result {the predicted figures at tt_27C give no fast_ps}

    # RESET RACE
    test predict-1.11 {a race margin 0.01 ps below zero misses, at 0.01 ps above or at zero it holds} -body {
        list [misses reset_ps 110.01] [misses reset_ps 109.99] [misses reset_ps 110] \
            [misses reset_ps 110 fast_fall_ps 89.99] [misses reset_ps 110 lsb_ps 19.99] [misses reset_ps 110 lsb_ps 20.01]
    } -result {race {} {} race race {}}

    test predict-1.12 {the margin is the stop line's fall plus the simulated LSB less the reset} -body {
        set simulated {tt_27C {slow_ps 100 fast_ps 80 lsb_ps 20.4 reset_ps 141.37 fast_fall_ps 118.12}}
        dict get [lindex [apart::predict::compare {tt_27C {slow_ps 100 fast_ps 80 lsb_ps 20}} $simulated] 0] race_margin_ps
    } -result -2.85

    test predict-1.13 {a tie whose sum leaves a residue below zero shows as 0.00 and holds} -body {
        set simulated {tt_27C {slow_ps 100 fast_ps 80 lsb_ps 0.7 reset_ps 0.8 fast_fall_ps 0.1}}
        set row [lindex [apart::predict::compare {tt_27C {slow_ps 100 fast_ps 80 lsb_ps 0.7}} $simulated] 0]
        list [format %.2f [expr {0.1 + 0.7 - 0.8}]] [dict get $row race_margin_ps] [dict get $row misses]
    } -result {-0.00 0.00 {}}

    test predict-1.14 {a simulation without the reset fails} -body {
        apart::predict::compare {tt_27C {slow_ps 100 fast_ps 80 lsb_ps 20}} {tt_27C {slow_ps 100 fast_ps 80 lsb_ps 20 fast_fall_ps 90}}
    } -returnCodes error -result {the simulated figures at tt_27C give no reset_ps}

    test predict-1.15 {a predicted margin that is not a number fails} -body {
        variable race
        apart::predict::compare {tt_27C {slow_ps 100 fast_ps 80 lsb_ps 20 race_margin_ps 2ps}} \
            [dict create tt_27C [dict merge {slow_ps 100 fast_ps 80 lsb_ps 20} $race]]
    } -returnCodes error -result {the predicted race_margin_ps at tt_27C is '2ps', not a number}

    test predict-1.16 {the solver's tightest margin goes to its corner, and a margin of every corner stays} -body {
        set corners {tt_27C {slow_ps 100 fast_ps 80 lsb_ps 20} ss_125C {slow_ps 160 fast_ps 140 lsb_ps 20 race_margin_ps 4.00}}
        list [apart::predict::predicted_corners [dict create corners $corners race_corner tt_27C race_margin_ps -1.50] sizes.tcl] \
            [apart::predict::predicted_corners [dict create corners $corners race_corner ss_125C race_margin_ps 3.00] sizes.tcl] \
            [apart::predict::predicted_corners [dict create corners $corners] sizes.tcl]
    } -result [list \
        {tt_27C {slow_ps 100 fast_ps 80 lsb_ps 20 race_margin_ps -1.50} ss_125C {slow_ps 160 fast_ps 140 lsb_ps 20 race_margin_ps 4.00}} \
        {tt_27C {slow_ps 100 fast_ps 80 lsb_ps 20} ss_125C {slow_ps 160 fast_ps 140 lsb_ps 20 race_margin_ps 4.00}} \
        {tt_27C {slow_ps 100 fast_ps 80 lsb_ps 20} ss_125C {slow_ps 160 fast_ps 140 lsb_ps 20 race_margin_ps 4.00}}]

    test predict-1.17 {a race margin at a corner the sizes do not predict fails} -body {
        apart::predict::predicted_corners {corners {tt_27C {slow_ps 100 fast_ps 80 lsb_ps 20}} race_corner ff_125C race_margin_ps 1.00} sizes.tcl
    } -returnCodes error -result {sizes.tcl gives the race margin at ff_125C, which it does not predict}

    # PAIR TILE
    variable tiles [apart::tiles::read [file join $root layout pairs]]

    test predict-2.1 {the default pair is tdc_stage3} -body {
        variable tiles
        dict get [apart::tiles::pair $tiles freeze_buffer_1 fast_buffer_1] name
    } -result tdc_stage3

    test predict-2.2 {a pair with a tile of its own in layout/pairs gets that tile} -body {
        variable tiles
        dict get [apart::tiles::pair $tiles freeze_buffer_2_footer_0p60 fast_buffer_1] name
    } -result tdc_stage3_freeze_buffer_2_footer_0p60

    test predict-2.3 {a pair that no tile holds fails and names the pair} -body {
        variable tiles
        apart::tiles::pair $tiles freeze_buffer_3 fast_buffer_2
    } -returnCodes error -match glob -result {no tile of layout/pairs holds the pair freeze_buffer_3 with fast_buffer_2 beside the default isolation and pull-down leaves:*add its tile to layout/pairs*}

    # SIZES
    test predict-3.1 {a sizes file that does not read as Tcl fails} -body {
        apart::solve::read_sizes [apart_test::case garbled.sizes.tcl]
    } -returnCodes error -match glob -result {*/garbled.sizes.tcl does not read as Tcl: missing close-brace}

    test predict-3.2 {a sizes file without corners fails} -body {
        apart::solve::read_sizes [apart_test::case no_corners.sizes.tcl]
    } -returnCodes error -match glob -result {*/no_corners.sizes.tcl gives no corners}

    # CHARACTERISATION TABLES
    variable delay_header {tile line variant edge extra_load_ff delay_ps node node_ff swing_v current_ua}

    # A delay table of tdc_stage3 at tt_27C in a fresh folder, from rows of
    # line, edge, extra load and delay.
    proc delay_table {name rows} {
        variable delay_header
        set folder [apart_test::folder $name]
        set table [lmap row $rows {
            lassign $row line edge load delay
            list tdc_stage3 $line ${line}_variant $edge $load $delay node 5.000 1.9000 100.000
        }]
        apart::characterise::write_table [file join $folder tt_27C.csv] test $delay_header $table
        return $folder
    }

    variable full_rows {
        {slow rise 0 176.56} {slow rise 1 185.90} {slow fall 0 203.62}
        {slow reset 0 241.24} {slow reset 1 260.63}
        {fast rise 0 118.28} {fast fall 0 111.44} {fast fall 1 118.00}
    }

    test predict-4.1 {the pair tile's rows are its four edges at no extra load} -body {
        variable full_rows
        apart::predict::tile_delays [delay_table full $full_rows] tdc_stage3 tt_27C
    } -result {tt_27C {slow_ps 176.56 reset_ps 241.24 fast_ps 118.28 fast_fall_ps 111.44 lsb_ps 58.28}}

    test predict-4.4 {a tile the delay table lacks fails} -body {
        variable full_rows
        apart::predict::tile_delays [delay_table full $full_rows] tdc_stage3_absent tt_27C
    } -returnCodes error -match glob -result {*/tt_27C.csv holds no slow rise row of tdc_stage3_absent at tt_27C: characterise the tiles of layout/pairs first}

    test predict-4.5 {a table without the reset at no extra load fails and names the tile and corner} -body {
        apart::predict::tile_delays [delay_table no_reset {
            {slow rise 0 176.56} {slow fall 0 203.62} {slow reset 1 260.63} {fast rise 0 118.28} {fast fall 0 111.44}
        }] tdc_stage3 tt_27C
    } -returnCodes error -match glob -result {*/tt_27C.csv holds no slow reset row of tdc_stage3 at tt_27C: characterise the tiles of layout/pairs again with that edge}

    test predict-4.6 {a table without the stop line's fall fails} -body {
        apart::predict::tile_delays [delay_table no_fall {
            {slow rise 0 176.56} {slow reset 0 241.24} {fast rise 0 118.28}
        }] tdc_stage3 tt_27C
    } -returnCodes error -match glob -result {*/tt_27C.csv holds no fast fall row of tdc_stage3 at tt_27C: *}

    test predict-4.7 {a reset given twice at no extra load fails} -body {
        variable full_rows
        apart::predict::tile_delays [delay_table twice [list {*}$full_rows {slow reset 0 240.00}]] tdc_stage3 tt_27C
    } -returnCodes error -match glob -result {*/tt_27C.csv holds the slow reset row of tdc_stage3 twice at no extra load}

    # ARRIVALS
    # Arrivals in ps at nodes 1 to 33 of one line, from 200 ps at node 1 and
    # the given delays of stages 1, 2 and on, each of the rest 100 ps.
    proc arrivals {delays} {
        set time 200.0
        set nodes [list [format %.3f $time]]
        for {set stage 1} {$stage <= 32} {incr stage} {
            set delay [expr {$stage <= [llength $delays] ? [lindex $delays $stage-1] : 100.0}]
            set time [expr {$time + $delay}]
            lappend nodes [format %.3f $time]
        }
        return $nodes
    }

    # An arrivals file of rows of seed, line and stage delays, or of whole
    # lines of text where a row is a single string.
    proc arrivals_file {name rows} {
        set header [list seed line {*}[lmap node [apart::characterise::lsequence 33] {string cat arrival_ $node _ps}]]
        set lines [list "# written by test" [join $header ,]]
        foreach row $rows {
            if {[llength $row] == 1} {
                lappend lines $row
            } else {
                lassign $row seed line delays
                lappend lines [join [list $seed $line {*}[arrivals $delays]] ,]
            }
        }
        return [::tcltest::makeFile [join $lines \n] $name.csv [apart_test::folder $name]]
    }

    # Seed 1's stage LSBs are 18, 12 and then 15 ps over a stop line of
    # 100 ps a stage, so its walk rises to 0.2 LSB after stage 1 and comes
    # back. Seed 2's are 15, 15, 21, 9 and then 15 ps, a walk of 0.4 LSB.
    variable hand {
        {1 slow {118 112}} {1 fast {}}
        {2 slow {115 115 121 109}} {2 fast {}}
    }
    proc hand_delays {} {
        variable hand
        set rows {}
        foreach {slow fast} $hand {
            lassign $slow seed line delays
            set stages [list {*}$delays {*}[lrepeat [expr {32 - [llength $delays]}] 115]]
            lappend rows [list $seed slow $stages] $fast
        }
        return $rows
    }

    test predict-5.1 {each seed's stage LSBs and INL walk from its arrivals} -body {
        set figures [apart::predict::tile_arrivals [arrivals_file hand [hand_delays]]]
        list [dict get $figures largest_inl_lsb] [dict get $figures worst_seed] [dict get $figures worst_inl_lsb] \
            [dict get $figures within] [dict get $figures samples] [dict get $figures stages] [dict get $figures lsb_mean_ps]
    } -result {{1 0.200 2 0.400} 2 0.400 2 2 31 15.00}

    test predict-5.2 {the stage-LSB sigma is pooled over seeds as the characterisation pools it} -body {
        set figures [apart::predict::tile_arrivals [arrivals_file hand [hand_delays]]]
        # Stages 1 to 4 differ by 3, 3, 6 and 6 ps between the two seeds, a
        # sample variance of 4.5, 4.5, 18 and 18 ps2, and the other 27 agree.
        list [dict get $figures lsb_sigma_ps] [format %.3f [expr {sqrt((4.5 + 4.5 + 18 + 18) / 31.0)}]] \
            [dict get $figures fast_sigma_ps] [dict get $figures slow_sigma_ps] [dict get $figures quadrature_ps]
    } -result {1.205 1.205 0.000 1.205 1.205}

    test predict-5.3 {the tool's figures of the pair tile agree with the characterisation's mismatch table} -body {
        variable root
        set figures [apart::predict::tile_arrivals [file join $root tests cases predict arrivals tdc_stage3.csv]]
        set table [apart::characterise::read_table [file join $root tests cases predict mismatch.csv]]
        set rows [lmap row $table {
            if {[dict get $row tile] ne "tdc_stage3"} continue
            list [dict get $row line] [dict get $row sigma_ps]
        }]
        list [dict get $figures slow_sigma_ps] [dict get $figures fast_sigma_ps] [dict get $figures lsb_sigma_ps] \
            [dict get $figures lsb_mean_ps] [dict get $figures samples] [join $rows { }]
    } -result {8.701 6.627 10.853 58.43 24 {slow 8.701 fast 6.627 lsb 10.853}}

    test predict-5.4 {a row with a field short fails} -body {
        set row [join [list 2 fast {*}[lrange [arrivals {}] 0 end-1]] ,]
        apart::predict::tile_arrivals [arrivals_file short [list {1 slow {}} {1 fast {}} {2 slow {}} $row]]
    } -returnCodes error -match glob -result {*/short.csv line 6 has 34 fields, not 35}

    test predict-5.5 {an arrival that is not a number fails} -body {
        set row [join [list 2 fast 200.000 300.000 x400 {*}[lrange [arrivals {}] 3 end]] ,]
        apart::predict::tile_arrivals [arrivals_file word [list {1 slow {}} {1 fast {}} {2 slow {}} $row]]
    } -returnCodes error -match glob -result {*/word.csv gives the fast line of seed 2 'x400' at arrival_3_ps, not a number}

    test predict-5.6 {a NaN arrival fails} -body {
        set row [join [list 1 slow 200.000 NaN {*}[lrange [arrivals {}] 2 end]] ,]
        apart::predict::tile_arrivals [arrivals_file nan [list $row {1 fast {}} {2 slow {}} {2 fast {}}]]
    } -returnCodes error -match glob -result {*/nan.csv gives the slow line of seed 1 'NaN' at arrival_2_ps, not a number}

    test predict-5.7 {an arrival no later than the node before fails} -body {
        apart::predict::tile_arrivals [arrivals_file backwards {{1 slow {100 0}} {1 fast {}} {2 slow {}} {2 fast {}}}]
    } -returnCodes error -match glob -result {*/backwards.csv gives the slow line of seed 1 an arrival at arrival_3_ps no later than at the node before}

    test predict-5.8 {a seed without its stop line fails} -body {
        apart::predict::tile_arrivals [arrivals_file lonely {{1 slow {}} {1 fast {}} {2 slow {}}}]
    } -returnCodes error -match glob -result {*/lonely.csv gives seed 2 no fast line}

    test predict-5.9 {a line given twice fails} -body {
        apart::predict::tile_arrivals [arrivals_file twice {{1 slow {}} {1 fast {}} {1 fast {}} {2 slow {}} {2 fast {}}}]
    } -returnCodes error -match glob -result {*/twice.csv gives the fast line of seed 1 twice}

    test predict-5.10 {a seed that is not a whole number from 1, or a line of another name, fails} -body {
        list [catch {apart::predict::tile_arrivals [arrivals_file zero {{0 slow {}} {0 fast {}}}]} one] $one \
            [catch {apart::predict::tile_arrivals [arrivals_file start {{1 start {}} {1 fast {}}}]} other] $other
    } -match glob -result {1 {*/zero.csv gives the seed '0', not a whole number from 1} 1 {*/start.csv gives seed 1 the line 'start', not slow or fast}}

    test predict-5.11 {a single seed fails, since it gives no sigma} -body {
        apart::predict::tile_arrivals [arrivals_file single {{1 slow {}} {1 fast {}}}]
    } -returnCodes error -match glob -result {*/single.csv holds one seed, and a sigma needs at least two}

    test predict-5.12 {a header short of node 32 fails} -body {
        set header [join [list seed line {*}[lmap node [apart::characterise::lsequence 31] {string cat arrival_ $node _ps}]] ,]
        set path [::tcltest::makeFile "# written by test\n$header\n1,slow,[join [lrange [arrivals {}] 0 30] ,]" few.csv [apart_test::folder few]]
        apart::predict::tile_arrivals $path
    } -returnCodes error -match glob -result {*/few.csv has the columns seed,line,arrival_1_ps,*,arrival_31_ps, not seed, line and arrival_1_ps onwards to at least node 32}

    test predict-5.13 {a missing arrivals file fails} -body {
        apart::predict::tile_arrivals [file join [apart_test::folder empty] tdc_stage3.csv]
    } -returnCodes error -match glob -result {*/empty/tdc_stage3.csv is missing}

    # INL
    test predict-6.1 {the walk of four stages of 16, 12, 14 and 18 ps, by hand} -body {
        # mean 15 ps: steps of 1/15, -3/15, -1/15 and 3/15 LSB
        set walk [apart::predict::inl_walk {16 12 14 18}]
        list [lmap point $walk {format %.4f $point}] [apart::predict::largest_inl $walk]
    } -result {{0.0000 0.0667 -0.1333 -0.2000 0.0000} 0.200}

    test predict-6.2 {the largest INL is taken of its magnitude} -body {
        # mean 15 ps: the walk is 0, 1/3, 0, -2/3 and 0 LSB
        apart::predict::largest_inl [apart::predict::inl_walk {20 10 5 25}]
    } -result 0.667

    test predict-6.3 {a mean stage LSB of zero or below fails} -body {
        list [catch {apart::predict::inl_walk {5 -5}} zero] $zero [catch {apart::predict::inl_walk {5 -6}} below] $below
    } -result {1 {the mean stage LSB is 0.000 ps, and the INL is undefined unless it is above zero} 1 {the mean stage LSB is -0.500 ps, and the INL is undefined unless it is above zero}}

    test predict-6.4 {a seed whose stop line is as slow as its start line fails and is named} -body {
        apart::predict::tile_arrivals [arrivals_file even {{1 slow {115}} {1 fast {}} {2 slow {}} {2 fast {}}}]
    } -returnCodes error -match glob -result {*/even.csv, seed 2: the mean stage LSB is 0.000 ps, and the INL is undefined unless it is above zero}

    test predict-6.5 {the worst seed is the one of the largest INL, in either order} -body {
        list [apart::predict::worst_seed {1 0.500 2 1.200}] [apart::predict::worst_seed {1 1.200 2 0.500}] \
            [apart::predict::worst_seed {3 0.800 7 0.800}]
    } -result {{2 1.200} {1 1.200} {3 0.800}}

    test predict-6.6 {a seed at 3 LSB stays within, one at 3.001 LSB does not} -body {
        list [apart::predict::within_limit {1 3.000 2 3.001 3 0.500}] [apart::predict::within_limit {1 3.001 2 3.000}]
    } -result {2 1}

    test predict-6.7 {no seed gives no worst} -body {
        apart::predict::worst_seed {}
    } -returnCodes error -result {no seed to pick the worst of}

    # WHOLE COMMAND
    # The pair tile's rows and arrivals of runs/stage with a reset added at
    # every corner, 2 ps inside the race except at ss_n40C, where it loses by
    # 0.01 ps. The sizes predict the simulated delays and give the solver's
    # tightest margin at ss_n40C.
    variable pair_tile tdc_stage3_pair_2_long_footer_0p60_fast_1_long

    proc race_case {} {
        variable root
        variable pair_tile
        variable delay_header
        set folder [apart_test::folder race]
        file mkdir [file join $folder arrivals]
        file copy [file join $root tests cases predict arrivals $pair_tile.csv] [file join $folder arrivals]

        set corners ""
        foreach corner [apart::corners::read [file join $root signoff tdc.limits.toml]] {
            set name [dict get $corner name]
            set rows {}
            set delays {}
            foreach row [apart::characterise::read_table [file join $root tests cases predict $name.csv]] {
                if {[dict get $row tile] ne $pair_tile} continue
                lappend rows [dict values $row]
                if {[dict get $row extra_load_ff] == 0} {
                    dict set delays [dict get $row line] [dict get $row edge] [dict get $row delay_ps]
                }
            }
            set slow [dict get $delays slow rise]
            set fast [dict get $delays fast rise]
            set lsb [format %.2f [expr {$slow - $fast}]]
            set margin [expr {$name eq "ss_n40C" ? -0.01 : 2.0}]
            set reset [format %.2f [expr {[dict get $delays fast fall] + $lsb - $margin}]]
            lappend rows [list $pair_tile slow freeze_buffer_2_long_footer_0p60 reset 0 $reset sm1 6.927 1.9300 61.165]
            apart::characterise::write_table [file join $folder $name.csv] "bin/apart-time-sizer characterise" \
                $delay_header $rows
            append corners "        $name {slow_ps $slow fast_ps $fast lsb_ps $lsb}\n"
        }

        set sizes "# written by test\nset sizes {
    slow freeze_buffer_2_long_footer_0p60
    fast fast_buffer_1_long
    within no
    energy_pj 2.916
    race_corner ss_n40C
    race_margin_ps -0.50
    sigma_ps 5.900
    sigma_lsb 0.324
    corners {\n$corners    }\n}\n"
        ::tcltest::makeFile $sizes sizes.tcl $folder
        return $folder
    }

    proc lines_of {path pattern} {
        set handle [open $path]
        set text [read $handle]
        close $handle
        return [lsearch -all -inline -glob [split $text \n] $pattern]
    }

    test predict-7.1 {the note gives the race at every corner and names the corner that loses it} -setup {
        set here [pwd]
    } -body {
        set folder [race_case]
        set note [file join $folder out prediction.md]
        apart::predict::main [list --sizes [file join $folder sizes.tcl] --input $folder --output $note]
        list [lines_of $note {| corner | start*}] [lines_of $note {| tt_27C | * | yes |}] \
            [llength [lines_of $note {*| 2.00 |  | yes |}]] [lines_of $note {| *_* | * | no |}] [lines_of $note {- *}]
    } -cleanup {
        cd $here
    } -match glob -output {*misses at ss_n40C*} -result [list \
        {{| corner | start reset (ps) | stop fall (ps) | margin (ps) | margin predicted (ps) | holds |}} \
        {{| tt_27C | * | * | 2.00 |  | yes |}} 10 \
        {{| ss_n40C | * | * | -0.01 | -0.50 | no |}} \
        {{- ss_n40C: the start line's reset loses the race by 0.01 ps.}}]

    test predict-7.2 {the note gives the sigma and INL of the pair tile's seeds} -setup {
        set here [pwd]
    } -body {
        set folder [race_case]
        set note [file join $folder out prediction.md]
        apart::predict::main [list --sizes [file join $folder sizes.tcl] --input $folder --output $note]
        concat [lines_of $note {| simulated stage LSB *}] [lines_of $note {| worst seed *}] \
            [lines_of $note {| its largest *}] [lines_of $note {| seeds within *}]
    } -cleanup {
        cd $here
    } -match glob -output {*worst INL 2.161 LSB at seed 16, 24 of 24 seeds within 3 LSB*} -result [list \
        {| simulated stage LSB | 5.652 | 0.302 | 0.958 |} {| worst seed | 16 |} \
        {| its largest absolute INL (LSB) | 2.161 |} {| seeds within 3 LSB | 24 of 24 |}]

    test predict-7.3 {the table beside the note carries the race} -setup {
        set here [pwd]
    } -body {
        set folder [race_case]
        set note [file join $folder out prediction.md]
        apart::predict::main [list --sizes [file join $folder sizes.tcl] --input $folder --output $note]
        set rows [apart::characterise::read_table [file join $folder out prediction.csv]]
        lmap row $rows {
            if {[dict get $row corner] ni {tt_27C ss_n40C}} continue
            list [dict get $row corner] [dict get $row race_margin_ps] [dict get $row predicted_race_margin_ps] [dict get $row misses]
        }
    } -cleanup {
        cd $here
    } -match glob -output * -result {{tt_27C 2.00 {} {}} {ss_n40C -0.01 -0.50 race}}

    # OPTIONS
    # Each fails before the sizes are read, so no run starts.
    test predict-4.2 {an output that is not a .md file fails} -body {
        apart::predict::main {--output runs/prediction.csv}
    } -returnCodes error -result {predict: --output takes a .md file, and the .csv of the same name goes beside it}

    test predict-4.3 {an option the command does not take fails} -body {
        apart::predict::main {--corners tt_27C}
    } -returnCodes error -match glob -result {predict takes *, not '--corners'}
}

apart_test::finish
