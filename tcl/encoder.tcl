namespace eval apart::encoder {
    variable limits signoff/tdc.limits.toml
    variable netlist build/extracted/tdc_encoder.spice
    variable gates build/extracted/nand3.spice
    variable gate_cell nand3
    variable sizes build/sizes.tcl
    variable nodes runs/stage/nodes.csv
    variable report runs/encoder.md

    # Against 5 ps on the schematics at tt_27C and ff_n40C and on the
    # extracted netlists at tt_27C, 20 ps read the same code and the same
    # edges of every bit at every code and moved no code's energy by more
    # than 0.7 %, for about 36 % of the CPU time.
    variable step 20p

    variable codes 33
    variable bits 6
    variable stages 32

    # the encoder's share of a conversion's energy, with the loads its gate
    # inputs add to the line, at every corner
    variable share_pj 0.30

    # At code k the stop reaches f<k> this many LSB after the start reached
    # s<k>, and each fb falls this share of a slow stage after the s that
    # follows it. On the line of extracted pair tiles of the encoder study at
    # tt_27C, f16 rose 39.3 ps after s16 at code 16, and the tile's fb1 fell
    # 52 ps after s2 in its 154 ps stage.
    variable code_offset 2.0
    variable feedback_share 0.34
    variable edge 50p

    # A code bit must sit within a tenth of the supply of one rail when read.
    variable rail 0.1

    # C V^2 of the nodes that toggle in one conversion against its energy
    variable compare_corner tt_27C
    variable compare_code 21
    variable compare_bound 0.20

    # Nets that the testbench's own sources drive, with every s, fb and f.
    # Their charge comes from those sources, not from the supply.
    variable driven {0 vdd}

    # middle-stage nodes of a tile that carry a boundary-gate input
    variable load_nodes {s s2 fb fb1 f f2}
}

# NETLISTS
# A subcircuit's ports and elements, with continuation lines joined and
# every name in lower case as ngspice takes it. Each element is its name,
# its nets and, for an instance, the subcircuit it places.
proc apart::encoder::read_netlist {path} {
    set lines [lmap line [apart::ngspice::logical_lines [apart::characterise::source_text $path]] {
        string tolower [string trim $line]
    }]

    set subckts {}
    set inside ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [lindex $words 0]
        if {$first eq "" || [string index $first 0] eq "*"} {
            continue
        }
        if {$first eq ".subckt"} {
            set inside [lindex $words 1]
            set ports [lmap word [lrange $words 2 end] {
                if {[string first = $word] >= 0} break
                set word
            }]
            dict set subckts $inside [dict create ports $ports elements {}]
            continue
        }
        if {$first eq ".ends"} {
            set inside ""
            continue
        }
        if {$inside eq "" || [string index $first 0] eq "."} {
            continue
        }

        set fields [lmap word [lrange $words 1 end] {
            if {[string first = $word] >= 0} continue
            set word
        }]
        switch -- [string index $first 0] {
            x {
                set element [dict create name $first nets [lrange $fields 0 end-1] cell [lindex $fields end]]
            }
            m {set element [dict create name $first nets [lrange $fields 0 3] cell ""]}
            c - r - d - l {set element [dict create name $first nets [lrange $fields 0 1] cell ""]}
            default {
                error "$path: the element '$first' is of a kind this reader does not take"
            }
        }
        dict with subckts $inside {
            lappend elements $element
        }
    }
    return $subckts
}

# The netlist and every leaf schematic it places, read from the netlist's own
# folder. A flat extracted netlist places kit devices only.
proc apart::encoder::includes {path cell} {
    set files [list $path]
    set subckts [read_netlist $path]
    if {![dict exists $subckts $cell]} {
        error "$path does not define the subcircuit $cell"
    }
    set pending [list $cell]
    set seen {}
    while {[llength $pending]} {
        set pending [lassign $pending name]
        if {$name in $seen} {
            continue
        }
        lappend seen $name
        if {![dict exists $subckts $name]} {
            set leaf [file join [file dirname $path] $name.spice]
            if {![file isfile $leaf]} {
                error "$path places the subcircuit $name, which neither it nor $leaf defines"
            }
            lappend files $leaf
            set subckts [dict merge $subckts [read_netlist $leaf]]
            if {![dict exists $subckts $name]} {
                error "$leaf does not define the subcircuit $name"
            }
        }
        foreach element [dict get $subckts $name elements] {
            set placed [dict get $element cell]
            if {$placed ne "" && ![string match sky130_fd_pr__* $placed]} {
                lappend pending $placed
            }
        }
    }
    return [dict create files $files subckts $subckts]
}

# The deck connects each cell in the order of its schematic's ports.
proc apart::encoder::check_ports {netlist cell} {
    set schematic [file join $apart::root cells $cell.spice]
    set wanted [dict get [read_netlist $schematic] $cell ports]
    set ports [dict get $netlist subckts $cell ports]
    if {$ports ne $wanted} {
        error "[lindex [dict get $netlist files] 0]: the ports of $cell are '$ports', not the schematic's '$wanted'"
    }
}

proc apart::encoder::include_lines {netlist} {
    return [join [lmap path [dict get $netlist files] {string cat ".include \"" [file normalize $path] "\""}] \n]
}

# Every net of the deck's encoder and boundary gates as ngspice names it once the
# deck is flat, a net inside an instance as <instance>.<net>.
proc apart::encoder::flat_nets {subckts cell prefix connections} {
    set ports [dict get $subckts $cell ports]
    set nets {}
    foreach element [dict get $subckts $cell elements] {
        set outer {}
        foreach net [dict get $element nets] {
            set index [lsearch -exact $ports $net]
            if {$index >= 0} {
                lappend outer [lindex $connections $index]
            } elseif {$net in {0 gnd}} {
                lappend outer 0
            } else {
                lappend outer $prefix.$net
            }
        }
        lappend nets {*}$outer
        set placed [dict get $element cell]
        if {$placed ne "" && [dict exists $subckts $placed]} {
            lappend nets {*}[flat_nets $subckts $placed $prefix.[dict get $element name] $outer]
        }
    }
    return [lsort -unique $nets]
}

proc apart::encoder::encoder_connections {} {
    variable stages
    set connections {}
    for {set k 1} {$k < $stages} {incr k} {
        lappend connections hb$k
    }
    return [concat $connections s$stages f[expr {$stages + 1}] code0 code1 code2 code3 code4 code5 vdd 0]
}

# Stage i's boundary gate takes s<i>, fb<i> and f<i+1> and drives hb<i>.
proc apart::encoder::gate_connections {i} {
    return [list s$i fb$i f[expr {$i + 1}] hb$i vdd 0]
}

proc apart::encoder::deck_nets {encoder gates} {
    variable stages
    variable gate_cell
    set nets [flat_nets [dict get $encoder subckts] tdc_encoder xencoder [encoder_connections]]
    for {set i 0} {$i < $stages} {incr i} {
        lappend nets {*}[flat_nets [dict get $gates subckts] $gate_cell xboundary$i [gate_connections $i]]
    }
    return [lsort -unique $nets]
}

# Nets that a conversion may charge from the supply
proc apart::encoder::candidates {encoder gates} {
    variable driven
    return [lmap net [deck_nets $encoder $gates] {
        if {$net in $driven || [regexp {^(s|fb|f)[0-9]+$} $net]} continue
        set net
    }]
}

# RUNS
# One run a corner. Its probes measure the capacitance of each listed node,
# and the code loop counts every listed node's edges.
# Times of a conversion at one corner from the pair's stage delays there.
# The code is read 1.5 ns after done at the latest input delay, and start
# falls 0.3 ns after the read.
proc apart::encoder::timing {delays} {
    variable stages
    variable codes
    variable code_offset
    variable feedback_share
    variable edge
    set slow [dict get $delays slow_ps]
    set fast [dict get $delays fast_ps]
    set lsb [dict get $delays lsb_ps]
    if {$lsb <= 0 || $fast <= 0} {
        error "stage delays slow $slow ps and fast $fast ps give no conversion"
    }
    set start_rise 0.5
    set done_latest [expr {$start_rise + (($codes - 1 + $code_offset) * $lsb + ($stages + 1) * $fast) / 1000.0}]
    set read_at [expr {$done_latest + 1.5}]
    set start_fall [expr {$read_at + 0.3}]
    set window [expr {$start_fall + (($stages + 1) * $slow) / 1000.0 + 1.0}]
    set lines {}
    foreach {name value} [list edge $edge start_rise ${start_rise}n slow_step ${slow}p fast_step ${fast}p \
            feedback_step [format %.2fp [expr {$feedback_share * $slow}]] lsb ${lsb}p code_offset $code_offset \
            read_at [format %.3fn $read_at] start_fall [format %.3fn $start_fall] window [format %.3fn $window]] {
        lappend lines ".csparam $name=$value"
    }
    return [join $lines \n]
}

proc apart::encoder::code_run {name corner delays encoder gates step folder codes nodes probe_code} {
    variable bits
    variable stages
    variable gate_cell
    set probes {}
    set number 0
    foreach node $nodes {
        incr number
        lappend probes "Rprobe_$number $node probe_$number 1e12" "Vprobe_$number probe_$number 0 dc 0 ac 0"
    }
    set sources [list "Vs0 s0 0 pulse(0 0 1u 50p 50p 1n 2u)"]
    set cells {}
    set boundary {}
    for {set i 0} {$i < $stages} {incr i} {
        lappend sources "Vs[expr {$i + 1}] s[expr {$i + 1}] 0 pulse(0 0 1u 50p 50p 1n 2u)" \
            "Vfb$i fb$i 0 pulse({vdd} {vdd} 1u 50p 50p 1n 2u)"
        lappend cells "xboundary$i [join [gate_connections $i]] $gate_cell"
        lappend boundary hb$i
    }
    for {set i 1} {$i <= $stages + 1} {incr i} {
        lappend sources "Vf$i f$i 0 pulse(0 0 1u 50p 50p 1n 2u)"
    }
    lappend cells "xencoder [join [encoder_connections]] tdc_encoder"
    set fills [dict create \
        @HEADER@ [apart::corners::header $corner] \
        @ENCODER@ [include_lines $encoder] \
        @GATES@ [include_lines $gates] \
        @TIMING@ [timing $delays] \
        @SOURCES@ [join $sources \n] \
        @CELLS@ [join $cells \n] \
        @STEP@ $step \
        @CODES@ $codes \
        @STAGES@ [apart::boundary::range 1 $stages] \
        @FEEDBACKS@ [apart::boundary::range 0 [expr {$stages - 1}]] \
        @STOPS@ [apart::boundary::range 1 [expr {$stages + 1}]] \
        @SAVED@ [join $boundary] \
        @BOUNDARY@ [join $boundary] \
        @NODES@ $nodes \
        @PROBES@ [join $probes \n] \
        @PROBE_CODE@ $probe_code]

    set names {leak_fc}
    set point_names {code energy_fj valid_ps boundary_falls}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend point_names code${bit}_v code${bit}_rises code${bit}_falls
    }
    for {set number 1} {$number <= [llength $nodes]} {incr number} {
        lappend names node_${number}_rest_ff node_${number}_evaluated_ff
        lappend point_names node_${number}_rises node_${number}_falls
    }
    set template [apart::characterise::source_text [file join $apart::root benches encoder_codes.sp]]
    return [dict create \
        name "$name at [dict get $corner name]" \
        folder $folder \
        deck [apart::ngspice::render $template $fills] \
        names $names \
        point_names $point_names \
        points [llength $codes]]
}

proc apart::encoder::all_codes {} {
    variable codes
    set list {}
    for {set code 0} {$code < $codes} {incr code} {
        lappend list $code
    }
    return $list
}

# CHECKS
proc apart::encoder::bit_names {mask} {
    variable bits
    set names {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        if {$mask & (1 << $bit)} {
            lappend names code$bit
        }
    }
    if {[llength $names] < 2} {
        return "bit [join $names]"
    }
    return "bits [join [lrange $names 0 end-1] {, }] and [lindex $names end]"
}

# An edge count is a sum of samples in the deck, so it is rounded here.
proc apart::encoder::edge_count {value} {
    return [expr {round($value)}]
}

# One row a code, in the order the run gave them, each with the problems
# that fail the command. Every code but 32 lowers one stage's hb once, code 0
# that of stage 0. Code 32 lowers the encoder's own hb32, which the run does
# not probe.
proc apart::encoder::code_rows {corner results} {
    variable bits
    variable rail
    variable codes
    set name [dict get $corner name]
    set vdd [dict get $corner vdd]

    set rows {}
    set expected -1
    foreach point [dict get $results points] {
        incr expected
        set code [dict get $point code]
        if {$code != $expected} {
            error "$name: point [expr {$expected + 1}] ran code $code, not $expected"
        }

        set problems {}
        set read 0
        set glitches {}
        set row [dict create corner $name code $code]
        for {set bit 0} {$bit < $bits} {incr bit} {
            set level [dict get $point code${bit}_v]
            if {$level > $vdd / 2.0} {
                set read [expr {$read | (1 << $bit)}]
            }
            if {$level > $rail * $vdd && $level < (1.0 - $rail) * $vdd} {
                lappend problems "$name: code $code: code$bit sits at [format %.3f $level] V at the read, away from both rails"
            }

            set rises [edge_count [dict get $point code${bit}_rises]]
            set falls [edge_count [dict get $point code${bit}_falls]]
            if {$rises > 1 || $falls > 1} {
                lappend problems "$name: code $code: code$bit rises $rises and falls $falls times in the cycle, more than once"
            } elseif {$rises != $falls} {
                lappend problems "$name: code $code: code$bit rises $rises and falls $falls times in the cycle, so it does not return to 0"
            }
            dict set row code${bit}_rises $rises
            dict set row code${bit}_falls $falls
            if {!($code & (1 << $bit)) && $rises} {
                lappend glitches code$bit
            }
        }
        if {$read != $code} {
            set problems [linsert $problems 0 \
                "$name: code $code read as $read, [bit_names [expr {$read ^ $code}]] differ"]
        }

        set lowered [edge_count [dict get $point boundary_falls]]
        set wanted [expr {$code < $codes - 1 ? 1 : 0}]
        if {$lowered < $wanted} {
            lappend problems "$name: code $code: no boundary line fell"
        }
        if {[dict get $point energy_fj] <= 0} {
            lappend problems "$name: code $code: the cycle takes [dict get $point energy_fj] fJ from the supply"
        }
        dict set row read $read
        dict set row energy_fj [dict get $point energy_fj]
        dict set row valid_ps [dict get $point valid_ps]
        dict set row boundary_glitches [expr {max(0, $lowered - $wanted)}]
        dict set row glitches $glitches
        dict set row problems $problems
        lappend rows $row
    }
    return $rows
}

proc apart::encoder::problems {rows} {
    set list {}
    foreach row $rows {
        lappend list {*}[dict get $row problems]
    }
    return $list
}

# FIGURES
proc apart::encoder::summary {rows} {
    variable bits
    set worst [lindex $rows 0]
    set total 0.0
    set figures [dict create valid_ps 0.0 rises 0 falls 0 glitch_codes {} boundary_glitches 0]
    foreach row $rows {
        if {[llength [dict get $row glitches]]} {
            dict lappend figures glitch_codes [dict get $row code]
        }
        if {[dict get $row energy_fj] > [dict get $worst energy_fj]} {
            set worst $row
        }
        set total [expr {$total + [dict get $row energy_fj]}]
        if {[dict get $row valid_ps] > [dict get $figures valid_ps]} {
            dict set figures valid_ps [dict get $row valid_ps]
        }
        dict incr figures boundary_glitches [dict get $row boundary_glitches]
        for {set bit 0} {$bit < $bits} {incr bit} {
            foreach edge {rises falls} {
                if {[dict get $row code${bit}_$edge] > [dict get $figures $edge]} {
                    dict set figures $edge [dict get $row code${bit}_$edge]
                }
            }
        }
    }
    return [dict merge $figures [dict create \
        worst_fj [dict get $worst energy_fj] worst_code [dict get $worst code] \
        mean_fj [expr {$total / [llength $rows]}]]]
}

# LINE LOADS
# What the gate inputs and their wires add to the line, from the middle
# stage's nodes of the pair tile and of the same tile drawn without its
# boundary gates. Over uniform codes a conversion passes the stop line through
# all 32 stages and the end stage and the start line through 16 stages on
# average, each node rising and falling once.
proc apart::encoder::added_ff {with without corner} {
    variable load_nodes
    set added {}
    dict for {role node} $load_nodes {
        set values {}
        foreach rows [list $with $without] {
            set found [lmap row $rows {
                if {[dict get $row node] ne $node || [dict get $row corner] ne $corner} continue
                dict get $row node_ff
            }]
            if {[llength $found] != 1} {
                error "$corner: [llength $found] capacitances of $node in a tile, not 1"
            }
            lappend values [lindex $found 0]
        }
        dict set added $role [expr {[lindex $values 0] - [lindex $values 1]}]
    }
    return $added
}

proc apart::encoder::line_loads_fj {added vdd} {
    variable stages
    variable codes
    set passed [expr {($codes - 1) / 2.0}]
    return [expr {$vdd ** 2 * (($stages + 1) * [dict get $added f]
        + $passed * ([dict get $added s] + [dict get $added fb]))}]
}

proc apart::encoder::over_share {mean_fj} {
    variable share_pj
    return [expr {$mean_fj > $share_pj * 1000.0}]
}

# The corner of the highest share, the first of equals
proc apart::encoder::worst_corner {summaries} {
    set worst ""
    dict for {name figures} $summaries {
        if {$worst eq "" || [dict get $figures share_fj] > [dict get $summaries $worst share_fj]} {
            set worst $name
        }
    }
    return $worst
}

# C V^2 COMPARISON
# A node toggles when it crosses half the supply once up and once down in the
# conversion. Its capacitance is the mean of the node at rest and in the
# evaluated state.
proc apart::encoder::compare {corner results nodes measured_fj} {
    set vdd [dict get $corner vdd]
    set common [dict get $results common]
    set point [lindex [dict get $results points] 0]

    set toggled {}
    set others {}
    set number 0
    foreach node $nodes {
        incr number
        set rises [edge_count [dict get $point node_${number}_rises]]
        set falls [edge_count [dict get $point node_${number}_falls]]
        if {$rises != 1 || $falls != 1} {
            if {$rises || $falls} {
                lappend others $node
            }
            continue
        }
        set rest [dict get $common node_${number}_rest_ff]
        set evaluated [dict get $common node_${number}_evaluated_ff]
        if {$rest <= 0 || $evaluated <= 0} {
            error "[dict get $corner name]: the capacitance of $node is [format %.3f $rest] fF at rest and [format %.3f $evaluated] fF evaluated"
        }
        lappend toggled [list $node [expr {($rest + $evaluated) / 2.0}]]
    }
    if {![llength $toggled]} {
        error "[dict get $corner name]: no net toggles once up and once down in the comparison run"
    }

    set sum_ff 0.0
    foreach node $toggled {
        set sum_ff [expr {$sum_ff + [lindex $node 1]}]
    }
    set predicted_fj [expr {$sum_ff * $vdd ** 2}]
    return [dict create others $others sum_ff $sum_ff \
        predicted_fj $predicted_fj measured_fj $measured_fj ratio [expr {$measured_fj / $predicted_fj}] \
        probed_fj [dict get $point energy_fj] toggled $toggled]
}

# COMMAND
proc apart::encoder::netlist_of {path cell} {
    if {![file isfile $path]} {
        error "$path is missing: signoff extract signoff/tdc.toml $cell writes it once the layout passes"
    }
    set netlist [includes $path $cell]
    check_ports $netlist $cell
    return $netlist
}

proc apart::encoder::main {arguments} {
    variable limits
    variable netlist
    variable gates
    variable gate_cell
    variable sizes
    variable report
    variable step
    variable share_pj
    variable compare_corner
    variable compare_code
    set options [apart::command::options encoder $arguments [dict create --corners "" --workers 2 \
        --netlist $netlist --gates $gates --sizes $sizes --step $step --output $report --compare yes --loads yes]]
    foreach option {--compare --loads} {
        if {[dict get $options $option] ni {yes no}} {
            error "encoder: $option takes yes or no"
        }
    }
    set command [join [list bin/apart-time-sizer encoder {*}$arguments]]

    cd $apart::root
    set locked [apart::corners::read $limits]
    set corners $locked
    set names [split [dict get $options --corners] ,]
    if {[llength $names]} {
        set corners [lmap name $names {apart::corners::named $locked $name}]
    }
    set encoder [netlist_of [dict get $options --netlist] tdc_encoder]
    set boundary [netlist_of [dict get $options --gates] $gate_cell]
    set solved [apart::solve::read_sizes [dict get $options --sizes]]
    foreach corner $corners {
        if {![dict exists $solved corners [dict get $corner name]]} {
            error "[dict get $options --sizes] has no stage delays at [dict get $corner name]"
        }
    }

    # RUNS
    # Each report keeps its own run folders, so that runs on other netlists
    # beside it do not overwrite them.
    set folder [file join build encoder [file rootname [file tail [dict get $options --output]]]]
    set print_step [dict get $options --step]
    set runs {}
    foreach corner $corners {
        set name [dict get $corner name]
        lappend runs [code_run encoder $corner [dict get $solved corners $name] $encoder $boundary $print_step \
            [file join $folder codes $name] [all_codes] {} $compare_code]
    }
    set names [lmap corner $corners {dict get $corner name}]
    set comparing [expr {[dict get $options --compare] eq "yes" && $compare_corner in $names}]
    if {$comparing} {
        set typical [apart::corners::named $locked $compare_corner]
        set nodes [candidates $encoder $boundary]
        lappend runs [code_run "encoder nodes" $typical [dict get $solved corners $compare_corner] $encoder $boundary \
            $print_step [file join $folder nodes $compare_corner] $compare_code $nodes $compare_code]
    }

    # The pair's tile and its twin without boundary gates, for the line loads
    set loading [expr {[dict get $options --loads] eq "yes"}]
    if {$loading} {
        set pair [apart::tiles::pair [apart::tiles::read layout/pairs] [dict get $solved slow] [dict get $solved fast]]
        set bare [dict replace $pair name [dict get $pair name]_bare]
        apart::characterise::extract [list $pair $bare]
        foreach tile [list $pair $bare] {
            foreach corner $corners {
                lappend runs [apart::energy::nodes_run $tile $corner \
                    [file join $folder loads [dict get $tile name] [dict get $corner name]]]
            }
        }
    }
    set results [apart::ngspice::run_all $runs [dict get $options --workers]]

    # CHECKS
    set rows {}
    set summaries {}
    foreach corner $corners {
        set name [dict get $corner name]
        set result [dict get $results "encoder at $name"]
        set corner_rows [code_rows $corner $result]
        lappend rows {*}$corner_rows
        set summary [dict merge [summary $corner_rows] [dict create cpu_s [dict get $result cpu_s]]]
        set loads_fj 0.0
        if {$loading} {
            set tables {}
            foreach tile [list $pair $bare] {
                set fields [apart::energy::nodes_rows $tile $corner \
                    [dict get $results "[dict get $tile name] nodes at $name"]]
                lappend tables [lmap values $fields {
                    set row {}
                    foreach column $apart::energy::columns value $values {
                        dict set row $column $value
                    }
                    set row
                }]
            }
            set added [added_ff {*}$tables $name]
            set loads_fj [line_loads_fj $added [dict get $corner vdd]]
            dict set summary added $added
        }
        dict set summary loads_fj $loads_fj
        dict set summary share_fj [expr {[dict get $summary mean_fj] + $loads_fj}]
        dict set summaries $name $summary
    }
    set comparison {}
    if {$comparing} {
        foreach row $rows {
            if {[dict get $row corner] eq $compare_corner && [dict get $row code] == $compare_code} {
                set measured_fj [dict get $row energy_fj]
            }
        }
        set comparison [compare $typical [dict get $results "encoder nodes at $compare_corner"] $nodes $measured_fj]
    }

    # OUTPUT
    set path [dict get $options --output]
    set table [file rootname $path].csv
    write_table $table $command $rows
    set shares [file rootname $path]_share.csv
    write_shares $shares $command $summaries
    write_report $path [dict create command $command netlist [dict get $encoder files] \
        gates [dict get $boundary files] step $print_step summaries $summaries comparison $comparison \
        problems [problems $rows] loading $loading]
    puts "wrote $table"
    puts "wrote $shares"
    puts "wrote $path"

    set worst [worst_corner $summaries]
    set share_fj [dict get $summaries $worst share_fj]
    puts [format "encoder share at the worst corner %s: %.3f pJ (cell %.3f, line loads %.3f) against %.2f pJ, %s" \
        $worst [expr {$share_fj / 1000.0}] [expr {[dict get $summaries $worst mean_fj] / 1000.0}] \
        [expr {[dict get $summaries $worst loads_fj] / 1000.0}] $share_pj \
        [expr {[over_share $share_fj] ? "over its share" : "within it"}]]
    if {$comparing} {
        puts [format "C V^2 at %s, code %d: %.1f fJ predicted, %.1f fJ simulated, ratio %.3f" \
            $compare_corner $compare_code [dict get $comparison predicted_fj] [dict get $comparison measured_fj] \
            [dict get $comparison ratio]]
    } elseif {[dict get $options --compare] eq "yes"} {
        puts "no C V^2 comparison: it runs at $compare_corner, which this run left out"
    }

    set failures [problems $rows]
    if {[llength $failures]} {
        error [join $failures \n]
    }
}

proc apart::encoder::write_table {path command rows} {
    variable bits
    set columns {corner code read energy_fj valid_ps boundary_glitches}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend columns code${bit}_rises code${bit}_falls
    }
    lappend columns glitches
    set lines [lmap row $rows {
        lmap column $columns {
            set value [dict get $row $column]
            if {$column in {energy_fj valid_ps}} {
                set value [format %.2f $value]
            }
            set value
        }
    }]
    apart::characterise::write_table $path $command $columns $lines
}

# One row a corner: the cell, the line loads and their sum against the share
proc apart::encoder::write_shares {path command summaries} {
    set lines {}
    dict for {name one} $summaries {
        set added [expr {[dict exists $one added] ? [dict get $one added] : {s "" fb "" f ""}}]
        lappend lines [list $name [format %.4f [expr {[dict get $one mean_fj] / 1000.0}]] \
            [format %.4f [expr {[dict get $one loads_fj] / 1000.0}]] [format %.4f [expr {[dict get $one share_fj] / 1000.0}]] \
            {*}[lmap role {s fb f} {
                set value [dict get $added $role]
                expr {$value eq "" ? "" : [format %.3f $value]}
            }] [format %.1f [dict get $one valid_ps]] [dict get $one boundary_glitches]]
    }
    apart::characterise::write_table $path $command \
        {corner cell_pj loads_pj share_pj added_s_ff added_fb_ff added_f_ff valid_ps boundary_glitches} $lines
}

# REPORT
proc apart::encoder::others_text {others} {
    if {![llength $others]} {
        return "No other net crosses half the supply."
    }
    set names [lmap node $others {string cat ` $node `}]
    if {[llength $names] == 1} {
        return "[lindex $names 0] crosses half the supply but not once each way and is left out."
    }
    return "[join [lrange $names 0 end-1] {, }] and [lindex $names end] cross half the supply but not once each way and are left out."
}

proc apart::encoder::quoted {paths} {
    return [join [lmap path $paths {string cat ` $path `}] {, }]
}

proc apart::encoder::write_report {path figures} {
    variable share_pj
    variable codes
    variable compare_bound
    variable compare_corner
    variable compare_code
    variable code_offset
    variable feedback_share
    variable edge
    dict with figures {}
    set row apart::characterise::markdown_row

    set lines [list "# Encoder codes and energy" "" \
        "We run the encoder `tdc_encoder` behind the 32 boundary gates of the line through all $codes codes at each corner and check each code as read, the edges of every code bit and the boundary lines, and the encoder's share of a conversion against [format %.2f $share_pj] pJ. This note was written by `$command`." "" \
        "## Method" "" \
        "- The encoder comes from [quoted $netlist] and the boundary gates from [quoted $gates], on one supply source. The line's nodes s, fb and f are ideal sources with $edge edges, so the charge of the gates' inputs is the line's." \
        "- A conversion of code k fills s1 to sk at the solved pair's slow stage delay at the corner, each fb falling [format %.2f $feedback_share] of a slow stage after the s that follows it. The stop passes f1 to f33 at the fast stage delay and reaches fk $code_offset LSB after the start reached sk. f33 is `done`. The code is read 1.5 ns after `done` at the largest input delay, start falls 0.3 ns later, and the line resets from s1 upward at the slow stage delay." \
        "- The energy of a code is the supply charge of the whole cycle, less that of an equal window with no edge, times the supply. The cell's figure is its mean over the $codes codes." \
        "- The valid time runs from `done` rising to the last crossing of half the supply by a code bit, and is 0 where the code had settled before `done`." \
        "- A boundary glitch is a fall of an hb line beyond the one of the code." \
        "- Each ngspice run takes one corner with a print step of $step."]
    if {$loading} {
        lappend lines "- The line loads are what the gate inputs and their wires add to the line. We take the middle stage's s2, xlatch1_fb and f2 of the extracted pair tile and of its twin drawn without boundary gates, and count C V² for 33 stop-line nodes and 16 start-line s and fb nodes a conversion over uniform inputs."
    }
    lappend lines "" "## Results" "" \
        [$row {corner {worst code (fJ)} {cell (pJ)} {line loads (pJ)} {share (pJ)} {against 0.30 pJ} {valid after done (ps)} {boundary glitches} {most edges of a bit} {glitch at codes} {CPU (s)}}] \
        [$row {--- --- --- --- --- --- --- --- --- --- ---}]
    dict for {name one} $summaries {
        lappend lines [$row [list $name \
            "[format %.1f [dict get $one worst_fj]] at code [dict get $one worst_code]" \
            [format %.3f [expr {[dict get $one mean_fj] / 1000.0}]] \
            [format %.3f [expr {[dict get $one loads_fj] / 1000.0}]] \
            [format %.3f [expr {[dict get $one share_fj] / 1000.0}]] \
            [expr {[over_share [dict get $one share_fj]] ? "**over**" : "within"}] \
            [format %.1f [dict get $one valid_ps]] [dict get $one boundary_glitches] \
            "[dict get $one rises] up, [dict get $one falls] down" \
            [expr {[llength [dict get $one glitch_codes]] ? [join [dict get $one glitch_codes] {, }] : "none"}] \
            [format %.1f [dict get $one cpu_s]]]]
    }
    if {$loading} {
        lappend lines "" [$row {corner {added on s (fF)} {added on fb (fF)} {added on f (fF)}}] [$row {--- --- --- ---}]
        dict for {name one} $summaries {
            set added [dict get $one added]
            lappend lines [$row [list $name [format %.3f [dict get $added s]] [format %.3f [dict get $added fb]] \
                [format %.3f [dict get $added f]]]]
        }
    }
    set worst [worst_corner $summaries]
    set share [expr {[dict get $summaries $worst share_fj] / 1000.0}]
    lappend lines "" "The valid time is the longest over the codes. A glitch at a code is a code bit that reads 0 but crossed half the supply up and back in the cycle. The command counts it among the edges and does not fail on it."
    if {[over_share [dict get $summaries $worst share_fj]]} {
        lappend lines "" "**Over its share.** At $worst, the corner of the highest share, the encoder takes [format %.3f $share] pJ a conversion against its share of [format %.2f $share_pj] pJ."
    } else {
        lappend lines "" "At $worst, the corner of the highest share, the encoder takes [format %.3f $share] pJ a conversion, within its share of [format %.2f $share_pj] pJ."
    }
    if {[llength $problems]} {
        lappend lines "" "**Failed checks.**" ""
        foreach problem $problems {
            lappend lines "- $problem"
        }
    } else {
        lappend lines "" "Every code was read as expected, and no code bit rose or fell more than once in a cycle."
    }

    if {[llength $comparison]} {
        dict with comparison {}
        set percent [format %.0f [expr {$compare_bound * 100}]]
        set within [expr {abs($ratio - 1.0) <= $compare_bound}]
        lappend lines "" "## C V² at $compare_corner" "" \
            "A separate run of code $compare_code at $compare_corner probes every net of the encoder and the boundary gates that the testbench's sources do not drive. In each of two states, at rest and evaluated, every probe holds its net at its operating voltage and one at a time carries the AC, so each net gives its own capacitance to all others. We sum the mean of the two states over the nets that cross half the supply once up and once down in the conversion, and compare C V² with the energy of code $compare_code in the code run." "" \
            "[llength $toggled] nets toggle once each way. [others_text $others]" "" \
            [$row [list {toggled nets (fF)} {C V² (fJ)} {measured (fJ)} {measured / C V²} "within $percent %"]] \
            [$row {--- --- --- --- ---}] \
            [$row [list [format %.2f $sum_ff] [format %.1f $predicted_fj] [format %.1f $measured_fj] \
                [format %.3f $ratio] [expr {$within ? "yes" : "miss"}]]] "" \
            "The probed run measured [format %.1f $probed_fj] fJ for the same code, so the probes leave the conversion's energy alone to [format %.1f [expr {abs($probed_fj / $measured_fj - 1.0) * 100}]] %."
    }

    file mkdir [file dirname $path]
    set handle [open $path.new w]
    puts $handle [join $lines \n]
    close $handle
    file rename -force $path.new $path
}
