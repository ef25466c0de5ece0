namespace eval apart::encoder {
    variable limits signoff/tdc.limits.toml
    variable netlist build/extracted/tdc_encoder.spice
    variable taps build/extracted/tap_gate.spice
    variable report runs/encoder.md

    # Against 5 ps on the schematics at tt_27C and ff_n40C and on the
    # extracted netlists at tt_27C, 20 ps read the same code and the same
    # edges of every bit at every code and moved no code's energy by more
    # than 0.7 %, for about 36 % of the CPU time.
    variable step 20p

    variable codes 33
    variable bits 6

    # the encoder's share of a conversion's energy, with en, at every corner
    variable share_pj 0.30

    # A code bit must sit within a tenth of the supply of one rail when read.
    variable rail 0.1

    # C V^2 of the nodes that toggle in one conversion against its energy
    variable compare_corner tt_27C
    variable compare_code 21
    variable compare_bound 0.20

    # Nets that the testbench's own sources drive, with the stages s1 to s32.
    # Their charge comes from those sources, not from the supply.
    variable driven {0 vdd start done}
}

# NETLISTS
# A subcircuit's ports and elements, with continuation lines joined and
# every name in lower case as ngspice takes it. Each element is its name,
# its nets and, for an instance, the subcircuit it places.
proc apart::encoder::read_netlist {path} {
    set lines {}
    foreach line [split [apart::characterise::source_text $path] \n] {
        set line [string tolower [string trim $line]]
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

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

# Every net of the deck's encoder and tap gates as ngspice names it once the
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

proc apart::encoder::deck_nets {encoder taps} {
    set connections {}
    for {set i 0} {$i < 32} {incr i} {
        lappend connections qb$i
    }
    lappend connections start done en code0 code1 code2 code3 code4 code5 vdd 0
    set nets [flat_nets [dict get $encoder subckts] tdc_encoder xencoder $connections]
    for {set i 0} {$i < 32} {incr i} {
        lappend nets {*}[flat_nets [dict get $taps subckts] tap_gate xtap$i [list s[expr {$i + 1}] en qb$i vdd 0]]
    }
    return [lsort -unique $nets]
}

# Nets that a conversion may charge from the supply, en first
proc apart::encoder::candidates {encoder taps} {
    variable driven
    set nets [lmap net [deck_nets $encoder $taps] {
        if {$net in $driven || [regexp {^s[0-9]+$} $net] || $net eq "en"} continue
        set net
    }]
    return [list en {*}$nets]
}

# RUNS
# One run a corner. Its probes measure the capacitance of each listed node,
# and the code loop counts every listed node's edges.
proc apart::encoder::code_run {name corner encoder taps step folder codes nodes probe_code} {
    variable bits
    set probes {}
    set number 0
    foreach node $nodes {
        incr number
        lappend probes "Rprobe_$number $node probe_$number 1e12" "Vprobe_$number probe_$number 0 dc 0 ac 0"
    }
    set fills [dict create \
        @HEADER@ [apart::corners::header $corner] \
        @ENCODER@ [include_lines $encoder] \
        @TAP@ [include_lines $taps] \
        @STEP@ $step \
        @CODES@ $codes \
        @NODES@ $nodes \
        @PROBES@ [join $probes \n] \
        @PROBE_CODE@ $probe_code]

    set names {leak_fc}
    set point_names {code energy_fj en_rise_ps en_fall_ps encoder_ps}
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
# that fail the command.
proc apart::encoder::code_rows {corner results} {
    variable bits
    variable rail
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

        if {[dict get $point energy_fj] <= 0} {
            lappend problems "$name: code $code: the cycle takes [dict get $point energy_fj] fJ from the supply"
        }
        dict set row read $read
        foreach key {energy_fj en_rise_ps en_fall_ps} {
            dict set row $key [dict get $point $key]
        }
        # No code bit moves at code 0, so it has no encoder delay.
        dict set row encoder_ps [expr {$code > 0 ? [dict get $point encoder_ps] : ""}]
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
    set figures [dict create en_rise_ps 0.0 en_fall_ps 0.0 encoder_ps 0.0 rises 0 falls 0 glitch_codes {}]
    foreach row $rows {
        if {[llength [dict get $row glitches]]} {
            dict lappend figures glitch_codes [dict get $row code]
        }
        if {[dict get $row energy_fj] > [dict get $worst energy_fj]} {
            set worst $row
        }
        set total [expr {$total + [dict get $row energy_fj]}]
        foreach key {en_rise_ps en_fall_ps encoder_ps} {
            set value [dict get $row $key]
            if {$value ne "" && $value > [dict get $figures $key]} {
                dict set figures $key $value
            }
        }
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

proc apart::encoder::over_share {mean_fj} {
    variable share_pj
    return [expr {$mean_fj > $share_pj * 1000.0}]
}

# The corner of the highest mean energy, the first of equals
proc apart::encoder::worst_corner {summaries} {
    set worst ""
    dict for {name figures} $summaries {
        if {$worst eq "" || [dict get $figures mean_fj] > [dict get $summaries $worst mean_fj]} {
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
    if {[lindex $toggled 0 0] ne "en"} {
        error "[dict get $corner name]: en does not toggle once up and once down in the comparison run"
    }

    set sum_ff 0.0
    foreach node $toggled {
        set sum_ff [expr {$sum_ff + [lindex $node 1]}]
    }
    set predicted_fj [expr {$sum_ff * $vdd ** 2}]
    return [dict create others $others sum_ff $sum_ff \
        predicted_fj $predicted_fj measured_fj $measured_fj ratio [expr {$measured_fj / $predicted_fj}] \
        en_ff [lindex $toggled 0 1] en_share [expr {[lindex $toggled 0 1] / $sum_ff}] \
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
    variable taps
    variable report
    variable step
    variable share_pj
    variable compare_corner
    variable compare_code
    set options [apart::command::options encoder $arguments [dict create --corners "" --workers 2 \
        --netlist $netlist --taps $taps --step $step --output $report --compare yes]]
    if {[dict get $options --compare] ni {yes no}} {
        error "encoder: --compare takes yes or no"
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
    set gates [netlist_of [dict get $options --taps] tap_gate]

    # RUNS
    # Each report keeps its own run folders, so that runs on other netlists
    # beside it do not overwrite them.
    set folder [file join build encoder [file rootname [file tail [dict get $options --output]]]]
    set print_step [dict get $options --step]
    set runs {}
    foreach corner $corners {
        lappend runs [code_run encoder $corner $encoder $gates $print_step \
            [file join $folder codes [dict get $corner name]] [all_codes] en $compare_code]
    }
    set names [lmap corner $corners {dict get $corner name}]
    set comparing [expr {[dict get $options --compare] eq "yes" && $compare_corner in $names}]
    if {$comparing} {
        set typical [apart::corners::named $locked $compare_corner]
        set nodes [candidates $encoder $gates]
        lappend runs [code_run "encoder nodes" $typical $encoder $gates $print_step \
            [file join $folder nodes $compare_corner] $compare_code $nodes $compare_code]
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
        dict set summaries $name [dict merge [summary $corner_rows] [dict create \
            cpu_s [dict get $result cpu_s] en_ff [expr {([dict get $result common node_1_rest_ff]
                + [dict get $result common node_1_evaluated_ff]) / 2.0}]]]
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
    write_report $path [dict create command $command netlist [dict get $encoder files] \
        taps [dict get $gates files] step $print_step summaries $summaries comparison $comparison \
        problems [problems $rows]]
    puts "wrote $table"
    puts "wrote $path"

    set worst [worst_corner $summaries]
    set mean_fj [dict get $summaries $worst mean_fj]
    puts [format "mean encoder energy at the worst corner %s: %.3f pJ against the %.2f pJ share, %s" \
        $worst [expr {$mean_fj / 1000.0}] $share_pj \
        [expr {[over_share $mean_fj] ? "over its share" : "within it"}]]
    if {$comparing} {
        puts [format "C V^2 at %s, code %d: %.1f fJ predicted, %.1f fJ simulated, ratio %.3f, en %.1f %% of the sum" \
            $compare_corner $compare_code [dict get $comparison predicted_fj] [dict get $comparison measured_fj] \
            [dict get $comparison ratio] [expr {[dict get $comparison en_share] * 100}]]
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
    set columns {corner code read energy_fj en_rise_ps en_fall_ps encoder_ps}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend columns code${bit}_rises code${bit}_falls
    }
    lappend columns glitches
    set lines [lmap row $rows {
        lmap column $columns {
            set value [dict get $row $column]
            if {$column in {energy_fj en_rise_ps en_fall_ps encoder_ps} && $value ne ""} {
                set value [format %.2f $value]
            }
            set value
        }
    }]
    apart::characterise::write_table $path $command $columns $lines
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
    dict with figures {}
    set row apart::characterise::markdown_row

    set lines [list "# Encoder codes and energy" "" \
        "We run the encoder `tdc_encoder` with its 32 tap gates through all $codes codes at each corner and check each code as read, the edges of every code bit and the energy of the conversion against the encoder's share of [format %.2f $share_pj] pJ. This note was written by `$command`." "" \
        "## Method" "" \
        "- The encoder comes from [quoted $netlist] and the tap gates from [quoted $taps]. The encoder and the tap gates share one supply source. The line's stages, start and done are ideal sources with 80 ps edges, so the charge of the tap gates' stage inputs is the line's." \
        "- A conversion of code k fills stages 1 to k at 150 ps a stage, raises done after the longest fill and reads the code 3 ns later, while en is high. start then falls, and the stages reset from stage 1 upward at 200 ps a stage before done falls." \
        "- The energy is the supply charge of the whole cycle, less that of an equal window with no edge, times the supply. The mean over the $codes codes is the encoder's energy a conversion over uniform inputs." \
        "- The en delays run from done rising and from start falling to en at the far tap gate. The encoder delay runs from en rising to the last crossing of half the supply by a code bit while en is high." \
        "- Each ngspice run takes one corner with a print step of $step." "" \
        "## Results" "" \
        [$row {corner {worst code (fJ)} {mean (pJ)} share {en rise (ps)} {en fall (ps)} {encoder (ps)} {most edges of a bit} {glitch at codes} {en net (fF)} {CPU (s)}}] \
        [$row {--- --- --- --- --- --- --- --- --- --- ---}]]
    dict for {name one} $summaries {
        lappend lines [$row [list $name \
            "[format %.1f [dict get $one worst_fj]] at code [dict get $one worst_code]" \
            [format %.3f [expr {[dict get $one mean_fj] / 1000.0}]] \
            [expr {[over_share [dict get $one mean_fj]] ? "**over**" : "within"}] \
            [format %.1f [dict get $one en_rise_ps]] [format %.1f [dict get $one en_fall_ps]] \
            [format %.1f [dict get $one encoder_ps]] \
            "[dict get $one rises] up, [dict get $one falls] down" \
            [expr {[llength [dict get $one glitch_codes]] ? [join [dict get $one glitch_codes] {, }] : "none"}] \
            [format %.2f [dict get $one en_ff]] [format %.1f [dict get $one cpu_s]]]]
    }
    set worst [worst_corner $summaries]
    set mean_pj [expr {[dict get $summaries $worst mean_fj] / 1000.0}]
    lappend lines "" "The en delays and the encoder delay are the longest over the codes. A glitch is a code bit that reads 0 but crossed half the supply up and back in the cycle. The command counts it among the edges and does not fail on it. The en net's capacitance is the mean of the net at rest and in the evaluated state of code $compare_code."
    if {[over_share [dict get $summaries $worst mean_fj]]} {
        lappend lines "" "**Over its share.** At $worst, the corner of the highest mean, the encoder takes [format %.3f $mean_pj] pJ a conversion against its share of [format %.2f $share_pj] pJ."
    } else {
        lappend lines "" "At $worst, the corner of the highest mean, the encoder takes [format %.3f $mean_pj] pJ a conversion, within its share of [format %.2f $share_pj] pJ."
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
            "A separate run of code $compare_code at $compare_corner probes every net of the encoder and the tap gates that the testbench's sources do not drive. In each of two states, at rest and evaluated, every probe holds its net at its operating voltage and one at a time carries the AC, so each net gives its own capacitance to all others. We sum the mean of the two states over the nets that cross half the supply once up and once down in the conversion, and compare C V² with the energy of code $compare_code in the code run." "" \
            "[llength $toggled] nets toggle once each way. [others_text $others]" "" \
            [$row [list {} {C (fF)} {C V² (fJ)}]] [$row {--- --- ---}] \
            [$row [list {toggled nets} [format %.2f $sum_ff] [format %.1f $predicted_fj]]] \
            [$row [list en [format %.2f $en_ff] [format %.1f [expr {$en_share * $predicted_fj}]]]] "" \
            [$row [list {measured (fJ)} {measured / C V²} "within $percent %" {en share of C V²}]] [$row {--- --- --- ---}] \
            [$row [list [format %.1f $measured_fj] [format %.3f $ratio] [expr {$within ? "yes" : "miss"}] \
                "[format %.1f [expr {$en_share * 100}]] %"]] "" \
            "The probed run measured [format %.1f $probed_fj] fJ for the same code, so the probes leave the conversion's energy alone to [format %.1f [expr {abs($probed_fj / $measured_fj - 1.0) * 100}]] %."
    }

    file mkdir [file dirname $path]
    set handle [open $path.new w]
    puts $handle [join $lines \n]
    close $handle
    file rename -force $path.new $path
}
