namespace eval encoder {
    variable stages 32
    variable bits 6

    # PAD ORDER
    # The lines of each first-level row on pads a to d, and the groups of each
    # bit on the pads of its NOR, counted from the lowest row. The floorplan in
    # layout/encoder.tcl chose them, and the gates of one row share the order.
    variable pads {
        4 {7 5 1 3}
        5 {2 3 7 6}
        6 {4 7 5 6}
        10 {11 8 9 10}
        12 {15 9 13 11}
        13 {11 15 10 14}
        14 {12 13 14 15}
        18 {16 19 17 18}
        20 {17 21 23 19}
        21 {19 18 23 22}
        22 {22 20 21 23}
        26 {26 24 25 27}
        28 {25 27 31 29}
        29 {26 30 31 27}
        30 {28 29 30 31}
    }
    variable bit_pads {
        0 {2 1 0 3}
        1 {3 0 2 1}
        2 {3 0 1 2}
        3 {3 0 2 1}
        4 {0 2 1 3}
    }
}

# CODE TREES
# At most one boundary line falls in a conversion, so each code bit below
# the top one is a static OR of the sixteen lines whose code has that bit
# set. They are taken four at a time in code order, and each group stands in
# the row nearest the mean of its four codes.
proc encoder::groups {} {
    variable stages
    variable bits
    set list {}
    for {set bit 0} {$bit < $bits - 1} {incr bit} {
        set members {}
        for {set k 1} {$k < $stages} {incr k} {
            if {$k & (1 << $bit)} {
                lappend members $k
            }
        }
        foreach {a b c d} $members {
            set row [expr {int(round(($a + $b + $c + $d) / 4.0))}]
            lappend list [list $bit $row [list $a $b $c $d]]
        }
    }
    return $list
}

# First-level NAND4s: name, row and input lines in pad order. The output net
# carries the gate's name.
proc encoder::gates {} {
    variable pads
    set list {}
    set count {}
    foreach group [groups] {
        lassign $group bit row members
        set order [dict get $pads $row]
        if {[lsort -integer $order] ne [lsort -integer $members]} {
            error "row $row takes lines $order, not those of its group ($members)"
        }
        set index [expr {[dict exists $count $bit] ? [dict get $count $bit] : 0}]
        dict set count $bit [expr {$index + 1}]
        lappend list [list group${bit}_$index $row [lmap k $order {string cat hb $k}]]
    }
    return $list
}

# Group outputs of a bit in the pad order of its NOR4
proc encoder::bit_inputs {bit} {
    variable bit_pads
    set order [dict get $bit_pads $bit]
    if {[lsort -integer $order] ne {0 1 2 3}} {
        error "bit $bit takes groups $order, not 0 to 3"
    }
    return [lmap index $order {string cat group${bit}_ $index}]
}

proc encoder::ports {} {
    variable stages
    variable bits
    set ports {}
    for {set k 1} {$k < $stages} {incr k} {
        lappend ports hb$k
    }
    lappend ports s$stages done
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend ports code$bit
    }
    return [concat $ports vdd vss]
}

# SCHEMATIC
# A bit's NOR4 pulls code<bit>_low down when any of its groups rises, and
# its inverter drives the code bit.

proc encoder::netlist {} {
    variable stages
    variable bits
    set text ".subckt tdc_encoder [ports]\n"
    foreach gate [gates] {
        lassign $gate name row inputs
        append text "x$name [join $inputs] $name vdd vss nand4\n"
    }
    for {set bit 0} {$bit < $bits - 1} {incr bit} {
        append text "xbit$bit [join [bit_inputs $bit]] code${bit}_low vdd vss nor4\n"
        append text "xcode$bit code${bit}_low code$bit vdd vss code_inverter\n"
    }
    set top [expr {$bits - 1}]
    # code 32 has no stage gate, so the end gate makes its line
    append text "xend s$stages done hb$stages vdd vss end_gate\n"
    append text "xcode$top hb$stages code$top vdd vss code_inverter\n"
    return "$text.ends\n"
}
