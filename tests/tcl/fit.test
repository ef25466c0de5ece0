source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval apart_test::fit {
    namespace import ::tcltest::*
    variable root $apart_test::root

    # Rows of one tile, line and edge: a node of 5 fF, a swing of 2 V and
    # one delay for each extra load.
    proc rows {delays {loads {0 1 2}} {edge rise} {tile tile} {line slow}} {
        return [lmap load $loads delay $delays {
            dict create tile $tile line $line variant freeze edge $edge extra_load_ff $load delay_ps $delay \
                node sm1 node_ff 5 swing_v 2 current_ua 90
        }]
    }

    # Every edge of a tile's slow line, the reset three times the rise
    proc slow_line {tile {edges {rise fall reset}}} {
        set rows {}
        set delays {rise {100 110 120} fall {90 100 110} reset {300 330 360}}
        foreach edge $edges {
            lappend rows {*}[rows [dict get $delays $edge] {0 1 2} $edge $tile]
        }
        return $rows
    }

    # ONE GROUP
    # t0 = 50 ps and I = 100 uA give 1 / (2 I) = 5 ps per fC. The charges
    # are 10, 12 and 14 fC, so the delays are 100, 110 and 120 ps.
    test fit-1.1 {a straight line gives back t0 and I by hand} -body {
        set fit [apart::fit::group [rows {100 110 120}]]
        list [format %.6f [dict get $fit t0_ps]] [format %.6f [dict get $fit current_ua]] \
            [format %.6f [dict get $fit delay_ps]] [dict get $fit dc_current_ua]
    } -result {50.000000 100.000000 100.000000 90}

    # A middle delay raised by d leaves residuals of -d/3, 2d/3 and -d/3.
    # d = 5.4 gives 3.6 ps on 115.4 ps, 3.12 %; d = 5.0 gives 2.90 %.
    test fit-1.2 {a worst residual just past 3 % stops the fit} -body {
        apart::fit::group [rows {100 115.4 120}]
    } -returnCodes error -result {tile slow rise: worst residual 3.12 % of the delay, above 3.0 %}

    test fit-1.3 {a worst residual just inside 3 % is kept} -body {
        format %.2f [dict get [apart::fit::group [rows {100 115.0 120}]] worst_residual_pct]
    } -result {2.90}

    test fit-1.4 {two points are too few} -body {
        apart::fit::group [rows {100 110} {0 1}]
    } -returnCodes error -result {tile slow rise: 2 points, and the fit needs 3}

    test fit-1.5 {a delay that is not a number stops the fit} -body {
        apart::fit::group [rows {100 1l0 120}]
    } -returnCodes error -result {tile slow rise: delay_ps '1l0' is not a number}

    test fit-1.6 {rows of two variants in one group stop the fit} -body {
        set rows [rows {100 110 120}]
        lset rows 1 [dict replace [lindex $rows 1] variant other]
        apart::fit::group $rows
    } -returnCodes error -result {tile slow rise: the rows hold more than one variant (freeze, other)}

    test fit-1.7 {a delay that falls with the load stops the fit} -body {
        apart::fit::group [rows {120 110 100}]
    } -returnCodes error -result {tile slow rise: the delay does not grow with the load}

    test fit-1.8 {an extra load listed twice stops the fit} -body {
        apart::fit::group [rows {100 110 120} {0 1 1}]
    } -returnCodes error -result {tile slow rise: an extra load is listed twice}

    test fit-1.9 {the model delay adds the extra load to the node} -body {
        set fit [apart::fit::group [rows {100 110 120}]]
        list [format %.3f [apart::fit::delay $fit]] [format %.3f [apart::fit::delay $fit 2]]
    } -result {100.000 120.000}

    # ONE CORNER
    test fit-2.1 {a line with one edge only stops the corner} -body {
        apart::fit::corner [rows {100 110 120}]
    } -returnCodes error -result {tile: the slow line has no fall edge}

    test fit-2.2 {both edges of a line are fitted} -body {
        set model [apart::fit::corner [concat [rows {100 110 120}] [rows {90 100 110} {0 1 2} fall]]]
        dict keys [dict get $model tile slow]
    } -result {rise fall}

    test fit-2.3 {an unknown edge stops the corner} -body {
        apart::fit::corner [rows {100 110 120} {0 1 2} up]
    } -returnCodes error -result {tile: line 'slow' or edge 'up' is not known}

    # The reset's 300, 330 and 360 ps on charges of 10, 12 and 14 fC give
    # 15 ps per fC, so t0 = 150 ps and I = 1000 / 30 uA.
    test fit-2.4 {the slow line's reset edge is fitted beside rise and fall} -body {
        set model [apart::fit::corner [slow_line tile]]
        set reset [dict get $model tile slow reset]
        list [dict keys [dict get $model tile slow]] [format %.6f [dict get $reset t0_ps]] \
            [format %.4f [dict get $reset current_ua]] [format %.3f [dict get $reset delay_ps]]
    } -result {{rise fall reset} 150.000000 33.3333 300.000}

    test fit-2.5 {a slow line without its reset stops a table that has reset rows} -body {
        apart::fit::corner [concat [slow_line one] [slow_line other {rise fall}]]
    } -returnCodes error -result {other: the slow line has no reset edge}

    test fit-2.6 {the same slow line without its reset is fitted when no tile has reset rows} -body {
        set model [apart::fit::corner [slow_line other {rise fall}]]
        dict keys [dict get $model other slow]
    } -result {rise fall}

    test fit-2.7 {a reset row on the stop line stops the corner} -body {
        apart::fit::corner [concat [slow_line tile] [rows {300 330 360} {0 1 2} reset tile fast]]
    } -returnCodes error -result {tile: the fast line takes no reset edge}

    test fit-2.8 {a reset residual just past 3 % stops the fit and names the edge} -body {
        apart::fit::corner [concat [slow_line tile {rise fall}] [rows {100 115.4 120} {0 1 2} reset]]
    } -returnCodes error -result {tile slow reset: worst residual 3.12 % of the delay, above 3.0 %}

    # MODEL FILE
    test fit-3.1 {a written model reads back with its corners} -body {
        set model [dict create tt_27C [apart::fit::corner [concat [rows {100 110 120}] [rows {90 100 110} {0 1 2} fall]]]]
        set path [file join [apart_test::folder fit_3_1] model.json]
        apart::fit::write $path {tt_27C {written by hand}} $model
        set corners [apart::fit::read $path tt_27C]
        format %.3f [dict get $corners tt_27C tile slow rise t0_ps]
    } -result {50.000}

    test fit-3.6 {a written reset edge reads back in the form of the others} -body {
        set model [dict create tt_27C [apart::fit::corner [slow_line tile]]]
        set path [file join [apart_test::folder fit_3_6] model.json]
        apart::fit::write $path {tt_27C {written by hand}} $model
        set reset [dict get [apart::fit::read $path tt_27C] tt_27C tile slow reset]
        list [lsort [dict keys $reset]] [format %.3f [dict get $reset delay_ps]]
    } -result {{current_ua dc_current_ua delay_ps node node_ff residuals_ps swing_v t0_ps variant worst_residual_pct} 300.000}

    test fit-3.7 {a reset edge without its current fails on reading} -body {
        set model [dict create tt_27C [apart::fit::corner [slow_line tile]]]
        dict unset model tt_27C tile slow reset current_ua
        set path [file join [apart_test::folder fit_3_7] model.json]
        apart::fit::write $path {tt_27C {written by hand}} $model
        apart::fit::read $path tt_27C
    } -returnCodes error -match glob -result {model *: tile slow reset at tt_27C has no current_ua}

    test fit-3.2 {a model without a corner asked for fails} -body {
        apart::fit::read [apart_test::case one_corner.model.json] {tt_27C ss_125C}
    } -returnCodes error -match glob -result {model */one_corner.model.json has no corner ss_125C}

    test fit-3.3 {a garbled model file fails} -body {
        apart::fit::read [apart_test::case garbled.model.json] tt_27C
    } -returnCodes error -match glob -result {model */garbled.model.json does not read as the fit's JSON}

    test fit-3.4 {a model figure that is not a number fails} -body {
        apart::fit::read [apart_test::case word.model.json] tt_27C
    } -returnCodes error -match glob -result {model *: current_ua of tile slow rise at tt_27C is not a number}

    test fit-3.5 {a missing model file fails} -body {
        apart::fit::read [file join [temporaryDirectory] absent.json] tt_27C
    } -returnCodes error -match glob -result {model */absent.json is missing: run apart-time-sizer fit first}

    # WORST RESIDUALS
    proc residuals {first second} {
        return [dict create tt_27C [dict create \
            one [dict create slow [dict create reset [dict create worst_residual_pct $first]]] \
            two [dict create slow [dict create reset [dict create worst_residual_pct $second] \
                rise [dict create worst_residual_pct 0.2]]]]]
    }

    test fit-5.1 {the worst reset residual is the greater of two, the first} -body {
        apart::fit::worst_residuals [residuals 0.5 0.1]
    } -result {reset 0.5 rise 0.2}

    test fit-5.2 {the worst reset residual is the greater of two, the second} -body {
        apart::fit::worst_residuals [residuals 0.1 0.5]
    } -result {reset 0.5 rise 0.2}

    # COMMAND
    test fit-4.1 {a corner without its table stops the fit} -body {
        set folder [apart_test::folder fit_4_1]
        file copy [file join $root runs stage tt_27C.csv] $folder
        apart::fit::main [list --input $folder --output [file join $folder model.json]]
    } -returnCodes error -match glob -result {*/tt_n40C.csv is missing: characterise did not run at tt_n40C}
}

apart_test::finish
