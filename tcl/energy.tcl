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

    # A 5 ps print step moved each line's energy on tdc_stage3 by under 0.2 %
    # from this one, for 2.4 times the CPU time.
    variable step 20p

    # The slowest start line of the grid reaches node 33 in about 7 ns at tt
    # and resets it in about 8 ns, so 10 ns high in a 24 ns window leaves room
    # for both. The last node must rise before the reset and be back low 2 ns
    # before the window ends.
    variable rise_ns 0.1
    variable reset_ns 10.1
    variable window_ns 24
    variable settle_ns 2

    # simulated against predicted
    variable bound 0.15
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

# CHAIN RUN
# Eleven tiles at the corner without mismatch. The run first takes the
# leakage of the window with no edge, then its first point launches the start
# line alone and its second the stop line alone.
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

proc apart::energy::chain_run {tile corner folder} {
    variable step
    variable rise_ns
    variable reset_ns
    variable window_ns
    set name [dict get $tile name]
    set vdd [dict get $corner vdd]

    set width_ns [expr {$reset_ns - $rise_ns}]
    set points [apart::characterise::launch_points "\[ 0 $vdd ${rise_ns}n 20p 20p ${width_ns}n 40n \]" $vdd]

    set netlist [apart::characterise::extracted $name]
    set fills [dict create \
        @HEADER@ [apart::corners::header $corner] \
        @NETLIST@ $netlist \
        @LINE@ [chain_instances $netlist $name] \
        @HALF@ [expr {$vdd / 2.0}] \
        @STEP@ $step \
        @WINDOW@ ${window_ns}n]
    return [dict create \
        name "$name chain at [dict get $corner name]" \
        folder $folder \
        deck [apart::ngspice::render [template stage3_energy.sp] $fills $points] \
        names {leak_fc} \
        point_names {start_launched cycle_fc stage_fj arrival_ns return_ns} \
        points 2]
}

# Energy per stage and cycle in fJ of each line, as the dict {start_fj X
# stop_fj Y}
proc apart::energy::chain_energy {tile corner results} {
    variable reset_ns
    variable window_ns
    variable settle_ns
    set run "[dict get $tile name] chain at [dict get $corner name]"
    lassign [dict get $results points] start stop
    if {[dict get $start start_launched] != 1 || [dict get $stop start_launched] != 0} {
        error "$run: the points did not launch the start line first and the stop line second"
    }

    set energy {}
    foreach point [list $start $stop] key {start_fj stop_fj} line {start stop} {
        if {[dict get $point arrival_ns] >= $reset_ns} {
            error "$run: the $line line reached its last node at [dict get $point arrival_ns] ns, after the reset at $reset_ns ns"
        }
        if {[dict get $point return_ns] > $window_ns - $settle_ns} {
            error "$run: the $line line's last node fell back at [dict get $point return_ns] ns, less than $settle_ns ns before the window ends"
        }
        if {[dict get $point stage_fj] <= 0} {
            error "$run: the $line line's energy is [dict get $point stage_fj] fJ a stage"
        }
        dict set energy $key [dict get $point stage_fj]
    }
    return $energy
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

proc apart::energy::main {arguments} {
    variable limits
    variable pairs
    variable output
    variable report
    variable corner
    variable stages
    variable bound
    variable columns
    set options [apart::command::options energy $arguments \
        [dict create --sizes $apart::solve::sizes --workers 2 --output $report --bare no]]
    if {[dict get $options --bare] ni {yes no}} {
        error "energy: --bare takes yes or no"
    }
    set command [join [list bin/apart-time-sizer energy {*}$arguments]]

    cd $apart::root
    set sizes [apart::solve::read_sizes [dict get $options --sizes]]
    set typical [apart::corners::named [apart::corners::read $limits] $corner]
    set tile [apart::tiles::pair [apart::tiles::read $pairs] [dict get $sizes slow] [dict get $sizes fast]]
    # the pair's tile drawn without its boundary gates
    if {[dict get $options --bare] eq "yes"} {
        dict set tile name [dict get $tile name]_bare
    }
    set name [dict get $tile name]
    apart::characterise::extract [list $tile]

    # RUNS
    # nodes.csv belongs to the capacitance command, so a tile it lacks is run
    # here into a table of this command's own under build/.
    set nodes [file join $output nodes.csv]
    set folder [file join build energy]
    set runs [list [chain_run $tile $typical [file join $folder chain $name]]]
    set own_nodes [expr {![has_nodes $nodes $name $corner]}]
    if {$own_nodes} {
        lappend runs [nodes_run $tile $typical [file join $folder nodes $name $corner]]
    }
    set results [apart::ngspice::run_all $runs [dict get $options --workers]]
    if {$own_nodes} {
        set nodes [file join $folder nodes.csv]
        apart::characterise::write_table $nodes $command $columns \
            [nodes_rows $tile $typical [dict get $results "$name nodes at $corner"]]
    }

    # COMPARISON
    set vdd [dict get $typical vdd]
    set predicted [predicted_fj [read_nodes $nodes] $name $corner $vdd]
    set simulated [chain_energy $tile $typical [dict get $results "$name chain at $corner"]]
    set predicted_pj [conversion_pj [dict get $predicted start_fj] [dict get $predicted stop_fj] $stages]
    set simulated_pj [conversion_pj [dict get $simulated start_fj] [dict get $simulated stop_fj] $stages]
    set ratio [expr {$simulated_pj / $predicted_pj}]
    set within [expr {abs($ratio - 1.0) <= $bound}]

    set path [dict get $options --output]
    write_report $path [dict create \
        command $command sizes [dict get $options --sizes] tile $tile corner $corner vdd $vdd nodes $nodes \
        nodes_command [apart::characterise::command_of $nodes] \
        predicted $predicted simulated $simulated \
        predicted_pj $predicted_pj simulated_pj $simulated_pj ratio $ratio within $within \
        solver_pj [dict get $sizes energy_pj]]
    puts "wrote $path"
    puts [format "conversion energy: %.3f pJ simulated, %.3f pJ predicted, ratio %.3f%s" \
        $simulated_pj $predicted_pj $ratio [expr {$within ? "" : ", a miss"}]]
}

# REPORT
proc apart::energy::write_report {path figures} {
    variable line_nodes
    variable stages
    variable chain_stages
    variable bound
    dict with figures {}
    set percent [format %.0f [expr {$bound * 100}]]
    set row apart::characterise::markdown_row

    set lines [list "# Energy of a conversion" "" \
        "We compare the energy that the node capacitances of the tile `[dict get $tile name]` predict with a whole cycle simulated on a chain of eleven of these tiles at $corner. The tile holds the pair of `$sizes`, `[dict get $tile slow]` on the start line and `[dict get $tile fast]` on the stop line. This note was written by `$command`." "" \
        "## Method" "" \
        "- The prediction is C V² at [format %g $vdd] V, summed over the nodes of the middle stage that a line charges once a cycle. Each capacitance is the mean of the node at rest and with its line passed, from `$nodes`, which `$nodes_command` wrote." \
        "- The simulation launches one line alone through all $chain_stages stages of the chain and then resets it. The supply charge of that cycle, less the leakage of the same window with no edge, times the supply and divided by $chain_stages stages, gives the energy a stage." \
        "- A conversion over uniform inputs passes the stop line through all $stages stages and the start line through half of them on average, each with its reset." "" \
        "## Results" "" \
        [$row {line nodes {predicted (fJ a stage)} {simulated (fJ a stage)} {simulated / predicted}}] \
        [$row {--- --- --- --- ---}]]
    foreach line {slow fast} key {start_fj stop_fj} name {start stop} {
        set node_list [join [lmap node [dict get $line_nodes $line] {string cat ` $node `}] {, }]
        set one [dict get $predicted $key]
        set other [dict get $simulated $key]
        lappend lines [$row [list $name $node_list [format %.2f $one] [format %.2f $other] [format %.3f [expr {$other / $one}]]]]
    }
    lappend lines "" \
        [$row [list {} {predicted (pJ)} {simulated (pJ)} {simulated / predicted} "within $percent %"]] \
        [$row {--- --- --- --- ---}] \
        [$row [list conversion [format %.3f $predicted_pj] [format %.3f $simulated_pj] [format %.3f $ratio] \
            [expr {$within ? "yes" : "miss"}]]] ""
    if {$within} {
        lappend lines "The simulated conversion lies within $percent % of the prediction."
    } else {
        lappend lines "**Miss.** The simulated conversion lies [format %.1f [expr {abs($ratio - 1.0) * 100}]] % from the prediction, outside the $percent % bound."
    }
    lappend lines "" "The solver predicted [format %.3f $solver_pj] pJ for this pair, taking each node from the tile of the variant that sets it. The simulated conversion is [format %.3f [expr {$simulated_pj / $solver_pj}]] of that figure."

    file mkdir [file dirname $path]
    set handle [open $path.new w]
    puts $handle [join $lines \n]
    close $handle
    file rename -force $path.new $path
}
