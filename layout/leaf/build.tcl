set leafname $env(LEAF)
set folder $env(FOLDER)
set here [file dirname [file normalize [info script]]]

proc variant {name family args} {
    global variants
    set variants($name) [dict create family $family {*}$args]
}

# Magic stays at its prompt after a script error, so every error exits here.
if {[catch {
    source [expr {[info exists env(VARIANTS)] ? $env(VARIANTS) : [file join $here .. .. cells variants.tcl]}]
    if {![info exists variants($leafname)]} {
        error "no variant $leafname in cells/variants.tcl"
    }
    set parameters $variants($leafname)
    set family [dict get $parameters family]
    set scripts {freeze_buffer freeze_buffer.tcl fast_buffer fast_buffer.tcl
        isolation_inverter inverter.tcl
        regeneration_latch regeneration_latch.tcl keeper_pulldown keeper_pulldown.tcl
        code_inverter inverter.tcl end_gate nand.tcl nand_gate logic_gate.tcl nor_gate logic_gate.tcl}
    if {![dict exists $scripts $family]} {
        error "unknown family $family"
    }
    set script [dict get $scripts $family]
    source [file join $here $script]
    switch -- $family {
        freeze_buffer {
            set input [expr {[dict exists $parameters input] ? [dict get $parameters input] : $unit(input,minimum)}]
            set pullup [expr {[dict exists $parameters pullup] ? [dict get $parameters pullup] : $unit(pullup,minimum)}]
            set count [expr {[dict exists $parameters pullup_fingers] ? [dict get $parameters pullup_fingers] : 1}]
            set fingers [dict get $parameters fingers]
            set footers [expr {[dict exists $parameters footers] ? [dict get $parameters footers] : $fingers}]
            leaf::freeze_buffer $leafname $fingers [dict get $parameters footer] \
                $unit(forward,[dict get $parameters forward]) $input $pullup $count $footers
        }
        fast_buffer {
            set kind [dict get $parameters unit]
            set firstp [expr {[dict exists $parameters first_p] ? [dict get $parameters first_p] : $unit(fast_first_p,$kind)}]
            set secondn [expr {[dict exists $parameters second_n] ? [dict get $parameters second_n] : $unit(fast_second_n,$kind)}]
            leaf::fast_buffer $leafname [dict get $parameters fingers] $firstp $unit(fast_first_n,$kind) \
                $unit(fast_second_p,$kind) $secondn
        }
        isolation_inverter {
            # f_in passes on to the latch, so its track spans the whole leaf
            leaf::inverter $leafname [dict get $parameters fingers] f_in a t4 "" fz t3
        }
        regeneration_latch {
            leaf::regeneration_latch $leafname
        }
        keeper_pulldown {
            leaf::keeper_pulldown $leafname [dict get $parameters weak]
        }
        code_inverter {
            leaf::code_inverter $leafname
        }
        end_gate {
            leaf::end_gate $leafname
        }
        nand_gate {
            leaf::logic_gate $leafname nand [dict get $parameters inputs]
        }
        nor_gate {
            leaf::logic_gate $leafname nor [dict get $parameters inputs]
        }
    }
    leaf::finish $folder $script
} message]} {
    puts stderr "$leafname: $message"
    exit 1
}
exit 0
