#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]
set folder [expr {$argc > 0 ? [lindex $argv 0] : $here}]
set order {}

proc variant {name family args} {
    global order parameters
    lappend order $name
    set parameters($name) [dict create family $family {*}$args]
}
source [expr {[info exists env(VARIANTS)] ? $env(VARIANTS) : [file join $here variants.tcl]}]

# DEVICES

proc fet {name drain gate source body kind size} {
    lassign $size w l
    return [format "%s %s %s %s %s sky130_fd_pr__%s_01v8 w=%g l=%g\n" $name $drain $gate $source $body $kind $w $l]
}

# device names take a finger letter only when there is more than one finger
proc fingers {count} {
    if {$count == 1} {
        return {""}
    }
    return [lrange {A B C D E F} 0 [expr {$count - 1}]]
}

# FAMILIES

proc freeze_buffer {p} {
    global unit
    set input [expr {[dict exists $p input] ? [dict get $p input] : $unit(input,minimum)}]
    set pullup [expr {[dict exists $p pullup] ? [dict get $p pullup] : $unit(pullup,minimum)}]
    set pullupfingers [expr {[dict exists $p pullup_fingers] ? [dict get $p pullup_fingers] : 1}]
    lassign $pullup pullupw pullupl
    set text "* freeze inverter, pull-down starved by the footer\n"
    foreach letter [fingers $pullupfingers] {
        append text [fet XPF$letter sm s_in vdd vdd pfet [list [expr {$pullupw / $pullupfingers}] $pullupl]]
    }
    set count [dict get $p fingers]
    set footers [expr {[dict exists $p footers] ? [dict get $p footers] : $count}]
    if {$footers == $count} {
        foreach letter [fingers $count] {
            set stack [expr {$letter eq "" ? "stack" : "stack_[string tolower $letter]"}]
            append text [fet XNI$letter sm s_in $stack vss nfet $input]
            append text [fet XNF$letter $stack fz vss vss nfet [dict get $p footer]]
        }
    } elseif {$footers == 1} {
        # one footer under the joined stack node
        foreach letter [fingers $count] {
            append text [fet XNI$letter sm s_in stack vss nfet $input]
        }
        append text [fet XNF stack fz vss vss nfet [dict get $p footer]]
    } else {
        error "a freeze buffer takes one footer for each stack or one for all, not $footers for $count stacks"
    }
    append text "\n* forward inverter\n"
    append text [fet XPO s_out sm vdd vdd pfet $unit(forward,[dict get $p forward])]
    append text [fet XNO s_out sm vss vss nfet {0.42 0.15}]
    return [list "s_in fz sm s_out vdd vss" $text]
}

proc fast_buffer {p} {
    global unit
    set kind [dict get $p unit]
    set firstp [expr {[dict exists $p first_p] ? [dict get $p first_p] : $unit(fast_first_p,$kind)}]
    set secondn [expr {[dict exists $p second_n] ? [dict get $p second_n] : $unit(fast_second_n,$kind)}]
    set letters [fingers [dict get $p fingers]]
    set text ""
    foreach letter $letters {append text [fet XP1$letter fm f_in vdd vdd pfet $firstp]}
    foreach letter $letters {append text [fet XN1$letter fm f_in vss vss nfet $unit(fast_first_n,$kind)]}
    foreach letter $letters {append text [fet XP2$letter f_out fm vdd vdd pfet $unit(fast_second_p,$kind)]}
    foreach letter $letters {append text [fet XN2$letter f_out fm vss vss nfet $secondn]}
    return [list "f_in f_out vdd vss" $text]
}

proc isolation_inverter {p} {
    set letters [fingers [dict get $p fingers]]
    set text ""
    foreach letter $letters {append text [fet XP$letter fz f_in vdd vdd pfet {0.42 0.15}]}
    foreach letter $letters {append text [fet XN$letter fz f_in vss vss nfet {0.42 0.15}]}
    return [list "f_in fz vdd vss" $text]
}

proc regeneration_latch {p} {
    set text "* keeper, its pull-down weakened by a keeper_pulldown leaf on weak\n"
    append text [fet XKP fb s_out vdd vdd pfet {0.42 0.15}]
    append text [fet XKN fb s_out weak vss nfet {0.42 0.15}]
    append text "\n* transmission gate, closed once the stop has arrived\n"
    append text [fet XTN sm f_in fb vss nfet {0.42 0.15}]
    append text [fet XTP sm fz fb vdd pfet {0.42 0.15}]
    return [list "s_out f_in fz sm weak fb vdd vss" $text]
}

proc keeper_pulldown {p} {
    return [list "weak vdd vss" [fet XKW weak vdd vss vss nfet [dict get $p weak]]]
}

# A minimum NAND2. The top input sits next to the output, so the bottom
# input drives its NMOS as an inverter's would. Each device is named by the
# first letter of its input.
proc nand2 {bottom top output} {
    set low [string toupper [string index $bottom 0]]
    set high [string toupper [string index $top 0]]
    set text [fet XP$low $output $bottom vdd vdd pfet {0.42 0.15}]
    append text [fet XP$high $output $top vdd vdd pfet {0.42 0.15}]
    append text [fet XN$high $output $top stack vss nfet {0.42 0.15}]
    append text [fet XN$low stack $bottom vss vss nfet {0.42 0.15}]
    return [list "$bottom $top $output vdd vss" $text]
}

# ENCODER GATES

proc code_inverter {p} {
    set text [fet XP y a vdd vdd pfet {0.42 0.15}]
    append text [fet XN y a vss vss nfet {0.42 0.15}]
    return [list "a y vdd vss" $text]
}

# done sits next to the output, so s_out keeps the load of an inverter
proc end_gate {p} {
    return [nand2 s_out done hb]
}

# ONE-HOT ENCODER GATES
# Minimum static gates. Input a drives the series device at the rail, and
# each inner node of the stack is named after the device on its rail side.

proc input_names {p} {
    return [lrange {a b c d} 0 [expr {[dict get $p inputs] - 1}]]
}

proc parallel_devices {names kind rail} {
    set letter [string toupper [string index $kind 0]]
    return [lmap name $names {fet X$letter[string toupper $name] y $name $rail $rail $kind {0.42 0.15}}]
}

# from the rail up to y
proc series_devices {names kind rail} {
    set letter [string toupper [string index $kind 0]]
    set lines {}
    set source $rail
    foreach name $names {
        set drain [expr {$name eq [lindex $names end] ? "y" : "stack_$name"}]
        lappend lines [fet X$letter[string toupper $name] $drain $name $source $rail $kind {0.42 0.15}]
        set source $drain
    }
    return $lines
}

# The NMOS stack is listed from y down, as the NAND2's is.
proc nand_gate {p} {
    set names [input_names $p]
    set lines [concat [parallel_devices $names pfet vdd] [lreverse [series_devices $names nfet vss]]]
    return [list "$names y vdd vss" [join $lines ""]]
}

proc nor_gate {p} {
    set names [input_names $p]
    set lines [concat [series_devices $names pfet vdd] [parallel_devices $names nfet vss]]
    return [list "$names y vdd vss" [join $lines ""]]
}

# WRITE

foreach name $order {
    lassign [[dict get $parameters($name) family] $parameters($name)] ports body
    set handle [open [file join $folder $name.spice] w]
    puts -nonewline $handle "* Written by cells/write_cells.tcl from cells/variants.tcl\n.subckt $name $ports\n$body.ends\n"
    close $handle
}

# ENCODER
source [file join $here encoder.tcl]
set handle [open [file join $folder tdc_encoder.spice] w]
puts -nonewline $handle "* Written by cells/write_cells.tcl from cells/encoder.tcl\n[encoder::netlist]"
close $handle
