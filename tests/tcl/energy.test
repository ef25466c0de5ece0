source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval apart_test::energy {
    namespace import ::tcltest::*
    variable root $apart_test::root

    # HAND TABLE
    # tdc_hand at tt_27C: the start line's nodes add up to 5 + 7 + 3 =
    # 15 fF and the stop line's to 3 + 7 + 4 = 14 fF. At 1.8 V that is
    # 15 x 3.24 = 48.6 fJ and 14 x 3.24 = 45.36 fJ. The other tile and the
    # other corner must not count.
    variable header {tile,corner,line,node,rest_ff,passed_ff,node_ff}
    variable hand {
tdc_hand,tt_27C,slow,sm1,4.5,5.5,5.0
tdc_hand,tt_27C,slow,s2,7.0,7.0,7.0
tdc_hand,tt_27C,slow,fb1,2.0,4.0,3.0
tdc_hand,tt_27C,fast,xfast1_fm,3.0,3.0,3.0
tdc_hand,tt_27C,fast,f2,7.0,7.0,7.0
tdc_hand,tt_27C,fast,fz1,4.0,4.0,4.0
tdc_hand,ss_125C,slow,sm1,9.0,9.0,9.0
tdc_other,tt_27C,fast,f2,70.0,70.0,70.0
}

    # The hand table with one replacement, written to a file and read back
    # as the tool reads nodes.csv
    proc table {name {from {}} {to {}}} {
        variable header
        variable hand
        set text "# written by hand\n$header\n[string trim $hand]\n"
        if {$from ne ""} {
            set text [string map [list $from $to] $text]
        }
        set path [makeFile $text nodes.csv [apart_test::folder $name]]
        return [apart::characterise::read_table $path]
    }

    proc rounded {energy} {
        return [lmap {key value} $energy {list $key [format %.4f $value]}]
    }

    # PREDICTION
    test energy-1.1 {each line's nodes of one tile and corner by hand} -body {
        rounded [apart::energy::predicted_fj [table hand] tdc_hand tt_27C 1.8]
    } -result {{start_fj 48.6000} {stop_fj 45.3600}}

    test energy-1.2 {a conversion passes the stop line through every stage and the start line through half} -body {
        list [apart::energy::conversion_pj 60 50 32] [format %.5f [apart::energy::conversion_pj 48.6 45.36 32]]
    } -result {2.56 2.22912}

    test energy-1.3 {a tile that the table lacks fails} -body {
        apart::energy::predicted_fj [table hand] tdc_stage3 tt_27C 1.8
    } -returnCodes error -result {the node table has no nodes of tdc_stage3 at tt_27C}

    test energy-1.4 {a corner that the table lacks for the tile fails} -body {
        apart::energy::predicted_fj [table hand] tdc_other ss_125C 1.8
    } -returnCodes error -result {the node table has no nodes of tdc_other at ss_125C}

    test energy-1.5 {a tile that lacks one node fails} -body {
        apart::energy::predicted_fj [table missing_node tdc_hand,tt_27C,fast,fz1 tdc_hand,tt_27C,fast,fz2] \
            tdc_hand tt_27C 1.8
    } -returnCodes error -result {the node table holds 0 rows of fz1 on the fast line of tdc_hand at tt_27C, not 1}

    test energy-1.6 {a node capacitance of zero fails} -body {
        apart::energy::predicted_fj [table zero fb1,2.0,4.0,3.0 fb1,0.0,0.0,0.0] tdc_hand tt_27C 1.8
    } -returnCodes error -result {the node table gives fb1 of tdc_hand at tt_27C a capacitance of 0.0 fF}

    test energy-1.7 {a node capacitance just below zero fails} -body {
        apart::energy::predicted_fj [table negative fz1,4.0,4.0,4.0 fz1,0.1,-0.1,-0.001] tdc_hand tt_27C 1.8
    } -returnCodes error -result {the node table gives fz1 of tdc_hand at tt_27C a capacitance of -0.001 fF}

    test energy-1.8 {a row with a field missing fails and names its line} -body {
        apart::energy::predicted_fj [apart::characterise::read_table [apart_test::case garbled.nodes.csv]] \
            tdc_hand tt_27C 1.8
    } -returnCodes error -match glob -result {*/garbled.nodes.csv line 5 has 6 fields, not 7}

    test energy-1.9 {a capacitance that is not a number fails} -body {
        apart::energy::predicted_fj [table word f2,7.0,7.0,7.0 f2,7.0,7.0,7.O] tdc_hand tt_27C 1.8
    } -returnCodes error -result {the node table gives f2 of tdc_hand at tt_27C the capacitance '7.O', which is not a number}

    # NODES RUN
    variable corner [apart::corners::named \
        [apart::corners::read [file join $root signoff tdc.limits.toml]] tt_27C]
    variable tile [lindex [apart::tiles::read [file join $root layout pairs]] 0]

    # Results as the nodes deck prints them: every node low or high at rest
    # and at the other rail with its line passed.
    proc results {args} {
        set common {}
        foreach {node rest passed rest_v} {sm1 5.25 5.85 1.8 s2 7.25 7.51 0
                fb1 1.83 6.60 1.8 xfast1_fm 3.62 3.52 1.8 f2 7.08 7.07 0 fz1 3.91 3.90 1.8} {
            dict set common ${node}_rest_ff $rest
            dict set common ${node}_passed_ff $passed
            dict set common v_${node}_rest $rest_v
            dict set common v_${node}_passed [expr {1.8 - $rest_v}]
        }
        return [dict create common [dict merge $common $args] points {}]
    }

    test energy-2.1 {a nodes run gives six rows, each the mean of the node at rest and passed} -body {
        variable corner
        variable tile
        set rows [apart::energy::nodes_rows $tile $corner [results]]
        list [llength $rows] [lindex $rows 0] [lindex $rows end]
    } -result {6 {tdc_stage3 tt_27C slow sm1 5.250 5.850 5.550} {tdc_stage3 tt_27C fast fz1 3.910 3.900 3.905}}

    test energy-2.2 {a node capacitance of zero in a nodes run fails and names the run} -body {
        variable corner
        variable tile
        apart::energy::nodes_rows $tile $corner [results f2_passed_ff 0]
    } -returnCodes error -result {tdc_stage3 nodes at tt_27C: the capacitance of f2 passed is 0.000 fF}

    test energy-2.3 {a node that does not change level when its line passes fails} -body {
        variable corner
        variable tile
        apart::energy::nodes_rows $tile $corner [results v_sm1_passed 1.79]
    } -returnCodes error -result {tdc_stage3 nodes at tt_27C: sm1 stays high when its line passes}

    test energy-2.4 {a stand-in ngspice that fails stops the nodes run} -setup {
        set saved $apart::ngspice::program
        set apart::ngspice::program [apart_test::stand_in failing_nodes {echo "Error: stand-in ngspice that always fails" >&2
exit 3}]
    } -body {
        variable corner
        variable tile
        set run [apart::energy::nodes_run $tile $corner [apart_test::folder failing_nodes_run]]
        apart::ngspice::run_all [list $run] 1
    } -cleanup {
        set apart::ngspice::program $saved
    } -returnCodes error -result {tdc_stage3 nodes at tt_27C: ngspice exited with 3 (Error: stand-in ngspice that always fails)}

    test energy-2.5 {a stand-in ngspice that prints no result stops the nodes run} -setup {
        set saved $apart::ngspice::program
        set apart::ngspice::program [apart_test::stand_in silent_nodes {echo "Circuit: stand-in"}]
    } -body {
        variable corner
        variable tile
        set run [apart::energy::nodes_run $tile $corner [apart_test::folder silent_nodes_run]]
        apart::ngspice::run_all [list $run] 1
    } -cleanup {
        set apart::ngspice::program $saved
    } -returnCodes error -result {tdc_stage3 nodes at tt_27C: no sm1_rest_ff in the ngspice output}

    test energy-2.7 {the nodes deck takes the ports that the extracted tile has, by name} -body {
        set folder [apart_test::folder bare_ports]
        set netlist [makeFile ".subckt tile_bare f0 s0 s1 f1 vdd vss\n.ends" tile_bare.spice $folder]
        list [apart::energy::tile_ports $netlist tile_bare] [catch {apart::energy::tile_ports $netlist other} message] \
            [string match "*does not define the subcircuit other" $message]
    } -result {{f0 s0 s1 f1 vdd 0} 1 1}

    test energy-2.9 {the chain places eleven tiles on the nets of their stages, with or without hb ports} -body {
        set folder [apart_test::folder chain_ports]
        set gated [makeFile ".subckt tile_x s0 f0 s1 f1 s2 f2 s3 f3 hb0 hb1 hb2 vdd vss\n.ends" tile_x.spice $folder]
        set bare [makeFile ".subckt tile_bare f0 s0 s1 f1 s2 f2 s3 f3 vdd vss\n.ends" tile_bare.spice $folder]
        set lines [split [apart::energy::chain_instances $gated tile_x] \n]
        list [llength $lines] [lindex $lines 0] [lindex $lines 10] \
            [lindex [split [apart::energy::chain_instances $bare tile_bare] \n] 10]
    } -result {11 {Xtile0 s0 f0 s1 f1 s2 f2 s3 f3 hb0 hb1 hb2 vdd 0 tile_x} {Xtile10 s30 f30 s31 f31 s32 f32 s33 f33 hb30 hb31 hb32 vdd 0 tile_x} {Xtile10 f30 s30 s31 f31 s32 f32 s33 f33 vdd 0 tile_bare}}

    test energy-2.8 {a node table written before the latch's fb became a port reads the keeper node as fb1} -body {
        set path [makeFile "# written by hand\ntile,corner,line,node,rest_ff,passed_ff,node_ff\nt,tt_27C,slow,xlatch1_fb,1.8,6.6,4.2\nt,tt_27C,slow,s2,8.2,9.5,8.9" \
            former.nodes.csv [apart_test::folder former_nodes]]
        lmap row [apart::energy::read_nodes $path] {dict get $row node}
    } -result {fb1 s2}

    # One real nodes run on tdc_stage3 against the delay deck, which measures
    # sm1 and f2 in its own op and AC runs.
    test energy-2.6 {the nodes deck gives sm1 and f2 as the delay deck does} -body {
        variable corner
        variable tile
        set folder [apart_test::folder real_nodes]
        set runs [list [apart::energy::nodes_run $tile $corner [file join $folder nodes]] \
            [apart::characterise::delay_run $tile $corner 5p [file join $folder delay]]]
        set results [apart::ngspice::run_all $runs 2]
        set nodes [dict get $results "tdc_stage3 nodes at tt_27C" common]
        set delay [dict get $results "tdc_stage3 at tt_27C" common]
        lmap name {sm1_rest_ff sm1_passed_ff f2_rest_ff f2_passed_ff} {
            expr {abs([dict get $nodes $name] - [dict get $delay $name]) < 0.01 ? "same" :
                "$name [dict get $nodes $name] and [dict get $delay $name] fF"}
        }
    } -result {same same same same}

    # ARRIVALS AND PLACEMENT
    # Uniform lines by hand: the start takes 100 ps a stage and the stop 90,
    # so stage i passes from tau_i = (100 i + 100 (i + 1)) / 2 - 90 i =
    # 50 + 10 i and code k is centred on 45 + 10 k ps.
    proc uniform {} {
        set start {}
        set stop {}
        for {set node 0} {$node <= 33} {incr node} {
            lappend start [expr {100.0 * $node}]
            lappend stop [expr {90.0 * $node}]
        }
        return [dict create start $start stop $stop]
    }

    test energy-3.1 {a code's guess is the middle of the two stages' free-running delays} -body {
        list [apart::energy::code_guess [uniform] 10] [apart::energy::code_guess [uniform] 22] \
            [apart::energy::free_lsb_ps [uniform]]
    } -result {145.0 265.0 10.0}

    test energy-3.2 {codes 0 and 33 have no stage on both sides to place them} -body {
        list [catch {apart::energy::code_guess [uniform] 0} message] $message \
            [catch {apart::energy::code_guess [uniform] 33}] [apart::energy::code_guess [uniform] 32]
    } -result {1 {a code to place runs from 1 to 32, not '0'} 1 365.0}

    test energy-3.3 {the arrivals deck measures both lines' rising edge at nodes 0 to 33} -body {
        variable corner
        variable tile
        set run [apart::energy::arrivals_run $tile $corner [file join [temporaryDirectory] unused]]
        set deck [dict get $run deck]
        list [llength [dict get $run names]] [regexp -all -line {^meas tran (start|stop)_\d+ when} $deck] \
            [regexp -line {^Vstop f0 0 pulse\(0 \{vdd\} 2.1n } $deck] [regexp {@[A-Z_]+@} $deck] \
            [regexp -line {^set num_threads=1$} $deck]
    } -result {68 68 1 0 1}

    test energy-3.4 {arrivals are taken from each line's own source} -body {
        set common {}
        for {set node 0} {$node <= 33} {incr node} {
            dict set common start_$node [expr {1.1e-10 + $node * 1.5e-10}]
            dict set common stop_$node [expr {2.11e-9 + $node * 1.4e-10}]
        }
        set arrivals [apart::energy::arrivals [dict create common $common points {}]]
        list [format %.1f [lindex [dict get $arrivals start] 33]] [format %.1f [lindex [dict get $arrivals stop] 1]] \
            [format %.2f [apart::energy::free_lsb_ps $arrivals]]
    } -result {4950.0 140.0 10.00}

    # CONVERSION DECK
    test energy-3.5 {the conversion deck searches each code from its guess and converts once a code} -body {
        variable corner
        variable tile
        set run [apart::energy::conversion_run $tile $corner {10 145.0 22 60.0} [file join [temporaryDirectory] unused]]
        set deck [dict get $run deck]
        list [dict get $run points] [regexp -all -line {^echo "placed_code = (10|22)"$} $deck] \
            [regexp -line {^let lower_low_10 = low_10$} $deck] [regexp -line {^let delay = 4.5e-11$} $deck] \
            [regexp -line {^let high_10 = 2.45e-10$} $deck] [regexp -line {^let delay = 0.0$} $deck] \
            [regexp {@[A-Z_]+@} $deck] [expr {[string first "\nop\n" $deck] < [string first "\ntran " $deck]}] \
            [regexp -all -line {^tran 20p 19.5n$} $deck] [regexp -all -line {^meas tran code_s\d+ find} $deck]
    } -result {2 2 1 1 1 1 0 1 2 66}

    test energy-3.6 {a stand-in ngspice that prints only the leakage stops the conversion run} -setup {
        set saved $apart::ngspice::program
        set apart::ngspice::program [apart_test::stand_in leak_only {echo "leak_na = 15.6"}]
    } -body {
        variable corner
        variable tile
        set run [apart::energy::conversion_run $tile $corner {10 145.0 22 265.0} [apart_test::folder leak_only_run]]
        apart::ngspice::run_all [list $run] 1
    } -cleanup {
        set apart::ngspice::program $saved
    } -returnCodes error -result {tdc_stage3 conversions at tt_27C: no lower_10_ps in the ngspice output}

    # CONVERSION CHECKS
    # A clean conversion of the code as the deck prints it: s1 to sk high at
    # the code and nothing rising after the falling edges.
    proc point {code args} {
        set point [dict create placed_code $code done_ns 6.2 reset_ns 15.11 charge_fc 1500.3]
        for {set node 1} {$node <= 33} {incr node} {
            set high [expr {$node <= $code}]
            dict set point code_s$node [expr {$high ? 1.8 : 0.0}]
            dict set point after_s$node [expr {$high ? 1.8 : 0.02}]
            dict set point end_s$node 0.0
        }
        return [dict merge $point $args]
    }

    proc check {code args} {
        set result [apart::energy::conversion_result chain $code [point $code {*}$args] 20.0 1.8]
        return [list [dict get $result failure] [dict get $result run_on]]
    }

    proc run_on_stage {code args} {
        dict get [apart::energy::conversion_result chain $code [point $code {*}$args] 20.0 1.8] run_on_stage
    }

    test energy-4.1 {a clean conversion passes with neither failure nor run-on} -body {
        check 10
    } -result {{} {}}

    test energy-4.2 {one s node more or one less than the code fails and names corner and code} -body {
        list [check 10 code_s11 1.8] [check 10 code_s10 0.0 after_s10 0.02]
    } -result {{{chain, code 10: 11 of s1 to s32 are high before the start falls, not 10} {}} {{chain, code 10: 9 of s1 to s32 are high before the start falls, not 10} {}}}

    test energy-4.3 {s33 does not count towards the code} -body {
        lindex [check 10 code_s33 1.8 after_s33 1.8] 0
    } -result {}

    test energy-4.4 {a node low at the code that rises past half the supply is a run-on, one just under half is not} -body {
        list [lindex [check 10 after_s12 0.91] 1] [check 10 after_s12 0.89]
    } -result {{chain, code 10: stage 11 ran on, s12 rose to 0.91 V after the falling edges} {{} {}}}

    test energy-4.5 {the first stage that ran on is named, whichever node rose highest} -body {
        list [lindex [check 22 after_s30 1.8 after_s23 1.2] 1] [lindex [check 22 after_s23 1.2 after_s30 1.8] 1]
    } -result {{chain, code 22: stage 22 ran on, s23 rose to 1.20 V after the falling edges} {chain, code 22: stage 22 ran on, s23 rose to 1.20 V after the falling edges}}

    test energy-4.11 {the stage that ran on is kept as a number, and empty when none did} -body {
        list [run_on_stage 22 after_s30 1.8 after_s23 1.2] [run_on_stage 22]
    } -result {22 {}}

    test energy-4.6 {an s node still high at the end of the window is a run-on} -body {
        lindex [check 10 end_s4 1.7] 1
    } -result {chain, code 10: stage 3 ran on, s4 is still high at the end of the window}

    test energy-4.7 {an s node between the rails when the start falls fails} -body {
        lindex [check 10 code_s11 0.5] 0
    } -result {chain, code 10: s11 between the rails when the start falls, so the code has not settled}

    test energy-4.8 {a stop that reaches f33 only as the start falls fails} -body {
        list [lindex [check 10 done_ns 7.6] 0] [lindex [check 10 done_ns 7.59] 0]
    } -result {{chain, code 10: the stop reaches f33 at 7.600 ns, after the start falls at 7.6 ns} {}}

    test energy-4.9 {lines still busy at the end of the window fail unless a stage ran on} -body {
        list [lindex [check 10 reset_ns 19.5] 0] [check 10 reset_ns 19.5 after_s11 1.8]
    } -result {{chain, code 10: the lines have not reset by the end of the window at 19.5 ns} {{} {chain, code 10: stage 10 ran on, s11 rose to 1.80 V after the falling edges}}}

    test energy-4.10 {a point of another code fails} -body {
        apart::energy::conversion_result chain 10 [point 22] 20.0 1.8
    } -returnCodes error -result {chain, code 10: the point holds code 22}

    # HAND CHECK
    # Code 10: 1500.3 fC from 0.11 to 15.11 ns, of which 20 nA x 15 ns =
    # 0.3 fC is leakage, so 1500.0 fC x 1.8 V = 2700 fJ. Code 22: 2000.32 fC
    # to 16.11 ns less 0.32 fC gives 3600 fJ. Twelve start stages take 900 fJ,
    # 75 fJ each, so the stop line's 33 stages take 2700 - 750 = 1950 fJ and
    # one of them 59.0909 fJ. The 32-stage codes are 2640.909 and 3540.909 fJ,
    # 3.091 pJ on average. The hand node table predicts 32 x 45.36 + 10 x 48.6
    # = 1937.52 fJ and 2520.72 fJ, 2.229 pJ on average, and the ratio is
    # 3.0909 / 2.22912 = 1.387.
    test energy-5.1 {one conversion pair's energy and ratio by hand to the printed digit} -body {
        set energies {}
        foreach code {10 22} changes {{} {charge_fc 2000.32 reset_ns 16.11}} {
            set result [apart::energy::conversion_result chain $code [point $code {*}$changes] 20.0 1.8]
            dict set energies $code [dict get $result energy_fj]
        }
        set measured [apart::energy::scaled_pj $energies]
        set predicted [apart::energy::predicted_pj [apart::energy::predicted_fj [table hand] tdc_hand tt_27C 1.8] {10 22}]
        list [lmap code {10 22} {format %.2f [dict get $energies $code]}] \
            [lmap key {10 22 mean} {format %.3f [dict get $measured $key]}] \
            [lmap key {10 22 mean} {format %.3f [dict get $predicted $key]}] \
            [format %.3f [expr {[dict get $measured mean] / [dict get $predicted mean]}]]
    } -result {{2700.00 3600.00} {2.641 3.541 3.091} {1.938 2.521 2.229} 1.387}

    test energy-5.2 {the scaling takes two different codes} -body {
        list [catch {apart::energy::scaled_pj {10 2700.0}} one] $one [catch {apart::energy::scaled_pj {10 1 22 2 16 3}}]
    } -result {1 {the scaling takes two codes, not 1} 1}

    # WORST CORNER
    test energy-5.3 {the worst corner is the one of the larger mean, in either order} -body {
        list [apart::energy::worst_corner {tt_27C {mean_pj 2.9} ss_125C {mean_pj 3.1}}] \
            [apart::energy::worst_corner {tt_27C {mean_pj 3.1} ss_125C {mean_pj 2.9}}] \
            [apart::energy::worst_corner {tt_27C {mean_pj 3.0} ss_125C {mean_pj 3.0}}]
    } -result {ss_125C tt_27C tt_27C}

    test energy-5.4 {no corner to pick from fails} -body {
        apart::energy::worst_corner {}
    } -returnCodes error -result {no corner to pick the worst energy from}

    # RATIO TABLE
    variable corner_names [lmap one [apart::corners::read [file join $root signoff tdc.limits.toml]] {dict get $one name}]

    proc ratios {name rows {notes {}}} {
        set path [file join [apart_test::folder $name] energy_ratio.csv]
        apart::energy::write_ratios $path "energy by hand" $rows $notes
        return $path
    }

    test energy-6.1 {the ratio table holds every corner and reads back} -body {
        variable corner_names
        set rows [lmap name $corner_names {list tile_bare $name 3.0 2.5}]
        lappend rows {tile_gated tt_27C 3.6 3.0}
        set path [ratios every $rows {{ran on: tile_bare at ss_125C}}]
        set table [apart::energy::read_ratios $path tile_bare $corner_names]
        set text [viewFile $path]
        list [dict size $table] [dict get $table ss_125C] [lindex [split $text \n] 0] [lindex [split $text \n] 1] \
            [lindex [split $text \n] 2] [dict get [apart::energy::read_ratios $path tile_gated tt_27C] tt_27C ratio]
    } -result {11 {measured_pj 3.0000 predicted_pj 2.5000 ratio 1.2000} {# written by energy by hand} {# ran on: tile_bare at ss_125C} tile,corner,measured_pj,predicted_pj,ratio 1.2000}

    test energy-6.2 {a ratio table without a corner fails and names it} -body {
        variable corner_names
        set path [ratios short [lmap name [lrange $corner_names 0 end-1] {list tile_bare $name 3.0 2.5}]]
        apart::energy::read_ratios $path tile_bare $corner_names
    } -returnCodes error -match glob -result {*energy_ratio.csv has no row of tile_bare at fs_125C}

    test energy-6.3 {a ratio that is not a number fails} -body {
        set path [makeFile "# written by hand\ntile,corner,measured_pj,predicted_pj,ratio\nt,tt_27C,3.0,2.5,1.2O\n" \
            word.csv [apart_test::folder ratio_word]]
        apart::energy::read_ratios $path t tt_27C
    } -returnCodes error -match glob -result {*word.csv gives t at tt_27C the ratio '1.2O'}

    test energy-6.4 {a ratio table without its ratio column fails} -body {
        set path [makeFile "# written by hand\ntile,corner,measured_pj,predicted_pj\nt,tt_27C,3.0,2.5\n" \
            columns.csv [apart_test::folder ratio_columns]]
        apart::energy::read_ratios $path t tt_27C
    } -returnCodes error -match glob -result {*columns.csv has no column ratio}

    # REPORT
    proc figure {mean run_on args} {
        set check [dict create high 10 energy_fj 2000.0 done_ns 6.0 reset_ns 15.0 failure "" run_on "" run_on_stage ""]
        set checks [dict create 10 $check 22 [dict replace $check high 22]]
        if {$run_on} {
            dict set checks 22 run_on "tile_x at c, code 22: stage 22 ran on, s23 rose to 1.80 V after the falling edges"
            dict set checks 22 run_on_stage 22
        }
        return [dict merge [dict create failed 0 run_on $run_on checks $checks \
            measured [dict create 10 [expr {$mean - 0.15}] 22 [expr {$mean + 0.15}] mean $mean] \
            predicted {10 2.3 22 2.6 mean 2.45} mean_pj $mean ratio [expr {$mean / 2.45}] nodes nodes.csv \
            lsb_ps 9.5 guesses {10 145.0 22 265.0} windows {10 {140.0 150.0} 22 {262.0 262.3}} cpu_s 100.0] $args]
    }

    test energy-6.5 {the report gives each corner's row, the worst corner, the share and the gates' part} -body {
        variable root
        set pair [lindex [apart::tiles::read [file join $root layout pairs]] 0]
        set failed [figure 0 0 failed 1]
        dict set failed checks 10 failure "tile_x at ss_125C, code 10: 33 of s1 to s32 are high before the start falls, not 10"
        dict set failed checks 10 high 33
        set figures [dict create \
            bare [dict create tt_27C [figure 2.5 0] ss_125C [figure 2.6 1]] \
            gated [dict create tt_27C [figure 2.9 0] ss_125C $failed]]
        set path [file join [apart_test::folder report] energy.md]
        apart::energy::write_report $path [dict create command "energy by hand" sizes sizes.tcl pair $pair \
            tiles {bare {name tile_x_bare} gated {name tile_x}} corners {tt_27C ss_125C} figures $figures \
            ratios ratio.csv row_pj 3.0]
        set text [viewFile $path]
        list [regexp -line {^\| tt_27C \| 2\.350 \| 2\.650 \| 2\.500 \| 2\.450 \| 1\.020 \| no \|$} $text] \
            [regexp -line {^\| ss_125C \| 2\.450 \| 2\.750 \| 2\.600 \| 2\.450 \| 1\.061 \| stage 22 \|$} $text] \
            [regexp -line {^\| ss_125C \| gives 33 \|  \|  \|  \|  \| no \|$} $text] \
            [regexp -line {the worst is ss_125C at 2\.600 pJ\.$} $text] \
            [regexp -line {worst corner, ss_125C, takes 2\.600 pJ, over that share, with stages that ran on\.$} $text] \
            [regexp -line {^\| tt_27C \| 2\.500 \| 2\.900 \| 0\.400 \|$} $text] \
            [regexp -line {^\| tt_27C \| 9\.50 \| 145\.0 \| 140\.0 to 150\.0 \| 265\.0 \| none at 262\.0 \| 100 \|$} $text] \
            [regexp -line {^- ss_125C, code 10: 33 of s1 to s32 are high} $text]
    } -result {1 1 1 1 1 1 1 1}

    # COMMANDS
    test energy-7.1 {a pair that no tile holds fails before any run} -body {
        apart::energy::main [list --sizes [apart_test::case no_tile.sizes.tcl] --output [file join [temporaryDirectory] energy.md]]
    } -returnCodes error -match glob -result {no tile of layout/pairs holds the pair freeze_buffer_1 with fast_buffer_9 beside the default isolation and pull-down leaves:*add its tile to layout/pairs*}

    test energy-7.2 {the pair of tdc_stage3 is tdc_stage3 itself} -body {
        variable root
        set tile [apart::tiles::pair [apart::tiles::read [file join $root layout pairs]] freeze_buffer_1 fast_buffer_1]
        dict get $tile name
    } -result tdc_stage3

    test energy-7.3 {the chains are the bare tile, the gated tile or both} -body {
        set tile {name tile_x slow a fast b}
        list [dict keys [apart::energy::chain_tiles $tile bare,gated]] \
            [dict get [apart::energy::chain_tiles $tile bare] bare name] \
            [dict get [apart::energy::chain_tiles $tile gated] gated name] \
            [catch {apart::energy::chain_tiles $tile bare,gates} message] $message
    } -result {{bare gated} tile_x_bare tile_x 1 {energy: --chains takes bare,gated or one of them, not 'bare,gates'}}

    test energy-7.4 {a corner outside the locked limits fails before any run} -body {
        apart::energy::main {--corners tt_27C,xx_27C --output /nonexistent/energy.md}
    } -returnCodes error -match glob -result {corner xx_27C is not in the locked limits*}

    test energy-7.5 {the energy command no longer takes --bare} -body {
        apart::energy::main {--bare yes}
    } -returnCodes error -match glob -result {energy takes --sizes, --corners, --chains, --nodes, --workers, --step, --output, --ratios, not '--bare'}

    test energy-7.6 {an option the capacitance command does not take fails} -body {
        apart::energy::capacitance_main {--corner tt_27C}
    } -returnCodes error -match glob -result {capacitance takes --corners, *, not '--corner'}
}

apart_test::finish
