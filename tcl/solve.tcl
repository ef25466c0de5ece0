namespace eval apart::solve {
    variable limits signoff/tdc.limits.toml
    variable model runs/stage/model.json
    variable mismatch runs/stage/mismatch.csv
    variable nodes runs/stage/nodes.csv
    variable share runs/encoder_share.csv
    variable ratio runs/energy_ratio.csv
    variable variants cells/variants.tcl
    variable pairs layout/pairs
    variable sizes build/sizes.tcl
    variable report runs/solve.md

    # TARGETS
    # The LSB aims at the middle of its typical window. The stage-LSB sigma
    # bound keeps the 32-stage walk of the INL inside 3 LSB in enough
    # mismatch samples.
    variable target_ps 15.0
    variable sigma_limit_lsb 0.3
    variable stages 32
    variable typical_corner tt_27C

    # the LSB error the prediction is held to
    variable model_error_ps 1.5

    # ENERGY SPLIT
    # The energy row bounds the whole core. The encoder, with the loads its
    # boundary gates put on the lines, and the input buffers with the end
    # stages take these shares, and the two lines get the rest.
    variable encoder_share_pj 0.30
    variable buffers_share_pj 0.15

    # The leaf that sets each node's capacitance. fz1 is on the stop line
    # but carries the freeze footers' gates, so the slow variant sets it.
    variable node_owner {sm1 slow s2 slow fb1 slow fz1 slow xfast1_fm fast f2 fast}
    variable line_nodes {start {sm1 s2 fb1} stop {xfast1_fm f2 fz1}}

    # Boundary-gate inputs in the node table's capacitances, with the encoder
    # table's column of the load each adds. They are the encoder's share.
    variable gate_loads {s2 added_s_ff fb1 added_fb_ff f2 added_f_ff}

    # The energy command's ratio must be its measured over its predicted
    # figure within this share, or the columns are taken as garbled.
    variable ratio_tolerance 0.01
}

# LIMITS
# The rows that bound a stage pair, read from the locked limits through
# tomllib: lsb_typ and lsb in ps, energy in pJ.
proc apart::solve::limits {path} {
    set script {
rows = {}
for row in table.get("spec", []):
    if isinstance(row, dict) and row.get("name") in ("lsb_typ", "lsb", "energy"):
        rows[row["name"]] = {key: row[key] for key in ("min", "max", "corners") if key in row}
json.dump(rows, sys.stdout)
}
    set rows [apart::corners::toml_json $script $path]
    foreach {row keys} {lsb_typ {min max corners} lsb {min max} energy {max}} {
        foreach key $keys {
            if {![dict exists $rows $row $key]} {
                error "limits file $path gives no $key for the $row row"
            }
        }
    }
    return $rows
}

# WORST CORNER
# Takes corner and violation pairs, a violation being how far a figure lies
# outside its window (negative inside it), and returns the pair with the
# largest. A tie keeps the corner listed first.
proc apart::solve::worst_corner {violations} {
    if {![llength $violations]} {
        error "no corner to pick the worst of"
    }
    set worst ""
    foreach pair $violations {
        lassign $pair corner violation
        if {![string is double -strict $violation]} {
            error "corner $corner has violation '$violation', not a number"
        }
        if {$worst eq "" || $violation > [lindex $worst 1]} {
            set worst $pair
        }
    }
    return $worst
}

# How far value lies outside min to max, negative inside.
proc apart::solve::violation {value min max} {
    return [expr {max($min - $value, $value - $max)}]
}

# Share of its bound by which a figure lies outside, for ranking pairs that
# miss. A figure inside gives zero.
proc apart::solve::excess {value min max} {
    if {$value < $min} {
        return [expr {($min - $value) / double($min)}]
    }
    if {$value > $max} {
        return [expr {($value - $max) / double($max)}]
    }
    return 0.0
}

# OPTIONS
# One line variant of one tile, with its predicted rising delay at every
# corner and its mismatch sigma. The slow line adds its reset, the falling
# start stage with the stop high, and the fast line its falling stage, both
# with no extra load like the rising delays. The pairs keep the default
# isolation and pull-down leaves, so only tiles with those count. Each
# variant is taken from the tile where the other line has its default leaf.
# A tile that holds two chosen variants is there for the re-simulation of
# that pair. A variant without a row in the mismatch table keeps an empty
# sigma, which judge turns into a blocker.
proc apart::solve::options {tiles model corner_names sigmas} {
    set defaults $apart::tiles::defaults
    set other {slow fast fast slow}
    set race_edges {slow {reset resets} fast {fall falls}}
    set options {slow {} fast {}}
    foreach tile $tiles {
        if {[dict get $tile isolation] ne [dict get $defaults isolation]
            || [dict get $tile pulldown] ne [dict get $defaults pulldown]} {
            continue
        }
        set name [dict get $tile name]
        foreach line [dict get $tile lines] {
            set partner [dict get $other $line]
            if {[dict get $tile $partner] ne [dict get $defaults $partner]} {
                continue
            }
            set variant [dict get $tile $line]
            lassign [dict get $race_edges $line] race_edge race_key
            set delays {}
            set race_delays {}
            foreach corner $corner_names {
                if {![dict exists $model $corner $name $line rise]} {
                    error "the model has no $line line of $name at $corner"
                }
                dict set delays $corner [edge_delay $model $corner $name $line rise $variant]
                if {![dict exists $model $corner $name $line $race_edge]} {
                    error "the model has no $race_edge edge of the $line variant $variant ($name) at $corner"
                }
                dict set race_delays $corner [edge_delay $model $corner $name $line $race_edge $variant]
            }
            set sigma [expr {[dict exists $sigmas $name $line] ? [dict get $sigmas $name $line] : ""}]
            dict lappend options $line [dict create variant $variant tile $name \
                delays $delays $race_key $race_delays sigma_ps $sigma]
        }
    }
    foreach line {slow fast} {
        if {![llength [dict get $options $line]]} {
            error "no tile characterises a $line variant"
        }
    }
    return $options
}

# The model's delay of one edge with no extra load. The fit's reader checks
# the rising and falling fits only, so the reset's numbers are checked here.
proc apart::solve::edge_delay {model corner tile line edge variant} {
    set fit [dict get $model $corner $tile $line $edge]
    foreach key {variant t0_ps current_ua node_ff swing_v} {
        if {![dict exists $fit $key]} {
            error "the model's $edge edge of the $line line of $tile at $corner has no $key"
        }
    }
    foreach key {t0_ps current_ua node_ff swing_v} {
        set value [dict get $fit $key]
        if {![string is double -strict $value] || ($key eq "current_ua" && $value <= 0)} {
            error "the model's $edge edge of the $line line of $tile at $corner gives $key '$value'"
        }
    }
    if {[dict get $fit variant] ne $variant} {
        error "the model's $line line of $tile is [dict get $fit variant], and layout/pairs gives $variant"
    }
    return [apart::fit::delay $fit]
}

proc apart::solve::sigmas {path} {
    set sigmas {}
    foreach row [apart::characterise::read_table $path] {
        foreach key {tile line sigma_ps} {
            if {![dict exists $row $key]} {
                error "$path has no $key column"
            }
        }
        if {[dict get $row line] ni {slow fast}} {
            continue
        }
        set sigma [dict get $row sigma_ps]
        if {![string is double -strict $sigma] || $sigma <= 0} {
            error "$path: the [dict get $row line] sigma of [dict get $row tile] is '$sigma'"
        }
        dict set sigmas [dict get $row tile] [dict get $row line] $sigma
    }
    return $sigmas
}

# ENERGY TABLES
# Every table must hold each corner asked for, once.
proc apart::solve::table_rows {path name columns {reader apart::characterise::read_table}} {
    if {![file isfile $path]} {
        error "$name $path is missing"
    }
    set rows [$reader $path]
    foreach column $columns {
        if {![dict exists [lindex $rows 0] $column]} {
            error "$name $path has no $column column"
        }
    }
    return $rows
}

proc apart::solve::number {path name value what} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value]
            || [string match -nocase *inf* $value]} {
        error "$name $path gives $what as '$value', not a number"
    }
    return $value
}

# Node capacitances keyed tile, corner, node, each node under its present
# name
proc apart::solve::node_table {path corner_names} {
    set name "node table"
    set rows [table_rows $path $name {tile corner node node_ff} apart::energy::read_nodes]
    set capacitances {}
    foreach row $rows {
        set key [list [dict get $row tile] [dict get $row corner] [dict get $row node]]
        if {[dict exists $capacitances {*}$key]} {
            error "$name $path lists [join $key { at }] twice"
        }
        set value [number $path $name [dict get $row node_ff] "[lindex $key 2] of [lindex $key 0] at [lindex $key 1]"]
        if {$value <= 0} {
            error "$name $path gives [lindex $key 2] of [lindex $key 0] at [lindex $key 1] $value fF"
        }
        dict set capacitances {*}$key $value
    }
    set corners [lsort -unique [lmap row $rows {dict get $row corner}]]
    foreach corner $corner_names {
        if {$corner ni $corners} {
            error "$name $path has no rows at $corner"
        }
    }
    return [dict create path $path capacitances $capacitances]
}

# The loads that the boundary gates add to the line nodes, keyed corner and
# node
proc apart::solve::gate_load_table {path corner_names} {
    variable gate_loads
    set name "encoder share table"
    set loads {}
    foreach row [table_rows $path $name [list corner {*}[dict values $gate_loads]]] {
        set corner [dict get $row corner]
        if {[dict exists $loads $corner]} {
            error "$name $path lists $corner twice"
        }
        dict for {node column} $gate_loads {
            set value [number $path $name [dict get $row $column] "$column at $corner"]
            if {$value < 0} {
                error "$name $path gives $column at $corner as $value fF"
            }
            dict set loads $corner $node $value
        }
    }
    foreach corner $corner_names {
        if {![dict exists $loads $corner]} {
            error "$name $path has no row at $corner"
        }
    }
    return $loads
}

# The measured over C V² energy of whole conversions on a chain, keyed
# corner, with the chain's tile
proc apart::solve::ratio_table {path corner_names} {
    variable ratio_tolerance
    set name "energy ratio table"
    set ratios {}
    # The energy command writes a chain with the boundary gates beside the
    # bare one. The lines' share excludes the gates' loads, so only chains of
    # a tile drawn without its gates count.
    foreach row [table_rows $path $name {tile corner measured_pj predicted_pj ratio}] {
        if {![string match *_bare [dict get $row tile]]} {
            continue
        }
        set corner [dict get $row corner]
        if {[dict exists $ratios $corner]} {
            error "$name $path lists $corner twice"
        }
        foreach column {measured_pj predicted_pj ratio} {
            set $column [number $path $name [dict get $row $column] "$column at $corner"]
            if {[set $column] <= 0} {
                error "$name $path gives $column at $corner as [set $column]"
            }
        }
        if {abs($measured_pj / $predicted_pj / $ratio - 1.0) > $ratio_tolerance} {
            error "$name $path gives the ratio $ratio at $corner, and $measured_pj pJ over $predicted_pj pJ is [format %.4f [expr {$measured_pj / $predicted_pj}]]"
        }
        dict set ratios $corner [dict create tile [dict get $row tile] ratio $ratio]
    }
    foreach corner $corner_names {
        if {![dict exists $ratios $corner]} {
            error "$name $path has no row at $corner"
        }
    }
    return $ratios
}

# PAIR ENERGY
# E = ratio V² (32 C_stop + 16 C_start) at one corner, in pJ. Each node
# comes from the tile of the variant that sets it, less the load of its
# boundary-gate input. A conversion over uniform inputs passes the stop line
# through every stage and the start line through half of them, each with
# its reset.
proc apart::solve::pair_energy {nodes loads ratios slow_tile fast_tile corner vdd} {
    variable node_owner
    variable line_nodes
    variable gate_loads
    variable stages
    set tile_of [dict create slow $slow_tile fast $fast_tile]
    set sums {}
    dict for {line names} $line_nodes {
        set sum 0.0
        foreach node $names {
            set tile [dict get $tile_of [dict get $node_owner $node]]
            if {![dict exists $nodes capacitances $tile $corner $node]} {
                error "node table [dict get $nodes path] has no $node of $tile at $corner"
            }
            set capacitance [dict get $nodes capacitances $tile $corner $node]
            if {[dict exists $gate_loads $node]} {
                set load [dict get $loads $corner $node]
                set capacitance [expr {$capacitance - $load}]
                if {$capacitance <= 0} {
                    error "$node of $tile at $corner keeps [format %.3f $capacitance] fF once the boundary gate's $load fF is taken off"
                }
            }
            set sum [expr {$sum + $capacitance}]
        }
        dict set sums $line $sum
    }
    set charge_ff [expr {$stages * [dict get $sums stop] + $stages / 2.0 * [dict get $sums start]}]
    return [expr {[dict get $ratios $corner ratio] * $vdd ** 2 * $charge_ff / 1000.0}]
}

# The lines' share of the energy row
proc apart::solve::line_bound {rows} {
    variable encoder_share_pj
    variable buffers_share_pj
    return [expr {[dict get $rows energy max] - $encoder_share_pj - $buffers_share_pj}]
}

# ONE PAIR
# Predicted LSB at every corner, the worst corner against the lsb row, the
# typical LSB, the reset race, the energy at its worst corner and the
# stage-LSB sigma, with each row it misses. energies holds the pair's energy
# in pJ at every corner.
proc apart::solve::judge {slow fast energies rows} {
    variable sigma_limit_lsb
    variable typical_corner

    set lsb {}
    set violations {}
    set margins {}
    set races {}
    dict for {corner slow_ps} [dict get $slow delays] {
        foreach {option key edge} [list $fast delays "" $fast falls "falling " $slow resets "reset "] {
            if {![dict exists $option $key $corner]} {
                error "[dict get $option variant] has no ${edge}delay at $corner"
            }
        }
        set lsb_ps [expr {$slow_ps - [dict get $fast delays $corner]}]
        dict set lsb $corner $lsb_ps
        lappend violations [list $corner [violation $lsb_ps [dict get $rows lsb min] [dict get $rows lsb max]]]

        # The reset must reach each stage before the stop's fall frees its
        # footer, so a negative margin is the race's violation.
        set margin [expr {[dict get $fast falls $corner] + $lsb_ps - [dict get $slow resets $corner]}]
        dict set margins $corner $margin
        lappend races [list $corner [expr {-$margin}]]
    }
    lassign [worst_corner $violations] worst_name worst_violation
    lassign [worst_corner $races] race_corner race_violation

    # WORST ENERGY
    set bound [line_bound $rows]
    foreach corner [dict keys $lsb] {
        if {![dict exists $energies $corner]} {
            error "no energy of [dict get $slow variant] with [dict get $fast variant] at $corner"
        }
    }
    lassign [worst_corner [lmap {corner energy} $energies {list $corner [expr {$energy - $bound}]}]] energy_corner
    set energy_pj [dict get $energies $energy_corner]

    set typical_corners [dict get $rows lsb_typ corners]
    if {$typical_corner ni $typical_corners} {
        error "the lsb_typ row does not bound $typical_corner"
    }
    foreach corner $typical_corners {
        if {![dict exists $lsb $corner]} {
            error "no prediction at $corner, which the lsb_typ row bounds"
        }
    }
    set typical_ps [dict get $lsb $typical_corner]
    set measured [expr {[dict get $slow sigma_ps] ne "" && [dict get $fast sigma_ps] ne ""}]
    set sigma_ps ""
    set sigma_lsb ""
    if {$measured} {
        set sigma_ps [expr {hypot([dict get $slow sigma_ps], [dict get $fast sigma_ps])}]
        set sigma_lsb [expr {$typical_ps > 0 ? $sigma_ps / $typical_ps : Inf}]
    }

    # MISSES
    set blockers {}
    set excesses {0.0}
    set worst_lsb [dict get $lsb $worst_name]
    if {$worst_violation > 0} {
        lappend blockers [list lsb $worst_name [format "%.1f ps" $worst_lsb] "[dict get $rows lsb min] to [dict get $rows lsb max] ps"]
        lappend excesses [excess $worst_lsb [dict get $rows lsb min] [dict get $rows lsb max]]
    }
    foreach corner $typical_corners {
        set value [dict get $lsb $corner]
        if {[violation $value [dict get $rows lsb_typ min] [dict get $rows lsb_typ max]] > 0} {
            lappend blockers [list lsb_typ $corner [format "%.1f ps" $value] "[dict get $rows lsb_typ min] to [dict get $rows lsb_typ max] ps"]
            lappend excesses [excess $value [dict get $rows lsb_typ min] [dict get $rows lsb_typ max]]
        }
    }

    # A lost race has no bound to take a share of, so its excess is the
    # shortfall over the falling stop stage it has to beat.
    if {$race_violation > 0} {
        lappend blockers [list race $race_corner [format "%.2f ps" [dict get $margins $race_corner]] "margin at least 0 ps"]
        lappend excesses [expr {$race_violation / [dict get $fast falls $race_corner]}]
    }
    if {$energy_pj > $bound} {
        lappend blockers [list energy $energy_corner [format "%.3f pJ" $energy_pj] "at most [format %.2f $bound] pJ for the lines"]
        lappend excesses [excess $energy_pj 0 $bound]
    }
    # Mismatch runs only the variants that can win the reset race, so a
    # pair without one ranks behind every pair with one.
    if {!$measured} {
        lappend blockers [list sigma $typical_corner "not measured" "a mismatch run of both variants"]
        lappend excesses Inf
    } elseif {$sigma_lsb > $sigma_limit_lsb} {
        lappend blockers [list sigma $typical_corner [format "%.3f LSB" $sigma_lsb] "at most $sigma_limit_lsb LSB"]
        lappend excesses [excess $sigma_lsb 0 $sigma_limit_lsb]
    }

    return [dict create slow [dict get $slow variant] fast [dict get $fast variant] \
        slow_tile [dict get $slow tile] fast_tile [dict get $fast tile] \
        slow_delays [dict get $slow delays] fast_delays [dict get $fast delays] lsb $lsb \
        worst_corner $worst_name worst_violation $worst_violation typical_ps $typical_ps \
        resets [dict get $slow resets] falls [dict get $fast falls] margins $margins \
        race_corner $race_corner race_margin_ps [dict get $margins $race_corner] \
        energies $energies energy_corner $energy_corner energy_pj $energy_pj energy_bound_pj $bound \
        sigma_ps $sigma_ps sigma_lsb $sigma_lsb \
        blockers $blockers excess [tcl::mathfunc::max {*}$excesses]]
}

# PICK
# Pairs inside every limit rank by their typical LSB's distance from the
# target, then by the worst corner's violation, most negative first. Pairs
# that miss rank by their largest excess first.
proc apart::solve::rank {judged} {
    variable target_ps
    set keyed [lmap pair $judged {
        list [dict get $pair excess] [expr {abs([dict get $pair typical_ps] - $target_ps)}] \
            [dict get $pair worst_violation] "[dict get $pair slow]+[dict get $pair fast]" $pair
    }]
    set keyed [lsort -ascii -index 3 $keyed]
    set keyed [lsort -real -index 2 $keyed]
    set keyed [lsort -real -index 1 $keyed]
    set keyed [lsort -real -index 0 $keyed]
    return [lmap entry $keyed {lindex $entry 4}]
}

# EQUAL FINGERS
# The fault gives the fast buffer the slow line's finger count in the chosen
# fast unit. Its LSB comes from the same model.
# The variant table is a Tcl script of variant commands, read here as
# cells/write_cells.tcl reads it, in an interpreter of its own.
proc apart::solve::variant_table {path} {
    set reader [interp create -safe]
    $reader eval {
        set table {}
        proc variant {name family args} {
            global table
            dict set table $name [dict create family $family {*}$args]
        }
    }
    if {[catch {$reader eval [apart::characterise::source_text $path]} message]} {
        interp delete $reader
        error "variant table $path does not read: $message"
    }
    set table [$reader eval {set table}]
    interp delete $reader
    return $table
}

proc apart::solve::equal_fingers {chosen options variants} {
    foreach key {slow fast} {
        if {![dict exists $variants [dict get $chosen $key] fingers]} {
            error "the variant table gives no finger count for [dict get $chosen $key]"
        }
    }
    set fingers [dict get $variants [dict get $chosen slow] fingers]
    set unit [dict get $variants [dict get $chosen fast] unit]
    set fault ""
    dict for {name parameters} $variants {
        if {[dict get $parameters family] eq "fast_buffer" && [dict get $parameters fingers] == $fingers
            && [dict get $parameters unit] eq $unit} {
            set fault $name
        }
    }
    if {$fault eq ""} {
        error "no fast buffer of $fingers fingers in the $unit unit"
    }
    set fast [lindex [lsearch -inline -index 0 [lmap option [dict get $options fast] {list [dict get $option variant] $option}] $fault] 1]
    if {$fast eq ""} {
        error "fast buffer $fault has no tile of its own to predict it from"
    }
    set lsb {}
    dict for {corner slow_ps} [dict get $chosen slow_delays] {
        dict set lsb $corner [expr {$slow_ps - [dict get $fast delays $corner]}]
    }
    return [dict create fast $fault lsb $lsb]
}

# Rows the fault leaves by more than the model error, at each corner.
proc apart::solve::fault_rows {lsb rows} {
    variable model_error_ps
    set left {}
    dict for {corner value} $lsb {
        set names {lsb}
        if {$corner in [dict get $rows lsb_typ corners]} {
            lappend names lsb_typ
        }
        foreach row $names {
            if {[violation $value [dict get $rows $row min] [dict get $rows $row max]] > $model_error_ps} {
                lappend left "$row at $corner"
            }
        }
    }
    return $left
}

# SIZES FILE
# build/sizes.tcl sets one dict, sizes, with the keys slow, fast, within,
# energy_pj, sigma_ps, sigma_lsb and corners, where corners holds slow_ps,
# fast_ps and lsb_ps for every corner. energy_corner, race_corner and
# race_margin_ps name the worst energy and race, and no reader needs them.
proc apart::solve::read_sizes {path} {
    if {![file isfile $path]} {
        error "$path is missing: run apart-time-sizer solve first"
    }
    set reader [interp create -safe]
    set handle [open $path]
    set text [::read $handle]
    close $handle
    if {[catch {$reader eval $text} message]} {
        interp delete $reader
        error "$path does not read as Tcl: $message"
    }
    if {[catch {$reader eval {set sizes}} sizes]} {
        interp delete $reader
        error "$path sets no sizes"
    }
    interp delete $reader
    foreach key {slow fast within energy_pj sigma_ps sigma_lsb corners} {
        if {[catch {dict exists $sizes $key} present] || !$present} {
            error "$path gives no $key"
        }
    }
    foreach key {energy_pj sigma_ps sigma_lsb} {
        if {![string is double -strict [dict get $sizes $key]]} {
            error "$path gives no number for $key"
        }
    }
    if {[dict get $sizes within] ni {yes no}} {
        error "$path gives within '[dict get $sizes within]', not yes or no"
    }
    dict for {corner figures} [dict get $sizes corners] {
        foreach key {slow_ps fast_ps lsb_ps} {
            if {[catch {dict exists $figures $key} present] || !$present
                || ![string is double -strict [dict get $figures $key]]} {
                error "$path gives no number for $key at $corner"
            }
        }
    }
    return $sizes
}

proc apart::solve::write_sizes {path pair} {
    set corners {}
    dict for {corner lsb_ps} [dict get $pair lsb] {
        append corners "        $corner {slow_ps [format %.2f [dict get $pair slow_delays $corner]]\
fast_ps [format %.2f [dict get $pair fast_delays $corner]] lsb_ps [format %.2f $lsb_ps]}\n"
    }
    set within [expr {[llength [dict get $pair blockers]] ? "no" : "yes"}]
    set text "# written by bin/apart-time-sizer solve
set sizes {
    slow [dict get $pair slow]
    fast [dict get $pair fast]
    within $within
    energy_pj [format %.3f [dict get $pair energy_pj]]
    energy_corner [dict get $pair energy_corner]
    race_corner [dict get $pair race_corner]
    race_margin_ps [format %.2f [dict get $pair race_margin_ps]]
    sigma_ps [format %.3f [dict get $pair sigma_ps]]
    sigma_lsb [format %.3f [dict get $pair sigma_lsb]]
    corners {
$corners    }
}
"
    file mkdir [file dirname $path]
    set handle [open $path.new w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $path.new $path
}

proc apart::solve::blocker_text {blockers} {
    return [join [lmap blocker $blockers {
        lassign $blocker row corner figure bound
        string cat "$row at $corner ($figure, $bound)"
    }] ", "]
}

proc apart::solve::write_report {path command pair ranked fault fault_left rows ratios} {
    variable target_ps
    variable sigma_limit_lsb
    variable encoder_share_pj
    variable buffers_share_pj
    set row_text {apart::characterise::markdown_row}
    set within [expr {![llength [dict get $pair blockers]]}]
    set chains [lsort -unique [lmap {corner figures} $ratios {dict get $figures tile}]]
    set lines [list "# Stage pair" "" \
        "Written by `$command` from the delay model, the mismatch table and the node capacitances of the characterisation, the loads of the encoder's boundary gates and the measured energy ratio of the chain." ""]

    lappend lines "## Chosen pair" ""
    if {$within} {
        lappend lines "The pair `[dict get $pair slow]` with `[dict get $pair fast]` lies inside every limit." ""
    } else {
        lappend lines "No pair lies inside every limit. The pair nearest to them is `[dict get $pair slow]` with `[dict get $pair fast]`, which misses [blocker_text [dict get $pair blockers]]." ""
    }
    lappend lines [{*}$row_text {corner {slow (ps)} {fast (ps)} {LSB (ps)} {slow reset (ps)} {fast fall (ps)} {race margin (ps)} {energy (pJ)}}] \
        [{*}$row_text {--- --- --- --- --- --- --- ---}]
    dict for {corner lsb_ps} [dict get $pair lsb] {
        lappend lines [{*}$row_text [list $corner [format %.2f [dict get $pair slow_delays $corner]] \
            [format %.2f [dict get $pair fast_delays $corner]] [format %.2f $lsb_ps] \
            [format %.2f [dict get $pair resets $corner]] [format %.2f [dict get $pair falls $corner]] \
            [format %.2f [dict get $pair margins $corner]] [format %.3f [dict get $pair energies $corner]]]]
    }
    lappend lines "" \
        "The worst LSB corner is [dict get $pair worst_corner]. The reset race is tightest at [dict get $pair race_corner], with a margin of [format %.2f [dict get $pair race_margin_ps]] ps of the fast line's fall and the LSB over the slow line's reset." \
        "" \
        "The energy per conversion over uniform inputs is largest at [dict get $pair energy_corner], [format %.3f [dict get $pair energy_pj]] pJ against the lines' [format %.2f [dict get $pair energy_bound_pj]] pJ, which is the energy row less $encoder_share_pj pJ for the encoder and $buffers_share_pj pJ for the input buffers and end stages. It is C V squared of the line nodes without the boundary gates' loads, scaled at each corner by the measured ratio of the chain of `[join $chains {`, `}]`." \
        "" \
        "The stage-LSB sigma is [format %.2f [dict get $pair sigma_ps]] ps, or [format %.3f [dict get $pair sigma_lsb]] LSB." ""

    lappend lines "## Equal-fingers fault" "" \
        "With `[dict get $fault fast]` in place of the fast buffer the model predicts the LSB below." ""
    lappend lines [{*}$row_text [list corner {LSB (ps)}]] [{*}$row_text {--- ---}]
    dict for {corner lsb_ps} [dict get $fault lsb] {
        lappend lines [{*}$row_text [list $corner [format %.2f $lsb_ps]]]
    }
    if {[llength $fault_left]} {
        lappend lines "" "It leaves [join $fault_left {, }] by more than the model error." ""
    } else {
        lappend lines "" "It leaves no row by more than the model error." ""
    }

    lappend lines "## Every pair" "" \
        "Ranked as the solver ranks them. Inside every limit comes first, nearest $target_ps ps at tt first. The sigma bound is $sigma_limit_lsb LSB." "" \
        [{*}$row_text {slow fast {tt LSB (ps)} {worst LSB corner} {its LSB (ps)} {race corner} {margin (ps)} {energy corner} {energy (pJ)} {sigma (LSB)} misses}] \
        [{*}$row_text {--- --- --- --- --- --- --- --- --- --- ---}]
    foreach other $ranked {
        set misses [blocker_text [dict get $other blockers]]
        lappend lines [{*}$row_text [list [dict get $other slow] [dict get $other fast] \
            [format %.2f [dict get $other typical_ps]] [dict get $other worst_corner] \
            [format %.2f [dict get $other lsb [dict get $other worst_corner]]] \
            [dict get $other race_corner] [format %.2f [dict get $other race_margin_ps]] \
            [dict get $other energy_corner] [format %.3f [dict get $other energy_pj]] \
            [expr {[dict get $other sigma_lsb] eq "" ? "not measured" : [format %.3f [dict get $other sigma_lsb]]}] \
            [expr {$misses eq "" ? "none" : $misses}]]]
    }
    lappend lines ""

    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle [join $lines \n]
    close $handle
}

# VERDICT
# While no pair fits, the nearest few with every row that blocks each, and a
# count of the rest, which the report lists.
proc apart::solve::verdict {ranked report {shown 3}} {
    set lines [list "no pair lies inside every limit; the nearest [expr {min($shown, [llength $ranked])}]:"]
    foreach pair [lrange $ranked 0 [expr {$shown - 1}]] {
        lappend lines "  [dict get $pair slow] with [dict get $pair fast]"
        foreach blocker [dict get $pair blockers] {
            lassign $blocker row corner figure bound
            lappend lines [format "    %-8s %-8s %-11s bound %s" $row $corner $figure $bound]
        }
    }
    set rest [expr {[llength $ranked] - $shown}]
    if {$rest > 0} {
        lappend lines "  $rest more [expr {$rest == 1 ? "pair misses" : "pairs miss"}], listed in $report"
    }
    return $lines
}

# COMMAND
proc apart::solve::main {arguments} {
    variable limits
    variable model
    variable mismatch
    variable nodes
    variable share
    variable ratio
    variable variants
    variable pairs
    variable sizes
    variable report

    set options [apart::command::options solve $arguments \
        [dict create --model $model --mismatch $mismatch --nodes $nodes --share $share --ratio $ratio \
            --pairs $pairs --output $sizes --report $report]]
    set command [join [list bin/apart-time-sizer solve {*}$arguments]]
    cd $apart::root

    set corners [apart::corners::read $limits]
    set corner_names [lmap corner $corners {dict get $corner name}]
    set rows [limits $limits]
    set fits [apart::fit::read [dict get $options --model] $corner_names]
    set line_options [options [apart::tiles::read [dict get $options --pairs]] $fits $corner_names \
        [sigmas [dict get $options --mismatch]]]
    set node_table [node_table [dict get $options --nodes] $corner_names]
    set loads [gate_load_table [dict get $options --share] $corner_names]
    set ratios [ratio_table [dict get $options --ratio] $corner_names]

    # EVERY PAIR
    set judged {}
    foreach slow [dict get $line_options slow] {
        foreach fast [dict get $line_options fast] {
            set energies {}
            foreach corner $corners {
                set name [dict get $corner name]
                dict set energies $name [pair_energy $node_table $loads $ratios \
                    [dict get $slow tile] [dict get $fast tile] $name [dict get $corner vdd]]
            }
            lappend judged [judge $slow $fast $energies $rows]
        }
    }
    set ranked [rank $judged]
    set chosen [lindex $ranked 0]
    if {[dict get $chosen sigma_ps] eq ""} {
        error "no pair has a mismatch run of both its variants"
    }
    set within [expr {![llength [dict get $chosen blockers]]}]

    set fault [equal_fingers $chosen $line_options [variant_table $variants]]
    set fault_left [fault_rows [dict get $fault lsb] $rows]

    write_sizes [dict get $options --output] $chosen
    write_report [dict get $options --report] $command $chosen $ranked $fault $fault_left $rows $ratios

    # PRINTED RESULT
    if {$within} {
        puts "pair: [dict get $chosen slow] with [dict get $chosen fast]"
        dict for {corner lsb_ps} [dict get $chosen lsb] {
            puts [format "  %-8s LSB %6.2f ps  (slow %.2f, fast %.2f)  race margin %6.2f ps  energy %.3f pJ" \
                $corner $lsb_ps [dict get $chosen slow_delays $corner] [dict get $chosen fast_delays $corner] \
                [dict get $chosen margins $corner] [dict get $chosen energies $corner]]
        }
        puts [format "worst LSB corner %s, race %.2f ps at %s, energy %.3f pJ at %s against %.2f pJ, sigma %.2f ps (%.3f LSB)" \
            [dict get $chosen worst_corner] [dict get $chosen race_margin_ps] [dict get $chosen race_corner] \
            [dict get $chosen energy_pj] [dict get $chosen energy_corner] [dict get $chosen energy_bound_pj] \
            [dict get $chosen sigma_ps] [dict get $chosen sigma_lsb]]
        puts "equal-fingers fault with [dict get $fault fast]:"
        dict for {corner lsb_ps} [dict get $fault lsb] {
            puts [format "  %-8s LSB %6.2f ps" $corner $lsb_ps]
        }
        puts "  leaves [expr {[llength $fault_left] ? [join $fault_left {, }] : {no row}}] by more than the model error"
    } else {
        puts [join [verdict $ranked [dict get $options --report]] \n]
    }
    puts "wrote [dict get $options --output] and [dict get $options --report]"

    if {!$within} {
        error "no pair lies inside every limit; sizes of the nearest pair written with within no"
    }
}
