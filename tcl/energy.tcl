namespace eval apart::energy {
    variable limits signoff/tdc.limits.toml
    variable pairs layout/pairs
    variable output runs/stage
    variable report runs/energy.md
    variable corner tt_27C

    # nodes of the middle stage that each line charges once a cycle, as the
    # tile's netlist names them
    variable line_nodes {slow {sm1 s2 fb1} fast {xfast1_fm f2 fz1}}
    variable line_names {slow start fast stop}
    variable columns {tile corner line node rest_ff passed_ff node_ff}

    # Node tables of tiles drawn before the latch's fb became a port name the
    # keeper node as the extraction flattened it.
    variable former_names {xlatch1_fb fb1}

    # stages of a conversion, and of the chain that the energy bench runs
    variable stages 32
    variable chain_stages 33

    # A 5 ps print step moved the mean energy of the bare chain's conversions
    # at fs_125C by 0.2 % from this one and each end of a code's window by
    # under 1 ps, for 2.6 times the CPU time.
    variable step 20p

    # CONVERSIONS
    # Codes 10 and 22 keep the mean code of uniform inputs, 16, and nearly its
    # mean count of set bits.
    variable codes {10 22}
    variable ratios runs/energy_ratio.csv

    # the pair's tile drawn without its boundary gates, and with them
    variable chains {bare gated}

    # the two lines' share of the 3 pJ energy row at their worst corner
    variable share_pj 2.55

    # TIMING
    # The start rises at rise_ns. In the arrivals run the stop follows lead_ns
    # later, which keeps it behind the start through all 33 stages at every
    # corner.
    variable rise_ns 0.1
    variable lead_ns 2
    variable arrivals_window_ns 20

    # Both pulses are width_ns wide. The slowest stop line, the gated chain at
    # ss_n40C, reaches f33 6.7 ns after the start, and the code is read when
    # the start begins to fall, 0.8 ns later. On that chain a line that ran on
    # to s33 is back low 18.6 ns into the window.
    variable width_ns 7.5
    variable window_ns 19.5

    # SEARCH
    # Each code's window of input delay is bisected to bracket_ps at both ends
    # from the free-running guess and reach_ps either side of it, in at most
    # search_steps transients a code.
    variable reach_ps 100
    variable bracket_ps 0.5
    variable search_steps 40
}

proc apart::energy::template {name} {
    return [apart::characterise::source_text [file join $apart::root benches $name]]
}

# NODES RUN
# One run a tile and corner. Each node of a line is taken at rest and with
# its own line passed.
# The tile's ports as its extracted netlist lists them, each on the deck's net
# of the same name and vss on ground, since a tile drawn without its boundary
# gates has no hb ports.
proc apart::energy::tile_ports {netlist name} {
    set subckts [apart::encoder::read_netlist $netlist]
    if {![dict exists $subckts $name]} {
        error "$netlist does not define the subcircuit $name"
    }
    return [lmap port [dict get $subckts $name ports] {expr {$port eq "vss" ? 0 : $port}}]
}

proc apart::energy::nodes_run {tile corner folder} {
    variable line_nodes
    set name [dict get $tile name]
    set netlist [apart::characterise::extracted $name]
    set fills [dict create \
        @HEADER@ [apart::corners::header $corner] \
        @NETLIST@ $netlist \
        @PORTS@ [join [tile_ports $netlist $name]] \
        @CELL@ $name]
    set names {}
    foreach node [concat {*}[dict values $line_nodes]] {
        foreach state {rest passed} {
            lappend names ${node}_${state}_ff v_${node}_${state}
        }
    }
    return [dict create \
        name "$name nodes at [dict get $corner name]" \
        folder $folder \
        deck [apart::ngspice::render [template stage3_nodes.sp] $fills] \
        names $names \
        point_names {} \
        points 0]
}

# Each node must sit within a tenth of the supply of one rail at rest and of
# the other with its line passed, or the cycle does not charge it.
proc apart::energy::nodes_rows {tile corner results} {
    variable line_nodes
    set run "[dict get $tile name] nodes at [dict get $corner name]"
    set vdd [dict get $corner vdd]
    set common [dict get $results common]

    set rows {}
    dict for {line nodes} $line_nodes {
        foreach node $nodes {
            set levels {}
            foreach state {rest passed} {
                set capacitance [dict get $common ${node}_${state}_ff]
                if {$capacitance <= 0} {
                    error "$run: the capacitance of $node $state is [format %.3f $capacitance] fF"
                }
                set voltage [dict get $common v_${node}_${state}]
                if {$voltage < 0.1 * $vdd} {
                    lappend levels low
                } elseif {$voltage > 0.9 * $vdd} {
                    lappend levels high
                } else {
                    error "$run: $node $state sits at [format %.3f $voltage] V, away from both rails"
                }
            }
            if {[lindex $levels 0] eq [lindex $levels 1]} {
                error "$run: $node stays [lindex $levels 0] when its line passes"
            }
            set rest [dict get $common ${node}_rest_ff]
            set passed [dict get $common ${node}_passed_ff]
            lappend rows [list [dict get $tile name] [dict get $corner name] $line $node \
                [format %.3f $rest] [format %.3f $passed] [format %.3f [expr {($rest + $passed) / 2.0}]]]
        }
    }
    return $rows
}

# CHAIN RUNS
# Eleven tiles in a chain, tile j holding stages 3j to 3j + 2, each port on
# the chain's net of the same kind and stage
proc apart::energy::chain_instances {netlist name} {
    set lines {}
    for {set j 0} {$j < 11} {incr j} {
        set nets [lmap port [tile_ports $netlist $name] {
            if {[regexp {^(s|f|hb)([0-9]+)$} $port -> kind index]} {
                string cat $kind [expr {3 * $j + $index}]
            } else {
                set port
            }
        }]
        lappend lines "Xtile$j [join $nets] $name"
    }
    return [join $lines \n]
}

# Nodes 0 to 33 of a line, node 0 being its source
proc apart::energy::chain_nodes {} {
    variable chain_stages
    set numbers {}
    for {set node 0} {$node <= $chain_stages} {incr node} {
        lappend numbers $node
    }
    return $numbers
}

# ARRIVALS RUN
# The start rises first and the stop once the start is well ahead, so both
# edges run free through all 33 stages.
proc apart::energy::arrivals_run {tile corner folder} {
    variable step
    variable rise_ns
    variable lead_ns
    variable arrivals_window_ns
    set name [dict get $tile name]
    set half [expr {[dict get $corner vdd] / 2.0}]

    set measures {}
    foreach node [chain_nodes] {
        lappend measures "meas tran start_$node when v(s$node)=$half rise=1" \
            "meas tran stop_$node when v(f$node)=$half rise=1"
    }
    set netlist [apart::characterise::extracted $name]
    set fills [dict create \
        @HEADER@ [apart::corners::header $corner] \
        @NETLIST@ $netlist \
        @START_DELAY@ ${rise_ns}n \
        @STOP_DELAY@ [expr {$rise_ns + $lead_ns}]n \
        @LINE@ [chain_instances $netlist $name] \
        @HALF@ $half \
        @STEP@ $step \
        @WINDOW@ ${arrivals_window_ns}n \
        @ARRIVALS@ [join $measures \n]]
    return [dict create \
        name "$name arrivals at [dict get $corner name]" \
        folder $folder \
        deck [apart::ngspice::render [template stage3_arrivals.sp] $fills] \
        names [concat {*}[lmap node [chain_nodes] {list start_$node stop_$node}]] \
        point_names {} \
        points 0]
}

# Each line's arrivals in ps at nodes 0 to 33, from its own source's crossing,
# as the dict {start {...} stop {...}}
proc apart::energy::arrivals {results} {
    set common [dict get $results common]
    set lines {}
    foreach line {start stop} {
        set source [dict get $common ${line}_0]
        dict set lines $line [lmap node [chain_nodes] {
            expr {([dict get $common ${line}_$node] - $source) * 1e12}
        }]
    }
    return $lines
}

# Mean LSB in ps of the free-running stages 3 to 29, away from the ideal
# sources and the unloaded end
proc apart::energy::free_lsb_ps {arrivals} {
    lassign {3 30} first last
    set start [dict get $arrivals start]
    set stop [dict get $arrivals stop]
    set slow [expr {[lindex $start $last] - [lindex $start $first]}]
    set fast [expr {[lindex $stop $last] - [lindex $stop $first]}]
    return [expr {($slow - $fast) / ($last - $first)}]
}

# PLACEMENT
# Stage i, from s<i> to s<i+1>, passes when the stop reaches f<i> after the
# start edge is halfway through the stage, which the free-running arrivals
# put at the delay tau_i. Code k lies between tau_(k-1) and tau_k, and the
# guess is its centre in ps of stop after start.
proc apart::energy::code_guess {arrivals code} {
    variable chain_stages
    if {![string is integer -strict $code] || $code < 1 || $code >= $chain_stages} {
        error "a code to place runs from 1 to [expr {$chain_stages - 1}], not '$code'"
    }
    set start [dict get $arrivals start]
    set stop [dict get $arrivals stop]
    set taus {}
    foreach stage [list [expr {$code - 1}] $code] {
        set halfway [expr {([lindex $start $stage] + [lindex $start $stage+1]) / 2.0}]
        lappend taus [expr {$halfway - [lindex $stop $stage]}]
    }
    return [expr {([lindex $taus 0] + [lindex $taus 1]) / 2.0}]
}

# CONVERSION RUN
# The leakage at rest, then a bisection of each code's window of input delay,
# then one conversion a code at its window's centre, run until the slowest
# corner has reset a line that ran on to its end.
proc apart::energy::conversion_run {tile corner guesses folder} {
    variable step
    variable rise_ns
    variable lead_ns
    variable width_ns
    variable window_ns
    variable reach_ps
    variable bracket_ps
    set name [dict get $tile name]
    set vdd [dict get $corner vdd]
    set half [expr {$vdd / 2.0}]
    set code_time [expr {$rise_ns + $width_ns}]n
    set fall_time [expr {$rise_ns + $width_ns + 0.04}]n
    set nodes [lrange [chain_nodes] 1 end]

    set levels {}
    set peaks {}
    set busy {}
    foreach node $nodes {
        lappend levels "meas tran code_s$node find v(s$node) at=$code_time"
        lappend peaks "meas tran peak_s$node max v(s$node) from=$fall_time to=${window_ns}n" \
            "echo \"after_s$node = \$&peak_s$node\"" \
            "let end_s$node = v(s$node)\[length(time) - 1\]" \
            "echo \"end_s$node = \$&end_s$node\""
        foreach line {s f} {
            set term "(v($line$node) gt [expr {$vdd / 10.0}])"
            lappend busy [expr {[llength $busy] ? "let busy = busy + $term" : "let busy = $term"}]
        }
    }

    set state {}
    set search {}
    set edges {}
    set points {}
    set names {leak_na}
    dict for {code guess} $guesses {
        set low [expr {max(0.0, $guess - $reach_ps) * 1e-12}]
        set high [expr {($guess + $reach_ps) * 1e-12}]
        foreach vector {low high centre steps} {
            lappend state "let ${vector}_$code = 0"
        }
        foreach end {lower upper} {
            lappend state "let ${end}_low_$code = 0" "let ${end}_high_$code = 0"
            lappend edges "let ${end}_${code}_ps = (${end}_low_$code + ${end}_high_$code) / 2 * 1e12" \
                "print ${end}_${code}_ps"
            lappend names ${end}_${code}_ps
        }
        lappend edges "print steps_$code"
        lappend names steps_$code
        lappend search [search_block $code $low $high $half]
        lappend points [list "let shape\[2\] = launch + centre_$code" "echo \"placed_code = $code\""]
    }

    set netlist [apart::characterise::extracted $name]
    set fills [dict create \
        @HEADER@ [apart::corners::header $corner] \
        @NETLIST@ $netlist \
        @START_DELAY@ ${rise_ns}n \
        @WIDTH@ ${width_ns}n \
        @LINE@ [chain_instances $netlist $name] \
        @SAVED@ [join [concat [lmap node $nodes {string cat s $node}] [lmap node $nodes {string cat f $node}]]] \
        @LAUNCH@ ${rise_ns}e-9 \
        @LEAD@ ${lead_ns}e-9 \
        @BRACKET@ ${bracket_ps}e-12 \
        @VDD@ $vdd \
        @STATE@ [join $state \n] \
        @SEARCH@ [join $search \n] \
        @EDGES@ [join $edges \n] \
        @STEP@ $step \
        @WINDOW@ ${window_ns}n \
        @LEVELS@ [join $levels \n] \
        @HALF@ $half \
        @PEAKS@ [join $peaks \n] \
        @BUSY@ [join $busy \n] \
        @RISE_TIME@ [expr {$rise_ns + 0.01}]n]
    return [dict create \
        name "$name conversions at [dict get $corner name]" \
        folder $folder \
        deck [apart::ngspice::render [template stage3_conversion.sp] $fills $points] \
        names $names \
        point_names [list placed_code done_ns reset_ns charge_fc \
            {*}[lmap node $nodes {string cat code_s $node}] \
            {*}[lmap node $nodes {string cat after_s $node}] \
            {*}[lmap node $nodes {string cat end_s $node}]] \
        points [dict size $guesses]]
}

# One code's bisection. The guess's bracket is checked at both ends first,
# and an end that does not hold falls back to no delay or the arrivals run's
# lead. Each step narrows the lower edge (code k reached) and the upper edge
# (code k + 1 reached) alike, the lower one first.
proc apart::energy::search_block {code low high half} {
    variable chain_stages
    variable rise_ns
    variable width_ns
    variable step
    variable search_steps
    set next [expr {$code + 1}]

    set count [list "let shape\[2\] = launch + delay" "alter @vstop\[pulse\] = shape" \
        "tran $step [expr {$rise_ns + $width_ns}]n" "let nodes_high = 0"]
    for {set node 1} {$node < $chain_stages} {incr node} {
        lappend count "let nodes_high = nodes_high + (v(s$node)\[length(time) - 1\] gt $half)"
    }
    lappend count "destroy all"
    set count [join $count \n]

    set narrow {}
    foreach end {lower upper} reached [list $code $next] {
        append narrow [string map [list @END@ $end @CODE@ $code @REACHED@ $reached] {
  if nodes_high ge @REACHED@
    if delay lt @END@_high_@CODE@
      let @END@_high_@CODE@ = delay
    end
  else
    if delay gt @END@_low_@CODE@
      let @END@_low_@CODE@ = delay
    end
  end}]
    }

    return [string map [list @CODE@ $code @NEXT@ $next @LOW@ $low @HIGH@ $high @COUNT@ $count \
        @NARROW@ $narrow @STEPS@ $search_steps] {* code @CODE@
let delay = @LOW@
@COUNT@
let count_low = nodes_high
let delay = @HIGH@
@COUNT@
let count_high = nodes_high
let low_@CODE@ = @LOW@
let high_@CODE@ = @HIGH@
if count_low ge @CODE@
  let low_@CODE@ = 0
end
if count_high lt @NEXT@
  let high_@CODE@ = lead
end
let lower_low_@CODE@ = low_@CODE@
let lower_high_@CODE@ = high_@CODE@
let upper_low_@CODE@ = low_@CODE@
let upper_high_@CODE@ = high_@CODE@
let steps = 0
while steps lt @STEPS@
  let delay = -1
  if upper_high_@CODE@ - upper_low_@CODE@ gt bracket
    let delay = (upper_low_@CODE@ + upper_high_@CODE@) / 2
  end
  if lower_high_@CODE@ - lower_low_@CODE@ gt bracket
    let delay = (lower_low_@CODE@ + lower_high_@CODE@) / 2
  end
  if delay lt 0
    break
  end
@COUNT@@NARROW@
  let steps = steps + 1
end
let steps_@CODE@ = steps + 2
let centre_@CODE@ = (lower_low_@CODE@ + lower_high_@CODE@ + upper_low_@CODE@ + upper_high_@CODE@) / 4
}]
}

# CONVERSION CHECKS
# One conversion's code, run-on and energy over the 33-stage chain, as a dict
# with code, high (the s nodes held high), energy_fj, reset_ns, done_ns,
# run_on and failure (a message, or empty) and run_on_stage (the first stage
# that ran on, or empty). run names the chain and corner.
proc apart::energy::conversion_result {run code point leak_na vdd} {
    variable chain_stages
    variable rise_ns
    variable width_ns
    variable window_ns
    variable step
    set half [expr {$vdd / 2.0}]
    set where "$run, code $code"
    if {[dict get $point placed_code] != $code} {
        error "$where: the point holds code [dict get $point placed_code]"
    }

    # CODE
    set high 0
    set settling {}
    for {set node 1} {$node <= $chain_stages} {incr node} {
        set level [dict get $point code_s$node]
        if {$level > $half && $node < $chain_stages} {
            incr high
        }
        if {$level > 0.1 * $vdd && $level < 0.9 * $vdd} {
            lappend settling s$node
        }
    }
    set code_ns [expr {$rise_ns + $width_ns}]
    set failure ""
    if {$high != $code} {
        set failure "$where: $high of s1 to s[expr {$chain_stages - 1}] are high before the start falls, not $code"
    } elseif {[llength $settling]} {
        set failure "$where: [join $settling {, }] between the rails when the start falls, so the code has not settled"
    } elseif {[dict get $point done_ns] >= $code_ns} {
        set failure "$where: the stop reaches f$chain_stages at [format %.3f [dict get $point done_ns]] ns, after the start falls at $code_ns ns"
    }

    # RUN-ON
    # A node low at the code that rises once the start has fallen, or any s
    # node still high at the end, is a stage that ran on.
    set run_on ""
    set run_on_stage ""
    for {set node 1} {$node <= $chain_stages} {incr node} {
        set was_low [expr {[dict get $point code_s$node] < $half}]
        if {$was_low && [dict get $point after_s$node] > $half} {
            set run_on "stage [expr {$node - 1}] ran on, s$node rose to [format %.2f [dict get $point after_s$node]] V after the falling edges"
        } elseif {[dict get $point end_s$node] > $half} {
            set run_on "stage [expr {$node - 1}] ran on, s$node is still high at the end of the window"
        }
        if {$run_on ne ""} {
            set run_on "$where: $run_on"
            set run_on_stage [expr {$node - 1}]
            break
        }
    }

    # RESET
    set step_ns [expr {[string trimright $step p] / 1000.0}]
    set reset_ns [dict get $point reset_ns]
    if {$run_on eq "" && $failure eq "" && $reset_ns > $window_ns - 2 * $step_ns} {
        set failure "$where: the lines have not reset by the end of the window at $window_ns ns"
    }

    # ENERGY
    # The supply's charge from the start's rising edge to the end of the
    # reset, less the leakage at rest over the same time
    set leak_fc [expr {$leak_na * ($reset_ns - $rise_ns - 0.01) * 1e-3}]
    set energy [expr {([dict get $point charge_fc] - $leak_fc) * $vdd}]
    if {$failure eq "" && $energy <= 0} {
        set failure "$where: the conversion's energy is [format %.1f $energy] fJ"
    }
    return [dict create code $code high $high energy_fj $energy reset_ns $reset_ns done_ns [dict get $point done_ns] \
        run_on $run_on run_on_stage $run_on_stage failure $failure]
}

# 32-STAGE CONVERSIONS
# The two codes share the stop line's pass and differ by the start line's
# stages, so their difference gives the start line's energy a stage and the
# rest is the stop line's 33 stages. A 32-stage conversion keeps the start
# line's k stages and 32 of the stop line's 33, as each line's chain energy
# per stage was scaled before. Returns the dict {code pJ ... mean pJ}.
proc apart::energy::scaled_pj {energies} {
    variable stages
    variable chain_stages
    if {[dict size $energies] != 2} {
        error "the scaling takes two codes, not [dict size $energies]"
    }
    lassign [lsort -integer [dict keys $energies]] first second
    if {$first == $second} {
        error "the scaling takes two different codes"
    }
    set per_start [expr {([dict get $energies $second] - [dict get $energies $first]) / double($second - $first)}]
    set stop_line [expr {[dict get $energies $first] - $first * $per_start}]
    set scaled {}
    set sum 0.0
    foreach code [list $first $second] {
        set energy [expr {([dict get $energies $code] - $stop_line * ($chain_stages - $stages) / double($chain_stages)) / 1000.0}]
        dict set scaled $code $energy
        set sum [expr {$sum + $energy}]
    }
    dict set scaled mean [expr {$sum / 2.0}]
    return $scaled
}

# C V^2 of a 32-stage conversion of each code, 32 stop-line stages and k
# start-line stages, in pJ, with their mean
proc apart::energy::predicted_pj {line_fj codes} {
    variable stages
    set predicted {}
    set sum 0.0
    foreach code $codes {
        set energy [expr {($stages * [dict get $line_fj stop_fj] + $code * [dict get $line_fj start_fj]) / 1000.0}]
        dict set predicted $code $energy
        set sum [expr {$sum + $energy}]
    }
    dict set predicted mean [expr {$sum / [llength $codes]}]
    return $predicted
}

# The corner of the highest mean energy, the first of equals, from the dict
# {corner {mean_pj X ...} ...}
proc apart::energy::worst_corner {summaries} {
    if {![dict size $summaries]} {
        error "no corner to pick the worst energy from"
    }
    set energies [lmap {corner summary} $summaries {list $corner [dict get $summary mean_pj]}]
    return [lindex [apart::solve::worst_corner $energies] 0]
}

# RATIO TABLE
# One row a chain and corner that converted every code. Rows whose
# conversions ran on stay in the table, and the notes above the header name
# them and the corners left out.
proc apart::energy::write_ratios {path command rows notes} {
    file mkdir [file dirname $path]
    set handle [open $path.new w]
    puts $handle "# written by $command"
    foreach note $notes {
        puts $handle "# $note"
    }
    puts $handle tile,corner,measured_pj,predicted_pj,ratio
    foreach row $rows {
        lassign $row tile corner measured predicted
        puts $handle [join [list $tile $corner [format %.4f $measured] [format %.4f $predicted] \
            [format %.4f [expr {$measured / $predicted}]]] ,]
    }
    close $handle
    file rename -force $path.new $path
}

# The ratio table's rows of one tile, as the dict {corner {measured_pj X
# predicted_pj Y ratio Z} ...}, holding every corner asked for
proc apart::energy::read_ratios {path tile corners} {
    set table {}
    foreach row [apart::characterise::read_table $path] {
        foreach column {tile corner measured_pj predicted_pj ratio} {
            if {![dict exists $row $column]} {
                error "$path has no column $column"
            }
        }
        if {[dict get $row tile] ne $tile} {
            continue
        }
        set corner [dict get $row corner]
        if {[dict exists $table $corner]} {
            error "$path holds $tile at $corner twice"
        }
        foreach column {measured_pj predicted_pj ratio} {
            set value [dict get $row $column]
            if {![string is double -strict $value] || [string match -nocase *nan* $value]
                    || [string match -nocase *inf* $value] || $value <= 0} {
                error "$path gives $tile at $corner the $column '$value'"
            }
        }
        dict set table $corner [dict create measured_pj [dict get $row measured_pj] \
            predicted_pj [dict get $row predicted_pj] ratio [dict get $row ratio]]
    }
    foreach corner $corners {
        if {![dict exists $table $corner]} {
            error "$path has no row of $tile at $corner"
        }
    }
    return $table
}

# A node table with every node under its present name
proc apart::energy::read_nodes {path} {
    variable former_names
    return [lmap row [apart::characterise::read_table $path] {
        if {[dict exists $row node] && [dict exists $former_names [dict get $row node]]} {
            dict set row node [dict get $former_names [dict get $row node]]
        }
        set row
    }]
}

# PREDICTION
# C V^2 of the nodes that each line of the tile's middle stage charges once a
# cycle, in fJ per stage and cycle, from the rows of a node table as
# apart::characterise::read_table gives them
proc apart::energy::predicted_fj {nodes tile corner vdd} {
    variable line_nodes
    variable line_names
    foreach column {tile corner line node node_ff} {
        if {![dict exists [lindex $nodes 0] $column]} {
            error "the node table has no column $column"
        }
    }
    set rows [lmap row $nodes {
        if {[dict get $row tile] ne $tile || [dict get $row corner] ne $corner} continue
        set row
    }]
    if {![llength $rows]} {
        error "the node table has no nodes of $tile at $corner"
    }

    set energy {}
    dict for {line wanted} $line_nodes {
        set sum 0.0
        foreach node $wanted {
            set found [lmap row $rows {
                if {[dict get $row line] ne $line || [dict get $row node] ne $node} continue
                dict get $row node_ff
            }]
            if {[llength $found] != 1} {
                error "the node table holds [llength $found] rows of $node on the $line line of $tile at $corner, not 1"
            }
            set capacitance [lindex $found 0]
            if {![string is double -strict $capacitance] || [string match -nocase *nan* $capacitance]
                    || [string match -nocase *inf* $capacitance]} {
                error "the node table gives $node of $tile at $corner the capacitance '$capacitance', which is not a number"
            }
            if {$capacitance <= 0} {
                error "the node table gives $node of $tile at $corner a capacitance of $capacitance fF"
            }
            set sum [expr {$sum + $capacitance * $vdd ** 2}]
        }
        dict set energy [dict get $line_names $line]_fj $sum
    }
    return $energy
}

# A conversion passes the stop line through every stage and the start line
# through as many as the code, half of them over uniform inputs. Each cycle
# includes its reset.
proc apart::energy::conversion_pj {start_fj stop_fj stages} {
    return [expr {$stages * ($stop_fj + $start_fj / 2.0) / 1000.0}]
}

# CAPACITANCE COMMAND
proc apart::energy::capacitance_main {arguments} {
    variable limits
    variable pairs
    variable output
    variable corner
    variable columns
    set options [apart::command::options capacitance $arguments \
        [dict create --corners $corner --tiles "" --workers 2 --output $output]]
    set command [join [list bin/apart-time-sizer capacitance {*}$arguments]]

    cd $apart::root
    set locked [apart::corners::read $limits]
    set corners [lmap name [split [dict get $options --corners] ,] {apart::corners::named $locked $name}]
    set tiles [apart::tiles::choose [apart::tiles::read $pairs] [split [dict get $options --tiles] ,]]

    # A node table that this run cannot merge into stops it before any run.
    set path [file join [dict get $options --output] nodes.csv]
    if {[file isfile $path]} {
        apart::characterise::earlier_rows $path $columns
    }
    apart::characterise::extract $tiles

    set runs {}
    foreach tile $tiles {
        foreach one $corners {
            lappend runs [nodes_run $tile $one \
                [file join build energy nodes [dict get $tile name] [dict get $one name]]]
        }
    }
    set results [apart::ngspice::run_all $runs [dict get $options --workers]]

    set rows {}
    foreach tile $tiles {
        foreach one $corners {
            set result [dict get $results "[dict get $tile name] nodes at [dict get $one name]"]
            lappend rows {*}[nodes_rows $tile $one $result]
        }
    }
    apart::characterise::merge_table $path $command $columns $rows {tile corner}
    puts "wrote $path"
}

# ENERGY COMMAND
proc apart::energy::has_nodes {path tile corner} {
    if {![file isfile $path]} {
        return 0
    }
    foreach row [apart::characterise::read_table $path] {
        if {[dict exists $row tile] && [dict get $row tile] eq $tile
                && [dict exists $row corner] && [dict get $row corner] eq $corner} {
            return 1
        }
    }
    return 0
}

# The chains asked for, as the dict {chain tile ...}, the bare one named
# after the pair's tile
proc apart::energy::chain_tiles {tile names} {
    variable chains
    set tiles {}
    foreach name [split $names ,] {
        switch -- $name {
            bare {dict set tiles bare [dict merge $tile [dict create name [dict get $tile name]_bare]]}
            gated {dict set tiles gated $tile}
            default {error "energy: --chains takes [join $chains ,] or one of them, not '$names'"}
        }
    }
    if {![dict size $tiles]} {
        error "energy: --chains names no chain"
    }
    return $tiles
}

proc apart::energy::main {arguments} {
    variable limits
    variable pairs
    variable output
    variable report
    variable ratios
    variable chains
    variable codes
    variable columns
    variable share_pj
    variable step
    set options [apart::command::options energy $arguments [dict create --sizes $apart::solve::sizes \
        --corners "" --chains [join $chains ,] --nodes [file join $output nodes.csv] --workers 2 \
        --step $step --output $report --ratios $ratios]]
    if {![regexp {^[0-9]+(\.[0-9]+)?p$} [dict get $options --step]]} {
        error "energy: --step takes a print step in ps such as 20p, not '[dict get $options --step]'"
    }
    set step [dict get $options --step]
    set command [join [list bin/apart-time-sizer energy {*}$arguments]]

    cd $apart::root
    set locked [apart::corners::read $limits]
    set corners $locked
    if {[dict get $options --corners] ne ""} {
        set corners [lmap name [split [dict get $options --corners] ,] {apart::corners::named $locked $name}]
    }
    set sizes [apart::solve::read_sizes [dict get $options --sizes]]
    set pair [apart::tiles::pair [apart::tiles::read $pairs] [dict get $sizes slow] [dict get $sizes fast]]
    set tiles [chain_tiles $pair [dict get $options --chains]]
    apart::characterise::extract [dict values $tiles]
    set folder [file join build energy]

    # ARRIVALS AND NODES
    # nodes.csv belongs to the capacitance command, so a tile and corner that
    # it lacks is run here into a table of this command's own under build/.
    set nodes [dict get $options --nodes]
    set runs {}
    set own {}
    dict for {chain tile} $tiles {
        set name [dict get $tile name]
        foreach corner $corners {
            set corner_name [dict get $corner name]
            lappend runs [arrivals_run $tile $corner [file join $folder arrivals $name $corner_name]]
            if {![has_nodes $nodes $name $corner_name]} {
                lappend runs [nodes_run $tile $corner [file join $folder nodes $name $corner_name]]
                lappend own [list $tile $corner]
            }
        }
    }
    set results [apart::ngspice::run_all $runs [dict get $options --workers]]
    set own_nodes [file join $folder nodes.csv]
    if {[llength $own]} {
        set rows {}
        foreach one $own {
            lassign $one tile corner
            lappend rows {*}[nodes_rows $tile $corner \
                [dict get $results "[dict get $tile name] nodes at [dict get $corner name]"]]
        }
        apart::characterise::write_table $own_nodes $command $columns $rows
    }

    # CONVERSIONS
    set placements {}
    set runs {}
    dict for {chain tile} $tiles {
        set name [dict get $tile name]
        foreach corner $corners {
            set corner_name [dict get $corner name]
            set free [arrivals [dict get $results "$name arrivals at $corner_name"]]
            set guesses {}
            foreach code $codes {
                dict set guesses $code [code_guess $free $code]
            }
            dict set placements $chain $corner_name [dict create lsb_ps [free_lsb_ps $free] guesses $guesses]
            lappend runs [conversion_run $tile $corner $guesses [file join $folder conversions $name $corner_name]]
        }
    }
    set conversions [apart::ngspice::run_all $runs [dict get $options --workers]]

    # FIGURES
    set figures {}
    set failures {}
    set marked {}
    set left_out {}
    set rows {}
    dict for {chain tile} $tiles {
        set name [dict get $tile name]
        foreach corner $corners {
            set corner_name [dict get $corner name]
            set vdd [dict get $corner vdd]
            set run "$name conversions at $corner_name"
            set result [dict get $conversions $run]
            set common [dict get $result common]

            set windows {}
            foreach code $codes {
                dict set windows $code [list [dict get $common lower_${code}_ps] [dict get $common upper_${code}_ps]]
            }
            set one [dict merge [dict get $placements $chain $corner_name] \
                [dict create windows $windows cpu_s [dict get $result cpu_s] leak_na [dict get $common leak_na]]]

            set energies {}
            set checks {}
            foreach code $codes point [dict get $result points] {
                set check [conversion_result "$name at $corner_name" $code $point [dict get $common leak_na] $vdd]
                dict set checks $code $check
                dict set energies $code [dict get $check energy_fj]
                if {[dict get $check failure] ne ""} {
                    lappend failures [dict get $check failure]
                }
            }
            dict set one checks $checks
            set run_ons [lmap code $codes {
                set message [dict get $checks $code run_on]
                if {$message eq ""} continue
                set message
            }]
            dict set one run_on [llength $run_ons]
            dict set one failed [expr {[llength [lmap code $codes {
                if {[dict get $checks $code failure] eq ""} continue
                set code
            }]] > 0}]

            if {![dict get $one failed]} {
                set table [expr {[has_nodes $nodes $name $corner_name] ? $nodes : $own_nodes}]
                set line_fj [predicted_fj [read_nodes $table] $name $corner_name $vdd]
                set measured [scaled_pj $energies]
                set predicted [predicted_pj $line_fj $codes]
                dict set one measured $measured
                dict set one predicted $predicted
                dict set one mean_pj [dict get $measured mean]
                dict set one ratio [expr {[dict get $measured mean] / [dict get $predicted mean]}]
                dict set one nodes $table
                lappend rows [list $name $corner_name [dict get $measured mean] [dict get $predicted mean]]
                if {[llength $run_ons]} {
                    lappend marked "$name at $corner_name"
                }
            } else {
                lappend left_out "$name at $corner_name"
            }
            lappend failures {*}$run_ons
            dict set figures $chain $corner_name $one
        }
    }

    set notes {}
    if {[llength $marked]} {
        lappend notes "ran on: [join $marked {, }]"
    }
    if {[llength $left_out]} {
        lappend notes "no conversion of every code: [join $left_out {, }]"
    }
    set path [dict get $options --ratios]
    write_ratios $path $command $rows $notes
    puts "wrote $path"
    set path [dict get $options --output]
    write_report $path [dict create command $command sizes [dict get $options --sizes] \
        pair $pair tiles $tiles corners [lmap corner $corners {dict get $corner name}] \
        figures $figures ratios [dict get $options --ratios] \
        row_pj [dict get [apart::solve::limits $limits] energy max]]
    puts "wrote $path"

    dict for {chain by_corner} $figures {
        dict for {corner_name one} $by_corner {
            if {[dict get $one failed]} {
                puts [format "%-6s %-8s no conversion of every code" $chain $corner_name]
                continue
            }
            puts [format "%-6s %-8s %s mean %.3f pJ, predicted %.3f pJ, ratio %.3f%s" $chain $corner_name \
                [join [lmap code $codes {format "code %d %.3f pJ," $code [dict get $one measured $code]}]] \
                [dict get $one mean_pj] [dict get $one predicted mean] [dict get $one ratio] \
                [expr {[dict get $one run_on] ? ", ran on" : ""}]]
        }
    }
    if {[llength $failures]} {
        error "[llength $failures] conversions failed or ran on:\n[join $failures \n]"
    }
}

# REPORT
proc apart::energy::write_report {path report} {
    variable codes
    variable rise_ns
    variable lead_ns
    variable width_ns
    variable window_ns
    variable reach_ps
    variable bracket_ps
    variable share_pj
    variable stages
    variable chain_stages
    variable step
    dict with report {}
    set row apart::characterise::markdown_row
    set last_s [expr {$chain_stages - 1}]

    # TIMING MARGINS
    set latest_done {0 {}}
    set latest_reset {0 {}}
    dict for {chain by_corner} $figures {
        dict for {corner one} $by_corner {
            dict for {code check} [dict get $one checks] {
                if {[dict get $check done_ns] > [lindex $latest_done 0]} {
                    set latest_done [list [dict get $check done_ns] "the $chain chain at $corner"]
                }
                if {[dict get $check reset_ns] > [lindex $latest_reset 0]} {
                    set latest_reset [list [dict get $check reset_ns] "the $chain chain at $corner"]
                }
            }
        }
    }
    set code_ns [expr {$rise_ns + $width_ns}]

    set lines [list "# Energy of a conversion" "" \
        "We run whole conversions of codes [join $codes { and }] on a chain of eleven extracted three-stage tiles of the pair of `$sizes`, `[dict get $pair slow]` on the start line and `[dict get $pair fast]` on the stop line, and compare their energy with C V² of the tile's nodes at each corner. The chain of the tile drawn without its boundary gates gives the lines' own figure, and the chain of the tile with them runs beside it. This note and `$ratios` were written by `$command`." "" \
        "## Method" "" \
        "- The start rises at $rise_ns ns and the stop at the centre of the code's window of input delay. Both are pulses of [format %g $width_ns] ns, so the start falls first. The width must let the stop pass all $chain_stages stages and the frozen stage settle before the start falls, at the slowest corner. In this run the stop reached f$chain_stages at most [format %.2f [expr {[lindex $latest_done 0] - $rise_ns}]] ns after the start, on [lindex $latest_done 1], [format %.2f [expr {$code_ns - [lindex $latest_done 0]}]] ns before the start falls." \
        "- Each run lasts [format %g $window_ns] ns, long enough for a start line that ran on to s$chain_stages to reset from there at the slowest corner. The latest reset ended at [format %.2f [lindex $latest_reset 0]] ns, on [lindex $latest_reset 1]." \
        "- A first run lets both edges run free, the stop [format %g $lead_ns] ns behind the start. Stage i passes when the stop reaches f<i> after the start is halfway from s<i> to s<i+1>, and the middle of two such delays guesses the centre of a code. In a conversion the two edges meet in the stages around the code, and there a code's window of input delay differs from the free-running LSB, so the guess can miss the code. The conversion run therefore bisects both ends of each code's window to [format %g $bracket_ps] ps, from $reach_ps ps either side of the guess, or from no delay to [format %g $lead_ns] ns where that bracket misses the code, and places the stop at the middle." \
        "- Just before the start falls, s1 to s$last_s must hold the code, every s node must sit within a tenth of the supply of a rail and the stop must have passed f$chain_stages. Otherwise the conversion fails." \
        "- A stage ran on when an s node that was low at the code rises above half the supply after the falling edges, or when any s node is still high at the end of the run." \
        "- The energy is the supply's charge from the start's rising edge until the last s or f node is back below a tenth of the supply, less the leakage at rest over the same time, times the supply. The print step is [string trimright $step p] ps." \
        "- The two codes share the stop line's pass and differ by [expr {[lindex $codes 1] - [lindex $codes 0]}] start-line stages. Their difference gives the start line's energy a stage, and the rest of code [lindex $codes 0] is the stop line's pass through $chain_stages stages. A $stages-stage conversion keeps the code's start-line stages and $stages/$chain_stages of the stop line's pass, as each line's chain energy was scaled per stage before." \
        "- The prediction is C V² of $stages stop-line stages and k start-line stages at the corner, with each line's nodes as the sizing note counts them." \
        ""]

    set bare_worst ""
    dict for {chain by_corner} $figures {
        set name [dict get $tiles $chain name]
        lappend lines "## [string totitle $chain] chain" "" \
            "The chain of `$name`. Energies are of a $stages-stage conversion, a code that the line did not hold shows the code it held instead, and the last column gives the first stage that ran on at each code." "" \
            [$row [list corner {*}[lmap code $codes {string cat "code $code (pJ)"}] {mean (pJ)} {predicted (pJ)} {measured / predicted} {first stage that ran on}]] \
            [$row [lrepeat [expr {[llength $codes] + 5}] ---]]
        set valid {}
        set tables {}
        foreach corner $corners {
            set one [dict get $by_corner $corner]
            set stages_on [lmap code $codes {
                set stage [dict get $one checks $code run_on_stage]
                if {$stage eq ""} continue
                set stage
            }]
            set ran_on [expr {[llength $stages_on] ? "[expr {[llength $stages_on] > 1 ? "stages" : "stage"}] [join $stages_on { and }]" : "no"}]
            if {[dict get $one failed]} {
                set cells [lmap code $codes {
                    set check [dict get $one checks $code]
                    if {[dict get $check failure] eq ""} {
                        string cat ""
                    } elseif {[dict get $check high] != $code} {
                        string cat "gives [dict get $check high]"
                    } else {
                        string cat "fails"
                    }
                }]
                lappend lines [$row [list $corner {*}$cells {} {} {} $ran_on]]
                continue
            }
            dict set valid $corner $one
            lappend tables [dict get $one nodes]
            lappend lines [$row [list $corner {*}[lmap code $codes {format %.3f [dict get $one measured $code]}] \
                [format %.3f [dict get $one mean_pj]] [format %.3f [dict get $one predicted mean]] \
                [format %.3f [dict get $one ratio]] $ran_on]]
        }
        lappend lines ""
        if {[dict size $valid]} {
            set worst [worst_corner $valid]
            if {$chain eq "bare"} {
                set bare_worst $worst
            }
            lappend lines "The node capacitances come from [join [lmap table [lsort -unique $tables] {string cat ` $table `}] { and }]. Of the corners that converted both codes, the worst is $worst at [format %.3f [dict get $valid $worst mean_pj]] pJ." ""
        } else {
            lappend lines "No corner converted both codes." ""
        }

        set headings {}
        foreach code $codes {
            lappend headings "code $code guess (ps)" "code $code window (ps)"
        }
        lappend lines "The free-running LSB over stages 3 to 29, each code's guess and its window of input delay in the conversion run, and that run's CPU time. A window marked none is narrower than the [format %g $bracket_ps] ps bracket." "" \
            [$row [list corner {free-running LSB (ps)} {*}$headings {CPU (s)}]] \
            [$row [lrepeat [expr {[llength $headings] + 3}] ---]]
        foreach corner $corners {
            set one [dict get $by_corner $corner]
            set cells {}
            foreach code $codes {
                lassign [dict get $one windows $code] lower upper
                lappend cells [format %.1f [dict get $one guesses $code]] \
                    [expr {$upper - $lower > $bracket_ps ? [format "%.1f to %.1f" $lower $upper] : [format "none at %.1f" $lower]}]
            }
            lappend lines [$row [list $corner [format %.2f [dict get $one lsb_ps]] {*}$cells [format %.0f [dict get $one cpu_s]]]]
        }
        lappend lines ""

        set messages {}
        foreach corner $corners {
            dict for {code check} [dict get $by_corner $corner checks] {
                if {[dict get $check failure] ne ""} {
                    lappend messages "- [string map [list "$name at " ""] [dict get $check failure]]"
                }
            }
        }
        if {[llength $messages]} {
            lappend lines "Failed conversions:" "" {*}$messages ""
        }
    }

    # SHARE
    lappend lines "## Share of the energy row" ""
    set share_text "The two lines may take [format %.2f $share_pj] pJ of the [format %g $row_pj] pJ energy row at their worst corner."
    if {$bare_worst ne ""} {
        set worst_pj [dict get $figures bare $bare_worst mean_pj]
        lappend lines "$share_text The bare chain's worst corner, $bare_worst, takes [format %.3f $worst_pj] pJ, [expr {$worst_pj <= $share_pj ? "within" : "over"}] that share[expr {[dict get $figures bare $bare_worst run_on] ? ", with stages that ran on" : ""}]." ""
    } else {
        lappend lines "$share_text No corner of the bare chain converted both codes, so the share is not checked." ""
    }
    if {[dict exists $figures bare] && [dict exists $figures gated]} {
        set both [lmap corner $corners {
            if {[dict get $figures bare $corner failed] || [dict get $figures gated $corner failed]} continue
            set corner
        }]
        if {[llength $both]} {
            lappend lines "The gated chain's mean less the bare chain's is the part of the encoder's share that the boundary gates' loads on the lines take." "" \
                [$row {corner {bare (pJ)} {gated (pJ)} {gates (pJ)}}] [$row {--- --- --- ---}]
            foreach corner $both {
                set bare [dict get $figures bare $corner mean_pj]
                set gated [dict get $figures gated $corner mean_pj]
                lappend lines [$row [list $corner [format %.3f $bare] [format %.3f $gated] [format %.3f [expr {$gated - $bare}]]]]
            }
            lappend lines ""
        } else {
            lappend lines "No corner converted both codes on both chains, so the gates' part is not measured." ""
        }
    }

    file mkdir [file dirname $path]
    set handle [open $path.new w]
    puts -nonewline $handle [join $lines \n]
    close $handle
    file rename -force $path.new $path
}
