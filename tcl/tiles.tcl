namespace eval apart::tiles {
    # leaves of tdc_stage3, as the tiler draws it
    variable reference tdc_stage3
    variable defaults {slow freeze_buffer_1 fast fast_buffer_1 isolation isolation_inverter_1 pulldown keeper_pulldown_1}

    # The isolation inverter loads the stop line, and the keeper pull-down
    # sits in the start line's latch.
    variable line_of_leaf {slow slow fast fast isolation fast pulldown slow}
}

# Every tile of layout/pairs, after tdc_stage3, with the lines it
# characterises: those whose leaves differ from tdc_stage3's, or both for
# tdc_stage3 itself.
proc apart::tiles::read {pairs} {
    variable reference
    variable defaults
    variable line_of_leaf

    if {![file isfile $pairs]} {
        error "pairs file $pairs is missing"
    }
    set handle [open $pairs]
    set text [::read $handle]
    close $handle

    set tiles [list [dict merge [dict create name $reference lines {slow fast}] $defaults]]
    set names [list $reference]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 5} {
            error "$pairs line $number: a tile takes five fields (tile slow fast isolation pull-down), not [llength $fields]"
        }
        lassign $fields name slow fast isolation pulldown
        if {$name in $names} {
            error "$pairs line $number: tile $name is listed twice"
        }
        lappend names $name

        set tile [dict create name $name slow $slow fast $fast isolation $isolation pulldown $pulldown]
        set lines {}
        dict for {leaf variant} $defaults {
            if {[dict get $tile $leaf] ne $variant && [dict get $line_of_leaf $leaf] ni $lines} {
                lappend lines [dict get $line_of_leaf $leaf]
            }
        }
        if {![llength $lines]} {
            error "$pairs line $number: tile $name has the leaves of $reference"
        }
        dict set tile lines [lsort $lines]
        lappend tiles $tile
    }
    return $tiles
}

proc apart::tiles::choose {tiles names} {
    if {![llength $names]} {
        return $tiles
    }
    set chosen {}
    foreach name $names {
        set index [lsearch -exact [lmap tile $tiles {dict get $tile name}] $name]
        if {$index < 0} {
            error "tile $name is neither $apart::tiles::reference nor listed in layout/pairs"
        }
        lappend chosen [lindex $tiles $index]
    }
    return $chosen
}

# The tile that holds a pair of line variants beside the default isolation
# and pull-down leaves, tdc_stage3 itself for the default pair.
proc apart::tiles::pair {tiles slow fast} {
    variable defaults
    set wanted [dict merge $defaults [dict create slow $slow fast $fast]]
    foreach tile $tiles {
        set same 1
        dict for {leaf variant} $wanted {
            if {[dict get $tile $leaf] ne $variant} {
                set same 0
                break
            }
        }
        if {$same} {
            return $tile
        }
    }
    error "no tile of layout/pairs holds the pair $slow with $fast beside the default isolation and pull-down leaves:\
        add its tile to layout/pairs and draw it with make pairs"
}
