source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval apart_test::attribute {
    namespace import ::tcltest::*

    # HAND NETLIST
    # Stage 1 of a tile: the freeze PMOS, the input NMOS in two fingers with
    # their footers, the forward inverter and the fast buffer's second
    # inverter. Every device takes one role.
    variable netlist {* hand tile
.subckt tdc_hand s0 f0 s1 f1 s2 f2 vdd vss
X0 sm1 s1 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.12 pd=1.4 as=0.13 ps=1.5 w=0.42 l=0.15
X1 sm1 s1 stack_a vss sky130_fd_pr__nfet_01v8 ad=0.06 pd=0.7 as=0.09 ps=0.9 w=0.42 l=0.15
X2 stack_b s1 sm1 vss sky130_fd_pr__nfet_01v8 ad=0.09 pd=0.9 as=0.06 ps=0.7 w=0.42 l=0.15
X3 stack_a fz1 vss vss sky130_fd_pr__nfet_01v8 ad=0.09 pd=0.9 as=0.16 ps=1.8 w=0.6 l=0.15
X4 vss fz1 stack_b vss sky130_fd_pr__nfet_01v8 ad=0.16 pd=1.8 as=0.09 ps=0.9 w=0.6 l=0.15
X5 s2 sm1 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.36 pd=3.1 as=0.37 ps=3.1 w=1.26 l=0.225
X6 s2 sm1 vss vss sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.5 as=0.14 ps=1.5 w=0.42 l=0.15
X7 f2 xfast1_fm vdd vdd sky130_fd_pr__pfet_01v8 ad=0.36 pd=3.1 as=0.23 ps=1.7
+ w=1.26 l=0.225
Cw0 sm1 vss 4.2e-16
Cw1 s2 sm1 2.0e-16
Cw2 s2 vdd 1.3e-15
Cw3 sm1 sm1 5e-16
.ends tdc_hand
}

    # W and L of each device line, by instance
    proc sizes {text} {
        set sizes {}
        foreach line [apart::ngspice::logical_lines $text] {
            if {[regexp {^(X\d+) .* w=(\S+) l=(\S+)} $line -> name w l]} {
                lappend sizes [list $name $w $l]
            }
        }
        return $sizes
    }

    # DOUBLED DEVICE
    test attribute-1.1 {doubling the input NMOS changes W and L of both its fingers and nothing else} -body {
        variable netlist
        lassign [apart::attribute::double $netlist input_nmos] text changed
        set kept [expr {[lsearch -all -inline -not -regexp [split $text \n] {^X}]
            eq [lsearch -all -inline -not -regexp [apart::ngspice::logical_lines $netlist] {^X}]}]
        list $changed $kept [lmap one [sizes $netlist] other [sizes $text] {
            if {$one eq $other} continue
            list $one $other
        }]
    } -result {{x1 x2} 1 {{{X1 0.42 0.15} {X1 0.84 0.3}} {{X2 0.42 0.15} {X2 0.84 0.3}}}}

    test attribute-1.2 {doubling a device on a continued line doubles W and L there} -body {
        variable netlist
        lassign [apart::attribute::double $netlist fast_second_pmos] text changed
        list $changed [lsearch -inline -regexp [split $text \n] {^X7 }]
    } -result {x7 {X7 f2 xfast1_fm vdd vdd sky130_fd_pr__pfet_01v8 ad=0.36 pd=3.1 as=0.23 ps=1.7 w=2.52 l=0.45}}

    test attribute-1.3 {doubling the footer leaves the input NMOS, whose source it shares, alone} -body {
        variable netlist
        lassign [apart::attribute::double $netlist footer] text changed
        list $changed [lsearch -all -inline -regexp [split $text \n] {w=0\.84|w=1\.2 }]
    } -result {{x3 x4} {{X3 stack_a fz1 vss vss sky130_fd_pr__nfet_01v8 ad=0.09 pd=0.9 as=0.16 ps=1.8 w=1.2 l=0.3} {X4 vss fz1 stack_b vss sky130_fd_pr__nfet_01v8 ad=0.16 pd=1.8 as=0.09 ps=0.9 w=1.2 l=0.3}}}

    test attribute-1.4 {doubling a role that no device of the netlist takes fails} -body {
        variable netlist
        apart::attribute::double $netlist keeper_nmos
    } -returnCodes error -result {no device of the netlist takes the role keeper_nmos}

    test attribute-1.5 {doubling a role that does not exist fails} -body {
        variable netlist
        apart::attribute::double $netlist keeper
    } -returnCodes error -match glob -result {no device role 'keeper': the roles are freeze_pmos, input_nmos, *}

    test attribute-1.6 {a device that takes no role stops the edit} -body {
        variable netlist
        apart::attribute::double [string map {{X6 s2 sm1 vss} {X6 s2 sm1 weak1}} $netlist] input_nmos
    } -returnCodes error -result {device x6 (s2 sm1 weak1) takes no role of the stage}

    test attribute-1.7 {a device without its L fails} -body {
        variable netlist
        apart::attribute::double [string map {{w=0.42 l=0.15
X2} {w=0.42
X2}} $netlist] input_nmos
    } -returnCodes error -result {device x1 gives no single l}

    test attribute-1.8 {every device of the extracted pair tile takes one role, 24 a stage} -body {
        set name tdc_stage3_pair_2_long_footer_0p60_fast_1_long
        set path [file join $apart_test::root build extracted $name.spice]
        if {![file isfile $path]} {
            cd $apart_test::root
            apart::characterise::extract [list [dict create name $name]]
        }
        set known [apart::attribute::identify [apart::attribute::devices \
            [apart::ngspice::logical_lines [apart::attribute::read_text $path]]]]
        lmap stage {0 1 2} {llength [lsearch -all -exact -index 1 [lmap one $known {list [dict get $one role] [dict get $one stage]}] $stage]}
    } -result {24 24 24}

    # SENSED NETLIST AND WIRING
    test attribute-2.1 {each terminal on a node moves behind a 0 V source of its own} -body {
        variable netlist
        lassign [apart::attribute::sense $netlist {sm1}] text terminals
        set lines [split $text \n]
        list [lrange [lsearch -inline -regexp $lines {^X0 }] 0 2] [lrange [lsearch -inline -regexp $lines {^X5 }] 0 2] \
            [lsearch -all -inline -regexp $lines {^Vsense}] \
            [lmap one $terminals {list [dict get $one instance] [dict get $one terminal] [dict get $one role]}]
    } -result {{X0 sense_x0_d s1} {X5 s2 sense_x5_g} {{Vsense_x0_d sm1 sense_x0_d 0} {Vsense_x1_d sm1 sense_x1_d 0} {Vsense_x2_s sm1 sense_x2_s 0} {Vsense_x5_g sm1 sense_x5_g 0} {Vsense_x6_g sm1 sense_x6_g 0}} {{x0 d freeze_pmos} {x1 d input_nmos} {x2 s input_nmos} {x5 g forward_pmos} {x6 g forward_nmos}}}

    test attribute-2.2 {the wiring of a node adds its capacitors at either end, and a node's capacitor to itself adds nothing} -body {
        variable netlist
        lmap {node value} [apart::attribute::wiring $netlist {sm1 s2 fb1}] {list $node [format %.3f $value]}
    } -result {{sm1 0.620} {s2 1.500} {fb1 0.000}}

    test attribute-2.3 {a capacitor whose value is not a number fails} -body {
        variable netlist
        apart::attribute::wiring [string map {4.2e-16 4.2f} $netlist] {sm1}
    } -returnCodes error -result {capacitor Cw0 gives '4.2f', which is not a number}

    # SPLIT OF A NODE
    # sm1 by hand, each figure at rest and passed: the forward PMOS's gate
    # 1.0 and 1.2 (rising edge), the forward NMOS's gate 0.4 and 0.6, the
    # freeze PMOS's drain 0.5 and 0.7 of which junction 0.2 and 0.4, and 2.0
    # of wiring. The means are 1.1, 0.5, 0.3, 0.3 and 2.0, so 4.2 in all.
    variable terminals {
        {node sm1 instance x5 terminal g role forward_pmos}
        {node sm1 instance x6 terminal g role forward_nmos}
        {node sm1 instance x0 terminal d role freeze_pmos}
        {node s2 instance x6 terminal d role forward_nmos}
    }
    variable results {
        sm1_rest_ff 4.0 sm1_passed_ff 4.3
        t_sm1_rest_x5_g 1.0 t_sm1_passed_x5_g 1.2
        t_sm1_rest_x6_g 0.4 t_sm1_passed_x6_g 0.6
        t_sm1_rest_x0_d 0.5 t_sm1_passed_x0_d 0.7
        j_sm1_rest_x0_d 0.2 j_sm1_passed_x0_d 0.4
    }

    proc rounded {split} {
        return [lmap {key value} $split {list $key [format %.3f $value]}]
    }

    test attribute-3.1 {the split of a node adds up to its parts} -body {
        variable terminals
        variable results
        rounded [apart::attribute::split_node sm1 $terminals $results 2.0]
    } -result {{rising 1.100} {other 0.500} {junction 0.300} {overlap 0.300} {wiring 2.000} {sum 4.200} {probe 4.150}}

    test attribute-3.2 {a gate of a device without a measured rising edge counts as another gate} -body {
        variable terminals
        variable results
        rounded [apart::attribute::split_node sm1 [string map {forward_pmos keeper_pmos} $terminals] $results 2.0]
    } -result {{rising 0.000} {other 1.600} {junction 0.300} {overlap 0.300} {wiring 2.000} {sum 4.200} {probe 4.150}}

    test attribute-3.3 {a missing terminal current fails} -body {
        variable terminals
        variable results
        apart::attribute::split_node sm1 $terminals [dict remove $results t_sm1_passed_x6_g] 2.0
    } -returnCodes error -result {no t_sm1_passed_x6_g in the attribution run's results}

    test attribute-3.4 {a missing junction fails} -body {
        variable terminals
        variable results
        apart::attribute::split_node sm1 $terminals [dict remove $results j_sm1_rest_x0_d] 2.0
    } -returnCodes error -result {no j_sm1_rest_x0_d in the attribution run's results}

    test attribute-3.5 {a missing probe total fails} -body {
        variable terminals
        variable results
        apart::attribute::split_node sm1 $terminals [dict remove $results sm1_passed_ff] 2.0
    } -returnCodes error -result {no sm1_passed_ff in the attribution run's results}

    test attribute-3.6 {a garbled value fails} -body {
        variable terminals
        variable results
        apart::attribute::split_node sm1 $terminals [dict replace $results t_sm1_rest_x5_g 1.O] 2.0
    } -returnCodes error -result {t_sm1_rest_x5_g is '1.O', which is not a number}

    test attribute-3.7 {a sum just past 10 % from the node table on either side is a miss, just inside is not} -body {
        list [apart::attribute::miss 11.01 10.0] [apart::attribute::miss 10.99 10.0] \
            [apart::attribute::miss 8.99 10.0] [apart::attribute::miss 9.01 10.0]
    } -result {1 0 1 0}

    test attribute-3.8 {a node table figure that is not a positive number fails} -body {
        apart::attribute::miss 5.0 0.0
    } -returnCodes error -result {the node table's figure '0.0' is not a positive number}

    test attribute-3.9 {a node that the table lacks fails} -body {
        apart::attribute::table_ff [list {tile tdc_hand corner tt_27C line slow node sm1 node_ff 5.0}] \
            tdc_hand tt_27C s2
    } -returnCodes error -result {the node table holds 0 rows of s2 of tdc_hand at tt_27C, not 1}

    # MISMATCH
    proc row {copy line mean sigma} {
        return [dict create copy $copy line $line mean_ps $mean sigma_ps $sigma]
    }

    variable spread [list \
        [row unmodified slow 160.0 5.6] [row unmodified fast 160.0 3.4] \
        [row input_nmos slow 180.0 4.2] [row input_nmos fast 160.0 3.4] \
        [row footer slow 170.0 5.1] [row footer fast 160.0 3.4] \
        [row fast_first_nmos slow 160.0 5.6] [row fast_first_nmos fast 150.0 2.0]]

    test attribute-4.1 {each copy's change against the unmodified tile, in ps, as a share and against the mean} -body {
        variable spread
        set row [lindex [apart::attribute::against_reference $spread] 2]
        lmap key {change_ps change_share sigma_share share_change} {format %.4f [dict get $row $key]}
    } -result {-1.4000 -0.2500 0.0233 -0.3333}

    test attribute-4.2 {without the unmodified tile there is nothing to compare with} -body {
        variable spread
        apart::attribute::against_reference [lrange $spread 2 end]
    } -returnCodes error -result {no run of the unmodified tile on the slow line to compare with}

    test attribute-4.3 {the device that cuts a line's sigma most is picked in either order} -body {
        variable spread
        set rows [apart::attribute::against_reference $spread]
        set reversed [lreverse $rows]
        lmap order [list $rows $reversed] {
            lassign [apart::attribute::strongest $order slow {input_nmos footer}] copy change
            list $copy [format %.3f $change]
        }
    } -result {{input_nmos -1.400} {input_nmos -1.400}}

    test attribute-4.4 {the pick takes the smaller cut when the larger one is the other order's} -body {
        variable spread
        set swapped [lmap row $spread {
            if {[dict get $row line] eq "slow" && [dict get $row copy] eq "input_nmos"} {
                dict set row sigma_ps 5.3
            }
            set row
        }]
        set rows [apart::attribute::against_reference $swapped]
        list [lindex [apart::attribute::strongest $rows slow {input_nmos footer}] 0] \
            [lindex [apart::attribute::strongest [lreverse $rows] slow {input_nmos footer}] 0]
    } -result {footer footer}

    test attribute-4.5 {the pick looks only at the given copies} -body {
        variable spread
        set rows [apart::attribute::against_reference $spread]
        lindex [apart::attribute::strongest $rows fast {input_nmos footer}] 0
    } -result {input_nmos}

    test attribute-4.6 {the pick against the mean delay goes by the change of the share, in either order} -body {
        variable spread
        set rows [apart::attribute::against_reference [lmap row $spread {
            if {[dict get $row line] eq "slow" && [dict get $row copy] eq "footer"} {
                dict set row mean_ps 250.0
            }
            set row
        }]]
        lmap order [list $rows [lreverse $rows]] {
            list [lindex [apart::attribute::strongest $order slow {input_nmos footer}] 0] \
                [lindex [apart::attribute::strongest $order slow {input_nmos footer} share_change] 0]
        }
    } -result {{input_nmos footer} {input_nmos footer}}

    test attribute-4.7 {a pick by another figure fails} -body {
        variable spread
        apart::attribute::strongest [apart::attribute::against_reference $spread] slow {footer} sigma_ps
    } -returnCodes error -result {a pick goes by change_ps or share_change, not 'sigma_ps'}

    test attribute-4.8 {a pick with no copy on the line fails} -body {
        variable spread
        apart::attribute::strongest [apart::attribute::against_reference $spread] fast {keeper_nmos}
    } -returnCodes error -result {no copy of keeper_nmos on the fast line}

    test attribute-5.1 {an option value other than yes or no fails} -body {
        apart::attribute::main {--energy maybe}
    } -returnCodes error -result {attribute: --energy takes yes or no}

    test attribute-5.2 {a device that no copy doubles fails} -body {
        apart::attribute::main {--devices keeper_pulldown}
    } -returnCodes error -match glob -result {attribute: --devices takes all or some of freeze_pmos, *, not 'keeper_pulldown'}
}

apart_test::finish
