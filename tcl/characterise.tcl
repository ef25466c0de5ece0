namespace eval apart::characterise {
    variable limits signoff/tdc.limits.toml
    variable configuration signoff/tdc.toml
    variable pairs layout/pairs
    variable output runs/stage

    # print step; 20 ps moved the middle-stage delays of tdc_stage3 by up to
    # 1 ps at tt_27C and ss_125C, too much of a 15 ps LSB
    variable step 5p

    # extra load on the node that each line's current charges
    variable loads_ff {0 1 2}

    # MISMATCH
    # Stages 1 to 31 of the 33-stage chain, away from the ideal input edge
    # and the unloaded end.
    variable mismatch_corner tt_27C
    variable seeds 24
    variable nodes 33
    variable first_stage 1
    variable last_stage 31

    # node whose capacitance each line's current charges
    variable line_node {slow sm1 fast f2}

    # COLUMNS
    variable delay_columns {tile line variant edge extra_load_ff delay_ps node node_ff swing_v current_ua}
    variable mismatch_columns {tile line variant samples stages mean_ps sigma_ps quadrature_ps}

    # RESET WITH THE STOP HIGH
    # The start line's third edge falls while the stop holds every TG closed.
    # Each margin of the held cycle must be positive, or the edge was not
    # measured in that order.
    variable line_edges {slow {rise fall reset} fast {rise fall}}
    variable held_order {
        reset_passed_ps {the stop rose before the start had passed s3}
        reset_closed_ps {the start fell before the stop had passed f3}
        reset_held_ps {the stop fell before the start's reset had passed s3}
    }

    # HOST SPEED
    # The 33-stage conversion deck of the budget note at ss_125C, run alone
    # before the others. Its transient CPU time names the host's speed.
    variable reference_tile tdc_stage3
    variable reference_corner ss_125C
}

proc apart::characterise::source_text {path} {
    if {![file isfile $path]} {
        error "$path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc apart::characterise::leaf {variant} {
    set path [file join $apart::root cells $variant.spice]
    if {![file isfile $path]} {
        error "leaf schematic cells/$variant.spice is missing"
    }
    return $path
}

proc apart::characterise::extracted {tile} {
    set path [file join $apart::root build extracted $tile.spice]
    if {![file isfile $path]} {
        error "build/extracted/$tile.spice is missing"
    }
    return $path
}

# EXTRACTION
proc apart::characterise::extract {tiles} {
    variable configuration
    set names [lmap tile $tiles {dict get $tile name}]
    foreach name $names {
        if {![file isfile [file join $apart::root build layout $name.mag]]} {
            error "build/layout/$name.mag is missing: run make layout first"
        }
    }
    if {[catch {exec signoff extract $configuration {*}$names 2>@1} message]} {
        error "signoff extract failed: [string trim $message]"
    }
    foreach name $names {
        if {![file isfile [extracted $name]]} {
            error "signoff extract wrote no build/extracted/$name.spice"
        }
    }
}

# DELAY RUNS
# One run a tile and corner. Its points step the extra load on both lines'
# nodes, and one transient gives both lines' rising and falling edges and the
# start line's reset with the stop held high.
proc apart::characterise::delay_run {tile corner step folder} {
    variable loads_ff
    set name [dict get $tile name]
    set vdd [dict get $corner vdd]
    set fills [dict create \
        @HEADER@ [apart::corners::header $corner] \
        @NETLIST@ [extracted $name] \
        @SLOW_LEAF@ [leaf [dict get $tile slow]] \
        @FAST_LEAF@ [leaf [dict get $tile fast]] \
        @SLOW@ [dict get $tile slow] \
        @FAST@ [dict get $tile fast] \
        @CELL@ $name \
        @HALF@ [expr {$vdd / 2.0}] \
        @STEP@ $step]

    # An ngspice capacitor may not be zero, so the first step is 1 zF.
    set points {}
    foreach load $loads_ff {
        set farad [expr {$load > 0 ? $load * 1e-15 : 1e-21}]
        lappend points [list "alter cload_slow = $farad" "alter cload_fast = $farad"]
    }

    set template [source_text [file join $apart::root benches stage3_characterise.sp]]
    return [dict create \
        name "$name at [dict get $corner name]" \
        folder $folder \
        deck [apart::ngspice::render $template $fills $points] \
        names {slow_rise_ua slow_fall_ua fast_rise_ua fast_fall_ua sm1_rest_ff sm1_passed_ff f2_rest_ff f2_passed_ff} \
        point_names {slow_rise_ps slow_fall_ps fast_rise_ps fast_fall_ps slow_swing_v fast_swing_v
            slow_reset_ps slow_reset_swing_v reset_passed_ps reset_closed_ps reset_held_ps} \
        points [llength $points]]
}

proc apart::characterise::delay_rows {tile corner results} {
    variable loads_ff
    variable line_node
    variable line_edges
    variable held_order
    set run "[dict get $tile name] at [dict get $corner name]"
    set common [dict get $results common]
    set points [dict get $results points]

    set rows {}
    foreach line [dict get $tile lines] {
        set node [dict get $line_node $line]
        set node_ff [expr {([dict get $common ${node}_rest_ff] + [dict get $common ${node}_passed_ff]) / 2.0}]
        if {$node_ff <= 0} {
            error "$run: the capacitance of $node is [format %.3f $node_ff] fF"
        }
        foreach edge [dict get $line_edges $line] {
            # The reset drives sm1 through the freeze PMOS, as the free fall does.
            set current [dict get $common ${line}_[expr {$edge eq "reset" ? "fall" : $edge}]_ua]
            if {$current <= 0} {
                error "$run: the $line line's $edge current is $current uA"
            }
            foreach load $loads_ff point $points {
                if {$edge eq "reset"} {
                    dict for {margin meaning} $held_order {
                        if {[dict get $point $margin] <= 0} {
                            error "$run: $meaning at $load fF ([format %.1f [dict get $point $margin]] ps)"
                        }
                    }
                    set swing [dict get $point slow_reset_swing_v]
                } else {
                    set swing [dict get $point ${line}_swing_v]
                }
                set delay [dict get $point ${line}_${edge}_ps]
                if {$delay <= 0} {
                    error "$run: the $line line's $edge delay at $load fF is $delay ps"
                }
                lappend rows [list [dict get $tile name] $line [dict get $tile $line] $edge $load \
                    [format %.2f $delay] $node [format %.3f $node_ff] [format %.4f $swing] [format %.3f $current]]
            }
        }
    }
    return $rows
}

proc apart::characterise::reference_run {corner folder} {
    variable reference_tile
    set fills [dict create @HEADER@ [apart::corners::header $corner] @NETLIST@ [extracted $reference_tile]]
    set template [source_text [file join $apart::root benches stage3_transient.sp]]
    return [dict create name "reference run at [dict get $corner name]" folder $folder \
        deck [apart::ngspice::render $template $fills] names {transient_cpu_s} point_names {} points 0]
}

# MISMATCH RUNS
# One run a tile and seed, each with the kit's mismatch section. The first
# point launches the start line alone and the second the stop line alone.
proc apart::characterise::mismatch_run {tile corner seed step folder} {
    variable nodes
    set name [dict get $tile name]
    set vdd [dict get $corner vdd]
    set half [expr {$vdd / 2.0}]

    set arrivals {}
    for {set node 1} {$node <= $nodes} {incr node} {
        lappend arrivals "meas tran arrival_$node when v(\{\$line\}$node)=$half rise=1"
    }
    set points [launch_points "\[ 0 $vdd 100p 20p 20p 20n 40n \]" $vdd]

    set fills [dict create \
        @HEADER@ [apart::corners::header $corner -seed $seed] \
        @NETLIST@ [extracted $name] \
        @CELL@ $name \
        @HALF@ $half \
        @STEP@ $step \
        @ARRIVALS@ [join $arrivals \n]]
    set template [source_text [file join $apart::root benches stage3_mismatch.sp]]
    return [dict create \
        name "$name, seed $seed" \
        folder $folder \
        deck [apart::ngspice::render $template $fills $points] \
        names {} \
        point_names [list start_launched {*}[lmap node [lsequence $nodes] {string cat arrival_ $node}]] \
        points 2]
}

# Two points, the first launching the start line alone with the pulse
# launched and the second the stop line alone. The other source holds its
# edge past the end of any run.
proc apart::characterise::launch_points {launched vdd} {
    set held "\[ 0 $vdd 1u 20p 20p 20n 40n \]"
    return [list \
        [list "alter @vstart\[pulse\] = $launched" "alter @vstop\[pulse\] = $held" "set line = s" \
            "echo \"start_launched = 1\""] \
        [list "alter @vstart\[pulse\] = $held" "alter @vstop\[pulse\] = $launched" "set line = f" \
            "echo \"start_launched = 0\""]]
}

proc apart::characterise::lsequence {count} {
    set numbers {}
    for {set number 1} {$number <= $count} {incr number} {
        lappend numbers $number
    }
    return $numbers
}

# Arrivals in ps at nodes 1 to 33 of one line, from one mismatch point
proc apart::characterise::arrivals {point} {
    variable nodes
    return [lmap node [lsequence $nodes] {expr {[dict get $point arrival_$node] * 1e12}}]
}

# Stage k takes node k to node k + 1.
proc apart::characterise::stage_delays {arrivals} {
    variable first_stage
    variable last_stage
    set delays {}
    for {set stage $first_stage} {$stage <= $last_stage} {incr stage} {
        lappend delays [expr {[lindex $arrivals $stage] - [lindex $arrivals $stage-1]}]
    }
    return $delays
}

# Mean and pooled sigma of stage delays, one list of stages a sample. The
# sigma is the root of the mean over stages of each stage's sample variance.
proc apart::characterise::spread {samples} {
    set count [llength $samples]
    if {$count < 2} {
        error "a sigma needs at least two samples, not $count"
    }
    set stages [llength [lindex $samples 0]]
    if {!$stages} {
        error "a sigma needs at least one stage"
    }
    foreach sample $samples {
        if {[llength $sample] != $stages} {
            error "samples hold [llength $sample] and $stages stages"
        }
    }

    set total 0.0
    set variance 0.0
    for {set stage 0} {$stage < $stages} {incr stage} {
        set values [lmap sample $samples {lindex $sample $stage}]
        set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
        set squares [lmap value $values {expr {($value - $mean) ** 2}}]
        set variance [expr {$variance + [tcl::mathop::+ {*}$squares] / ($count - 1.0)}]
        set total [expr {$total + $mean}]
    }
    return [list [expr {$total / $stages}] [expr {sqrt($variance / $stages)}]]
}

# Rows of mismatch.csv for one tile: each line's stage, the stage LSB of the
# tile's pair measured sample by sample, and the two line sigmas added in
# quadrature beside it.
proc apart::characterise::mismatch_rows {tile samples} {
    set slow [lmap sample $samples {stage_delays [dict get $sample slow]}]
    set fast [lmap sample $samples {stage_delays [dict get $sample fast]}]
    set lsb [lmap one $slow other $fast {lmap s $one f $other {expr {$s - $f}}}]

    lassign [spread $slow] slow_mean slow_sigma
    lassign [spread $fast] fast_mean fast_sigma
    lassign [spread $lsb] lsb_mean lsb_sigma
    set quadrature [expr {hypot($slow_sigma, $fast_sigma)}]

    set name [dict get $tile name]
    set count [llength $samples]
    set stages [llength [lindex $slow 0]]
    return [list \
        [list $name slow [dict get $tile slow] $count $stages [format %.2f $slow_mean] [format %.3f $slow_sigma] ""] \
        [list $name fast [dict get $tile fast] $count $stages [format %.2f $fast_mean] [format %.3f $fast_sigma] ""] \
        [list $name lsb "[dict get $tile slow]+[dict get $tile fast]" $count $stages [format %.2f $lsb_mean] \
            [format %.3f $lsb_sigma] [format %.3f $quadrature]]]
}

# OUTPUT
# Each file begins with the command that wrote it.
proc apart::characterise::write_table {path command header rows} {
    file mkdir [file dirname $path]
    set handle [open $path.new w]
    puts $handle "# written by $command"
    puts $handle [csv::join $header]
    foreach row $rows {
        puts $handle [csv::join $row]
    }
    close $handle
    file rename -force $path.new $path
}

# PARTIAL RUNS
# A table already in the output folder keeps its rows of every key that this
# run did not measure, where they stood, and takes this run's rows for the
# rest. Its first line then names, in the order they first wrote into it,
# every run whose rows it may still hold, separated by semicolons.
proc apart::characterise::merge_table {path command header rows keys} {
    set commands [list $command]
    if {[file isfile $path]} {
        set columns [lmap key $keys {lsearch -exact $header $key}]
        set fresh [dict create]
        foreach row $rows {
            dict lappend fresh [lmap column $columns {lindex $row $column}] $row
        }

        set merged {}
        set placed [dict create]
        set kept 0
        foreach row [earlier_rows $path $header] {
            set key [lmap column $columns {lindex $row $column}]
            if {![dict exists $fresh $key]} {
                lappend merged $row
                incr kept
            } elseif {![dict exists $placed $key]} {
                lappend merged {*}[dict get $fresh $key]
                dict set placed $key 1
            }
        }
        dict for {key new} $fresh {
            if {![dict exists $placed $key]} {
                lappend merged {*}$new
            }
        }
        set rows $merged

        if {$kept} {
            set commands [commands_of $path]
            if {$command ni $commands} {
                lappend commands $command
            }
        }
    }
    write_table $path [join $commands "; "] $header $rows
}

# The rows of a table that this command wrote before, as lists. A table with
# other columns is not merged into.
proc apart::characterise::earlier_rows {path header} {
    command_of $path
    lassign [table_fields $path] columns rows
    if {![llength $columns]} {
        error "$path has no header line"
    }
    if {[join $columns ,] ne [join $header ,]} {
        error "$path has the columns '[join $columns ,]', not '[join $header ,]', so its rows are not merged"
    }
    return $rows
}

proc apart::characterise::arrival_columns {} {
    variable nodes
    return [list seed line {*}[lmap node [lsequence $nodes] {string cat arrival_ $node _ps}]]
}

proc apart::characterise::commands_of {path} {
    return [split [string map [list "; " \x00] [command_of $path]] \x00]
}

# COMMAND
proc apart::characterise::main {arguments} {
    variable limits
    variable pairs
    variable output
    variable step
    variable seeds
    variable mismatch_corner
    variable nodes
    variable reference_tile
    variable reference_corner
    variable delay_columns
    variable mismatch_columns

    set options [apart::command::options characterise $arguments \
        [dict create --corners "" --tiles "" --workers 2 --step $step --seeds $seeds --output $output --mismatch yes]]
    if {[dict get $options --mismatch] ni {yes no}} {
        error "characterise: --mismatch takes yes or no"
    }
    if {![string is integer -strict [dict get $options --seeds]] || [dict get $options --seeds] < 2} {
        error "characterise: --seeds takes a whole number of at least 2"
    }
    set command [join [list bin/apart-time-sizer characterise {*}$arguments]]

    cd $apart::root
    set limit_corners [apart::corners::read $limits]
    set corners $limit_corners
    set names [split [dict get $options --corners] ,]
    if {[llength $names]} {
        set corners [lmap name $names {apart::corners::named $limit_corners $name}]
    }
    set every [apart::tiles::read $pairs]
    set tiles [apart::tiles::choose $every [split [dict get $options --tiles] ,]]
    set mismatch [expr {[dict get $options --mismatch] eq "yes"}]

    # EARLIER TABLES
    # A table that this run would merge into but cannot stops it before any
    # simulation.
    set destination [dict get $options --output]
    set earlier [lmap corner $corners {list [file join $destination [dict get $corner name].csv] $delay_columns}]
    if {$mismatch} {
        lappend earlier [list [file join $destination mismatch.csv] $mismatch_columns]
        foreach tile $tiles {
            lappend earlier [list [file join $destination arrivals [dict get $tile name].csv] [arrival_columns]]
        }
    }
    foreach table $earlier {
        lassign $table path header
        if {[file isfile $path]} {
            earlier_rows $path $header
        }
    }

    extract [lsort -unique [list {*}$tiles {*}[apart::tiles::choose $every [list $reference_tile]]]]

    # HOST SPEED
    set folder [file join build characterise]
    set reference [reference_run [apart::corners::named $limit_corners $reference_corner] [file join $folder reference]]
    set reference_s [dict get [apart::ngspice::run_all [list $reference] 1] [dict get $reference name] common transient_cpu_s]
    puts "host speed: [format %.2f $reference_s] s of transient CPU in the reference run"

    # RUNS
    set print_step [dict get $options --step]
    set runs {}
    foreach tile $tiles {
        foreach corner $corners {
            lappend runs [delay_run $tile $corner $print_step \
                [file join $folder delay [dict get $tile name] [dict get $corner name]]]
        }
    }
    if {$mismatch} {
        set corner [apart::corners::named $limit_corners $mismatch_corner]
        foreach tile $tiles {
            for {set seed 1} {$seed <= [dict get $options --seeds]} {incr seed} {
                lappend runs [mismatch_run $tile $corner $seed $print_step \
                    [file join $folder mismatch [dict get $tile name] seed_$seed]]
            }
        }
    }
    set results [apart::ngspice::run_all $runs [dict get $options --workers]]

    # DELAY TABLES
    # Every row is checked before the first table is written.
    set cpu [list [list reference $reference_corner 1 transient [format %.2f $reference_s]]]
    set tables {}
    foreach corner $corners {
        set corner_name [dict get $corner name]
        set rows {}
        set seconds 0.0
        foreach tile $tiles {
            set result [dict get $results "[dict get $tile name] at $corner_name"]
            lappend rows {*}[delay_rows $tile $corner $result]
            set seconds [expr {$seconds + [dict get $result cpu_s]}]
        }
        dict set tables $corner_name $rows
        lappend cpu [list delay $corner_name [llength $tiles] process [format %.1f $seconds]]
    }
    dict for {corner_name rows} $tables {
        set path [file join $destination $corner_name.csv]
        merge_table $path $command $delay_columns $rows tile
        puts "wrote $path"
    }

    # MISMATCH TABLES
    if {$mismatch} {
        set rows {}
        set seconds 0.0
        foreach tile $tiles {
            set name [dict get $tile name]
            set samples {}
            set arrival_rows {}
            for {set seed 1} {$seed <= [dict get $options --seeds]} {incr seed} {
                set result [dict get $results "$name, seed $seed"]
                lassign [dict get $result points] slow fast
                if {[dict get $slow start_launched] != 1 || [dict get $fast start_launched] != 0} {
                    error "$name, seed $seed: the points did not launch the start line first and the stop line second"
                }
                set sample [dict create slow [arrivals $slow] fast [arrivals $fast]]
                lappend samples $sample
                foreach line {slow fast} {
                    lappend arrival_rows [list $seed $line {*}[lmap value [dict get $sample $line] {format %.3f $value}]]
                }
                set seconds [expr {$seconds + [dict get $result cpu_s]}]
            }
            lappend rows {*}[mismatch_rows $tile $samples]

            merge_table [file join $destination arrivals $name.csv] $command [arrival_columns] $arrival_rows {}
        }
        set path [file join $destination mismatch.csv]
        merge_table $path $command $mismatch_columns $rows tile
        lappend cpu [list mismatch $mismatch_corner [expr {[llength $tiles] * [dict get $options --seeds]}] process \
            [format %.1f $seconds]]
        puts "wrote $path"
    }

    set path [file join $destination cpu.csv]
    write_table $path $command {runs corner count measure cpu_s} $cpu
    puts "wrote $path"

    set names [lmap corner $corners {dict get $corner name}]
    if {$mismatch_corner in $names} {
        summary $destination $names
        puts "wrote [file join $destination summary.md]"
    } else {
        puts "no summary: its tables start from $mismatch_corner, which this run left out"
    }
}

proc apart::characterise::report {arguments} {
    variable limits
    variable output
    set options [apart::command::options report $arguments [dict create --output $output]]
    cd $apart::root
    set names [lmap corner [apart::corners::read $limits] {dict get $corner name}]
    summary [dict get $options --output] $names
    puts "wrote [file join [dict get $options --output] summary.md]"
}

# SUMMARY
# runs/stage/summary.md, from the tables alone, so that it can be rewritten
# without a run.
proc apart::characterise::read_table {path} {
    lassign [table_fields $path] header fields
    if {![llength $fields]} {
        error "$path holds no rows"
    }
    return [lmap values $fields {
        set row {}
        foreach key $header value $values {
            dict set row $key $value
        }
        set row
    }]
}

# The header and the rows of a CSV table as lists, comment and blank lines
# left out. A row whose field count differs from the header's is an error.
proc apart::characterise::table_fields {path} {
    set header {}
    set rows {}
    set number 0
    foreach line [split [source_text $path] \n] {
        incr number
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [csv::split $line]
        if {![llength $header]} {
            set header $fields
            continue
        }
        if {[llength $fields] != [llength $header]} {
            error "$path line $number has [llength $fields] fields, not [llength $header]"
        }
        lappend rows $fields
    }
    return [list $header $rows]
}

proc apart::characterise::command_of {path} {
    set first [lindex [split [source_text $path] \n] 0]
    if {![regexp {^# written by (.*)$} $first -> command]} {
        error "$path does not name the command that wrote it"
    }
    return $command
}

proc apart::characterise::markdown_row {fields} {
    return "| [join $fields { | }] |"
}

proc apart::characterise::summary {folder corner_names} {
    variable mismatch_corner
    set typical [file join $folder $mismatch_corner.csv]
    set lines [list "# Stage characterisation" "" \
        "Written by `bin/apart-time-sizer report`, which `characterise` also runs at its end, from the tables in this folder. The delay tables were written by `[command_of $typical]`." ""]

    # TYPICAL CORNER
    set rows [read_table $typical]
    lappend lines "## Middle stage at $mismatch_corner" "" \
        "Delays with no extra load, the delay added by each femtofarad on the line's node, the node's own capacitance and the drive currents at half the supply. The reset is the start line's falling edge with the stop held high, so each stage's keeper fights it. The stop line has none." "" \
        [markdown_row {tile line variant {rise (ps)} {fall (ps)} {reset (ps)} {rise per fF (ps)} {node} {node (fF)} {rise current (uA)} {fall current (uA)}}] \
        [markdown_row {--- --- --- --- --- --- --- --- --- --- ---}]
    foreach row $rows {
        if {[dict get $row edge] ne "rise" || [dict get $row extra_load_ff] != 0} {
            continue
        }
        set same [lmap other $rows {
            if {[dict get $other tile] ne [dict get $row tile] || [dict get $other line] ne [dict get $row line]} continue
            set other
        }]
        set unloaded [dict create]
        foreach other $same {
            if {[dict get $other extra_load_ff] == 0} {
                dict set unloaded [dict get $other edge] $other
            }
        }
        if {![dict exists $unloaded fall]} {
            error "$typical: [dict get $row tile] has no unloaded fall row for its [dict get $row line] line"
        }
        set fall [dict get $unloaded fall]
        set reset ""
        if {[dict exists $unloaded reset]} {
            set reset [dict get $unloaded reset delay_ps]
        }
        set loaded [lmap other $same {
            if {[dict get $other edge] ne "rise"} continue
            list [dict get $other extra_load_ff] [dict get $other delay_ps]
        }]
        lassign [lindex [lsort -real -index 0 $loaded] end] most most_delay
        set slope [expr {($most_delay - [dict get $row delay_ps]) / $most}]
        lappend lines [markdown_row [list [dict get $row tile] [dict get $row line] [dict get $row variant] \
            [dict get $row delay_ps] [dict get $fall delay_ps] $reset [format %.2f $slope] [dict get $row node] \
            [dict get $row node_ff] [dict get $row current_ua] [dict get $fall current_ua]]]
    }
    lappend lines ""

    # EVERY CORNER
    set tables {}
    foreach name $corner_names {
        dict set tables $name [read_table [file join $folder $name.csv]]
    }
    lappend lines "## Rising delay at every corner" "" "Middle-stage rising delay in ps with no extra load." "" \
        [markdown_row [list tile line {*}$corner_names]] \
        [markdown_row [lrepeat [expr {[llength $corner_names] + 2}] ---]]
    foreach row $rows {
        if {[dict get $row edge] ne "rise" || [dict get $row extra_load_ff] != 0} {
            continue
        }
        set delays {}
        foreach name $corner_names {
            set match [lmap other [dict get $tables $name] {
                if {[dict get $other tile] ne [dict get $row tile] || [dict get $other line] ne [dict get $row line]
                    || [dict get $other edge] ne "rise" || [dict get $other extra_load_ff] != 0} continue
                dict get $other delay_ps
            }]
            if {[llength $match] != 1} {
                error "[dict get $row tile] has [llength $match] rising rows for its [dict get $row line] line at $name"
            }
            lappend delays $match
        }
        lappend lines [markdown_row [list [dict get $row tile] [dict get $row line] {*}$delays]]
    }
    lappend lines ""

    # MISMATCH
    set path [file join $folder mismatch.csv]
    if {[file isfile $path]} {
        lappend lines "## Mismatch at $mismatch_corner" "" \
            "Stage sigmas in ps from `[command_of $path]`, pooled over stages 1 to 31 of a chain of eleven tiles. The last two columns are the stage LSB of the tile's own pair, measured sample by sample and from the two line sigmas added in quadrature." "" \
            [markdown_row {tile samples {slow sigma} {fast sigma} {LSB mean} {LSB sigma} quadrature}] \
            [markdown_row {--- --- --- --- --- --- ---}]
        set mismatch [read_table $path]
        foreach row $mismatch {
            if {[dict get $row line] ne "lsb"} {
                continue
            }
            set sigma {}
            foreach line {slow fast} {
                dict set sigma $line [lindex [lmap other $mismatch {
                    if {[dict get $other tile] ne [dict get $row tile] || [dict get $other line] ne $line} continue
                    dict get $other sigma_ps
                }] 0]
            }
            lappend lines [markdown_row [list [dict get $row tile] [dict get $row samples] [dict get $sigma slow] \
                [dict get $sigma fast] [dict get $row mean_ps] [dict get $row sigma_ps] [dict get $row quadrature_ps]]]
        }
        lappend lines ""
    }

    set handle [open [file join $folder summary.md] w]
    puts -nonewline $handle [join $lines \n]
    close $handle
}
