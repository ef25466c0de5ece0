namespace eval apart::predict {
    variable sizes build/sizes.tcl
    variable output runs/prediction.md

    # A 10 % band on two delays of about 130 ps admits almost any LSB, so
    # the LSB has a limit of its own.
    variable delay_limit_pct 10.0
    variable lsb_limit_ps 1.5

    # largest endpoint-fitted INL that the inl_mc row admits in a sample
    variable inl_limit_lsb 3.0

    variable figures {slow_ps fast_ps lsb_ps}

    # key of each delay row taken from the tables, by line and edge
    variable delay_rows {
        {slow rise} slow_ps
        {fast rise} fast_ps
        {slow reset} reset_ps
        {fast fall} fast_fall_ps
    }
}

# COMPARISON
proc apart::predict::finite {value} {
    return [expr {[string is double -strict $value] && ![string match -nocase *nan* $value]
        && ![string match -nocase *inf* $value]}]
}

proc apart::predict::figure {side corner figures key} {
    if {[catch {dict exists $figures $key} present] || !$present} {
        error "the $side figures at $corner give no $key"
    }
    set value [dict get $figures $key]
    if {![finite $value]} {
        error "the $side $key at $corner is '$value', not a number"
    }
    return $value
}

# One row a predicted corner, in the prediction's order. Errors are the
# simulated figure less the predicted one, in percent of the prediction for
# a delay and in ps for the LSB.
proc apart::predict::compare {predicted simulated} {
    variable delay_limit_pct
    variable lsb_limit_ps
    variable figures

    foreach corner [dict keys $predicted] {
        if {![dict exists $simulated $corner]} {
            error "$corner is predicted but was not simulated"
        }
    }
    foreach corner [dict keys $simulated] {
        if {![dict exists $predicted $corner]} {
            error "$corner was simulated but has no prediction"
        }
    }

    set rows {}
    dict for {corner expected} $predicted {
        set got [dict get $simulated $corner]
        set row [dict create corner $corner]
        set misses {}
        foreach key $figures {
            set before [figure predicted $corner $expected $key]
            set after [figure simulated $corner $got $key]
            set name [string range $key 0 end-3]
            dict set row predicted_$key $before
            dict set row simulated_$key $after

            if {$name eq "lsb"} {
                set offset [expr {$after - $before}]
                dict set row lsb_error_ps [format %.2f $offset]
                set missed [expr {abs($offset) > $lsb_limit_ps}]
            } else {
                if {$before <= 0} {
                    error "the predicted $key at $corner is $before, and a delay must be positive"
                }
                set offset [expr {($after - $before) / $before * 100.0}]
                dict set row ${name}_error_pct [format %.2f $offset]
                set missed [expr {abs($offset) > $delay_limit_pct}]
            }
            if {$missed} {
                lappend misses $name
            }
        }

        set race [race $corner $expected $got]
        set row [dict merge $row $race]
        if {[dict get $race race_margin_ps] < 0} {
            lappend misses race
        }
        dict set row misses $misses
        lappend rows $row
    }
    return $rows
}

# RESET RACE
# Stage k gets its footer back when the stop's fall reaches it, so the start
# line's reset must have passed it by then. A falling start stage, with the
# stop high, may therefore be no slower than a falling stop stage plus the
# LSB. The prediction's margin is shown where the sizes give one.
proc apart::predict::race {corner predicted simulated} {
    set reset [figure simulated $corner $simulated reset_ps]
    set fall [figure simulated $corner $simulated fast_fall_ps]
    set lsb [figure simulated $corner $simulated lsb_ps]

    # The delays carry two decimals, so the margin is taken at two decimals
    # before its sign is judged, and a residue of the sum never turns a tie
    # into a miss.
    set margin [format %.2f [expr {$fall + $lsb - $reset}]]
    if {$margin == 0} {
        set margin 0.00
    }

    set expected ""
    if {[dict exists $predicted race_margin_ps]} {
        set expected [figure predicted $corner $predicted race_margin_ps]
    }
    return [dict create reset_ps $reset fast_fall_ps $fall race_margin_ps $margin \
        predicted_race_margin_ps $expected]
}

# The solver gives its race margin at every corner or only at its tightest
# corner, and an older sizes file gives none.
proc apart::predict::predicted_corners {solved path} {
    set predicted [dict get $solved corners]
    if {![dict exists $solved race_margin_ps]} {
        return $predicted
    }
    if {![dict exists $solved race_corner]} {
        error "$path gives race_margin_ps without its race_corner"
    }
    set corner [dict get $solved race_corner]
    if {![dict exists $predicted $corner]} {
        error "$path gives the race margin at $corner, which it does not predict"
    }
    if {![dict exists $predicted $corner race_margin_ps]} {
        dict set predicted $corner race_margin_ps [dict get $solved race_margin_ps]
    }
    return $predicted
}

# TABLE ROWS
# The pair's own tile is a tile of layout/pairs, so the characterisation
# has already simulated it at every corner and with its mismatch seeds. Its
# rows are taken from those tables rather than simulated again.
proc apart::predict::tile_delays {folder tile corner_names} {
    variable delay_rows
    set simulated {}
    foreach corner $corner_names {
        set path [file join $folder $corner.csv]
        set found {}
        foreach row [apart::characterise::read_table $path] {
            set kind [list [dict get $row line] [dict get $row edge]]
            if {[dict get $row tile] ne $tile || [dict get $row extra_load_ff] != 0 || ![dict exists $delay_rows $kind]} {
                continue
            }
            set key [dict get $delay_rows $kind]
            if {[dict exists $found $key]} {
                error "$path holds the [join $kind { }] row of $tile twice at no extra load"
            }
            dict set found $key [dict get $row delay_ps]
        }
        dict for {kind key} $delay_rows {
            if {![dict exists $found $key]} {
                set hint [expr {[lindex $kind 1] eq "rise" ? "first" : "again with that edge"}]
                error "$path holds no [join $kind { }] row of $tile at $corner: characterise the tiles of layout/pairs $hint"
            }
        }
        dict set found lsb_ps [format %.2f [expr {[dict get $found slow_ps] - [dict get $found fast_ps]}]]
        dict set simulated $corner $found
    }
    return $simulated
}

# ARRIVALS
# One sample a seed, each the arrivals of both lines at every node, in ps.
proc apart::predict::read_arrivals {path} {
    set nodes [expr {$apart::characterise::last_stage + 1}]
    set rows [apart::characterise::read_table $path]
    set columns [dict keys [lindex $rows 0]]
    set count [expr {[llength $columns] - 2}]
    set expected [list seed line {*}[lmap node [apart::characterise::lsequence $count] {string cat arrival_ $node _ps}]]
    if {$columns ne $expected || $count < $nodes} {
        error "$path has the columns [join $columns ,], not seed, line and arrival_1_ps onwards to at least node $nodes"
    }

    set samples {}
    foreach row $rows {
        set seed [dict get $row seed]
        set line [dict get $row line]
        if {![regexp {^[1-9][0-9]*$} $seed]} {
            error "$path gives the seed '$seed', not a whole number from 1"
        }
        if {$line ni {slow fast}} {
            error "$path gives seed $seed the line '$line', not slow or fast"
        }
        if {[dict exists $samples $seed $line]} {
            error "$path gives the $line line of seed $seed twice"
        }
        set arrivals {}
        foreach column [lrange $columns 2 end] {
            set value [dict get $row $column]
            if {![finite $value]} {
                error "$path gives the $line line of seed $seed '$value' at $column, not a number"
            }
            if {[llength $arrivals] && $value <= [lindex $arrivals end]} {
                error "$path gives the $line line of seed $seed an arrival at $column no later than at the node before"
            }
            lappend arrivals $value
        }
        dict set samples $seed $line $arrivals
    }

    dict for {seed lines} $samples {
        foreach line {slow fast} {
            if {![dict exists $lines $line]} {
                error "$path gives seed $seed no $line line"
            }
        }
    }
    if {[dict size $samples] < 2} {
        error "$path holds one seed, and a sigma needs at least two"
    }
    return [lsort -integer -stride 2 -index 0 $samples]
}

# INL
# Endpoint-fitted INL of one seed at the transition before its first stage
# and after each stage. A seed's own mean stage LSB is the slope of the
# straight line through its first and last transition, so the running sum of
# each stage LSB over that mean, less one, starts and ends at zero.
proc apart::predict::inl_walk {lsbs} {
    if {![llength $lsbs]} {
        error "an INL walk needs at least one stage"
    }
    set mean [expr {[tcl::mathop::+ {*}$lsbs] / double([llength $lsbs])}]
    if {$mean <= 0} {
        error "the mean stage LSB is [format %.3f $mean] ps, and the INL is undefined unless it is above zero"
    }
    set walk [list 0.0]
    set sum 0.0
    foreach lsb $lsbs {
        set sum [expr {$sum + $lsb / $mean - 1.0}]
        lappend walk $sum
    }
    return $walk
}

proc apart::predict::largest_inl {walk} {
    return [format %.3f [tcl::mathfunc::max {*}[lmap point $walk {expr {abs($point)}}]]]
}

# The seed of the largest INL, the first of equals
proc apart::predict::worst_seed {largest} {
    if {![dict size $largest]} {
        error "no seed to pick the worst of"
    }
    return [apart::solve::worst_corner [lmap {seed inl} $largest {list $seed $inl}]]
}

proc apart::predict::within_limit {largest} {
    variable inl_limit_lsb
    return [llength [lmap {seed inl} $largest {
        if {$inl > $inl_limit_lsb} continue
        set seed
    }]]
}

# MISMATCH OF THE PAIR TILE
# Stage delays of each line and the stage LSB seed by seed, pooled as the
# characterisation pools them, and each seed's INL walk.
proc apart::predict::tile_arrivals {path} {
    set samples [read_arrivals $path]
    set slow {}
    set fast {}
    set lsbs {}
    set largest {}
    dict for {seed sample} $samples {
        set one [apart::characterise::stage_delays [dict get $sample slow]]
        set other [apart::characterise::stage_delays [dict get $sample fast]]
        set stage_lsbs [lmap s $one f $other {expr {$s - $f}}]
        if {[catch {inl_walk $stage_lsbs} walk]} {
            error "$path, seed $seed: $walk"
        }
        lappend slow $one
        lappend fast $other
        lappend lsbs $stage_lsbs
        dict set largest $seed [largest_inl $walk]
    }

    lassign [apart::characterise::spread $slow] slow_mean slow_sigma
    lassign [apart::characterise::spread $fast] fast_mean fast_sigma
    lassign [apart::characterise::spread $lsbs] lsb_mean lsb_sigma
    lassign [worst_seed $largest] worst worst_inl
    return [dict create \
        samples [dict size $samples] \
        stages [llength [lindex $lsbs 0]] \
        slow_sigma_ps [format %.3f $slow_sigma] \
        fast_sigma_ps [format %.3f $fast_sigma] \
        lsb_mean_ps [format %.2f $lsb_mean] \
        lsb_sigma_ps [format %.3f $lsb_sigma] \
        quadrature_ps [format %.3f [expr {hypot($slow_sigma, $fast_sigma)}]] \
        largest_inl_lsb $largest \
        worst_seed $worst \
        worst_inl_lsb $worst_inl \
        within [within_limit $largest]]
}

# COMMAND
proc apart::predict::main {arguments} {
    variable sizes
    variable output
    variable inl_limit_lsb

    set options [apart::command::options predict $arguments \
        [dict create --sizes $sizes --input $apart::characterise::output --output $output]]
    set note [dict get $options --output]
    if {[file extension $note] ne ".md"} {
        error "predict: --output takes a .md file, and the .csv of the same name goes beside it"
    }
    set table [file rootname $note].csv
    set command [join [list bin/apart-time-sizer predict {*}$arguments]]

    cd $apart::root
    set sizes_path [dict get $options --sizes]
    set solved [apart::solve::read_sizes $sizes_path]
    set predicted [predicted_corners $solved $sizes_path]
    foreach key {sigma_ps sigma_lsb} {
        if {[figure predicted $apart::characterise::mismatch_corner $solved $key] <= 0} {
            error "$sizes_path gives $key [dict get $solved $key], and a sigma must be positive"
        }
    }
    set locked [apart::corners::read $apart::characterise::limits]
    foreach name [dict keys $predicted] {
        apart::corners::named $locked $name
    }
    set tile [apart::tiles::pair [apart::tiles::read $apart::characterise::pairs] [dict get $solved slow] [dict get $solved fast]]
    set name [dict get $tile name]

    set folder [dict get $options --input]
    set rows [compare $predicted [tile_delays $folder $name [dict keys $predicted]]]
    set arrivals_path [file join $folder arrivals $name.csv]
    set mismatch [tile_arrivals $arrivals_path]
    set mismatch_corner [apart::corners::named $locked $apart::characterise::mismatch_corner]
    set sources [dict create \
        delays [apart::characterise::command_of [file join $folder $apart::characterise::mismatch_corner.csv]] \
        arrivals [apart::characterise::command_of $arrivals_path] \
        arrivals_path $arrivals_path]

    # OUTPUT
    set header {corner predicted_slow_ps simulated_slow_ps slow_error_pct predicted_fast_ps simulated_fast_ps
        fast_error_pct predicted_lsb_ps simulated_lsb_ps lsb_error_ps reset_ps fast_fall_ps race_margin_ps
        predicted_race_margin_ps misses}
    apart::characterise::write_table $table $command $header \
        [lmap row $rows {lmap key $header {dict get $row $key}}]
    puts "wrote $table"

    set unpredicted [lmap corner $locked {
        if {[dict exists $predicted [dict get $corner name]]} continue
        dict get $corner name
    }]
    write_note $note $command $sizes_path $solved $name $rows $unpredicted $mismatch_corner $mismatch $sources
    puts "wrote $note"

    puts "worst INL [dict get $mismatch worst_inl_lsb] LSB at seed [dict get $mismatch worst_seed],\
[dict get $mismatch within] of [dict get $mismatch samples] seeds within [format %g $inl_limit_lsb] LSB"
    set missed [lmap row $rows {
        if {![llength [dict get $row misses]]} continue
        dict get $row corner
    }]
    if {[llength $missed]} {
        puts "misses at [join $missed {, }]"
    } else {
        puts "no miss"
    }
}

# NOTE
proc apart::predict::write_note {path command sizes_path solved tile rows unpredicted mismatch_corner mismatch sources} {
    variable delay_limit_pct
    variable lsb_limit_ps
    variable inl_limit_lsb
    set limit_pct [format %g $delay_limit_pct]
    set limit_ps [format %g $lsb_limit_ps]
    set limit_lsb [format %g $inl_limit_lsb]

    set lines [list "# Prediction of the solved pair" "" \
        "The solver's two line variants share one extracted three-stage tile of `layout/pairs`, whose middle stage `[dict get $sources delays]` simulated at every corner. The solver predicts each line from that variant's own tile, where the other line is the default partner, and this note checks that both predictions hold when the two variants share a tile. Each rising delay must come within $limit_pct % of its prediction and the LSB, the slow less the fast rising delay, within $limit_ps ps. The start line's reset must win its race against the stop line's fall at every corner." "" \
        "Written by `$command` from `$sizes_path` and the characterisation tables." "" \
        "## Pair" "" \
        [apart::characterise::markdown_row {item value}] \
        [apart::characterise::markdown_row {--- ---}] \
        [apart::characterise::markdown_row [list {start line (slow)} "`[dict get $solved slow]`"]] \
        [apart::characterise::markdown_row [list {stop line (fast)} "`[dict get $solved fast]`"]] \
        [apart::characterise::markdown_row [list tile "`$tile`"]] \
        [apart::characterise::markdown_row [list {inside the solver's limits} [dict get $solved within]]] \
        ""]

    # DELAYS
    lappend lines "## Delays" "" \
        "Middle-stage rising delays in ps with no extra load, from the characterisation deck at its print step. Each error is the simulated figure less the predicted one, in percent of the prediction for a delay and in ps for the LSB." "" \
        [apart::characterise::markdown_row {corner {slow predicted} {slow simulated} {slow error (%)} {fast predicted} {fast simulated} {fast error (%)} {LSB predicted} {LSB simulated} {LSB error (ps)}}] \
        [apart::characterise::markdown_row [lrepeat 10 ---]]
    foreach row $rows {
        set fields [list [dict get $row corner]]
        foreach name {slow fast lsb} unit {pct pct ps} {
            lappend fields [format %.2f [dict get $row predicted_${name}_ps]] \
                [format %.2f [dict get $row simulated_${name}_ps]] [dict get $row ${name}_error_$unit]
        }
        lappend lines [apart::characterise::markdown_row $fields]
    }
    lappend lines ""
    if {[llength $unpredicted]} {
        lappend lines "The sizes give no prediction at [join $unpredicted {, }], so this note leaves [expr {[llength $unpredicted] > 1 ? "them" : "it"}] out." ""
    }

    # RESET RACE
    # The prediction's column appears only when the sizes give a margin.
    set predicted_margins [lmap row $rows {
        if {[dict get $row predicted_race_margin_ps] eq ""} continue
        dict get $row corner
    }]
    set heads {corner {start reset (ps)} {stop fall (ps)} {margin (ps)}}
    if {[llength $predicted_margins]} {
        lappend heads {margin predicted (ps)}
    }
    lappend heads holds
    lappend lines "## Reset race" "" \
        "Stage k gets its footer back when the stop line's fall reaches it, so the start line's reset must have passed it by then. We set the start line's falling middle stage, measured with the stop held high so that the keeper fights it through the closed TG, against the stop line's falling middle stage, both with no extra load. The margin is the stop line's fall plus the simulated LSB above, less the start line's reset, and the race holds where it is not negative." "" \
        [apart::characterise::markdown_row $heads] \
        [apart::characterise::markdown_row [lrepeat [llength $heads] ---]]
    foreach row $rows {
        set margin [dict get $row race_margin_ps]
        set fields [list [dict get $row corner] [format %.2f [dict get $row reset_ps]] \
            [format %.2f [dict get $row fast_fall_ps]] $margin]
        if {[llength $predicted_margins]} {
            set expected [dict get $row predicted_race_margin_ps]
            if {$expected ne ""} {
                set expected [format %.2f $expected]
            }
            lappend fields $expected
        }
        lappend fields [expr {$margin >= 0 ? "yes" : "no"}]
        lappend lines [apart::characterise::markdown_row $fields]
    }
    lappend lines ""

    # MISSES
    lappend lines "## Misses" ""
    set count 0
    foreach row $rows {
        foreach name [dict get $row misses] {
            incr count
            switch -- $name {
                slow {set text "the start line's delay is [dict get $row slow_error_pct] % off"}
                fast {set text "the stop line's delay is [dict get $row fast_error_pct] % off"}
                lsb {set text "the LSB is [dict get $row lsb_error_ps] ps off"}
                race {set text "the start line's reset loses the race by [string trimleft [dict get $row race_margin_ps] -] ps"}
            }
            lappend lines "- [dict get $row corner]: $text."
        }
    }
    if {!$count} {
        lappend lines "No miss at any corner."
    }
    lappend lines ""

    # MISMATCH
    set predicted_ps [dict get $solved sigma_ps]
    set mean_ps [dict get $mismatch lsb_mean_ps]
    lappend lines "## Mismatch at [dict get $mismatch_corner name]" "" \
        "`[dict get $sources arrivals]` ran [dict get $mismatch samples] seeds of a chain of eleven pair tiles and wrote the arrivals of both lines at every node in `[dict get $sources arrivals_path]`. We take the stage delays of stages 1 to [dict get $mismatch stages] from them and pool each sigma over those stages. The start line's stage sigma is [dict get $mismatch slow_sigma_ps] ps and the stop line's [dict get $mismatch fast_sigma_ps] ps. The stage LSB is taken seed by seed and set beside the two line sigmas in quadrature, and a sigma in LSB is taken of the chain's mean stage LSB, $mean_ps ps." "" \
        [apart::characterise::markdown_row {figure {sigma (ps)} {sigma (LSB)} {against the prediction}}] \
        [apart::characterise::markdown_row {--- --- --- ---}] \
        [apart::characterise::markdown_row [list predicted $predicted_ps [dict get $solved sigma_lsb] ""]]
    foreach {label key} {{simulated stage LSB} lsb_sigma_ps {line sigmas in quadrature} quadrature_ps} {
        set sigma_ps [dict get $mismatch $key]
        lappend lines [apart::characterise::markdown_row [list $label $sigma_ps \
            [format %.3f [expr {$sigma_ps / $mean_ps}]] [format %.3f [expr {$sigma_ps / $predicted_ps}]]]]
    }
    lappend lines ""

    # INL
    lappend lines "Each seed's INL walk is the running sum of its stage LSBs over its own mean stage LSB, less one, at the transitions before stage 1 and after each stage. That mean is the slope of the straight line through the seed's first and last transition, so the walk is endpoint-fitted. The inl_mc row admits a sample whose largest absolute INL is at most $limit_lsb LSB." "" \
        [apart::characterise::markdown_row {figure value}] \
        [apart::characterise::markdown_row {--- ---}] \
        [apart::characterise::markdown_row [list {worst seed} [dict get $mismatch worst_seed]]] \
        [apart::characterise::markdown_row [list {its largest absolute INL (LSB)} [dict get $mismatch worst_inl_lsb]]] \
        [apart::characterise::markdown_row [list "seeds within $limit_lsb LSB" \
            "[dict get $mismatch within] of [dict get $mismatch samples]"]] \
        ""

    file mkdir [file dirname $path]
    set handle [open $path.new w]
    puts -nonewline $handle [join $lines \n]
    close $handle
    file rename -force $path.new $path
}
