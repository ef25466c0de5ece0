namespace eval apart::attribute {
    variable output runs/attribution.md
    variable corner tt_27C
    variable folder build/attribution

    # DEVICE ROLES
    # Each role is a device type, the net on its gate and the two nets of its
    # channel in either order, as the tile's extracted netlist names them. In
    # a net, @ stands for the stage's index and + for the next stage's, and a
    # bare * for any net. Every device of a tile must take exactly one role in
    # exactly one stage.
    variable roles {
        freeze_pmos       {p s@ {sm@ vdd}}
        input_nmos        {n s@ {sm@ *}}
        footer            {n fz@ {vss *}}
        forward_pmos      {p sm@ {s+ vdd}}
        forward_nmos      {n sm@ {s+ vss}}
        keeper_pmos       {p s+ {fb@ vdd}}
        keeper_nmos       {n s+ {fb@ weak@}}
        keeper_pulldown   {n vdd {weak@ vss}}
        tg_nmos           {n f@ {sm@ fb@}}
        tg_pmos           {p fz@ {sm@ fb@}}
        fast_first_pmos   {p f@ {xfast@_fm vdd}}
        fast_first_nmos   {n f@ {xfast@_fm vss}}
        fast_second_pmos  {p xfast@_fm {f+ vdd}}
        fast_second_nmos  {n xfast@_fm {f+ vss}}
        isolation_pmos    {p f@ {fz@ vdd}}
        isolation_nmos    {n f@ {fz@ vss}}
        boundary_pmos_s   {p s@ {hb@ vdd}}
        boundary_pmos_fb  {p fb@ {hb@ vdd}}
        boundary_pmos_f   {p f+ {hb@ vdd}}
        boundary_nmos_s   {n s@ {vss *}}
        boundary_nmos_fb  {n fb@ {* *}}
        boundary_nmos_f   {n f+ {hb@ *}}
    }
    variable stages 3

    # devices whose gates a measured rising edge charges
    variable rising_roles {input_nmos footer forward_pmos fast_first_nmos fast_second_pmos}

    # ENERGY
    # The nodes of the middle stage are those of apart::energy. A conversion
    # passes the stop line through every stage and the start line through
    # half of them over uniform inputs.
    variable conversion {slow 16 fast 32}
    variable parts {rising other junction overlap wiring}

    # a node's sum of parts against the node table
    variable bound 0.10

    # MISMATCH
    # devices whose W and L are doubled, one copy of the tile each, in the
    # order they run
    variable doubled {
        freeze_pmos slow input_nmos slow footer slow forward_pmos slow forward_nmos slow
        keeper_pmos slow keeper_nmos slow tg_nmos slow tg_pmos slow
        fast_first_pmos fast fast_first_nmos fast fast_second_pmos fast fast_second_nmos fast
        isolation_pmos fast isolation_nmos fast
    }
    variable reference unmodified
}

# NETLIST
# One dict a MOSFET instance: its line index, name, type n or p, model,
# drain, gate, source and body.
proc apart::attribute::devices {lines} {
    set devices {}
    set index -1
    foreach line $lines {
        incr index
        set fields [regexp -all -inline {\S+} $line]
        if {![regexp -nocase {^x} [lindex $fields 0]] || [llength $fields] < 6} {
            continue
        }
        lassign $fields name drain gate source body model
        if {![regexp -nocase {__([np])fet_} $model -> type]} {
            continue
        }
        lappend devices [dict create index $index name [string tolower $name] type [string tolower $type] \
            model [string tolower $model] drain $drain gate $gate source $source body $body]
    }
    return $devices
}

proc apart::attribute::net {pattern stage} {
    return [string map [list @ $stage + [expr {$stage + 1}]] $pattern]
}

proc apart::attribute::matches {device pattern stage} {
    lassign $pattern type gate channel
    if {[dict get $device type] ne $type || [dict get $device gate] ne [net $gate $stage]} {
        return 0
    }
    lassign [lmap one $channel {net $one $stage}] first second
    set drain [dict get $device drain]
    set source [dict get $device source]
    foreach {one other} [list $drain $source $source $drain] {
        if {($first eq "*" || $first eq $one) && ($second eq "*" || $second eq $other)} {
            return 1
        }
    }
    return 0
}

# Every device with its role and stage added. A device that takes no role,
# or more than one, stops the attribution, since it would be counted wrongly.
proc apart::attribute::identify {devices} {
    variable roles
    variable stages
    set known {}
    foreach device $devices {
        set found {}
        dict for {role pattern} $roles {
            for {set stage 0} {$stage < $stages} {incr stage} {
                if {[matches $device $pattern $stage]} {
                    lappend found [list $role $stage]
                }
            }
        }
        set terminals "[dict get $device drain] [dict get $device gate] [dict get $device source]"
        if {![llength $found]} {
            error "device [dict get $device name] ($terminals) takes no role of the stage"
        }
        if {[llength $found] > 1} {
            error "device [dict get $device name] ($terminals) takes [llength $found] roles: [join $found {, }]"
        }
        lassign [lindex $found 0] role stage
        lappend known [dict merge $device [dict create role $role stage $stage]]
    }
    return $known
}

proc apart::attribute::read_text {path} {
    return [apart::characterise::source_text $path]
}

proc apart::attribute::write_text {path text} {
    file mkdir [file dirname $path]
    set handle [open $path.new w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $path.new $path
}

# DOUBLED DEVICE
# The netlist text with W and L of every instance of one role doubled, in
# every stage, each finger on its own line. Returns the text and the names
# of the instances changed.
proc apart::attribute::double {text role} {
    variable roles
    if {![dict exists $roles $role]} {
        error "no device role '$role': the roles are [join [dict keys $roles] {, }]"
    }
    set lines [apart::ngspice::logical_lines $text]
    set changed {}
    foreach device [identify [devices $lines]] {
        if {[dict get $device role] ne $role} {
            continue
        }
        set index [dict get $device index]
        set line [lindex $lines $index]
        foreach key {w l} {
            set pattern "(\\s$key=)(\[0-9.eE+-\]+)(?=\\s|$)"
            if {[regexp -all -nocase $pattern $line] != 1} {
                error "device [dict get $device name] gives no single $key"
            }
            regexp -nocase $pattern $line -> head value
            if {![string is double -strict $value] || $value <= 0} {
                error "device [dict get $device name] gives $key=$value"
            }
            regsub -nocase $pattern $line "\\1[format %g [expr {2.0 * $value}]]" line
        }
        lset lines $index $line
        lappend changed [dict get $device name]
    }
    if {![llength $changed]} {
        error "no device of the netlist takes the role $role"
    }
    return [list [join $lines \n] $changed]
}

# SENSED NETLIST
# Each drain, gate and source on one of the nodes moves to a net of its own,
# joined to the node by a 0 V source, so that the AC current of that source
# is the terminal's own. Returns the text and one dict a terminal.
proc apart::attribute::sense {text nodes} {
    set lines [apart::ngspice::logical_lines $text]
    set terminals {}
    set added {}
    foreach device [identify [devices $lines]] {
        set index [dict get $device index]
        set fields [regexp -all -inline {\S+} [lindex $lines $index]]
        set changed 0
        foreach terminal {drain gate source} position {1 2 3} code {d g s} {
            set node [dict get $device $terminal]
            if {$node ni $nodes} {
                continue
            }
            set name [dict get $device name]
            set sensed sense_${name}_$code
            lset fields $position $sensed
            lappend added "Vsense_${name}_$code $node $sensed 0"
            lappend terminals [dict create node $node instance $name terminal $code \
                model [dict get $device model] role [dict get $device role] stage [dict get $device stage]]
            set changed 1
        }
        if {$changed} {
            lset lines $index [join $fields]
        }
    }

    set ends [lsearch -all -regexp -nocase $lines {^\.ends}]
    if {[llength $ends] != 1} {
        error "the netlist holds [llength $ends] .ends lines, not 1"
    }
    set lines [linsert $lines [lindex $ends 0] {*}$added]
    return [list [join $lines \n] $terminals]
}

# Extracted capacitors of the tile on each node, in fF. A capacitor from a
# node to itself adds nothing.
proc apart::attribute::wiring {text nodes} {
    set wiring [dict create]
    foreach node $nodes {
        dict set wiring $node 0.0
    }
    foreach line [apart::ngspice::logical_lines $text] {
        set fields [regexp -all -inline {\S+} $line]
        if {![regexp -nocase {^c} [lindex $fields 0]] || [llength $fields] < 4} {
            continue
        }
        lassign $fields name one other value
        if {$one eq $other} {
            continue
        }
        if {![string is double -strict $value]} {
            error "capacitor $name gives '$value', which is not a number"
        }
        foreach node [list $one $other] {
            if {[dict exists $wiring $node]} {
                dict set wiring $node [expr {[dict get $wiring $node] + $value * 1e15}]
            }
        }
    }
    return $wiring
}

# ATTRIBUTION RUN
# The control lines of one line's state: an operating point, the junction
# capacitance of each drain and source on the line's nodes, and for each node
# the AC current of its probe and of each sensed terminal, as the nodes deck
# measures the node.
proc apart::attribute::control_lines {source nodes terminals} {
    set lines [list "  alter v$source dc = supply_v * passed_levels\[\$index\]" "  op" \
        "  set operating_plot = \$curplot"]
    foreach node $nodes {
        lappend lines "  let v_$node = v([probed $node])"
    }
    foreach terminal $terminals {
        if {[dict get $terminal node] ni $nodes || [dict get $terminal terminal] eq "g"} {
            continue
        }
        set key [key $terminal]
        set parameter [expr {[dict get $terminal terminal] eq "d" ? "capbd" : "capbs"}]
        lappend lines "  let junction = @m.xtile.[dict get $terminal instance].m[dict get $terminal model]\[$parameter\] * 1e15" \
            "  echo \"j_[dict get $terminal node]_{\$state}_$key = \$&junction\""
    }
    foreach node $nodes {
        lappend lines "  setplot \$operating_plot" \
            "  let node_v = v_$node" \
            "  alter vprobe_$node dc = node_v" \
            "  alter vprobe_$node acmag = 1" \
            "  alter rprobe_$node = 1e-3" \
            "  ac lin 1 \$&frequency \$&frequency" \
            "  let node_ff = -imag(i(vprobe_$node)) / (2 * pi * frequency) * 1e15" \
            "  echo \"${node}_{\$state}_ff = \$&node_ff\""
        foreach terminal $terminals {
            if {[dict get $terminal node] ne $node} {
                continue
            }
            lappend lines \
                "  let part = imag(i(v.xtile.vsense_[key $terminal])) / (2 * pi * frequency) * 1e15" \
                "  echo \"t_${node}_{\$state}_[key $terminal] = \$&part\""
        }
        lappend lines "  alter vprobe_$node acmag = 0" "  alter rprobe_$node = 1e12"
    }
    lappend lines "  alter v$source dc = 0"
    return $lines
}

proc apart::attribute::key {terminal} {
    return [dict get $terminal instance]_[dict get $terminal terminal]
}

# Ports are the deck's own nets, and other nets sit inside the instance.
proc apart::attribute::probed {node} {
    return [expr {[regexp {^[sf][0-9]+$} $node] ? $node : "xtile.$node"}]
}

proc apart::attribute::names {terminals} {
    set names {}
    foreach state {rest passed} {
        foreach node [lsort -unique [lmap terminal $terminals {dict get $terminal node}]] {
            lappend names ${node}_${state}_ff
        }
        foreach terminal $terminals {
            set node [dict get $terminal node]
            lappend names t_${node}_${state}_[key $terminal]
            if {[dict get $terminal terminal] ne "g"} {
                lappend names j_${node}_${state}_[key $terminal]
            }
        }
    }
    return $names
}

# The sensed copy has the extracted tile's ports, which its reader takes from
# the extracted netlist, since it reads no sources.
proc apart::attribute::nodes_run {name corner sensed terminals folder} {
    set line_nodes $apart::energy::line_nodes
    set probes {}
    foreach node [concat {*}[dict values $line_nodes]] {
        lappend probes "Rprobe_$node [probed $node] probe_$node 1e12" "Vprobe_$node probe_$node 0 dc 0 ac 0"
    }
    set fills [dict create \
        @HEADER@ [apart::corners::header $corner] \
        @NETLIST@ $sensed \
        @PORTS@ [join [apart::energy::tile_ports [apart::characterise::extracted $name] $name]] \
        @CELL@ $name \
        @PROBES@ [join $probes \n] \
        @START@ [join [control_lines start [dict get $line_nodes slow] $terminals] \n] \
        @STOP@ [join [control_lines stop [dict get $line_nodes fast] $terminals] \n]]
    return [dict create \
        name "$name attribution at [dict get $corner name]" \
        folder $folder \
        deck [apart::ngspice::render [apart::energy::template stage3_attribution.sp] $fills] \
        names [names $terminals] \
        point_names {} \
        points 0]
}

# SPLIT OF A NODE
# Each terminal's share of a node in fF, the mean of the node at rest and
# with its line passed, as the node table takes it. A gate is a rising-edge
# gate or another gate by its device's role. A drain or source splits into
# its junction and the rest of its current, which is channel and gate
# overlap.
proc apart::attribute::terminal_parts {node terminals results} {
    variable rising_roles
    set shares {}
    foreach terminal $terminals {
        if {[dict get $terminal node] ne $node} {
            continue
        }
        set key [key $terminal]
        set split [dict create]
        foreach state {rest passed} {
            set total [value $results t_${node}_${state}_$key]
            if {[dict get $terminal terminal] eq "g"} {
                set part [expr {[dict get $terminal role] in $rising_roles ? "rising" : "other"}]
                add split $part [expr {$total / 2.0}]
            } else {
                set junction [value $results j_${node}_${state}_$key]
                add split junction [expr {$junction / 2.0}]
                add split overlap [expr {($total - $junction) / 2.0}]
            }
        }
        dict for {part value} $split {
            lappend shares [dict merge $terminal [dict create part $part ff $value]]
        }
    }
    return $shares
}

proc apart::attribute::add {name key value} {
    upvar 1 $name sums
    if {![dict exists $sums $key]} {
        dict set sums $key 0.0
    }
    dict set sums $key [expr {[dict get $sums $key] + $value}]
}

# A node's parts in fF: rising-edge gates, other gates, junctions, channel
# and overlap, and the extracted wiring. Returns the parts, their sum and the
# probe's own total.
proc apart::attribute::split_node {node terminals results wiring_ff} {
    variable parts
    set split [dict create]
    foreach part $parts {
        dict set split $part 0.0
    }
    foreach share [terminal_parts $node $terminals $results] {
        add split [dict get $share part] [dict get $share ff]
    }
    set probe 0.0
    foreach state {rest passed} {
        set probe [expr {$probe + [value $results ${node}_${state}_ff] / 2.0}]
    }
    dict set split wiring $wiring_ff
    dict set split sum [tcl::mathop::+ {*}[lmap part $parts {dict get $split $part}]]
    dict set split probe $probe
    return $split
}

proc apart::attribute::value {results name} {
    if {![dict exists $results $name]} {
        error "no $name in the attribution run's results"
    }
    set value [dict get $results $name]
    if {![string is double -strict $value]} {
        error "$name is '$value', which is not a number"
    }
    return $value
}

# A node whose sum of parts lies further from the node table than the bound
proc apart::attribute::miss {sum table} {
    variable bound
    if {![string is double -strict $table] || $table <= 0} {
        error "the node table's figure '$table' is not a positive number"
    }
    return [expr {abs($sum - $table) > $bound * $table}]
}

# The node table's figure for one node of a tile at a corner
proc apart::attribute::table_ff {rows tile corner node} {
    set found [lmap row $rows {
        if {[dict get $row tile] ne $tile || [dict get $row corner] ne $corner || [dict get $row node] ne $node} continue
        dict get $row node_ff
    }]
    if {[llength $found] != 1} {
        error "the node table holds [llength $found] rows of $node of $tile at $corner, not 1"
    }
    return [lindex $found 0]
}

# MISMATCH
# Per copy and line, the mean stage delay and stage sigma as the
# characterisation pools them, from the samples of the chain.
proc apart::attribute::spread_rows {copies} {
    set rows {}
    dict for {copy samples} $copies {
        foreach line {slow fast} {
            set delays [lmap sample $samples {apart::characterise::stage_delays [dict get $sample $line]}]
            lassign [apart::characterise::spread $delays] mean sigma
            lappend rows [dict create copy $copy line $line mean_ps $mean sigma_ps $sigma]
        }
    }
    return $rows
}

# Each row with its sigma's change against the unmodified tile's on the same
# line, in ps and as a share, and its sigma as a share of its mean delay.
proc apart::attribute::against_reference {rows} {
    variable reference
    set base {}
    foreach row $rows {
        if {[dict get $row copy] eq $reference} {
            dict set base [dict get $row line] [list [dict get $row mean_ps] [dict get $row sigma_ps]]
        }
    }
    return [lmap row $rows {
        set line [dict get $row line]
        if {![dict exists $base $line]} {
            error "no run of the $reference tile on the $line line to compare with"
        }
        lassign [dict get $base $line] base_mean base_sigma
        set sigma [dict get $row sigma_ps]
        set change [expr {$sigma - $base_sigma}]
        set share [expr {$sigma / [dict get $row mean_ps]}]
        set base_share [expr {$base_sigma / $base_mean}]
        dict merge $row [dict create change_ps $change \
            change_share [expr {$change / $base_sigma}] \
            sigma_share $share share_change [expr {($share - $base_share) / $base_share}]]
    }]
}

# Of the given copies, the one whose doubled device lowers a line's sigma
# most, with its change, by the change in ps or by the change of the sigma's
# share of the mean delay
proc apart::attribute::strongest {rows line copies {key change_ps}} {
    if {$key ni {change_ps share_change}} {
        error "a pick goes by change_ps or share_change, not '$key'"
    }
    set best ""
    foreach row $rows {
        if {[dict get $row line] ne $line || [dict get $row copy] ni $copies} {
            continue
        }
        if {$best eq "" || [dict get $row $key] < [dict get $best $key]} {
            set best $row
        }
    }
    if {$best eq ""} {
        error "no copy of [join $copies {, }] on the $line line"
    }
    return [list [dict get $best copy] [dict get $best $key]]
}

# COMMAND
proc apart::attribute::main {arguments} {
    variable output
    variable corner
    variable doubled
    set options [apart::command::options attribute $arguments \
        [dict create --sizes $apart::solve::sizes --nodes runs/stage/nodes.csv --workers 2 \
            --seeds $apart::characterise::seeds --step $apart::characterise::step \
            --devices all --energy yes --mismatch yes --output $output]]
    foreach option {--energy --mismatch} {
        if {[dict get $options $option] ni {yes no}} {
            error "attribute: $option takes yes or no"
        }
    }
    if {![string is integer -strict [dict get $options --seeds]] || [dict get $options --seeds] < 2} {
        error "attribute: --seeds takes a whole number of at least 2"
    }
    set chosen [dict keys $doubled]
    if {[dict get $options --devices] ne "all"} {
        set chosen [split [dict get $options --devices] ,]
        foreach role $chosen {
            if {![dict exists $doubled $role]} {
                error "attribute: --devices takes all or some of [join [dict keys $doubled] {, }], not '$role'"
            }
        }
    }
    set command [join [list bin/apart-time-sizer attribute {*}$arguments]]

    cd $apart::root
    set sizes [apart::solve::read_sizes [dict get $options --sizes]]
    set typical [apart::corners::named [apart::corners::read $apart::energy::limits] $corner]
    set tile [apart::tiles::pair [apart::tiles::read $apart::energy::pairs] [dict get $sizes slow] [dict get $sizes fast]]
    set pair [dict get $tile name]
    set tiles [list $pair ${pair}_bare]
    apart::characterise::extract [lmap name $tiles {dict create name $name}]

    set report [dict create command $command tile $pair corner $corner vdd [dict get $typical vdd] \
        energy {} terminals {} mismatch {}]
    set path [dict get $options --output]
    if {[dict get $options --energy] eq "yes"} {
        lassign [energy $tiles $typical [dict get $options --nodes] $command \
            [dict get $options --workers] [dict get [csv_paths $path] table]] rows shares
        dict set report energy $rows
        dict set report terminals $shares
    }
    if {[dict get $options --mismatch] eq "yes"} {
        dict set report mismatch [mismatch $tile $chosen [dict get $options --seeds] \
            [dict get $options --step] [dict get $options --workers]]
        dict set report seeds [dict get $options --seeds]
    }

    write_csv $path $report
    write_report $path $report
    puts "wrote $path"
}

# Rows of the energy split, one a tile and node, and the share of every
# terminal. A tile that the node table lacks gets its nodes run here into a
# table of this command's own, as the energy command does.
proc apart::attribute::energy {tiles corner nodes command workers own_path} {
    variable folder
    set line_nodes $apart::energy::line_nodes
    set every [concat {*}[dict values $line_nodes]]
    set corner_name [dict get $corner name]

    set runs {}
    set own {}
    set texts {}
    foreach name $tiles {
        set text [read_text [apart::characterise::extracted $name]]
        lassign [sense $text $every] sensed terminals
        set path [file normalize [file join $folder netlists ${name}_sensed.spice]]
        write_text $path $sensed\n
        dict set texts $name [dict create text $text terminals $terminals]
        lappend runs [nodes_run $name $corner $path $terminals [file join $folder energy $name]]
        if {![apart::energy::has_nodes $nodes $name $corner_name]} {
            lappend own $name
            lappend runs [apart::energy::nodes_run [dict create name $name] $corner \
                [file join $folder nodes $name $corner_name]]
        }
    }
    set results [apart::ngspice::run_all $runs $workers]

    set table [apart::energy::read_nodes $nodes]
    set sources [dict create]
    foreach name $tiles {
        dict set sources $name $nodes
    }
    if {[llength $own]} {
        set rows {}
        foreach name $own {
            lappend rows {*}[apart::energy::nodes_rows [dict create name $name] $corner \
                [dict get $results "$name nodes at $corner_name"]]
            dict set sources $name $own_path
        }
        apart::characterise::write_table $own_path $command $apart::energy::columns $rows
        lappend table {*}[apart::energy::read_nodes $own_path]
    }

    set rows {}
    set shares {}
    foreach name $tiles {
        set text [dict get $texts $name text]
        set terminals [dict get $texts $name terminals]
        set wiring [wiring $text $every]
        set result [dict get $results "$name attribution at $corner_name" common]
        dict for {line wanted} $line_nodes {
            foreach node $wanted {
                foreach share [terminal_parts $node $terminals $result] {
                    lappend shares [dict merge $share [dict create tile $name line $line]]
                }
                set split [split_node $node $terminals $result [dict get $wiring $node]]
                set figure [table_ff $table $name $corner_name $node]
                dict set split tile $name
                dict set split line $line
                dict set split node $node
                dict set split table $figure
                dict set split table_source [dict get $sources $name]
                dict set split missed [miss [dict get $split sum] $figure]
                dict set split difference [expr {([dict get $split sum] - $figure) / $figure}]
                lappend rows $split
            }
        }
    }
    return [list $rows $shares]
}

# One copy a doubled device and one unmodified, each run through the chain
# with the same seeds as the characterisation. Returns the rows of
# against_reference.
proc apart::attribute::mismatch {tile chosen seeds step workers} {
    variable folder
    variable reference
    set name [dict get $tile name]
    set corner [apart::corners::named [apart::corners::read $apart::characterise::limits] \
        $apart::characterise::mismatch_corner]
    set original [apart::characterise::extracted $name]
    set text [read_text $original]

    set netlists [dict create $reference $original]
    foreach role $chosen {
        lassign [double $text $role] copy changed
        set path [file normalize [file join $folder netlists ${name}_$role.spice]]
        write_text $path $copy\n
        dict set netlists $role $path
        puts "$role: W and L doubled on [join $changed {, }]"
    }

    set runs {}
    dict for {copy path} $netlists {
        for {set seed 1} {$seed <= $seeds} {incr seed} {
            set run [apart::characterise::mismatch_run $tile $corner $seed $step \
                [file join $folder mismatch $copy seed_$seed]]
            set deck [dict get $run deck]
            set first [string first $original $deck]
            if {$first < 0 || $first != [string last $original $deck]} {
                error "the mismatch deck does not name $original once"
            }
            dict set run deck [string map [list $original $path] $deck]
            dict set run name "$name $copy, seed $seed"
            lappend runs $run
        }
    }
    set results [apart::ngspice::run_all $runs $workers]

    set copies [dict create]
    dict for {copy path} $netlists {
        set samples {}
        for {set seed 1} {$seed <= $seeds} {incr seed} {
            lassign [dict get $results "$name $copy, seed $seed" points] slow fast
            if {[dict get $slow start_launched] != 1 || [dict get $fast start_launched] != 0} {
                error "$name $copy, seed $seed: the points did not launch the start line first and the stop line second"
            }
            lappend samples [dict create slow [apart::characterise::arrivals $slow] \
                fast [apart::characterise::arrivals $fast]]
        }
        dict set copies $copy $samples
    }
    return [against_reference [spread_rows $copies]]
}

# OUTPUT
# Two decimals, without the sign of a difference that rounds to nothing
proc apart::attribute::fixed {value} {
    set text [format %.2f $value]
    if {$text eq "-0.00"} {
        return 0.00
    }
    return $text
}

# A signed figure, without the sign of one that rounds to nothing
proc apart::attribute::signed {form value} {
    set text [format $form $value]
    if {[string trim $text -0.] eq ""} {
        return [string trimleft $text -]
    }
    if {$value > 0} {
        return +$text
    }
    return $text
}

proc apart::attribute::csv_paths {path} {
    set stem [file rootname $path]
    return [dict create split ${stem}_split.csv terminals ${stem}_terminals.csv \
        mismatch ${stem}_mismatch.csv table ${stem}_node_table.csv]
}

proc apart::attribute::write_csv {path report} {
    variable parts
    set paths [csv_paths $path]
    set command [dict get $report command]
    if {[llength [dict get $report energy]]} {
        set rows [lmap row [dict get $report energy] {
            list [dict get $row tile] [dict get $row line] [dict get $row node] \
                {*}[lmap key [list {*}$parts sum probe table] {format %.3f [dict get $row $key]}] \
                [format %.4f [dict get $row difference]]
        }]
        apart::characterise::write_table [dict get $paths split] $command \
            [list tile line node {*}[lmap part $parts {string cat ${part}_ff}] sum_ff probe_ff table_ff difference] $rows
        set rows [lmap share [dict get $report terminals] {
            list [dict get $share tile] [dict get $share line] [dict get $share node] [dict get $share instance] \
                [dict get $share role] [dict get $share stage] [dict get $share terminal] [dict get $share part] \
                [format %.3f [dict get $share ff]]
        }]
        apart::characterise::write_table [dict get $paths terminals] $command \
            {tile line node instance role stage terminal part ff} $rows
    }
    if {[llength [dict get $report mismatch]]} {
        set rows [lmap row [dict get $report mismatch] {
            list [dict get $row copy] [dict get $row line] [format %.2f [dict get $row mean_ps]] \
                [format %.3f [dict get $row sigma_ps]] [format %.3f [dict get $row change_ps]] \
                [format %.4f [dict get $row change_share]] [format %.5f [dict get $row sigma_share]] \
                [format %.4f [dict get $row share_change]]
        }]
        apart::characterise::write_table [dict get $paths mismatch] $command \
            {doubled line mean_ps sigma_ps change_ps change_share sigma_share share_change} $rows
    }
}

proc apart::attribute::write_report {path report} {
    variable parts
    variable bound
    variable conversion
    variable doubled
    variable reference
    set row apart::characterise::markdown_row
    set command [dict get $report command]
    set tile [dict get $report tile]
    set corner [dict get $report corner]
    set vdd [dict get $report vdd]
    set paths [csv_paths $path]
    set written [lmap key {split terminals mismatch} {
        if {![llength [dict get $report [expr {$key eq "split" ? "energy" : $key}]]]} continue
        string cat ` [dict get $paths $key] `
    }]

    set lines [list "# Attribution of the stage's capacitance and mismatch" "" \
        "Written by `$command` on the tile `$tile`, which holds the pair of `build/sizes.tcl` (\"pair\" below), and on its twin without boundary gates, `${tile}_bare` (\"bare\"). The figures are also in [join $written {, }]." ""]

    # ENERGY TABLES
    set energy [dict get $report energy]
    if {[llength $energy]} {
        set percent [format %g [expr {$bound * 100}]]
        lappend lines "## Capacitance of the middle stage's nodes at $corner" "" \
            "Each part is in fF, the mean of the node at rest and with its line passed. A gate, drain or source terminal on the node is measured by the AC current of a 0 V source in series with it, at 100 MHz as the node table is. The junction is the drain or source diode of the BSIM4 operating point (capbd, capbs), and the rest of that terminal's current is its channel and gate overlap. The wiring is the sum of the extracted capacitors on the node. The difference is the sum against the node table, and a node more than $percent % off is a miss." "" \
            [$row {tile node line {rising-edge gate} {other gate} junction {channel and overlap} wiring sum {node table} difference}] \
            [$row [lrepeat 11 ---]]
        foreach one $energy {
            set difference [dict get $one difference]
            set mark [format %+.1f%% [expr {$difference * 100}]]
            if {[miss [dict get $one sum] [dict get $one table]]} {
                append mark " miss"
            }
            lappend lines [$row [list [expr {[dict get $one tile] eq $tile ? "pair" : "bare"}] \
                "`[dict get $one node]`" [dict get $one line] \
                {*}[lmap key [list {*}$parts sum table] {fixed [dict get $one $key]}] $mark]]
        }
        set misses [lmap one $energy {
            if {![miss [dict get $one sum] [dict get $one table]]} continue
            string cat [dict get $one node] " of " [dict get $one tile]
        }]
        lappend lines ""
        if {[llength $misses]} {
            lappend lines "**Miss.** [join $misses {, }] lie outside $percent % of the node table."
        } else {
            lappend lines "Every node's sum lies within $percent % of the node table."
        }
        set sources [lsort -unique [lmap one $energy {dict get $one table_source}]]
        lappend lines "" "The node table figures come from [join [lmap source $sources {
            string cat `$source` ", written by `" [apart::characterise::command_of $source] `
        }] { and from }]." ""

        lappend lines "### Per line over a conversion" "" \
            "Energy in fJ at [format %g $vdd] V, C V² of the stop line's nodes times [dict get $conversion fast] and the start line's times [dict get $conversion slow]." "" \
            [$row {tile line {rising-edge gate} {other gate} junction {channel and overlap} wiring total}] \
            [$row [lrepeat 8 ---]]
        foreach name [list $tile ${tile}_bare] {
            foreach line {slow fast} {
                set sums [lmap part [list {*}$parts sum] {
                    set total 0.0
                    foreach one $energy {
                        if {[dict get $one tile] eq $name && [dict get $one line] eq $line} {
                            set total [expr {$total + [dict get $one $part]}]
                        }
                    }
                    format %.0f [expr {$total * $vdd ** 2 * [dict get $conversion $line]}]
                }]
                lappend lines [$row [list [expr {$name eq $tile ? "pair" : "bare"}] \
                    [expr {$line eq "slow" ? "start" : "stop"}] {*}$sums]]
            }
            set total 0.0
            foreach one $energy {
                if {[dict get $one tile] eq $name} {
                    set total [expr {$total + [dict get $one sum] * $vdd ** 2 * [dict get $conversion [dict get $one line]]}]
                }
            }
            lappend lines [$row [list [expr {$name eq $tile ? "pair" : "bare"}] conversion {} {} {} {} {} [format %.0f $total]]]
        }
        lappend lines ""

        lappend lines "### Boundary gate's share" "" \
            "The pair's tile less its bare twin, in fF a node." "" \
            [$row {node {rising-edge gate} {other gate} junction {channel and overlap} wiring sum {share of the pair's sum}}] \
            [$row [lrepeat 8 ---]]
        foreach one $energy {
            if {[dict get $one tile] ne $tile} {
                continue
            }
            set twins [lmap other $energy {
                if {[dict get $other tile] ne "${tile}_bare" || [dict get $other node] ne [dict get $one node]} continue
                set other
            }]
            if {[llength $twins] != 1} {
                error "the bare tile has [llength $twins] rows of [dict get $one node], not 1"
            }
            set twin [lindex $twins 0]
            set shares [lmap part [list {*}$parts sum] {
                fixed [expr {[dict get $one $part] - [dict get $twin $part]}]
            }]
            set share [expr {([dict get $one sum] - [dict get $twin sum]) / [dict get $one sum]}]
            lappend lines [$row [list "`[dict get $one node]`" {*}$shares [format %.0f%% [expr {$share * 100}]]]]
        }
        lappend lines ""
    }

    # TERMINALS OF THE PAIR
    # Fingers of one device on one node are added up.
    set merged [dict create]
    foreach share [dict get $report terminals] {
        if {[dict get $share tile] ne $tile} {
            continue
        }
        set group [list [dict get $share node] [dict get $share role] [dict get $share stage] [dict get $share part]]
        if {![dict exists $merged $group]} {
            dict set merged $group {ff 0.0 count 0}
        }
        dict set merged $group ff [expr {[dict get $merged $group ff] + [dict get $share ff]}]
        dict set merged $group count [expr {[dict get $merged $group count] + 1}]
    }
    if {[dict size $merged]} {
        set names {rising {rising-edge gate} other {other gate} junction junction overlap {channel and overlap}}
        lappend lines "### Device terminals of the pair" "" \
            "Each device's terminals on a node of the pair's tile, by the device's role and stage in the tile, in fF. A device of two fingers, or with drain and source on the node, counts two terminals. Shares under 0.005 fF are left out." "" \
            [$row {node device stage part terminals fF}] [$row [lrepeat 6 ---]]
        foreach node [concat {*}[dict values $apart::energy::line_nodes]] {
            set own {}
            dict for {group figures} $merged {
                if {[lindex $group 0] eq $node && abs([dict get $figures ff]) >= 0.005} {
                    lappend own [list [dict get $figures ff] $group [dict get $figures count]]
                }
            }
            foreach entry [lsort -real -decreasing -index 0 $own] {
                lassign $entry ff group count
                lassign $group node role stage part
                lappend lines [$row [list "`$node`" "`$role`" $stage [dict get $names $part] $count [fixed $ff]]]
            }
        }
        lappend lines ""
    }

    # MISMATCH TABLES
    # The line's own devices first, then the others, whose doubling reaches
    # the line only through loads
    set mismatch [dict get $report mismatch]
    if {[llength $mismatch]} {
        lappend lines "## Mismatch with one device doubled" "" \
            "Each copy of the tile has one device's W and L doubled in all three stages, every finger of it, which quarters its Vt variance at the same W/L. Each copy runs the characterisation's chain of eleven tiles at $apart::characterise::mismatch_corner with seeds 1 to [dict get $report seeds] of the kit's mismatch section, launching each line alone, and the sigma pools stages 1 to 31. Every change is against the unmodified tile on the same seeds, in ps and as a share of its sigma. Doubling a device also slows or speeds the line, so the last two columns give the sigma as a share of the mean stage delay and the change of that share." ""
        set copies [lsort -unique [lmap one $mismatch {dict get $one copy}]]
        foreach line {slow fast} name {start stop} {
            set own [lmap copy [dict keys $doubled] {
                if {$copy ni $copies || [dict get $doubled $copy] ne $line} continue
                set copy
            }]
            set others [lmap copy [dict keys $doubled] {
                if {$copy ni $copies || $copy in $own} continue
                set copy
            }]
            lappend lines "### [string totitle $name] line" "" \
                [$row {doubled {mean (ps)} {sigma (ps)} {change (ps)} change {sigma / mean} {change of sigma / mean}}] \
                [$row [lrepeat 7 ---]]
            foreach copy [list $reference {*}$own {*}$others] {
                set one [lsearch -inline -exact -index 1 [lmap candidate $mismatch {
                    if {[dict get $candidate line] ne $line} continue
                    list $candidate [dict get $candidate copy]
                }] $copy]
                if {$one eq ""} {
                    error "no row of $copy on the $line line"
                }
                set one [lindex $one 0]
                set label [expr {$copy eq $reference ? "none" : $copy in $own ? "`$copy`" : "(`$copy`)"}]
                lappend lines [$row [list $label \
                    [format %.2f [dict get $one mean_ps]] [format %.3f [dict get $one sigma_ps]] \
                    [signed %.3f [dict get $one change_ps]] [signed %.1f [expr {[dict get $one change_share] * 100}]]% \
                    [format %.2f%% [expr {[dict get $one sigma_share] * 100}]] \
                    [signed %.1f [expr {[dict get $one share_change] * 100}]]%]]
            }
            lappend lines ""
            if {[llength $others]} {
                lappend lines "A device in brackets belongs to the other line." ""
            }
            if {[llength $own]} {
                lassign [strongest $mismatch $line $own] copy change
                if {$change < 0} {
                    set sentence "Of the $name line's own devices, doubling `$copy` lowers its sigma most, by [format %.3f [expr {-$change}]] ps."
                } else {
                    set sentence "None of the $name line's own devices lowers its sigma when doubled, and `$copy` raises it least, by [format %.3f $change] ps."
                }
                lassign [strongest $mismatch $line $own share_change] copy change
                if {$change < 0} {
                    append sentence " Against the mean delay, doubling `$copy` lowers the sigma's share most, by [format %.1f [expr {-$change * 100}]] %."
                } else {
                    append sentence " Against the mean delay, none lowers it, and `$copy` raises the sigma's share least, by [format %.1f [expr {$change * 100}]] %."
                }
                lappend lines $sentence ""
            }
        }
    }

    write_text $path [join $lines \n]
}
