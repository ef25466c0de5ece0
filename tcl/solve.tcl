namespace eval apart::solve {
    variable limits signoff/tdc.limits.toml
    variable model runs/stage/model.json
    variable mismatch runs/stage/mismatch.csv
    variable nodes runs/stage/nodes.csv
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

    # The leaf that sets each node's capacitance. fz1 is on the stop line
    # but carries the freeze footers' gates, so the slow variant sets it.
    variable node_owner {sm1 slow s2 slow fb1 slow fz1 slow xfast1_fm fast f2 fast}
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
# corner and its mismatch sigma. The pairs keep the default isolation and
# pull-down leaves, so only tiles with those count. Each variant is taken
# from the tile where the other line has its default leaf. A tile that holds
# two chosen variants is there for the re-simulation of that pair.
proc apart::solve::options {tiles model corner_names sigmas} {
    set defaults $apart::tiles::defaults
    set other {slow fast fast slow}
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
            set delays {}
            foreach corner $corner_names {
                if {![dict exists $model $corner $name $line rise]} {
                    error "the model has no $line line of $name at $corner"
                }
                set fit [dict get $model $corner $name $line rise]
                if {[dict get $fit variant] ne [dict get $tile $line]} {
                    error "the model's $line line of $name is [dict get $fit variant], and layout/pairs gives [dict get $tile $line]"
                }
                dict set delays $corner [apart::fit::delay $fit]
            }
            if {![dict exists $sigmas $name $line]} {
                error "the mismatch table has no $line line of $name"
            }
            dict lappend options $line [dict create variant [dict get $tile $line] tile $name \
                delays $delays sigma_ps [dict get $sigmas $name $line]]
        }
    }
    foreach line {slow fast} {
        if {![llength [dict get $options $line]]} {
            error "no tile characterises a $line variant"
        }
    }
    return $options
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

# PAIR NODES
# The node rows of a pair at one corner, each node from the tile of the
# variant that sets it, under the tile name pair.
proc apart::solve::pair_nodes {nodes slow_tile fast_tile corner} {
    variable node_owner
    set tile_of [dict create slow $slow_tile fast $fast_tile]
    set rows {}
    dict for {node owner} $node_owner {
        set found [lmap row $nodes {
            if {[dict get $row tile] ne [dict get $tile_of $owner] || [dict get $row corner] ne $corner
                || [dict get $row node] ne $node} continue
            set row
        }]
        if {[llength $found] != 1} {
            error "the node table holds [llength $found] rows of $node of [dict get $tile_of $owner] at $corner, not 1"
        }
        lappend rows [dict replace [lindex $found 0] tile pair]
    }
    return $rows
}

# ONE PAIR
# Predicted LSB at every corner, the worst corner against the lsb row, the
# typical LSB, the energy and the stage-LSB sigma, with each row it misses.
proc apart::solve::judge {slow fast energy_pj rows} {
    variable sigma_limit_lsb
    variable typical_corner

    set lsb {}
    set violations {}
    dict for {corner slow_ps} [dict get $slow delays] {
        if {![dict exists $fast delays $corner]} {
            error "[dict get $fast variant] has no delay at $corner"
        }
        set lsb_ps [expr {$slow_ps - [dict get $fast delays $corner]}]
        dict set lsb $corner $lsb_ps
        lappend violations [list $corner [violation $lsb_ps [dict get $rows lsb min] [dict get $rows lsb max]]]
    }
    lassign [worst_corner $violations] worst_name worst_violation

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
    set sigma_ps [expr {hypot([dict get $slow sigma_ps], [dict get $fast sigma_ps])}]
    set sigma_lsb [expr {$typical_ps > 0 ? $sigma_ps / $typical_ps : Inf}]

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
    if {$energy_pj > [dict get $rows energy max]} {
        lappend blockers [list energy $typical_corner [format "%.2f pJ" $energy_pj] "at most [dict get $rows energy max] pJ"]
        lappend excesses [excess $energy_pj 0 [dict get $rows energy max]]
    }
    if {$sigma_lsb > $sigma_limit_lsb} {
        lappend blockers [list sigma $typical_corner [format "%.3f LSB" $sigma_lsb] "at most $sigma_limit_lsb LSB"]
        lappend excesses [excess $sigma_lsb 0 $sigma_limit_lsb]
    }

    return [dict create slow [dict get $slow variant] fast [dict get $fast variant] \
        slow_tile [dict get $slow tile] fast_tile [dict get $fast tile] \
        slow_delays [dict get $slow delays] fast_delays [dict get $fast delays] lsb $lsb \
        worst_corner $worst_name worst_violation $worst_violation typical_ps $typical_ps \
        energy_pj $energy_pj sigma_ps $sigma_ps sigma_lsb $sigma_lsb \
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
# fast_ps and lsb_ps for every corner.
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

proc apart::solve::write_report {path command pair ranked fault fault_left rows} {
    variable target_ps
    variable sigma_limit_lsb
    set row_text {apart::characterise::markdown_row}
    set within [expr {![llength [dict get $pair blockers]]}]
    set lines [list "# Stage pair" "" \
        "Written by `$command` from the delay model, the mismatch table and the node capacitances of the characterisation." ""]

    lappend lines "## Chosen pair" ""
    if {$within} {
        lappend lines "The pair `[dict get $pair slow]` with `[dict get $pair fast]` lies inside every limit." ""
    } else {
        lappend lines "No pair lies inside every limit. The pair nearest to them is `[dict get $pair slow]` with `[dict get $pair fast]`, which misses [blocker_text [dict get $pair blockers]]." ""
    }
    lappend lines [{*}$row_text {corner {slow (ps)} {fast (ps)} {LSB (ps)}}] [{*}$row_text {--- --- --- ---}]
    dict for {corner lsb_ps} [dict get $pair lsb] {
        lappend lines [{*}$row_text [list $corner [format %.2f [dict get $pair slow_delays $corner]] \
            [format %.2f [dict get $pair fast_delays $corner]] [format %.2f $lsb_ps]]]
    }
    lappend lines "" \
        "The worst corner is [dict get $pair worst_corner]. The energy per conversion over uniform inputs is [format %.2f [dict get $pair energy_pj]] pJ by C V squared of the line nodes, and the stage-LSB sigma is [format %.2f [dict get $pair sigma_ps]] ps, or [format %.3f [dict get $pair sigma_lsb]] LSB." ""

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
        [{*}$row_text {slow fast {tt LSB (ps)} {worst corner} {its LSB (ps)} {energy (pJ)} {sigma (LSB)} misses}] \
        [{*}$row_text {--- --- --- --- --- --- --- ---}]
    foreach other $ranked {
        set misses [blocker_text [dict get $other blockers]]
        lappend lines [{*}$row_text [list [dict get $other slow] [dict get $other fast] \
            [format %.2f [dict get $other typical_ps]] [dict get $other worst_corner] \
            [format %.2f [dict get $other lsb [dict get $other worst_corner]]] \
            [format %.2f [dict get $other energy_pj]] [format %.3f [dict get $other sigma_lsb]] \
            [expr {$misses eq "" ? "none" : $misses}]]]
    }
    lappend lines ""

    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle [join $lines \n]
    close $handle
}

# COMMAND
proc apart::solve::main {arguments} {
    variable limits
    variable model
    variable mismatch
    variable nodes
    variable variants
    variable pairs
    variable sizes
    variable report
    variable stages
    variable typical_corner

    set options [apart::command::options solve $arguments \
        [dict create --model $model --mismatch $mismatch --nodes $nodes --pairs $pairs --output $sizes --report $report]]
    set command [join [list bin/apart-time-sizer solve {*}$arguments]]
    cd $apart::root

    set corners [apart::corners::read $limits]
    set corner_names [lmap corner $corners {dict get $corner name}]
    set rows [limits $limits]
    set vdd [dict get [apart::corners::named $corners $typical_corner] vdd]
    set fits [apart::fit::read [dict get $options --model] $corner_names]
    set node_table [apart::energy::read_nodes [dict get $options --nodes]]
    set line_options [options [apart::tiles::read [dict get $options --pairs]] $fits $corner_names \
        [sigmas [dict get $options --mismatch]]]

    # EVERY PAIR
    set judged {}
    foreach slow [dict get $line_options slow] {
        foreach fast [dict get $line_options fast] {
            set energy [apart::energy::predicted_fj \
                [pair_nodes $node_table [dict get $slow tile] [dict get $fast tile] $typical_corner] \
                pair $typical_corner $vdd]
            set energy_pj [apart::energy::conversion_pj [dict get $energy start_fj] [dict get $energy stop_fj] $stages]
            lappend judged [judge $slow $fast $energy_pj $rows]
        }
    }
    set ranked [rank $judged]
    set chosen [lindex $ranked 0]

    set fault [equal_fingers $chosen $line_options [variant_table $variants]]
    set fault_left [fault_rows [dict get $fault lsb] $rows]

    write_sizes [dict get $options --output] $chosen
    write_report [dict get $options --report] $command $chosen $ranked $fault $fault_left $rows

    # PRINTED RESULT
    puts "pair: [dict get $chosen slow] with [dict get $chosen fast]"
    dict for {corner lsb_ps} [dict get $chosen lsb] {
        puts [format "  %-8s LSB %6.2f ps  (slow %.2f, fast %.2f)" $corner $lsb_ps \
            [dict get $chosen slow_delays $corner] [dict get $chosen fast_delays $corner]]
    }
    puts [format "energy %.2f pJ, sigma %.2f ps (%.3f LSB), worst corner %s" [dict get $chosen energy_pj] \
        [dict get $chosen sigma_ps] [dict get $chosen sigma_lsb] [dict get $chosen worst_corner]]
    puts "equal-fingers fault with [dict get $fault fast]:"
    dict for {corner lsb_ps} [dict get $fault lsb] {
        puts [format "  %-8s LSB %6.2f ps" $corner $lsb_ps]
    }
    puts "  leaves [expr {[llength $fault_left] ? [join $fault_left {, }] : {no row}}] by more than the model error"
    puts "wrote [dict get $options --output] and [dict get $options --report]"

    set missing [lmap pair $ranked {
        if {![llength [dict get $pair blockers]]} continue
        string cat "  [dict get $pair slow]+[dict get $pair fast]: " [blocker_text [dict get $pair blockers]]
    }]
    if {[llength $missing] == [llength $ranked]} {
        error "no pair lies inside every limit; sizes of the nearest pair written with within no\n[join $missing \n]"
    }
}
