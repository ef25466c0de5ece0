set leafname $env(LEAF)
set folder $env(FOLDER)
set here [file dirname [file normalize [info script]]]

proc variant {name family args} {
    global variants
    set variants($name) [dict create family $family {*}$args]
}

# Magic stays at its prompt after a script error, so every error exits here.
if {[catch {
    source [file join $here .. .. cells variants.tcl]
    if {![info exists variants($leafname)]} {
        error "no variant $leafname in cells/variants.tcl"
    }
    set parameters $variants($leafname)
    switch -- [dict get $parameters family] {
        freeze_buffer {
            source [file join $here freeze_buffer.tcl]
            leaf::freeze_buffer $leafname [dict get $parameters fingers] [dict get $parameters footer] \
                $unit(forward,[dict get $parameters forward])
        }
        fast_buffer {
            source [file join $here fast_buffer.tcl]
            set kind [dict get $parameters unit]
            leaf::fast_buffer $leafname [dict get $parameters fingers] $unit(fast_first_n,$kind) $unit(fast_second_p,$kind)
        }
        isolation_inverter {
            source [file join $here inverter.tcl]
            # f_in passes on to the latch, so its track spans the whole leaf
            leaf::inverter $leafname [dict get $parameters fingers] f_in a t4 "" fz t3
        }
        tap_inverter {
            source [file join $here inverter.tcl]
            leaf::inverter $leafname 1 s_out b t1 0.46 qb t2
        }
        regeneration_latch {
            source [file join $here regeneration_latch.tcl]
            leaf::regeneration_latch $leafname
        }
        keeper_pulldown {
            source [file join $here keeper_pulldown.tcl]
            leaf::keeper_pulldown $leafname [dict get $parameters weak]
        }
        default {
            error "$leafname: unknown family [dict get $parameters family]"
        }
    }
    leaf::finish $folder
} message]} {
    puts stderr "$leafname: $message"
    exit 1
}
exit 0
