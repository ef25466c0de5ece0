source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval apart_test::solve {
    namespace import ::tcltest::*
    variable root $apart_test::root
    variable rows {lsb_typ {min 10 max 20 corners tt_27C} lsb {min 6 max 30} energy {max 3.0}}

    # A line option with its rising delay at tt_27C and ss_125C. The race
    # edges, a slow reset and a fast fall of 100 ps, leave the race a margin
    # of the LSB.
    proc option {variant typical slow_corner sigma} {
        return [dict create variant $variant tile tdc_stage3_$variant \
            delays [dict create tt_27C $typical ss_125C $slow_corner] \
            resets {tt_27C 100.0 ss_125C 100.0} falls {tt_27C 100.0 ss_125C 100.0} sigma_ps $sigma]
    }

    # A pair whose LSB is typical at tt_27C and corner at ss_125C, with
    # the whole sigma on the slow line.
    proc judged {typical corner {energy 2.0} {sigma 1.0}} {
        variable rows
        return [apart::solve::judge [option slow [expr {100.0 + $typical}] [expr {100.0 + $corner}] $sigma] \
            [option fast 100.0 100.0 0.0] [dict create tt_27C $energy ss_125C $energy] $rows]
    }

    # A pair of 15 ps at both corners whose slow line resets in the given
    # times, against a fast fall of 100 ps
    proc raced {resets} {
        variable rows
        set slow [option slow 115.0 115.0 1.0]
        dict set slow resets $resets
        return [apart::solve::judge $slow [option fast 100.0 100.0 0.0] {tt_27C 2.0 ss_125C 2.0} $rows]
    }

    # A pair of 15 ps with the given energy at each corner
    proc spent {energies} {
        variable rows
        return [apart::solve::judge [option slow 115.0 115.0 1.0] [option fast 100.0 100.0 0.0] $energies $rows]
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

    test solve-2.6 {an energy just past the lines' 2.55 pJ at every corner blocks the pair} -body {
        list [blocked_rows [judged 15.0 15.0 2.56]] [blocked_rows [judged 15.0 15.0 2.54]]
    } -result {{{energy tt_27C}} {}}

    # 0.301 and 0.299 of a 15 ps LSB are 4.515 and 4.485 ps.
    test solve-2.7 {a sigma just past 0.3 LSB blocks the pair} -body {
        list [blocked_rows [judged 15.0 15.0 2.0 4.515]] [blocked_rows [judged 15.0 15.0 2.0 4.485]]
    } -result {{{sigma tt_27C}} {}}

    test solve-2.8 {the sigma adds the two lines in quadrature} -body {
        variable rows
        set pair [apart::solve::judge [option slow 115.0 115.0 3.0] [option fast 100.0 100.0 4.0] \
            {tt_27C 2.0 ss_125C 2.0} $rows]
        list [dict get $pair sigma_ps] [format %.4f [dict get $pair sigma_lsb]]
    } -result {5.0 0.3333}

    test solve-2.12 {a variant without a mismatch run blocks the pair on sigma} -body {
        variable rows
        set pair [apart::solve::judge [option slow 115.0 115.0 3.0] [option fast 100.0 100.0 ""] \
            {tt_27C 2.0 ss_125C 2.0} $rows]
        list [dict get $pair blockers] [dict get $pair excess]
    } -result {{{sigma tt_27C {not measured} {a mismatch run of both variants}}} Inf}

    test solve-2.13 {an unmeasured pair ranks behind a measured pair that misses, in either order} -body {
        variable rows
        set unmeasured [apart::solve::judge [option slow 115.0 115.0 ""] [option fast 100.0 100.0 0.0] \
            {tt_27C 2.0 ss_125C 2.0} $rows]
        set missing [judged 15.0 40.0]
        list [lmap pair [apart::solve::rank [list $unmeasured $missing]] {dict get $pair sigma_ps}] \
            [lmap pair [apart::solve::rank [list $missing $unmeasured]] {dict get $pair sigma_ps}]
    } -result {{1.0 {}} {1.0 {}}}

    test solve-2.9 {a fast line without a corner of the slow line is an error} -body {
        variable rows
        set fast [option fast 100.0 100.0 1.0]
        dict unset fast delays ss_125C
        apart::solve::judge [option slow 115.0 115.0 1.0] $fast {tt_27C 2.0 ss_125C 2.0} $rows
    } -returnCodes error -result {fast has no delay at ss_125C}

    test solve-2.10 {a slow line without its reset at a corner is an error} -body {
        variable rows
        set slow [option slow 115.0 115.0 1.0]
        dict unset slow resets tt_27C
        apart::solve::judge $slow [option fast 100.0 100.0 1.0] {tt_27C 2.0 ss_125C 2.0} $rows
    } -returnCodes error -result {slow has no reset delay at tt_27C}

    test solve-2.11 {a corner without an energy is an error} -body {
        spent {tt_27C 2.0}
    } -returnCodes error -result {no energy of slow with fast at ss_125C}

    # RESET RACE
    # margin = 100 ps fall + 15 ps LSB - reset
    test solve-6.1 {a reset just past the race at one corner blocks the pair and names it} -body {
        set pair [raced {tt_27C 110.0 ss_125C 115.1}]
        list [blocked_rows $pair] [dict get $pair race_corner] [format %.2f [dict get $pair race_margin_ps]]
    } -result {{{race ss_125C}} ss_125C -0.10}

    test solve-6.2 {a reset just inside the race passes} -body {
        blocked_rows [raced {tt_27C 110.0 ss_125C 114.9}]
    } -result {}

    test solve-6.3 {the smaller margin is the race corner in either order} -body {
        set first [raced {tt_27C 112.0 ss_125C 114.0}]
        set second [raced {tt_27C 114.0 ss_125C 112.0}]
        list [dict get $first race_corner] [dict get $first race_margin_ps] \
            [dict get $second race_corner] [dict get $second race_margin_ps]
    } -result {ss_125C 1.0 tt_27C 1.0}

    test solve-6.4 {a lost race exceeds by its shortfall over the fast fall} -body {
        set pair [raced {tt_27C 110.0 ss_125C 125.0}]
        list [lindex [dict get $pair blockers] 0] [format %.3f [dict get $pair excess]]
    } -result {{race ss_125C {-10.00 ps} {margin at least 0 ps}} 0.100}

    # ENERGY AT ITS WORST CORNER
    test solve-7.1 {the lines' bound is the energy row less the encoder's and the buffers' shares} -body {
        variable rows
        format %.4f [apart::solve::line_bound $rows]
    } -result 2.5500

    test solve-7.2 {an energy just past 2.55 pJ away from tt blocks the pair and names the corner} -body {
        set pair [spent {tt_27C 2.40 ss_125C 2.56}]
        list [blocked_rows $pair] [dict get $pair energy_corner] [dict get $pair energy_pj]
    } -result {{{energy ss_125C}} ss_125C 2.56}

    test solve-7.3 {an energy just inside 2.55 pJ passes} -body {
        blocked_rows [spent {tt_27C 2.40 ss_125C 2.54}]
    } -result {}

    test solve-7.4 {the larger energy is the pair's in either order} -body {
        list [lrange [dict filter [spent {tt_27C 2.30 ss_125C 2.40}] key energy_corner energy_pj] 0 end] \
            [lrange [dict filter [spent {tt_27C 2.40 ss_125C 2.30}] key energy_corner energy_pj] 0 end] \
            [lrange [dict filter [spent {ss_125C 2.30 tt_27C 2.40}] key energy_corner energy_pj] 0 end]
    } -result {{energy_corner ss_125C energy_pj 2.40} {energy_corner tt_27C energy_pj 2.40} {energy_corner tt_27C energy_pj 2.40}}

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
        dict set model tt_27C tdc_stage3 slow reset [dict get $model tt_27C tdc_stage3 slow fall]
        set options [apart::solve::options $tiles $model tt_27C \
            {tdc_stage3 {slow 5.0 fast 3.0} tdc_stage3_pair {slow 4.0 fast 2.0}}]
        list [lmap option [dict get $options slow] {dict get $option tile}] \
            [lmap option [dict get $options fast] {dict get $option tile}]
    } -result {tdc_stage3 tdc_stage3}

    # A slow tile of the one-corner model, which holds no reset edge
    proc slow_tile {} {
        set model [apart::fit::read [apart_test::case one_corner.model.json] tt_27C]
        dict set model tt_27C tdc_stage3_freeze [dict get $model tt_27C tile]
        return $model
    }
    variable freeze_tiles [list [dict create name tdc_stage3_freeze slow freeze fast fast_buffer_1 \
        isolation isolation_inverter_1 pulldown keeper_pulldown_1 lines slow]]

    test solve-4.8 {a slow variant without a reset in the model is an error naming it} -body {
        variable freeze_tiles
        apart::solve::options $freeze_tiles [slow_tile] tt_27C {tdc_stage3_freeze {slow 4.0}}
    } -returnCodes error -result {the model has no reset edge of the slow variant freeze (tdc_stage3_freeze) at tt_27C}

    test solve-4.9 {a reset whose current is not a number is an error} -body {
        variable freeze_tiles
        set model [slow_tile]
        dict set model tt_27C tdc_stage3_freeze slow reset [dict get $model tt_27C tile slow fall]
        dict set model tt_27C tdc_stage3_freeze slow reset current_ua n/a
        apart::solve::options $freeze_tiles $model tt_27C {tdc_stage3_freeze {slow 4.0}}
    } -returnCodes error -result {the model's reset edge of the slow line of tdc_stage3_freeze at tt_27C gives current_ua 'n/a'}

    # t0 + C V / (2 I) = 30 + 5 x 2 / 0.2 = 80 ps for the reset, and
    # 40 + 50 = 90 ps for the fall
    test solve-4.10 {the race edges come from the model with no extra load} -body {
        variable freeze_tiles
        set model [slow_tile]
        dict set model tt_27C tdc_stage3_freeze slow reset [dict get $model tt_27C tile slow fall]
        dict set model tt_27C tdc_stage3_freeze slow reset t0_ps 30
        dict set model tt_27C tdc_stage3_quick fast [dict get $model tt_27C tile slow]
        foreach edge {rise fall} {
            dict set model tt_27C tdc_stage3_quick fast $edge variant quick
        }
        set tiles [list {*}$freeze_tiles [dict create name tdc_stage3_quick slow freeze_buffer_1 fast quick \
            isolation isolation_inverter_1 pulldown keeper_pulldown_1 lines fast]]
        set options [apart::solve::options $tiles $model tt_27C \
            {tdc_stage3_freeze {slow 4.0} tdc_stage3_quick {fast 3.0}}]
        list [dict get [lindex [dict get $options slow] 0] resets] [dict get [lindex [dict get $options fast] 0] falls]
    } -result {{tt_27C 80.0} {tt_27C 90.0}}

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

    # STAGE TABLES
    # Tables of four tiles for the whole command: tdc_stage3 and two slow
    # variants at 15, 13 and 18 ps against fast_buffer_1, and fast_buffer_2
    # 30 ps faster. Every slow line resets in 100 ps and every fast line
    # falls in 95 ps, so each race keeps a margin of the LSB less 5 ps.
    variable locked [lmap corner [apart::corners::read [file join $root signoff tdc.limits.toml]] {dict get $corner name}]
    variable slow_rise {tdc_stage3 130.0 tdc_stage3_freeze_buffer_2 128.0 tdc_stage3_freeze_buffer_2_footer_0p60 133.0}
    variable fast_rise {tdc_stage3 115.0 tdc_stage3_fast_buffer_2 85.0}
    variable variant_of {
        tdc_stage3 {slow freeze_buffer_1 fast fast_buffer_1}
        tdc_stage3_freeze_buffer_2 {slow freeze_buffer_2}
        tdc_stage3_freeze_buffer_2_footer_0p60 {slow freeze_buffer_2_footer_0p60}
        tdc_stage3_fast_buffer_2 {fast fast_buffer_2}
    }

    # Every tile has these nodes at every corner. With the gate loads taken
    # off s2, fb1 and f2 the start line keeps 5 + 5 + 2.5 = 12.5 fF and the
    # stop line 6 + 5 + 3 = 14 fF.
    variable hand_nodes {slow sm1 5.0 slow s2 7.0 slow fb1 4.0 fast xfast1_fm 6.0 fast f2 8.0 fast fz1 3.0}
    variable hand_loads {2.0 1.5 3.0}

    proc fit_text {variant delay} {
        return "{\"variant\": \"$variant\", \"node\": \"n\", \"t0_ps\": $delay, \"current_ua\": 100, \"dc_current_ua\": 100,\
\"node_ff\": 0, \"swing_v\": 1.8, \"delay_ps\": $delay, \"residuals_ps\": \[0, 0, 0\], \"worst_residual_pct\": 0}"
    }

    # The tables in a fresh folder, with the ratio 1.05 at every corner but
    # ff_125C, which takes high. drop names a table and a corner to leave
    # out of it.
    proc tables {name {high 1.10} {corners {}} {drop {}}} {
        variable locked
        variable slow_rise
        variable fast_rise
        variable variant_of
        variable hand_nodes
        variable hand_loads
        if {![llength $corners]} {
            set corners $locked
        }
        set folder [apart_test::folder $name]
        lassign $drop dropped_table dropped_corner
        proc keep {table corner} [list expr "!(\$table eq {$dropped_table} && \$corner eq {$dropped_corner})"]

        # MODEL
        set corner_objects {}
        foreach corner $corners {
            set tile_objects {}
            dict for {tile lines} $variant_of {
                set line_objects {}
                dict for {line variant} $lines {
                    if {$line eq "slow"} {
                        set edges [list rise [dict get $slow_rise $tile] fall 90.0 reset 100.0]
                    } else {
                        set edges [list rise [dict get $fast_rise $tile] fall 95.0]
                    }
                    lappend line_objects "\"$line\": {[join [lmap {edge delay} $edges {string cat \"$edge\": " " [fit_text $variant $delay]}] {, }]}"
                }
                lappend tile_objects "\"$tile\": {[join $line_objects {, }]}"
            }
            lappend corner_objects "\"$corner\": {[join $tile_objects {, }]}"
        }
        makeFile "{\"command\": \"by hand\", \"corners\": {[join $corner_objects {, }]}}" model.json $folder

        # MISMATCH, NODES, GATE LOADS AND RATIO
        set mismatch [list "# by hand" tile,line,variant,samples,stages,mean_ps,sigma_ps,quadrature_ps]
        set nodes [list "# by hand" tile,corner,line,node,rest_ff,passed_ff,node_ff]
        dict for {tile lines} $variant_of {
            dict for {line variant} $lines {
                lappend mismatch "$tile,$line,$variant,24,31,100.0,1.000,"
            }
            foreach corner $corners {
                if {[keep nodes $corner]} {
                    foreach {line node capacitance} $hand_nodes {
                        lappend nodes "$tile,$corner,$line,$node,$capacitance,$capacitance,$capacitance"
                    }
                }
            }
        }
        set loads [list "# by hand" corner,share_pj,added_s_ff,added_fb_ff,added_f_ff]
        set ratios [list "# by hand" tile,corner,measured_pj,predicted_pj,ratio]
        foreach corner $corners {
            if {[keep share $corner]} {
                lappend loads "$corner,0.30,[join $hand_loads ,]"
            }
            set ratio [expr {$corner eq "ff_125C" ? $high : 1.05}]
            if {[keep ratio $corner]} {
                lappend ratios "tdc_stage3_bare,$corner,[format %.3f [expr {2.0 * $ratio}]],2.000,$ratio"
                lappend ratios "tdc_stage3,$corner,9.000,2.000,4.5"
            }
        }
        makeFile [join $mismatch \n] mismatch.csv $folder
        makeFile [join $nodes \n] nodes.csv $folder
        makeFile [join $loads \n] encoder_share.csv $folder
        makeFile [join $ratios \n] energy_ratio.csv $folder
        makeFile "tdc_stage3_freeze_buffer_2 freeze_buffer_2 fast_buffer_1 isolation_inverter_1 keeper_pulldown_1
tdc_stage3_freeze_buffer_2_footer_0p60 freeze_buffer_2_footer_0p60 fast_buffer_1 isolation_inverter_1 keeper_pulldown_1
tdc_stage3_fast_buffer_2 freeze_buffer_1 fast_buffer_2 isolation_inverter_1 keeper_pulldown_1" pairs $folder
        return $folder
    }

    # The whole command on a folder of tables, with its exit and what it
    # printed
    proc solved {folder} {
        variable root
        set code [catch {exec [info nameofexecutable] [file join $root bin apart-time-sizer] solve \
            --model [file join $folder model.json] --mismatch [file join $folder mismatch.csv] \
            --nodes [file join $folder nodes.csv] --share [file join $folder encoder_share.csv] \
            --ratio [file join $folder energy_ratio.csv] --pairs [file join $folder pairs] \
            --output [file join $folder sizes.tcl] --report [file join $folder solve.md] 2>@1} output]
        return [list $code $output]
    }

    proc table_paths {folder} {
        return [lmap name {nodes.csv encoder_share.csv energy_ratio.csv} {file join $folder $name}]
    }

    # ENERGY TABLES
    test solve-8.1 {a corner missing in the node table is an error naming it} -body {
        lassign [table_paths [tables solve_8_1 1.10 {tt_27C ss_125C} {nodes ss_125C}]] nodes
        apart::solve::node_table $nodes {tt_27C ss_125C}
    } -returnCodes error -match glob -result {node table */solve_8_1/nodes.csv has no rows at ss_125C}

    test solve-8.2 {a corner missing in the encoder's share table is an error naming it} -body {
        lassign [table_paths [tables solve_8_2 1.10 {tt_27C ss_125C} {share ss_125C}]] nodes share
        apart::solve::gate_load_table $share {tt_27C ss_125C}
    } -returnCodes error -match glob -result {encoder share table */solve_8_2/encoder_share.csv has no row at ss_125C}

    test solve-8.3 {a corner missing in the energy ratio table is an error naming it} -body {
        lassign [table_paths [tables solve_8_3 1.10 {tt_27C ss_125C} {ratio tt_27C}]] nodes share ratio
        apart::solve::ratio_table $ratio {tt_27C ss_125C}
    } -returnCodes error -match glob -result {energy ratio table */solve_8_3/energy_ratio.csv has no row at tt_27C}

    test solve-8.4 {a missing energy ratio table is an error} -body {
        apart::solve::ratio_table [file join [apart_test::folder solve_8_4] energy_ratio.csv] tt_27C
    } -returnCodes error -match glob -result {energy ratio table */solve_8_4/energy_ratio.csv is missing}

    test solve-8.5 {a ratio that is not a number is an error} -body {
        set path [makeFile "tile,corner,measured_pj,predicted_pj,ratio\ntdc_stage3_bare,tt_27C,3.02,2.92,high\n" \
            energy_ratio.csv [apart_test::folder solve_8_5]]
        apart::solve::ratio_table $path tt_27C
    } -returnCodes error -match glob -result {energy ratio table * gives ratio at tt_27C as 'high', not a number}

    test solve-8.6 {a ratio that is not measured over predicted is an error} -body {
        set path [makeFile "tile,corner,measured_pj,predicted_pj,ratio\ntdc_stage3_bare,tt_27C,2.92,3.02,1.0342\n" \
            energy_ratio.csv [apart_test::folder solve_8_6]]
        apart::solve::ratio_table $path tt_27C
    } -returnCodes error -match glob -result {energy ratio table * gives the ratio 1.0342 at tt_27C, and 2.92 pJ over 3.02 pJ is 0.9669}

    test solve-8.7 {a gate load that is not a number is an error} -body {
        set path [makeFile "corner,added_s_ff,added_fb_ff,added_f_ff\ntt_27C,2.7,,3.3\n" \
            encoder_share.csv [apart_test::folder solve_8_7]]
        apart::solve::gate_load_table $path tt_27C
    } -returnCodes error -match glob -result {encoder share table * gives added_fb_ff at tt_27C as '', not a number}

    test solve-8.8 {a tile without its nodes at a corner is an error naming both} -body {
        lassign [table_paths [tables solve_8_8 1.10 {tt_27C ss_125C}]] nodes share ratio
        set corners {tt_27C ss_125C}
        apart::solve::pair_energy [apart::solve::node_table $nodes $corners] \
            [apart::solve::gate_load_table $share $corners] [apart::solve::ratio_table $ratio $corners] \
            tdc_stage3_freeze_buffer_9 tdc_stage3 ss_125C 1.8
    } -returnCodes error -match glob -result {node table */nodes.csv has no sm1 of tdc_stage3_freeze_buffer_9 at ss_125C}

    test solve-8.9 {a gate load larger than its node is an error} -body {
        variable hand_loads
        set saved $hand_loads
        set hand_loads {7.5 1.5 3.0}
        lassign [table_paths [tables solve_8_9 1.10 tt_27C]] nodes share ratio
        set hand_loads $saved
        apart::solve::pair_energy [apart::solve::node_table $nodes tt_27C] \
            [apart::solve::gate_load_table $share tt_27C] [apart::solve::ratio_table $ratio tt_27C] \
            tdc_stage3 tdc_stage3 tt_27C 1.8
    } -returnCodes error -result {s2 of tdc_stage3 at tt_27C keeps -0.500 fF once the boundary gate's 7.5 fF is taken off}

    # HAND CHECK
    # 32 x 14 + 16 x 12.5 = 648 fF. At 1.8 V that is 648 x 3.24 =
    # 2099.52 fJ, and the ratio 1.10 at ff_125C makes it 2309.472 fJ, or
    # 2.309 pJ. The ratio 1.05 gives 2204.496 fJ at ss_125C.
    test solve-8.10 {a pair's energy at a corner by hand} -body {
        lassign [table_paths [tables solve_8_10 1.10 {ss_125C ff_125C}]] nodes share ratio
        set corners {ss_125C ff_125C}
        set tables [list [apart::solve::node_table $nodes $corners] \
            [apart::solve::gate_load_table $share $corners] [apart::solve::ratio_table $ratio $corners]]
        lmap corner $corners {
            format %.3f [apart::solve::pair_energy {*}$tables tdc_stage3_freeze_buffer_2 tdc_stage3_fast_buffer_2 $corner 1.8]
        }
    } -result {2.204 2.309}

    # WHOLE COMMAND
    # Every race margin is 10 ps at 15 ps, so the first corner is the
    # tightest.
    test solve-9.1 {the command prints the chosen pair and its energy at the worst corner} -body {
        set folder [tables solve_9_1 1.10]
        lassign [solved $folder] code output
        set sizes [apart::solve::read_sizes [file join $folder sizes.tcl]]
        list $code [lindex [split $output \n] 0] [lsearch -inline -glob [split $output \n] worst*] \
            [dict filter $sizes key within energy_pj energy_corner race_corner race_margin_ps]
    } -result {0 {pair: freeze_buffer_1 with fast_buffer_1} {worst LSB corner tt_27C, race 10.00 ps at tt_27C, energy 2.309 pJ at ff_125C against 2.55 pJ, sigma 1.41 ps (0.094 LSB)} {within yes energy_pj 2.309 energy_corner ff_125C race_corner tt_27C race_margin_ps 10.00}}

    # The ratio 1.30 at ff_125C gives 2.729 pJ, past the bound in every
    # pair, and the pairs with fast_buffer_2 miss the LSB rows too.
    test solve-9.2 {while none fits the command prints the three nearest pairs and counts the rest} -body {
        set folder [tables solve_9_2 1.30]
        lassign [solved $folder] code output
        set lines [split $output \n]
        list $code [lrange $lines 0 7] [llength [lsearch -all -regexp $lines {^  \S+ with \S+$}]] \
            [dict get [apart::solve::read_sizes [file join $folder sizes.tcl]] within]
    } -match glob -result [list 1 [list {no pair lies inside every limit; the nearest 3:} \
        {  freeze_buffer_1 with fast_buffer_1} \
        {    energy   ff_125C  2.729 pJ    bound at most 2.55 pJ for the lines} \
        {  freeze_buffer_2 with fast_buffer_1} \
        {    energy   ff_125C  2.729 pJ    bound at most 2.55 pJ for the lines} \
        {  freeze_buffer_2_footer_0p60 with fast_buffer_1} \
        {    energy   ff_125C  2.729 pJ    bound at most 2.55 pJ for the lines} \
        {  3 more pairs miss, listed in */solve_9_2/solve.md}] 3 no]

    test solve-9.3 {the command stops on a corner missing in the energy ratio table} -body {
        lassign [solved [tables solve_9_3 1.10 {} {ratio sf_125C}]] code output
        list $code [lindex [split $output \n] 0]
    } -match glob -result {1 {apart-time-sizer: energy ratio table */solve_9_3/energy_ratio.csv has no row at sf_125C}}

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
