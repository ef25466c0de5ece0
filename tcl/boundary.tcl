namespace eval apart::boundary {
    variable limits signoff/tdc.limits.toml
    variable report runs/boundary.md
    variable stages 32
    variable bits 6

    # Wire of a net within its own row, from the extracted qb1 of tdc_stage3,
    # and of each 4.0 um row that it crosses, from the 33 fF of the tap gates'
    # en strap over 32 rows.
    variable own_row_ff 0.5
    variable row_ff 1.0

    # Stages of one extracted pair tile, chained into the line
    variable tile_stages 3

    # Rows from each qb to the farthest mux that takes it, as the first
    # encoder placed its muxes
    variable tree_reach {1 2 1 4 1 2 1 8 1 2 1 4 1 2 1 0 1 2 1 4 1 2 1 8 1 2 1 4 1 2 1 0}

    # The code trees' second level and the code outputs stand in row 16.
    variable output_row 16

    # candidate, form and offset g, in the order of the report
    variable candidates {
        a0 {form nor offset 0}
        a1 {form nor offset 1}
        b0 {form nand offset 0}
        b1 {form nand offset 1}
        tree {form tree offset 0}
    }
}

# GATES
# Minimum static gates, each input naming its devices, series stacks with
# the first input at the rail.
proc apart::boundary::fet {name drain gate source kind} {
    set body [expr {$kind eq "pfet" ? "venc" : "0"}]
    return "X$name $drain $gate $source $body sky130_fd_pr__${kind}_01v8 w=0.42 l=0.15\n"
}

proc apart::boundary::gate_subckt {kind inputs} {
    set letters [lrange {a b c d} 0 [expr {$inputs - 1}]]
    set name $kind$inputs
    set text ".subckt $name [join $letters] y venc\n"
    set series [expr {$kind eq "nand" ? "nfet" : "pfet"}]
    set parallel [expr {$kind eq "nand" ? "pfet" : "nfet"}]
    set rail [expr {$kind eq "nand" ? "0" : "venc"}]
    set other [expr {$kind eq "nand" ? "venc" : "0"}]
    set node $rail
    foreach letter $letters {
        set next [expr {$letter eq [lindex $letters end] ? "y" : "stack_$letter"}]
        append text [fet S$letter $next $letter $node $series]
        set node $next
        append text [fet P$letter y $letter $other $parallel]
    }
    return "$text.ends\n"
}

proc apart::boundary::gates {} {
    set text ".subckt inverter a y venc\n[fet P y a venc pfet][fet N y a 0 nfet].ends\n"
    foreach kind {nand nor} {
        foreach inputs {3 4} {
            append text [gate_subckt $kind $inputs]
        }
    }
    return $text
}

# LINE
# The line is a chain of extracted pair tiles, since the schematic line with
# the stage's extracted wiring added as capacitors ran at 123.5 and 120.2 ps
# a stage at tt, an LSB of 3.4 ps against the extracted tile's 18. The
# latches' feedback nodes and the fz nodes become ports of a copy of the tile.
proc apart::boundary::tile_subckt {netlist cell} {
    variable tile_stages
    set text [apart::characterise::source_text $netlist]
    if {![regexp -line "^\\.subckt $cell (.*)\$" $text line ports]} {
        error "$netlist holds no subcircuit $cell"
    }
    set added {}
    for {set i 0} {$i < $tile_stages} {incr i} {
        foreach net [list xlatch${i}_fb fz$i] {
            if {![regexp "\\m$net\\M" $text]} {
                error "$netlist has no net $net"
            }
            lappend added $net
        }
    }
    return [string map [list $line ".subckt line_tile $ports [join $added]"] $text]
}

# Tile j holds stages 3j to 3j + 2, with the qb and en of its tap gates.
proc apart::boundary::line {count en} {
    variable tile_stages
    set text ""
    for {set j 0} {$j < $count} {incr j} {
        set first [expr {$j * $tile_stages}]
        set nets {}
        for {set i $first} {$i <= $first + $tile_stages} {incr i} {
            lappend nets s$i f$i
        }
        for {set i $first} {$i < $first + $tile_stages} {incr i} {
            lappend nets qb$i
        }
        lappend nets $en vdd 0
        for {set i $first} {$i < $first + $tile_stages} {incr i} {
            lappend nets fb$i fz$i
        }
        append text "xtile$j [join $nets] line_tile\n"
    }
    return $text
}

# BOUNDARY GATES
# Inputs of h<k>, with the rows that each wire crosses. The NOR form is
# h<k> = NOR(fb<k-1>, s<k+1>, fz<k+g>) in row k, the NAND form the active-low
# NAND(s<k>, fb<k>, f<k+g>), whose f<k+1> is row k's own output. Unused
# inputs of h<32> sit at the rail that leaves the gate open.
proc apart::boundary::inputs {form offset k} {
    variable stages
    set g $offset
    if {$form eq "nor"} {
        set last [expr {$k == $stages ? "0 0" : "s[expr {$k + 1}] 0"}]
        return [list fb[expr {$k - 1}] 1 {*}$last fz[expr {$k + $g}] $g]
    }
    set feedback [expr {$k == $stages ? "venc 0" : "fb$k 0"}]
    set crossed [expr {$g > 1 ? $g - 1 : 0}]
    return [list s$k 0 {*}$feedback f[expr {$k + $g}] $crossed]
}

# Line nets of the 32 stages that no h takes, each to get a dummy input
proc apart::boundary::dummies {form offset} {
    variable stages
    set taken {}
    for {set k 1} {$k <= $stages} {incr k} {
        foreach {net rows} [inputs $form $offset $k] {
            lappend taken $net
        }
    }
    set wanted {}
    for {set i 0} {$i < $stages} {incr i} {
        lappend wanted s[expr {$i + 1}] fb$i [expr {$form eq "nor" ? "fz$i" : "f$i"}]
    }
    set missing {}
    foreach net $wanted {
        if {$net ni $taken} {
            lappend missing $net
        }
    }
    return $missing
}

# The code trees' first level as the encoder's schematic groups it
namespace eval apart::boundary [list source [file join $apart::root cells encoder.tcl]]

proc apart::boundary::groups {} {
    return [encoder::groups]
}

# A wire named name on net, within its own row and across rows more
proc apart::boundary::wire {name net rows} {
    variable own_row_ff
    variable row_ff
    return "Cwire_$name $net 0 [format %.3ff [expr {$own_row_ff + $row_ff * $rows}]]\n"
}

# One-hot candidate: gates, dummies and the two-level trees. The NOR form's
# lines are active high, so NOR4 then NAND4 give each bit. The NAND form's are
# active low, so NAND4, NOR4 and an inverter.
proc apart::boundary::one_hot {form offset} {
    variable stages
    variable output_row
    variable bits
    set text ""
    set prefix [expr {$form eq "nor" ? "h" : "hb"}]

    # GATES AND THEIR LINE WIRES
    set span {}
    for {set k 1} {$k <= $stages} {incr k} {
        set nets {}
        foreach {net rows} [inputs $form $offset $k] {
            lappend nets $net
            if {$net ni {0 venc}} {
                append text [wire ${net}_h$k $net $rows]
            }
        }
        append text "xboundary$k [join $nets] $prefix$k venc ${form}3\n"
        dict set span $k [list $k]
    }
    set number 0
    set open [expr {$form eq "nor" ? "0" : "venc"}]
    foreach net [dummies $form $offset] {
        incr number
        append text [wire ${net}_dummy $net 0]
        append text "xdummy$number $net $open $open dummy$number venc ${form}3\n"
    }

    # FIRST LEVEL
    set first [expr {$form eq "nor" ? "nor4" : "nand4"}]
    set second [expr {$form eq "nor" ? "nand4" : "nor4"}]
    set number 0
    set group_nets {}
    foreach group [groups] {
        lassign $group bit row members
        incr number
        set net group$number
        append text "xgroup$number [join [lmap k $members {string cat $prefix $k}]] $net venc $first\n"
        append text [wire $net $net [expr {abs($row - $output_row)}]]
        dict lappend group_nets $bit $net
        foreach k $members {
            dict lappend span $k $row
        }
    }
    dict for {k rows} $span {
        append text [wire $prefix$k $prefix$k [expr {max(0, [tcl::mathfunc::max {*}$rows] - [tcl::mathfunc::min {*}$rows])}]]
    }

    # SECOND LEVEL
    dict for {bit nets} $group_nets {
        if {$form eq "nor"} {
            append text "xbit$bit [join $nets] code$bit venc $second\n"
        } else {
            append text "xbit$bit [join $nets] code${bit}_low venc $second\n"
            append text "xbuffer$bit code${bit}_low code$bit venc inverter\n"
            append text [wire code${bit}_low code${bit}_low 0]
        }
        append text [wire code$bit code$bit 0]
    }
    set top $prefix$stages
    if {$form eq "nor"} {
        append text "xbuffer5_low $top code5_low venc inverter\nxbuffer5 code5_low code5 venc inverter\n"
        append text [wire code5_low code5_low 0]
    } else {
        append text "xbuffer5 $top code5 venc inverter\n"
    }
    append text [wire code5 code5 [expr {$stages - 1 - $output_row}]]
    return $text
}

# The gated-tap tree of the first encoder, kept in benches/boundary_tree.spice,
# behind the tiles' own tap gates and their en straps, with en from start and
# done.

proc apart::boundary::tree {} {
    variable stages
    variable tree_reach
    set text [apart::characterise::source_text [file join $apart::root benches boundary_tree.spice]]
    set ports {}
    for {set i 0} {$i < $stages} {incr i} {
        lappend ports qb$i
        append text [wire qb$i qb$i [lindex $tree_reach $i]]
    }
    append text "xencoder [join $ports] s0 f$stages en code0 code1 code2 code3 code4 code5 venc 0 tdc_encoder\n"
    return $text
}

# RUNS

proc apart::boundary::circuit {candidate} {
    variable stages
    variable tile_stages
    set form [dict get $candidate form]
    set offset [dict get $candidate offset]
    # eleven tiles give stage 32 its load and f33, and a twelfth fz33
    set tiles [expr {$form eq "nor" && $offset > 0 ? 12 : 11}]
    set text [line $tiles [expr {$form eq "tree" ? "en" : "0"}]]
    switch -- $form {
        none {
            # code nets for the deck's readout, which stays at 0
            for {set bit 0} {$bit < 6} {incr bit} {
                append text "Rcode$bit code$bit 0 1k\n"
            }
        }
        tree {append text [tree]}
        default {append text [one_hot $form $offset]}
    }
    return $text
}

proc apart::boundary::run {name tile candidate corner step codes lsb_ps offset_lsb folder} {
    variable stages
    variable bits
    set form [dict get $candidate form]
    set offset [dict get $candidate offset]
    set done f[expr {$stages + ($form in {nor nand} ? $offset : 0)}]
    if {$form eq "nor"} {
        set active [lmap k [apart::boundary::range 1 $stages] {string cat h $k}]
        set test gt
    } elseif {$form eq "nand"} {
        set active [lmap k [apart::boundary::range 1 $stages] {string cat hb $k}]
        set test lt
    } elseif {$form eq "tree"} {
        set active [lmap k [apart::boundary::range 0 [expr {$stages - 1}]] {string cat qb $k}]
        set test lt
    } else {
        set active {s1}
        set test gt
    }

    set leaf_text "[tile_subckt [file join build extracted $tile.spice] $tile][gates]"

    # start rises at 0.5 ns and falls at 8.5 ns, and the stop follows by T
    set points {}
    foreach code $codes {
        set delay [expr {0.5e-9 + ($code + 0.5 + $offset_lsb) * $lsb_ps * 1e-12}]
        lappend points [list \
            "alter @vstart\[pulse\] = \[ 0 \$&supply_v 0.5n 50p 50p 7.95n 40n \]" \
            "alter @vstop\[pulse\] = \[ 0 \$&supply_v $delay 50p 50p 7.95n 40n \]"]
    }
    set fills [dict create \
        @HEADER@ [apart::corners::header $corner] \
        @LEAVES@ $leaf_text \
        @CIRCUIT@ [circuit $candidate] \
        @SAVED@ [join [concat [lmap i [range 1 $stages] {string cat s $i}] $done \
            [lmap bit [range 0 [expr {$bits - 1}]] {string cat code $bit}] $active]] \
        @STEP@ $step \
        @WINDOW@ 17e-9 \
        @READ@ 8.3e-9 \
        @DONE@ $done \
        @ACTIVE@ [join $active] \
        @ACTIVE_TEST@ $test]
    set template [apart::characterise::source_text [file join $apart::root benches boundary_choice.sp]]
    set point_names {line_fj encoder_fj passed encoder_ps active_edges}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend point_names code${bit}_v code${bit}_rises
    }
    return [dict create name $name folder [file join $folder $name] \
        deck [apart::ngspice::render $template $fills $points] \
        names {line_leak_fc encoder_leak_fc slow_stage_ps fast_stage_ps} \
        point_names $point_names points [llength $points]]
}

proc apart::boundary::range {first last} {
    set list {}
    for {set i $first} {$i <= $last} {incr i} {
        lappend list $i
    }
    return $list
}

# REPORT

# Code read from the bit voltages, or an error naming a bit off its rails
proc apart::boundary::code_of {point supply} {
    variable bits
    set code 0
    for {set bit 0} {$bit < $bits} {incr bit} {
        set v [dict get $point code${bit}_v]
        if {$v > 0.9 * $supply} {
            incr code [expr {1 << $bit}]
        } elseif {$v > 0.1 * $supply} {
            return -1
        }
    }
    return $code
}

# The bare line's energy at a code, between the codes on either side where its
# own input delays missed it, since the line's energy is close to linear in
# the code.
proc apart::boundary::bare_energy {bare code} {
    if {[dict exists $bare $code]} {
        return [dict get $bare $code]
    }
    set below ""
    set above ""
    foreach reached [lsort -integer [dict keys $bare]] {
        if {$reached < $code} {
            set below $reached
        } elseif {$above eq ""} {
            set above $reached
        }
    }
    if {$below eq "" || $above eq ""} {
        error "the bare line never reached code $code or a code on each side of it"
    }
    set low [dict get $bare $below]
    set high [dict get $bare $above]
    return [expr {$low + ($high - $low) * double($code - $below) / ($above - $below)}]
}

# Means over the codes of the encoder's energy and of what it adds to the
# line against the bare line, the latest code after done, the boundary lines'
# glitches and the code bits' extra rises, and every code read wrong against
# the thermometer.
proc apart::boundary::figures {points base form supply} {
    variable bits
    if {![llength $points]} {
        error "no candidate points"
    }
    # the bare line's energy at each code it reached
    set bare {}
    foreach reference $base {
        dict set bare [expr {int([dict get $reference passed])}] [dict get $reference line_fj]
    }
    set wrong {}
    set encoder 0.0
    set added 0.0
    set slowest 0.0
    set glitches 0
    set extra_edges 0
    foreach point $points {
        set passed [expr {int([dict get $point passed])}]
        set reference [bare_energy $bare $passed]
        set read [code_of $point $supply]
        if {$read != $passed} {
            lappend wrong "$passed read as [expr {$read < 0 ? "a bit off its rails" : $read}]"
        }
        set encoder [expr {$encoder + [dict get $point encoder_fj]}]
        set added [expr {$added + [dict get $point line_fj] - $reference}]
        set slowest [expr {max($slowest, [dict get $point encoder_ps])}]
        if {$form ne "tree"} {
            set edges [expr {int(round([dict get $point active_edges]))}]
            incr glitches [expr {$edges - ($passed > 0 ? 1 : 0)}]
        }
        for {set bit 0} {$bit < $bits} {incr bit} {
            set rises [expr {int(round([dict get $point code${bit}_rises]))}]
            incr extra_edges [expr {$rises - (($passed >> $bit) & 1)}]
        }
    }
    set count [llength $points]
    set reached [lsort -integer -unique [lmap point $points {expr {int([dict get $point passed])}}]]
    return [dict create reached $reached \
        encoder_pj [expr {$encoder / $count / 1000.0}] \
        added_pj [expr {$added / $count / 1000.0}] \
        share_pj [expr {($encoder + $added) / $count / 1000.0}] \
        delay_ps $slowest glitches $glitches extra_edges $extra_edges wrong $wrong]
}

proc apart::boundary::main {arguments} {
    variable limits
    variable report
    variable candidates
    variable stages
    variable bits
    set options [apart::command::options boundary $arguments [dict create --corner tt_27C --workers 2 \
        --step 5p --sizes build/sizes.tcl --output $report --offset 2.8]]
    set command [join [list bin/apart-time-sizer boundary {*}$arguments]]
    cd $apart::root
    set corner [apart::corners::named [apart::corners::read $limits] [dict get $options --corner]]
    set sizes [apart::solve::read_sizes [dict get $options --sizes]]
    set tile [dict get [apart::tiles::pair [apart::tiles::read layout/pairs] [dict get $sizes slow] [dict get $sizes fast]] name]
    if {![file isfile [file join build extracted $tile.spice]]} {
        error "build/extracted/$tile.spice is missing: run signoff extract signoff/tdc.toml $tile"
    }

    # PASSES
    # The first pass gives every candidate's own stage delays, since the gate
    # inputs slow both lines. The second converts at the centre of every code,
    # the input delay counted in each candidate's own LSB.
    set folder [file join build boundary]
    set step [dict get $options --step]
    set all [dict merge [dict create none {form none offset 0}] $candidates]
    set runs {}
    dict for {name candidate} $all {
        lappend runs [run $name $tile $candidate $corner $step {0} 18 0 [file join $folder delays]]
    }
    set delays [apart::ngspice::run_all $runs [dict get $options --workers]]
    set codes [range 0 $stages]
    set lsb {}
    set runs {}
    dict for {name candidate} $all {
        set common [dict get $delays $name common]
        dict set lsb $name [expr {[dict get $common slow_stage_ps] - [dict get $common fast_stage_ps]}]
        lappend runs [run $name $tile $candidate $corner $step $codes [dict get $lsb $name] \
            [dict get $options --offset] $folder]
    }
    set results [apart::ngspice::run_all $runs [dict get $options --workers]]

    # FIGURES
    set rows {}
    foreach name [dict keys $candidates] {
        set row [figures [dict get $results $name points] [dict get $results none points] \
            [dict get $candidates $name form] [dict get $corner vdd]]
        lappend rows [dict merge [dict create name $name lsb_ps [dict get $lsb $name] \
            cpu_s [dict get $results $name cpu_s]] $row]
    }
    set bare [lsort -integer -unique [lmap point [dict get $results none points] {expr {int([dict get $point passed])}}]]
    write_report [dict get $options --output] $command $corner [dict get $lsb none] $bare $rows
    foreach row $rows {
        puts [format "%-5s share %.3f pJ (encoder %.3f, line loads %.3f), delay %.0f ps, glitches %d, extra bit edges %d, wrong codes %d" \
            [dict get $row name] [dict get $row share_pj] [dict get $row encoder_pj] [dict get $row added_pj] \
            [dict get $row delay_ps] [dict get $row glitches] [dict get $row extra_edges] [llength [dict get $row wrong]]]
    }
}

proc apart::boundary::missing {reached} {
    variable stages
    set list {}
    foreach code [range 0 $stages] {
        if {$code ni $reached} {
            lappend list $code
        }
    }
    return [expr {[llength $list] ? [join $list {, }] : "none"}]
}

proc apart::boundary::write_report {path command corner lsb bare rows} {
    set text "# written by $command\n\n"
    append text "Corner [dict get $corner name]. The bare line of extracted pair tiles has an LSB of [format %.2f $lsb] ps "
    append text "and missed codes [missing $bare] over the 33 input delays.\n\n"
    append text "| candidate | LSB (ps) | codes missed | share (pJ) | encoder cell (pJ) | added line loads (pJ) | code valid after done (ps) | boundary glitches | extra code-bit rises | wrong codes | CPU (s) |\n"
    append text "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |\n"
    foreach row $rows {
        append text [format "| %s | %.2f | %s | %.3f | %.3f | %.3f | %.0f | %d | %d | %s | %.0f |\n" \
            [dict get $row name] [dict get $row lsb_ps] [missing [dict get $row reached]] \
            [dict get $row share_pj] [dict get $row encoder_pj] [dict get $row added_pj] \
            [dict get $row delay_ps] [dict get $row glitches] [dict get $row extra_edges] \
            [expr {[llength [dict get $row wrong]] ? [join [dict get $row wrong] {; }] : 0}] [dict get $row cpu_s]]
    }
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}
