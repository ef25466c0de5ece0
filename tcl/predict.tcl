namespace eval apart::predict {
    variable sizes build/sizes.tcl
    variable output runs/prediction.md

    # A 10 % band on two delays of about 130 ps admits almost any LSB, so
    # the LSB has a limit of its own.
    variable delay_limit_pct 10.0
    variable lsb_limit_ps 1.5

    variable figures {slow_ps fast_ps lsb_ps}
}

# COMPARISON
proc apart::predict::figure {side corner figures key} {
    if {[catch {dict exists $figures $key} present] || !$present} {
        error "the $side figures at $corner give no $key"
    }
    set value [dict get $figures $key]
    if {![string is double -strict $value] || [string match -nocase *nan* $value]
            || [string match -nocase *inf* $value]} {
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
        dict set row misses $misses
        lappend rows $row
    }
    return $rows
}

# TABLE ROWS
# The pair's own tile is a tile of layout/pairs, so the characterisation
# has already simulated it at every corner and with its mismatch seeds. Its
# rows are taken from those tables rather than simulated again.
proc apart::predict::tile_delays {folder tile corner_names} {
    set simulated {}
    foreach corner $corner_names {
        set path [file join $folder $corner.csv]
        foreach row [apart::characterise::read_table $path] {
            if {[dict get $row tile] eq $tile && [dict get $row edge] eq "rise" && [dict get $row extra_load_ff] == 0} {
                dict set simulated $corner [dict get $row line]_ps [dict get $row delay_ps]
            }
        }
        foreach line {slow fast} {
            if {![dict exists $simulated $corner ${line}_ps]} {
                error "$path holds no $line line of $tile: characterise the tiles of layout/pairs first"
            }
        }
        dict set simulated $corner lsb_ps [format %.2f \
            [expr {[dict get $simulated $corner slow_ps] - [dict get $simulated $corner fast_ps]}]]
    }
    return $simulated
}

proc apart::predict::tile_mismatch {path tile} {
    set found {}
    foreach row [apart::characterise::read_table $path] {
        if {[dict get $row tile] eq $tile} {
            dict set found [dict get $row line] $row
        }
    }
    foreach line {slow fast lsb} {
        if {![dict exists $found $line]} {
            error "$path holds no $line row of $tile: characterise the tiles of layout/pairs first"
        }
    }
    return [dict create \
        samples [dict get $found lsb samples] \
        slow_sigma_ps [dict get $found slow sigma_ps] \
        fast_sigma_ps [dict get $found fast sigma_ps] \
        stages [dict get $found lsb stages] \
        lsb_mean_ps [dict get $found lsb mean_ps] \
        lsb_sigma_ps [dict get $found lsb sigma_ps] \
        quadrature_ps [dict get $found lsb quadrature_ps]]
}

# COMMAND
proc apart::predict::main {arguments} {
    variable sizes
    variable output

    set options [apart::command::options predict $arguments \
        [dict create --sizes $sizes --input $apart::characterise::output --output $output]]
    set note [dict get $options --output]
    if {[file extension $note] ne ".md"} {
        error "predict: --output takes a .md file, and the .csv of the same name goes beside it"
    }
    set table [file rootname $note].csv
    set command [join [list bin/apart-time-sizer predict {*}$arguments]]

    cd $apart::root
    set solved [apart::solve::read_sizes [dict get $options --sizes]]
    set predicted [dict get $solved corners]
    foreach key {sigma_ps sigma_lsb} {
        if {[figure predicted $apart::characterise::mismatch_corner $solved $key] <= 0} {
            error "[dict get $options --sizes] gives $key [dict get $solved $key], and a sigma must be positive"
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
    set mismatch_path [file join $folder mismatch.csv]
    set mismatch [tile_mismatch $mismatch_path $name]
    set mismatch_corner [apart::corners::named $locked $apart::characterise::mismatch_corner]
    set source [apart::characterise::command_of [file join $folder $apart::characterise::mismatch_corner.csv]]

    # OUTPUT
    set header {corner predicted_slow_ps simulated_slow_ps slow_error_pct predicted_fast_ps simulated_fast_ps
        fast_error_pct predicted_lsb_ps simulated_lsb_ps lsb_error_ps misses}
    apart::characterise::write_table $table $command $header \
        [lmap row $rows {lmap key $header {dict get $row $key}}]
    puts "wrote $table"

    set unpredicted [lmap corner $locked {
        if {[dict exists $predicted [dict get $corner name]]} continue
        dict get $corner name
    }]
    write_note $note $command [dict get $options --sizes] $solved $name $rows $unpredicted \
        $mismatch_corner $mismatch $source
    puts "wrote $note"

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
proc apart::predict::write_note {path command sizes_path solved tile rows unpredicted mismatch_corner mismatch source} {
    variable delay_limit_pct
    variable lsb_limit_ps
    set limit_pct [format %g $delay_limit_pct]
    set limit_ps [format %g $lsb_limit_ps]

    set lines [list "# Prediction of the solved pair" "" \
        "The solver's two line variants share one extracted three-stage tile of `layout/pairs`, whose middle stage `$source` simulated at every corner with its mismatch seeds. The solver predicts each line from that variant's own tile, where the other line is the default partner, and this note checks that both predictions hold when the two variants share a tile. Each rising delay must come within $limit_pct % of its prediction and the LSB, the slow less the fast rising delay, within $limit_ps ps." "" \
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
            }
            lappend lines "- [dict get $row corner]: $text."
        }
    }
    if {!$count} {
        lappend lines "No miss at any corner."
    }
    lappend lines ""

    # MISMATCH
    # A sigma in LSB needs a positive mean LSB. A pair whose lines swapped
    # gets its sigmas in ps only, and its delay rows show the swap.
    set predicted_ps [dict get $solved sigma_ps]
    set mean_ps [dict get $mismatch lsb_mean_ps]
    set text "[dict get $mismatch samples] seeds of a chain of eleven pair tiles, pooled over stages 1 to [dict get $mismatch stages]. The start line's stage sigma is [dict get $mismatch slow_sigma_ps] ps and the stop line's [dict get $mismatch fast_sigma_ps] ps. The stage LSB is measured seed by seed and set beside the two line sigmas in quadrature."
    if {$mean_ps > 0} {
        append text " A simulated sigma in LSB is taken of the chain's mean stage LSB, [format %.2f $mean_ps] ps."
    } else {
        append text " The chain's mean stage LSB is [format %.2f $mean_ps] ps, so no simulated sigma is given in LSB."
    }
    lappend lines "## Mismatch at [dict get $mismatch_corner name]" "" $text "" \
        [apart::characterise::markdown_row {figure {sigma (ps)} {sigma (LSB)} {against the prediction}}] \
        [apart::characterise::markdown_row {--- --- --- ---}] \
        [apart::characterise::markdown_row [list predicted $predicted_ps [dict get $solved sigma_lsb] ""]]
    foreach {label key} {{simulated stage LSB} lsb_sigma_ps {line sigmas in quadrature} quadrature_ps} {
        set sigma_ps [dict get $mismatch $key]
        set in_lsb ""
        if {$mean_ps > 0} {
            set in_lsb [format %.3f [expr {$sigma_ps / $mean_ps}]]
        }
        lappend lines [apart::characterise::markdown_row [list $label $sigma_ps $in_lsb \
            [format %.3f [expr {$sigma_ps / $predicted_ps}]]]]
    }
    lappend lines ""

    file mkdir [file dirname $path]
    set handle [open $path.new w]
    puts -nonewline $handle [join $lines \n]
    close $handle
    file rename -force $path.new $path
}
