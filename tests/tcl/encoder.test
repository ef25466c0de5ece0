source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval apart_test::encoder {
    namespace import ::tcltest::*
    variable root $apart_test::root
    variable cases [file join $root tests cases encoder]
    variable corner [apart::corners::named \
        [apart::corners::read [file join $root signoff tdc.limits.toml]] tt_27C]
    variable encoder [apart::encoder::netlist_of [file join $root cells tdc_encoder.spice] tdc_encoder]
    variable gates [apart::encoder::netlist_of [file join $root cells nand3.spice] nand3]

    # the solved pair's stage delays at tt_27C
    variable delays {slow_ps 154.07 fast_ps 135.88 lsb_ps 18.19}

    proc case {name} {
        variable cases
        return [file join $cases $name]
    }

    # RESULTS
    # A stand-in ngspice prints a case, so the case goes through run_all and
    # parse as a real run does. tt_27C.out holds the output of the schematic
    # encoder's code run at tt_27C with the 20 ps print step, and missing.out
    # and garbled.out differ from it in one line of code 21.
    proc code_run {folder} {
        variable corner
        variable delays
        variable encoder
        variable gates
        return [apart::encoder::code_run encoder $corner $delays $encoder $gates 20p $folder \
            [apart::encoder::all_codes] {} 21]
    }

    proc run_case {name} {
        set saved $apart::ngspice::program
        set apart::ngspice::program [apart_test::stand_in $name "cat '[case $name.out]'"]
        try {
            set run [code_run [apart_test::folder ${name}_run]]
            return [dict get [apart::ngspice::run_all [list $run] 1] "encoder at tt_27C"]
        } finally {
            set apart::ngspice::program $saved
        }
    }

    variable good [run_case tt_27C]

    # The good case with one code's results changed
    proc changed {code args} {
        variable good
        set points [dict get $good points]
        lset points $code [dict merge [lindex $points $code] $args]
        return [dict replace $good points $points]
    }

    proc problems {results} {
        variable corner
        return [apart::encoder::problems [apart::encoder::code_rows $corner $results]]
    }

    # CODES
    test encoder-1.1 {every code of the case is read as itself with one edge each way on each set bit} -body {
        variable corner
        variable good
        set rows [apart::encoder::code_rows $corner $good]
        list [llength $rows] [apart::encoder::problems $rows] \
            [expr {[lmap row $rows {dict get $row read}] eq [apart::encoder::all_codes]}] \
            [lmap key {code2_rises code2_falls code3_rises code3_falls} {dict get [lindex $rows 21] $key}]
    } -result {33 {} 1 {1 1 0 0}}

    test encoder-1.2 {a low bit that rises and falls back is listed as a glitch and does not fail} -body {
        variable corner
        set rows [apart::encoder::code_rows $corner [changed 8 code0_rises 1 code0_falls 1]]
        list [dict get [lindex $rows 8] glitches] [dict get [lindex $rows 8] problems] \
            [dict get [apart::encoder::summary $rows] glitch_codes]
    } -result {code0 {} 8}

    test encoder-1.3 {code 4 read as 8 fails and names the corner, both codes and the two bits} -body {
        problems [changed 4 code2_v 0.0001 code3_v 1.7999]
    } -result {{tt_27C: code 4 read as 8, bits code2 and code3 differ}}

    test encoder-1.4 {code 8 read as 4 fails and names the corner, both codes and the two bits} -body {
        problems [changed 8 code2_v 1.7999 code3_v 0.0001]
    } -result {{tt_27C: code 8 read as 4, bits code2 and code3 differ}}

    test encoder-1.5 {a bit half way between the rails at the read fails} -body {
        problems [changed 1 code0_v 1.1]
    } -result {{tt_27C: code 1: code0 sits at 1.100 V at the read, away from both rails}}

    test encoder-1.6 {a bit just inside a tenth of the supply from its rail passes} -body {
        problems [changed 1 code0_v 1.63 code1_v 0.17]
    } -result {}

    test encoder-1.7 {a point that ran another code fails} -body {
        variable corner
        apart::encoder::code_rows $corner [changed 5 code 6]
    } -returnCodes error -result {tt_27C: point 6 ran code 6, not 5}

    # BOUNDARY LINES
    test encoder-1.8 {a code whose boundary line never falls fails} -body {
        problems [changed 12 boundary_falls 0]
    } -result {{tt_27C: code 12: no boundary line fell}}

    test encoder-1.9 {code 32 needs no stage's boundary line, and extra falls are glitches} -body {
        variable corner
        variable good
        set rows [apart::encoder::code_rows $corner [changed 32 boundary_falls 0]]
        set glitched [apart::encoder::code_rows $corner [changed 5 boundary_falls 3]]
        set clean [apart::encoder::code_rows $corner [changed 5 boundary_falls 1]]
        list [apart::encoder::problems $rows] [dict get [lindex $glitched 5] boundary_glitches] \
            [expr {[dict get [apart::encoder::summary $glitched] boundary_glitches]
                - [dict get [apart::encoder::summary $clean] boundary_glitches]}]
    } -result {{} 2 2}

    # EDGES
    test encoder-2.1 {one extra rising edge on a bit fails} -body {
        problems [changed 21 code2_rises 2]
    } -result {{tt_27C: code 21: code2 rises 2 and falls 1 times in the cycle, more than once}}

    test encoder-2.2 {one extra pair of edges on a bit that stays low fails} -body {
        problems [changed 21 code1_rises 2 code1_falls 2]
    } -result {{tt_27C: code 21: code1 rises 2 and falls 2 times in the cycle, more than once}}

    test encoder-2.3 {exactly one rising and one falling edge on a bit passes} -body {
        list [problems [changed 21 code2_rises 1.0000 code2_falls 0.9999]] [problems [changed 0 code5_rises 1 code5_falls 1]]
    } -result {{} {}}

    test encoder-2.4 {a bit that rises and never falls back fails} -body {
        problems [changed 16 code4_falls 0]
    } -result {{tt_27C: code 16: code4 rises 1 and falls 0 times in the cycle, so it does not return to 0}}

    # ENERGY
    test encoder-3.1 {a code whose cycle takes no charge from the supply fails} -body {
        problems [changed 3 energy_fj -0.4]
    } -result {{tt_27C: code 3: the cycle takes -0.4 fJ from the supply}}

    test encoder-3.2 {a mean just past 0.30 pJ is over the share, and one just under or at it within} -body {
        list [apart::encoder::over_share 300.01] [apart::encoder::over_share 299.99] [apart::encoder::over_share 300.0]
    } -result {1 0 0}

    proc rows {energies} {
        set code -1
        lmap energy $energies {
            incr code
            set row [dict create corner x code $code read $code energy_fj $energy \
                valid_ps [expr {$code == 3 ? 40.0 : 0.0}] boundary_glitches 0 glitches {} problems {}]
            for {set bit 0} {$bit < 6} {incr bit} {
                dict set row code${bit}_rises [expr {$code >> $bit & 1}]
                dict set row code${bit}_falls [expr {$code >> $bit & 1}]
            }
            set row
        }
    }

    test encoder-3.3 {the worst code, the mean and the latest valid time come from every code} -body {
        set summary [apart::encoder::summary [rows {100.0 310.0 200.0 250.0}]]
        lmap key {worst_fj worst_code mean_fj valid_ps rises falls} {dict get $summary $key}
    } -result {310.0 1 215.0 40.0 1 1}

    # Node tables of the pair tile and its twin without boundary gates, as
    # apart::energy::nodes_rows gives them
    proc nodes {corner s fb f} {
        lmap node {sm1 s2 fb1 f2} value [list 6.0 $s $fb $f] {
            dict create tile x corner $corner node $node node_ff $value
        }
    }

    test encoder-3.6 {the added capacitance of each loaded node is the difference of the two tiles} -body {
        set added [apart::encoder::added_ff [nodes tt_27C 9.9 5.0 9.0] [nodes tt_27C 8.4 3.9 7.5] tt_27C]
        lmap role {s fb f} {format %.2f [dict get $added $role]}
    } -result {1.50 1.10 1.50}

    test encoder-3.7 {a node missing from a tile's table fails} -body {
        apart::encoder::added_ff [lrange [nodes tt_27C 9.9 5.0 9.0] 0 2] [nodes tt_27C 8.4 3.9 7.5] tt_27C
    } -returnCodes error -result {tt_27C: 0 capacitances of f2 in a tile, not 1}

    test encoder-3.8 {the line loads count 33 stop-line and 16 of each start-line node against a hand sum} -body {
        # (33 x 1.5 + 16 x (1.5 + 1.1)) fF x 1.8 V squared = 91.1 fF x 3.24 V2
        format %.2f [apart::encoder::line_loads_fj {s 1.5 fb 1.1 f 1.5} 1.8]
    } -result 295.16

    test encoder-3.9 {a negative LSB gives no conversion} -body {
        apart::encoder::timing {slow_ps 120.0 fast_ps 135.0 lsb_ps -15.0}
    } -returnCodes error -result {stage delays slow 120.0 ps and fast 135.0 ps give no conversion}


    proc report {summaries} {
        set path [file join [apart_test::folder report] encoder.md]
        apart::encoder::write_report $path [dict create command "encoder by hand" netlist {a.spice} gates {b.spice} \
            step 20p summaries $summaries comparison {} problems {} loading 1]
        return [viewFile $path]
    }

    # A corner of the given share, 100 fJ of it in the line loads
    proc summary {share_fj} {
        return [dict create worst_fj 400.0 worst_code 31 mean_fj [expr {$share_fj - 100.0}] loads_fj 100.0 \
            share_fj $share_fj valid_ps 60.0 boundary_glitches 0 rises 1 falls 1 glitch_codes {} cpu_s 200.0 \
            added {s 1.0 fb 1.0 f 1.0}]
    }

    test encoder-3.4 {the report marks a corner just past the share over and one just under within} -body {
        set text [report [dict create ss_125C [summary 300.1] tt_27C [summary 299.9]]]
        list [regexp -line {^\| ss_125C \| 400\.0 at code 31 \| 0\.200 \| 0\.100 \| 0\.300 \| \*\*over\*\* \|} $text] \
            [regexp -line {^\| tt_27C \| 400\.0 at code 31 \| 0\.200 \| 0\.100 \| 0\.300 \| within \|} $text] \
            [regexp -line {^\*\*Over its share\.\*\* At ss_125C, } $text]
    } -result {1 1 1}

    test encoder-3.5 {the report says within when every corner is under the share} -body {
        set text [report [dict create tt_27C [summary 299.9] ss_125C [summary 250.0]]]
        list [regexp {Over its share} $text] [regexp -line {^At tt_27C, the corner of the highest share, .* within its share of 0\.30 pJ\.$} $text]
    } -result {0 1}

    # WORST CORNER
    test encoder-4.1 {the worst corner is the one of the highest share, in both orders} -body {
        list [apart::encoder::worst_corner {a {share_fj 310.0} b {share_fj 320.0}}] \
            [apart::encoder::worst_corner {b {share_fj 320.0} a {share_fj 310.0}}] \
            [apart::encoder::worst_corner {a {share_fj 330.0} b {share_fj 320.0}}] \
            [apart::encoder::worst_corner {b {share_fj 320.0} a {share_fj 330.0}}]
    } -result {b b a a}

    # RESULT LINES
    test encoder-5.1 {a missing result line fails and names the point and the figure} -body {
        run_case missing
    } -returnCodes error -result {encoder at tt_27C: point 22 has no energy_fj in the ngspice output}

    test encoder-5.2 {a garbled result line fails} -body {
        run_case garbled
    } -returnCodes error -result {encoder at tt_27C: result line 'energy_fj = 112.6G1' does not parse}

    test encoder-5.3 {a stand-in ngspice that fails stops the run} -setup {
        set saved $apart::ngspice::program
        set apart::ngspice::program [apart_test::stand_in failing {echo "Error: stand-in ngspice that always fails" >&2
exit 3}]
    } -body {
        apart::ngspice::run_all [list [code_run [apart_test::folder failing_run]]] 1
    } -cleanup {
        set apart::ngspice::program $saved
    } -returnCodes error -result {encoder at tt_27C: ngspice exited with 3 (Error: stand-in ngspice that always fails)}

    # NETLISTS
    test encoder-6.1 {the schematic encoder brings its leaf schematics} -body {
        variable encoder
        lmap path [dict get $encoder files] {file tail $path}
    } -result {tdc_encoder.spice nand4.spice nor4.spice code_inverter.spice end_gate.spice}

    test encoder-6.2 {a boundary gate whose ports are not in the schematic's order fails} -body {
        apart::encoder::netlist_of [case swapped_ports.spice] nand3
    } -returnCodes error -match glob -result {*/swapped_ports.spice: the ports of nand3 are 'b a c y vdd vss', not the schematic's 'a b c y vdd vss'}

    test encoder-6.3 {a netlist that places a subcircuit nothing defines fails} -body {
        apart::encoder::netlist_of [case unknown_leaf.spice] nand3
    } -returnCodes error -match glob -result {*/unknown_leaf.spice places the subcircuit nand_leaf, which neither it nor */nand_leaf.spice defines}

    test encoder-6.4 {a flat extracted boundary gate gives its own nets, those of its wiring capacitors too} -body {
        variable encoder
        set flat [apart::encoder::netlist_of [case flat_nand3.spice] nand3]
        set nets [apart::encoder::candidates $encoder $flat]
        list [llength [dict get $flat files]] [dict get $flat subckts nand3 ports] \
            [lmap net {xboundary0.stack_a xboundary31.a_10_20# hb31 s1 fb4 f33} {expr {$net in $nets}}]
    } -result {1 {a b c y vdd vss} {1 1 1 0 0 0}}

    test encoder-6.5 {a missing extracted netlist fails and names the command that writes it} -body {
        apart::encoder::netlist_of build/extracted/nokit_encoder.spice tdc_encoder
    } -returnCodes error -result {build/extracted/nokit_encoder.spice is missing: signoff extract signoff/tdc.toml tdc_encoder writes it once the layout passes}

    test encoder-6.6 {the candidate nets leave out the driven nets and name nested nets as ngspice does} -body {
        variable encoder
        variable gates
        set nets [apart::encoder::candidates $encoder $gates]
        list [lmap net {s1 s32 fb0 f1 f33 vdd 0} {expr {$net in $nets}}] \
            [lmap net {hb0 hb31 code5 xboundary31.stack_b} {expr {$net in $nets}}]
    } -result {{0 0 0 0 0 0 0} {1 1 1 1}}

    test encoder-6.7 {the deck runs every code with no fill left and one probe a listed node} -body {
        variable corner
        variable delays
        variable encoder
        variable gates
        set run [apart::encoder::code_run encoder $corner $delays $encoder $gates 20p unused \
            [apart::encoder::all_codes] {hb0 code5} 21]
        set deck [dict get $run deck]
        list [dict get $run points] [regexp {@[A-Z_]+@} $deck] [regexp -all -line {^Rprobe_\d+ } $deck] \
            [regexp -all -line {^xboundary\d+ s\d+ fb\d+ f\d+ hb\d+ vdd 0 nand3$} $deck] \
            [regexp -line {^foreach code 0 1 2 .* 31 32$} $deck] [regexp -line {^set num_threads=1$} $deck] \
            [regexp -line {^\.csparam lsb=18\.19p$} $deck]
    } -result {33 0 2 32 1 1 1}

    # C V^2 COMPARISON
    # Four nodes of 30, 4, 2 and 6 fF at rest and 26, 4, 2 and 6 fF
    # evaluated. The first two toggle once each way, the third not at all and
    # the fourth twice. C is 28 + 4 = 32 fF, and at 1.8 V that is
    # 32 x 3.24 = 103.68 fJ.
    proc nodes_results {args} {
        set common {}
        set point {energy_fj 121.0}
        foreach number {1 2 3 4} rest {30 4 2 6} evaluated {26 4 2 6} edges {1 1 0 2} {
            dict set common node_${number}_rest_ff $rest
            dict set common node_${number}_evaluated_ff $evaluated
            dict set point node_${number}_rises $edges
            dict set point node_${number}_falls $edges
        }
        return [dict create common $common points [list [dict merge $point $args]]]
    }

    test encoder-7.1 {the C V^2 sum takes the nodes that toggle once each way} -body {
        variable corner
        set comparison [apart::encoder::compare $corner [nodes_results] {hb5 a b c} 120.0]
        list [dict get $comparison toggled] [dict get $comparison others] [lmap key {sum_ff predicted_fj ratio probed_fj} {
            format %.4f [dict get $comparison $key]
        }]
    } -result {{{hb5 28.0} {a 4.0}} c {32.0000 103.6800 1.1574 121.0000}}

    test encoder-7.2 {a comparison in which no net toggles fails} -body {
        variable corner
        apart::encoder::compare $corner [nodes_results node_1_falls 0 node_2_rises 0] {hb5 a b c} 120.0
    } -returnCodes error -result {tt_27C: no net toggles once up and once down in the comparison run}

    proc compared {ratio} {
        set comparison [dict create toggled {{hb5 28.0} {a 4.0}} others {b c} sum_ff 32.0 predicted_fj 103.68 \
            measured_fj [expr {103.68 * $ratio}] ratio $ratio probed_fj 103.0]
        set path [file join [apart_test::folder compared] encoder.md]
        apart::encoder::write_report $path [dict create command "encoder by hand" netlist {a.spice} gates {b.spice} \
            step 20p summaries [dict create tt_27C [summary 250.0]] comparison $comparison problems {} loading 1]
        set text [viewFile $path]
        regexp -line {^\| 32\.00 \| 103\.7 \| [0-9.]+ \| ([0-9.]+) \| (yes|miss) \|$} $text -> printed verdict
        set others [regexp -line {^2 nets toggle once each way\. `b` and `c` cross half the supply but not once each way and are left out\.$} $text]
        return [list $printed $verdict $others]
    }

    test encoder-7.3 {a ratio just past 20 % from 1 is a miss and one just inside is not} -body {
        list [compared 1.201] [compared 1.199] [compared 0.799] [compared 0.801]
    } -result {{1.201 miss 1} {1.199 yes 1} {0.799 miss 1} {0.801 yes 1}}

    # COMMAND
    test encoder-8.1 {an option the encoder command does not take fails} -body {
        apart::encoder::main {--corner tt_27C}
    } -returnCodes error -match glob -result {encoder takes --corners, *, not '--corner'}

    test encoder-8.2 {a corner outside the locked limits fails before any run} -body {
        apart::encoder::main {--corners nokit_27C --netlist cells/tdc_encoder.spice --gates cells/nand3.spice}
    } -returnCodes error -match glob -result {corner nokit_27C is not in the locked limits*}
}

apart_test::finish
