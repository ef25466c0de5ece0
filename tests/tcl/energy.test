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

    # CHAIN RUN
    proc chain {args} {
        set start {start_launched 1 cycle_fc 1032 stage_fj 56.3 arrival_ns 5.94 return_ns 16.83}
        set stop {start_launched 0 cycle_fc 968 stage_fj 52.8 arrival_ns 3.95 return_ns 13.76}
        lassign $args start_changes stop_changes
        return [dict create common {leak_fc 0.39} \
            points [list [dict merge $start $start_changes] [dict merge $stop $stop_changes]]]
    }

    test energy-3.1 {the chain run gives each line's energy a stage} -body {
        variable corner
        variable tile
        apart::energy::chain_energy $tile $corner [chain]
    } -result {start_fj 56.3 stop_fj 52.8}

    test energy-3.2 {a line that reaches its last node after the reset fails} -body {
        variable corner
        variable tile
        apart::energy::chain_energy $tile $corner [chain {arrival_ns 10.2}]
    } -returnCodes error -result {tdc_stage3 chain at tt_27C: the start line reached its last node at 10.2 ns, after the reset at 10.1 ns}

    test energy-3.3 {the chain deck launches each line once and takes the leakage first} -body {
        variable corner
        variable tile
        set run [apart::energy::chain_run $tile $corner [file join [temporaryDirectory] unused]]
        set deck [dict get $run deck]
        list [dict get $run points] [regexp -all -line {^echo "point = \d"$} $deck] \
            [regexp -all -line {^set line = [sf]$} $deck] [regexp {@[A-Z_]+@} $deck] \
            [expr {[string first "leak_charge" $deck] < [string first "point = 1" $deck]}]
    } -result {2 2 2 0 1}

    test energy-3.4 {a stand-in ngspice that prints only the leakage stops the chain run} -setup {
        set saved $apart::ngspice::program
        set apart::ngspice::program [apart_test::stand_in leak_only {echo "leak_fc = 0.39"}]
    } -body {
        variable corner
        variable tile
        set run [apart::energy::chain_run $tile $corner [apart_test::folder leak_only_run]]
        apart::ngspice::run_all [list $run] 1
    } -cleanup {
        set apart::ngspice::program $saved
    } -returnCodes error -result {tdc_stage3 chain at tt_27C: 0 of 2 points in the ngspice output}

    # COMMANDS
    test energy-4.1 {a pair that no tile holds fails before any run} -body {
        apart::energy::main [list --sizes [apart_test::case no_tile.sizes.tcl] --output [file join [temporaryDirectory] energy.md]]
    } -returnCodes error -match glob -result {no tile of layout/pairs holds the pair freeze_buffer_1 with fast_buffer_9 beside the default isolation and pull-down leaves:*add its tile to layout/pairs*}

    test energy-4.2 {the pair of tdc_stage3 is tdc_stage3 itself} -body {
        variable root
        set tile [apart::tiles::pair [apart::tiles::read [file join $root layout pairs]] freeze_buffer_1 fast_buffer_1]
        dict get $tile name
    } -result tdc_stage3

    # Figures 16 % apart: a conversion of 2.00 pJ predicted and 2.32 pJ
    # simulated from 40 and 50 fJ a stage on the start line and 42.5 and
    # 47.5 fJ on the stop line.
    test energy-4.3 {a conversion outside 15 % is written as a miss} -body {
        variable root
        set tile [lindex [apart::tiles::read [file join $root layout pairs]] 0]
        set path [file join [apart_test::folder miss] energy.md]
        apart::energy::write_report $path [dict create command "energy by hand" sizes hand.tcl tile $tile \
            corner tt_27C vdd 1.8 nodes nodes.csv nodes_command "capacitance by hand" \
            predicted {start_fj 40.0 stop_fj 42.5} simulated {start_fj 50.0 stop_fj 47.5} \
            predicted_pj 2.0 simulated_pj 2.32 ratio 1.16 within 0 solver_pj 2.1]
        set text [viewFile $path]
        list [regexp -line {^\| conversion \| 2\.000 \| 2\.320 \| 1\.160 \| miss \|$} $text] \
            [regexp -line {^\*\*Miss\.\*\* .* 16\.0 % from the prediction, outside the 15 % bound\.$} $text] \
            [regexp -line {^\| start \| .* \| 40\.00 \| 50\.00 \| 1\.250 \|$} $text]
    } -result {1 1 1}

    test energy-4.4 {an option the capacitance command does not take fails} -body {
        apart::energy::capacitance_main {--corner tt_27C}
    } -returnCodes error -match glob -result {capacitance takes --corners, *, not '--corner'}
}

apart_test::finish
