source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval apart_test::solve {
    namespace import ::tcltest::*
    variable root $apart_test::root
    variable rows {lsb_typ {min 10 max 20 corners tt_27C} lsb {min 6 max 30} energy {max 3.0}}

    # A line option with its rising delay at tt_27C and ss_125C.
    proc option {variant typical slow_corner sigma} {
        return [dict create variant $variant tile tdc_stage3_$variant \
            delays [dict create tt_27C $typical ss_125C $slow_corner] sigma_ps $sigma]
    }

    # A pair whose LSB is typical at tt_27C and corner at ss_125C, with
    # the whole sigma on the slow line.
    proc judged {typical corner {energy 2.0} {sigma 1.0}} {
        variable rows
        return [apart::solve::judge [option slow [expr {100.0 + $typical}] [expr {100.0 + $corner}] $sigma] \
            [option fast 100.0 100.0 0.0] $energy $rows]
    }

    proc blocked_rows {pair} {
        return [lmap blocker [dict get $pair blockers] {lrange $blocker 0 1}]
    }

    # WORST CORNER
    test solve-worst-1.1 {the worst corner is the larger violation in either order} -body {
        list [apart::solve::worst_corner {{ss_125C 2.0} {ff_n40C 1.0}}] \
            [apart::solve::worst_corner {{ff_n40C 1.0} {ss_125C 2.0}}]
    } -result {{ss_125C 2.0} {ss_125C 2.0}}

    test solve-worst-1.2 {inside the window the smaller margin is the worse} -body {
        list [apart::solve::worst_corner {{tt_27C -3.0} {ff_125C -1.0}}] \
            [apart::solve::worst_corner {{ff_125C -1.0} {tt_27C -3.0}}]
    } -result {{ff_125C -1.0} {ff_125C -1.0}}

    test solve-worst-1.3 {a tie keeps the corner listed first} -body {
        apart::solve::worst_corner {{ss_n40C 2.0} {ss_125C 2.0}}
    } -result {ss_n40C 2.0}

    test solve-worst-1.4 {a single corner is the worst} -body {
        apart::solve::worst_corner {{tt_27C -5.0}}
    } -result {tt_27C -5.0}

    test solve-worst-1.5 {no corner is an error} -body {
        apart::solve::worst_corner {}
    } -returnCodes error -result {no corner to pick the worst of}

    test solve-worst-1.6 {a violation that is not a number is an error} -body {
        apart::solve::worst_corner {{tt_27C -5.0} {ss_125C high}}
    } -returnCodes error -result {corner ss_125C has violation 'high', not a number}

    # ONE PAIR
    test solve-2.1 {an LSB just past 30 ps at a corner blocks the pair} -body {
        set pair [judged 15.0 30.1]
        list [blocked_rows $pair] [dict get $pair worst_corner]
    } -result {{{lsb ss_125C}} ss_125C}

    test solve-2.2 {an LSB just inside 30 ps passes} -body {
        blocked_rows [judged 15.0 29.9]
    } -result {}

    test solve-2.3 {an LSB just below 6 ps at a corner blocks the pair} -body {
        blocked_rows [judged 15.0 5.9]
    } -result {{lsb ss_125C}}

    test solve-2.4 {an LSB just above 6 ps passes} -body {
        blocked_rows [judged 15.0 6.1]
    } -result {}

    test solve-2.5 {a typical LSB just past 20 or just below 10 ps blocks the pair} -body {
        list [blocked_rows [judged 20.1 20.1]] [blocked_rows [judged 19.9 19.9]] \
            [blocked_rows [judged 9.9 9.9]] [blocked_rows [judged 10.1 10.1]]
    } -result {{{lsb_typ tt_27C}} {} {{lsb_typ tt_27C}} {}}

    test solve-2.6 {an energy just past 3 pJ blocks the pair} -body {
        list [blocked_rows [judged 15.0 15.0 3.01]] [blocked_rows [judged 15.0 15.0 2.99]]
    } -result {{{energy tt_27C}} {}}

    # 0.301 and 0.299 of a 15 ps LSB are 4.515 and 4.485 ps.
    test solve-2.7 {a sigma just past 0.3 LSB blocks the pair} -body {
        list [blocked_rows [judged 15.0 15.0 2.0 4.515]] [blocked_rows [judged 15.0 15.0 2.0 4.485]]
    } -result {{{sigma tt_27C}} {}}

    test solve-2.8 {the sigma adds the two lines in quadrature} -body {
        variable rows
        set pair [apart::solve::judge [option slow 115.0 115.0 3.0] [option fast 100.0 100.0 4.0] 2.0 $rows]
        list [dict get $pair sigma_ps] [format %.4f [dict get $pair sigma_lsb]]
    } -result {5.0 0.3333}

    test solve-2.9 {a fast line without a corner of the slow line is an error} -body {
        variable rows
        set fast [option fast 100.0 100.0 1.0]
        dict unset fast delays ss_125C
        apart::solve::judge [option slow 115.0 115.0 1.0] $fast 2.0 $rows
    } -returnCodes error -result {fast has no delay at ss_125C}

    # RANKING
    test solve-3.1 {pairs inside every limit come first, nearest 15 ps first} -body {
        set ranked [apart::solve::rank [list [judged 13.0 13.0] [judged 15.5 31.0] [judged 16.0 16.0]]]
        lmap pair $ranked {dict get $pair typical_ps}
    } -result {16.0 13.0 15.5}

    test solve-3.2 {at equal distance the worst corner further inside comes first} -body {
        set ranked [apart::solve::rank [list [judged 15.0 25.0] [judged 15.0 20.0]]]
        lmap pair $ranked {dict get $pair lsb ss_125C}
    } -result {20.0 25.0}

    test solve-3.3 {pairs that miss rank by their largest excess} -body {
        set ranked [apart::solve::rank [list [judged 15.0 40.0] [judged 15.0 31.0]]]
        lmap pair $ranked {dict get $pair lsb ss_125C}
    } -result {31.0 40.0}

    # MODEL AND TABLES
    test solve-4.1 {a corner missing in the model is an error} -body {
        set tiles [list [dict create name tdc_stage3 slow freeze_buffer_1 fast fast_buffer_1 \
            isolation isolation_inverter_1 pulldown keeper_pulldown_1 lines {slow fast}]]
        set model [apart::fit::read [apart_test::case one_corner.model.json] tt_27C]
        apart::solve::options $tiles $model {tt_27C ss_125C} {}
    } -returnCodes error -result {the model has no slow line of tdc_stage3 at tt_27C}

    # A tile of two chosen variants is not an option of either line.
    test solve-4.7 {each variant comes from the tile where the other line is the default} -body {
        set tiles [list \
            [dict create name tdc_stage3 slow freeze_buffer_1 fast fast_buffer_1 \
                isolation isolation_inverter_1 pulldown keeper_pulldown_1 lines {slow fast}] \
            [dict create name tdc_stage3_pair slow freeze_buffer_2 fast fast_buffer_2 \
                isolation isolation_inverter_1 pulldown keeper_pulldown_1 lines {fast slow}]]
        set model [apart::fit::read [apart_test::case one_corner.model.json] tt_27C]
        dict set model tt_27C tdc_stage3 [dict get $model tt_27C tile]
        dict set model tt_27C tdc_stage3 fast [dict get $model tt_27C tile slow]
        foreach edge {rise fall} {
            dict set model tt_27C tdc_stage3 slow $edge variant freeze_buffer_1
            dict set model tt_27C tdc_stage3 fast $edge variant fast_buffer_1
        }
        set options [apart::solve::options $tiles $model tt_27C \
            {tdc_stage3 {slow 5.0 fast 3.0} tdc_stage3_pair {slow 4.0 fast 2.0}}]
        list [lmap option [dict get $options slow] {dict get $option tile}] \
            [lmap option [dict get $options fast] {dict get $option tile}]
    } -result {tdc_stage3 tdc_stage3}

    test solve-4.2 {the solver stops on a model without a corner of the limits} -body {
        apart::solve::main [list --model [apart_test::case one_corner.model.json] \
            --output [file join [temporaryDirectory] sizes.tcl] --report [file join [temporaryDirectory] solve.md]]
    } -returnCodes error -match glob -result {model */one_corner.model.json has no corner tt_n40C}

    test solve-4.3 {the solver stops on a garbled model} -body {
        apart::solve::main [list --model [apart_test::case garbled.model.json] \
            --output [file join [temporaryDirectory] sizes.tcl] --report [file join [temporaryDirectory] solve.md]]
    } -returnCodes error -match glob -result {model */garbled.model.json does not read as the fit's JSON}

    test solve-4.4 {a sigma that is not positive is an error} -body {
        set path [makeFile "# by hand\ntile,line,variant,samples,stages,mean_ps,sigma_ps,quadrature_ps\ntdc_stage3,slow,freeze_buffer_1,24,31,178.0,0.000,\n" sigma.csv [apart_test::folder solve_4_4]]
        apart::solve::sigmas $path
    } -returnCodes error -match glob -result {*: the slow sigma of tdc_stage3 is '0.000'}

    test solve-4.5 {the locked limits give the three rows} -body {
        apart::solve::limits [file join $root signoff tdc.limits.toml]
    } -result {lsb_typ {min 10 max 20 corners tt_27C} lsb {min 6 max 30} energy {max 3.0}}

    test solve-4.6 {a limits file without the energy row is an error} -body {
        set path [apart_test::limits solve_4_6 "kind = \"analog\"\nkit = \"sky130\"\n\[\[spec\]\]\nname = \"lsb\"\nmin = 6\nmax = 30\n\[\[spec\]\]\nname = \"lsb_typ\"\nmin = 10\nmax = 20\ncorners = \[\"tt_27C\"\]\n"]
        apart::solve::limits $path
    } -returnCodes error -match glob -result {limits file * gives no max for the energy row}

    # EQUAL FINGERS
    variable variants {
        freeze_buffer_2 {family freeze_buffer fingers 2 forward minimum}
        fast_buffer_1 {family fast_buffer fingers 1 unit minimum}
        fast_buffer_2 {family fast_buffer fingers 2 unit minimum}
        fast_buffer_2_long {family fast_buffer fingers 2 unit long}
    }

    test solve-5.1 {the fault takes the slow line's fingers in the chosen fast unit} -body {
        variable variants
        set chosen [dict create slow freeze_buffer_2 fast fast_buffer_1 slow_delays {tt_27C 130.0 ss_125C 160.0}]
        set options [dict create slow {} fast [list [option fast_buffer_1 118.0 140.0 6.0] \
            [option fast_buffer_2 84.0 100.0 3.0] [option fast_buffer_2_long 101.0 120.0 1.5]]]
        set fault [apart::solve::equal_fingers $chosen $options $variants]
        list [dict get $fault fast] [dict get $fault lsb]
    } -result {fast_buffer_2 {tt_27C 46.0 ss_125C 60.0}}

    test solve-5.2 {a fault variant without a tile of its own is an error} -body {
        variable variants
        set chosen [dict create slow freeze_buffer_2 fast fast_buffer_1 slow_delays {tt_27C 130.0}]
        apart::solve::equal_fingers $chosen [dict create slow {} fast {}] $variants
    } -returnCodes error -result {fast buffer fast_buffer_2 has no tile of its own to predict it from}

    test solve-5.3 {the fault names rows it leaves by more than the model error} -body {
        variable rows
        apart::solve::fault_rows {tt_27C 21.4 ss_125C 31.6 ff_n40C 4.6} $rows
    } -result {{lsb at ss_125C}}

    test solve-5.4 {the fault names the typical row too} -body {
        variable rows
        apart::solve::fault_rows {tt_27C 21.6} $rows
    } -result {{lsb_typ at tt_27C}}

    test solve-5.5 {a garbled variant line is an error} -body {
        set path [makeFile "variant fast_buffer_1 fast_buffer fingers 1 unit \{minimum\n" variants.tcl [apart_test::folder solve_5_5]]
        apart::solve::variant_table $path
    } -returnCodes error -match glob -result {variant table */variants.tcl does not read: missing close-brace}

    test solve-5.6 {a variant with a parameter but no value is an error} -body {
        set path [makeFile "variant fast_buffer_1 fast_buffer fingers 1 unit\n" variants.tcl [apart_test::folder solve_5_6]]
        apart::solve::variant_table $path
    } -returnCodes error -match glob -result {variant table */variants.tcl does not read: wrong # args: should be "dict create ?key value ...?"}

    test solve-5.7 {the variant table reads as the schematic writer reads it} -body {
        variable root
        set table [apart::solve::variant_table [file join $root cells variants.tcl]]
        list [dict get $table freeze_buffer_2_long_footer_0p60] [dict get $table fast_buffer_1_long]
    } -result {{family freeze_buffer fingers 2 footer {0.60 0.15} forward long} {family fast_buffer fingers 1 unit long}}
}

apart_test::finish
