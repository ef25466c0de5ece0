source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval apart_test::predict {
    namespace import ::tcltest::*
    variable root $apart_test::root
    variable predicted {tt_27C {slow_ps 100 fast_ps 80 lsb_ps 20}}

    # The misses at tt_27C when the simulation differs from the prediction
    # only in the figures given.
    proc misses {args} {
        variable predicted
        set simulated [dict create tt_27C [dict merge [dict get $predicted tt_27C] $args]]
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
            {ss_125C {slow_ps 160 fast_ps 140 lsb_ps 20} tt_27C {slow_ps 100 fast_ps 80 lsb_ps 20}} \
            {tt_27C {slow_ps 90.1 fast_ps 80 lsb_ps 10.1} ss_125C {slow_ps 160 fast_ps 140 lsb_ps 20}}
    } -result [list \
        {corner ss_125C predicted_slow_ps 160 simulated_slow_ps 160 slow_error_pct 0.00 predicted_fast_ps 140 simulated_fast_ps 140 fast_error_pct 0.00 predicted_lsb_ps 20 simulated_lsb_ps 20 lsb_error_ps 0.00 misses {}} \
        {corner tt_27C predicted_slow_ps 100 simulated_slow_ps 90.1 slow_error_pct -9.90 predicted_fast_ps 80 simulated_fast_ps 80 fast_error_pct 0.00 predicted_lsb_ps 20 simulated_lsb_ps 10.1 lsb_error_ps -9.90 misses lsb}]

    # CORNERS AND FIGURES
    test predict-1.6 {a corner predicted but not simulated fails} -body {
        variable predicted
        apart::predict::compare [dict merge $predicted {ss_125C {slow_ps 160 fast_ps 140 lsb_ps 20}}] $predicted
    } -returnCodes error -result {ss_125C is predicted but was not simulated}

    test predict-1.7 {a corner simulated but not predicted fails} -body {
        variable predicted
        apart::predict::compare $predicted [dict merge $predicted {ss_125C {slow_ps 160 fast_ps 140 lsb_ps 20}}]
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

    # OPTIONS
    # Each fails before the sizes are read, so no run starts.
    # CHARACTERISATION TABLES
    test predict-4.1 {the pair tile's rows come from the characterisation tables} -body {
        variable root
        set delays [apart::predict::tile_delays [file join $root runs stage] tdc_stage3 tt_27C]
        set mismatch [apart::predict::tile_mismatch [file join $root runs stage mismatch.csv] tdc_stage3]
        list [dict get $delays tt_27C] [dict get $mismatch samples] [dict get $mismatch lsb_sigma_ps]
    } -result {{slow_ps 176.56 fast_ps 118.28 lsb_ps 58.28} 24 10.853}

    test predict-4.4 {a tile the delay table lacks fails} -body {
        variable root
        apart::predict::tile_delays [file join $root runs stage] tdc_stage3_absent tt_27C
    } -returnCodes error -match glob -result {*/tt_27C.csv holds no slow line of tdc_stage3_absent: characterise the tiles of layout/pairs first}

    test predict-4.5 {a tile the mismatch table lacks fails} -body {
        variable root
        apart::predict::tile_mismatch [file join $root runs stage mismatch.csv] tdc_stage3_absent
    } -returnCodes error -match glob -result {*/mismatch.csv holds no slow row of tdc_stage3_absent: characterise the tiles of layout/pairs first}

    test predict-4.2 {an output that is not a .md file fails} -body {
        apart::predict::main {--output runs/prediction.csv}
    } -returnCodes error -result {predict: --output takes a .md file, and the .csv of the same name goes beside it}

    test predict-4.3 {an option the command does not take fails} -body {
        apart::predict::main {--corners tt_27C}
    } -returnCodes error -match glob -result {predict takes *, not '--corners'}
}

apart_test::finish
