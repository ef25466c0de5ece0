# Each mux's select is a thermometer bit taken straight from its tap, so no
# select waits for a code bit above it. Only at full scale do the lower bits
# rise and fall back, until code5 forces them low. The mux of a select stands
# in that select's row, which keeps every data wire within the rows of its own
# group.

namespace eval encoder {
    variable rows 32
}

# MUX TREE
# One row, lower, upper and out for each 2:1 mux. Bit 0 takes the even bits,
# bit 1 every fourth from 1, bit 2 every eighth from 3 and bit 3 bits 7 and
# 23. The selects are the odd bits between the data, 15 at the root.
proc encoder::muxes {} {
    set list {}
    for {set m 0} {$m < 8} {incr m} {
        lappend list [list [expr {4 * $m + 1}] qb[expr {4 * $m}] qb[expr {4 * $m + 2}] bit0_level1_$m]
    }
    for {set p 0} {$p < 4} {incr p} {
        set row [expr {8 * $p + 3}]
        lappend list [list $row bit0_level1_[expr {2 * $p}] bit0_level1_[expr {2 * $p + 1}] bit0_level2_$p]
        lappend list [list $row qb[expr {8 * $p + 1}] qb[expr {8 * $p + 5}] bit1_level1_$p]
    }
    for {set r 0} {$r < 2} {incr r} {
        set row [expr {16 * $r + 7}]
        lappend list [list $row bit0_level2_[expr {2 * $r}] bit0_level2_[expr {2 * $r + 1}] bit0_level3_$r]
        lappend list [list $row bit1_level1_[expr {2 * $r}] bit1_level1_[expr {2 * $r + 1}] bit1_level2_$r]
        lappend list [list $row qb[expr {16 * $r + 3}] qb[expr {16 * $r + 11}] bit2_level1_$r]
    }
    lappend list {15 bit0_level3_0 bit0_level3_1 tree0}
    lappend list {15 bit1_level2_0 bit1_level2_1 tree1}
    lappend list {15 bit2_level1_0 bit2_level1_1 tree2}
    lappend list {15 qb7 qb23 tree3}
    return $list
}

# Rows whose thermometer bit selects a mux, each with its select inverter
proc encoder::select_rows {} {
    set list {}
    foreach mux [muxes] {
        set row [lindex $mux 0]
        if {$row ni $list} {
            lappend list $row
        }
    }
    return [lsort -integer $list]
}

# Tree outputs are low for a set bit. code5 is the last thermometer bit and
# forces the lower bits to 0 at full scale.
proc encoder::outputs {} {
    return {code0 tree0 code1 tree1 code2 tree2 code3 tree3 code4 qb15}
}

proc encoder::ports {} {
    variable rows
    set ports {}
    for {set i 0} {$i < $rows} {incr i} {
        lappend ports qb$i
    }
    return [concat $ports start done en code0 code1 code2 code3 code4 code5 vdd vss]
}

# SCHEMATIC

proc encoder::netlist {} {
    set text ".subckt tdc_encoder [ports]\n"
    foreach row [select_rows] {
        append text "xselect$row qb$row q$row vdd vss select_inverter\n"
    }
    append text "xselect31 qb31 code5 vdd vss select_inverter\n"
    foreach mux [muxes] {
        lassign $mux row lower upper out
        append text "xmux_$out $lower $upper q$row qb$row $out vdd vss transmission_mux\n"
    }
    foreach {code tree} [outputs] {
        append text "x$code $tree code5 $code vdd vss code_nor\n"
    }
    append text "xenable start done enb vdd vss enable_nand\n"
    append text "xdriver enb en vdd vss enable_driver\n"
    return "$text.ends\n"
}
