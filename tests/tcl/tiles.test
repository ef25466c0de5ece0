source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval apart_test::tiles {
    namespace import ::tcltest::*
    variable pairs [file join $apart_test::root layout pairs]

    test tiles-1.1 {layout/pairs gives tdc_stage3 first, then each listed tile} -body {
        variable pairs
        set tiles [apart::tiles::read $pairs]
        list [llength $tiles] [lindex $tiles 0]
    } -result {53 {name tdc_stage3 lines {slow fast} slow freeze_buffer_1 fast fast_buffer_1 isolation isolation_inverter_1 pulldown keeper_pulldown_1}}

    test tiles-1.2 {each tile characterises the line of the leaf it changes} -body {
        variable pairs
        set tiles [apart::tiles::read $pairs]
        lmap name {tdc_stage3_freeze_buffer_2 tdc_stage3_fast_buffer_3_long tdc_stage3_isolation_inverter_2 tdc_stage3_keeper_pulldown_2} {
            dict get [lindex [apart::tiles::choose $tiles [list $name]] 0] lines
        }
    } -result {slow fast fast slow}

    test tiles-1.3 {a pair tile characterises both lines} -body {
        variable pairs
        set tiles [apart::tiles::read $pairs]
        dict get [lindex [apart::tiles::choose $tiles tdc_stage3_pair_input_0p63_by_0p20_fast_1_long] 0] lines
    } -result {fast slow}

    test tiles-1.3 {a line with four fields fails and names its line} -body {
        apart::tiles::read [apart_test::case garbled.pairs]
    } -returnCodes error -match glob \
        -result {*/garbled.pairs line 3: a tile takes five fields (tile slow fast isolation pull-down), not 4}

    test tiles-1.4 {a tile listed twice fails} -body {
        apart::tiles::read [apart_test::case twice.pairs]
    } -returnCodes error -match glob -result {*/twice.pairs line 5: tile tdc_stage3_fast_buffer_2 is listed twice}

    test tiles-1.5 {a tile with the leaves of tdc_stage3 fails} -body {
        set folder [apart_test::folder same_leaves]
        apart::tiles::read [makeFile "tdc_stage3_copy freeze_buffer_1 fast_buffer_1 isolation_inverter_1 keeper_pulldown_1" pairs $folder]
    } -returnCodes error -match glob -result {*/pairs line 1: tile tdc_stage3_copy has the leaves of tdc_stage3}

    test tiles-1.6 {a missing pairs file fails} -body {
        apart::tiles::read [file join [temporaryDirectory] absent_pairs]
    } -returnCodes error -match glob -result {pairs file */absent_pairs is missing}

    test tiles-1.7 {choosing a tile that is not listed fails} -body {
        variable pairs
        apart::tiles::choose [apart::tiles::read $pairs] {tdc_stage3 tdc_stage3_fast_buffer_9}
    } -returnCodes error -result {tile tdc_stage3_fast_buffer_9 is neither tdc_stage3 nor listed in layout/pairs}

    test tiles-1.8 {the reset-race variants and their pair characterise their own lines} -body {
        variable pairs
        set tiles [apart::tiles::read $pairs]
        lmap name {tdc_stage3_freeze_buffer_2_long_footer_0p60_pullup_1p26 tdc_stage3_fast_buffer_1_long_reset_0p42_by_0p25
            tdc_stage3_pair_2_long_footer_0p60_pullup_1p26_fast_1_long_reset_0p42_by_0p25} {
            dict get [lindex [apart::tiles::choose $tiles [list $name]] 0] lines
        }
    } -result {slow fast {fast slow}}

    test tiles-1.9 {the narrower and shared footers and the slower reset characterise their own lines} -body {
        variable pairs
        set tiles [apart::tiles::read $pairs]
        lmap name {tdc_stage3_freeze_buffer_3_long_footer_0p42_input_0p63_by_0p20_pullup_1p26
            tdc_stage3_freeze_buffer_3_long_shared_footer_0p76_input_0p63_by_0p20_pullup_1p26
            tdc_stage3_fast_buffer_1_long_reset_0p42_by_0p30} {
            set tile [lindex [apart::tiles::choose $tiles [list $name]] 0]
            list [dict get $tile lines] [dict get $tile slow] [dict get $tile fast]
        }
    } -result {{slow freeze_buffer_3_long_footer_0p42_input_0p63_by_0p20_pullup_1p26 fast_buffer_1} {slow freeze_buffer_3_long_shared_footer_0p76_input_0p63_by_0p20_pullup_1p26 fast_buffer_1} {fast freeze_buffer_1 fast_buffer_1_long_reset_0p42_by_0p30}}
}

apart_test::finish
