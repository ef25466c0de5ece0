namespace eval apart::regeneration {
    variable output runs/regeneration.md

    # PRINT STEP
    # The print step caps ngspice's time step, and s2 dwells near the
    # latch's trip point long enough for the step to move its regeneration
    # time. At tt_27C, against 0.05 ps, 1 ps put both sides 20 to 25 ps off
    # and 0.1 ps within 1.5 ps, for about 250 s of CPU a corner.
    variable step 0.1p

    # BISECTION
    # The stop's delay after the start runs from a safe range, where the stop
    # freezes the line before the start reaches it or comes well after the
    # start has left the tile, until the bracket is no wider than the LSB
    # over the division.
    variable launch_ps 600
    variable safe_low_ps -500
    variable safe_high_ps 1000
    variable division 64
    variable steps 20

    # Each run goes this long past the later edge, enough for the slower side
    # to settle at every corner.
    variable run_ps 5000

    # s2 is settled once within a tenth of the supply of its rail.
    variable band 0.1

    # tile ports that the bench drives or probes
    variable probed {s0 f0 s1 f1 s2 vdd vss}

    # results of a run, and of each side of its bracket
    variable names {low_end_v high_end_v steps bracket_low_ps bracket_high_ps}
    variable point_names {freeze_s end_v settle_s end_s}
}

# BENCH
# The bench places the tile by its ports' names, as the nodes deck does, so
# a tile without a net that the bench drives or probes stops the command
# before a run. Returns the deck's nets for the tile's ports.
proc apart::regeneration::check_ports {netlist cell} {
    variable probed
    set ports [apart::energy::tile_ports $netlist [string tolower $cell]]
    foreach net $probed {
        if {[expr {$net eq "vss" ? 0 : $net}] ni $ports} {
            error "$netlist: $cell has no port $net, which the bench drives or probes"
        }
    }
    return $ports
}

proc apart::regeneration::seconds {ps} {
    return [format %.6e [expr {$ps * 1e-12}]]
}

proc apart::regeneration::run {tile netlist corner lsb_ps step folder} {
    variable names
    variable point_names
    variable launch_ps
    variable safe_low_ps
    variable safe_high_ps
    variable division
    variable steps
    variable run_ps
    variable band
    set vdd [dict get $corner vdd]
    set fills [dict create \
        @HEADER@ [apart::corners::header $corner] \
        @NETLIST@ $netlist \
        @PORTS@ [join [check_ports $netlist $tile]] \
        @CELL@ $tile \
        @LAUNCH@ [seconds $launch_ps] \
        @RUN@ [seconds $run_ps] \
        @LOW@ [seconds $safe_low_ps] \
        @HIGH@ [seconds $safe_high_ps] \
        @WIDTH@ [seconds [expr {$lsb_ps / double($division)}]] \
        @STEPS@ $steps \
        @STEP@ $step \
        @VDD@ $vdd \
        @HALF@ [format %.6g [expr {$vdd / 2.0}]] \
        @UPPER@ [format %.6g [expr {$vdd * (1.0 - $band)}]] \
        @LOWER@ [format %.6g [expr {$vdd * $band}]]]
    set points [list {{let delay = low}} {{let delay = high}}]
    set template [apart::characterise::source_text [file join $apart::root benches stage3_regeneration.sp]]
    return [dict create \
        name "$tile at [dict get $corner name]" \
        folder $folder \
        deck [apart::ngspice::render $template $fills $points] \
        names $names \
        point_names $point_names \
        points 2]
}

# READING
proc apart::regeneration::number {corner name value} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value]
            || [string match -nocase *inf* $value]} {
        error "$corner: $name is '$value', not a number"
    }
    return $value
}

# The bracket closes once it is no wider than the LSB over the division.
proc apart::regeneration::bracket {corner low_ps high_ps lsb_ps steps} {
    variable division
    foreach {name value} [list bracket_low_ps $low_ps bracket_high_ps $high_ps lsb_ps $lsb_ps steps $steps] {
        number $corner $name $value
    }
    if {$lsb_ps <= 0} {
        error "$corner: the LSB is $lsb_ps ps, and a bracket needs a positive one"
    }
    set width [expr {$high_ps - $low_ps}]
    if {$width <= 0} {
        error "$corner: the bracket runs from $low_ps to $high_ps ps"
    }
    set limit [expr {$lsb_ps / double($division)}]
    if {$width > $limit} {
        error [format "%s: the bisection did not close within %d steps, its bracket is %.4f ps against %.4f ps, the LSB over %d" \
            $corner [expr {int($steps)}] $width $limit $division]
    }
    return $width
}

# s2 must end low with the stop at the safe range's low end and high at its
# high end, or the range does not hold the decision.
proc apart::regeneration::ends {corner vdd low_end_v high_end_v} {
    variable safe_low_ps
    variable safe_high_ps
    set half [expr {$vdd / 2.0}]
    if {[number $corner low_end_v $low_end_v] >= $half} {
        error "$corner: s2 ends at $low_end_v V with the stop $safe_low_ps ps after the start, so the safe range's low end is not low"
    }
    if {[number $corner high_end_v $high_end_v] <= $half} {
        error "$corner: s2 ends at $high_end_v V with the stop $safe_high_ps ps after the start, so the safe range's high end is not high"
    }
}

# One side of the final bracket, low or high. Its regeneration time runs
# from f1 at half the supply to the last entry of s2 into the band of the
# rail that the side must end at.
proc apart::regeneration::side {corner label vdd point} {
    variable band
    foreach name {freeze_s end_v settle_s end_s} {
        if {[catch {dict exists $point $name} present] || !$present} {
            error "$corner: the $label side gives no $name"
        }
        number $corner "the $label side's $name" [dict get $point $name]
    }
    set end_v [dict get $point end_v]
    set half [expr {$vdd / 2.0}]
    set ended [expr {$end_v > $half ? "high" : "low"}]
    if {$ended ne $label} {
        error "$corner: the $label side of the bracket ends $ended, at $end_v V"
    }
    set rail [expr {$label eq "high" ? $vdd : 0.0}]
    if {abs($end_v - $rail) > $band * $vdd} {
        error [format "%s: s2 on the %s side has not settled within %g %% of the supply by the end of the run, it ends at %.4f V" \
            $corner $label [expr {$band * 100}] $end_v]
    }
    set regeneration_ps [expr {([dict get $point settle_s] - [dict get $point freeze_s]) * 1e12}]
    if {$regeneration_ps <= 0} {
        error [format "%s: s2 on the %s side settled %.1f ps before f1 reached half the supply" \
            $corner $label [expr {-$regeneration_ps}]]
    }
    set margin_ps [expr {([dict get $point end_s] - [dict get $point settle_s]) * 1e12}]
    return [dict create regeneration_ps $regeneration_ps margin_ps $margin_ps]
}

# The name of the greatest value, the first of equals
proc apart::regeneration::largest {values} {
    if {![dict size $values]} {
        error "no values to pick the largest of"
    }
    set best ""
    dict for {name value} $values {
        if {$best eq "" || $value > [dict get $values $best]} {
            set best $name
        }
    }
    return $best
}

proc apart::regeneration::corner_row {corner lsb_ps results} {
    set name [dict get $corner name]
    set vdd [dict get $corner vdd]
    set common [dict get $results common]
    if {[llength [dict get $results points]] != 2} {
        error "$name: [llength [dict get $results points]] sides, not 2"
    }
    set steps [dict get $common steps]
    set low_ps [dict get $common bracket_low_ps]
    set high_ps [dict get $common bracket_high_ps]
    ends $name $vdd [dict get $common low_end_v] [dict get $common high_end_v]
    bracket $name $low_ps $high_ps $lsb_ps $steps

    set sides {}
    set margins {}
    foreach label {low high} point [dict get $results points] {
        set side [side $name $label $vdd $point]
        dict set sides $label [dict get $side regeneration_ps]
        lappend margins [dict get $side margin_ps]
    }
    set worst [largest $sides]
    return [dict create corner $name lsb_ps $lsb_ps steps [expr {int($steps)}] \
        bracket_low_ps $low_ps bracket_high_ps $high_ps \
        low_ps [dict get $sides low] high_ps [dict get $sides high] \
        worst_side $worst worst_ps [dict get $sides $worst] \
        margin_ps [tcl::mathfunc::min {*}$margins] \
        cpu_s [expr {[dict exists $results cpu_s] ? [dict get $results cpu_s] : ""}]]
}

# An aborted transient still leaves its vectors, so the log is read for it.
proc apart::regeneration::check_log {run folder} {
    set path [file join $folder ngspice.log]
    if {![file isfile $path]} {
        error "$run: no ngspice log in $folder"
    }
    foreach line [split [apart::characterise::source_text $path] \n] {
        if {[string match -nocase "*simulation(s) aborted*" $line] || [string match -nocase "*timestep too small*" $line]} {
            error "$run: a transient was aborted ([string trim $line])"
        }
    }
}

# COMMAND
proc apart::regeneration::main {arguments} {
    variable output
    variable step
    set options [apart::command::options regeneration $arguments [dict create \
        --sizes $apart::solve::sizes --tile "" --corners "" --workers 2 --step $step --output $output]]
    set print_step [dict get $options --step]
    if {![regexp {^[0-9]*\.?[0-9]+p$} $print_step]} {
        error "regeneration: --step takes a print step in ps such as 1p, not '$print_step'"
    }
    set note [dict get $options --output]
    if {[file extension $note] ne ".md"} {
        error "regeneration: --output takes a .md file, and the .csv of the same name goes beside it"
    }
    set command [join [list bin/apart-time-sizer regeneration {*}$arguments]]

    cd $apart::root
    set sizes_path [dict get $options --sizes]
    set sizes [apart::solve::read_sizes $sizes_path]
    set locked [apart::corners::read $apart::characterise::limits]
    set corners $locked
    set names [split [dict get $options --corners] ,]
    if {[llength $names]} {
        set corners [lmap name $names {apart::corners::named $locked $name}]
    }
    set lsb {}
    foreach corner $corners {
        set name [dict get $corner name]
        if {![dict exists $sizes corners $name]} {
            error "$sizes_path gives no LSB at $name"
        }
        dict set lsb $name [dict get $sizes corners $name lsb_ps]
    }

    set tile [dict get $options --tile]
    if {$tile eq ""} {
        set tile [dict get [apart::tiles::pair [apart::tiles::read $apart::characterise::pairs] \
            [dict get $sizes slow] [dict get $sizes fast]] name]
    }
    apart::characterise::extract [list [dict create name $tile]]

    # RUNS
    set folder [file join build regeneration $tile $print_step]
    set netlist [apart::characterise::extracted $tile]
    set runs [lmap corner $corners {
        run $tile $netlist $corner [dict get $lsb [dict get $corner name]] $print_step \
            [file join $folder [dict get $corner name]]
    }]
    set results [apart::ngspice::run_all $runs [dict get $options --workers]]
    set rows {}
    foreach corner $corners run $runs {
        set name [dict get $run name]
        check_log $name [dict get $run folder]
        lappend rows [corner_row $corner [dict get $lsb [dict get $corner name]] [dict get $results $name]]
    }

    # OUTPUT
    set table [file rootname $note].csv
    set header {corner lsb_ps steps bracket_low_ps bracket_high_ps low_ps high_ps worst_side worst_ps margin_ps cpu_s}
    apart::characterise::write_table $table $command $header [lmap row $rows {
        list [dict get $row corner] [dict get $row lsb_ps] [dict get $row steps] \
            [format %.4f [dict get $row bracket_low_ps]] [format %.4f [dict get $row bracket_high_ps]] \
            [format %.1f [dict get $row low_ps]] [format %.1f [dict get $row high_ps]] [dict get $row worst_side] \
            [format %.1f [dict get $row worst_ps]] [format %.0f [dict get $row margin_ps]] [format %.1f [dict get $row cpu_s]]
    }]
    puts "wrote $table"
    write_note $note $command $sizes_path $tile $print_step $rows
    puts "wrote $note"

    set worst [worst_row $rows]
    puts [format "longest regeneration: %.1f ps at %s, %s side" \
        [dict get $worst worst_ps] [dict get $worst corner] [dict get $worst worst_side]]
}

proc apart::regeneration::worst_row {rows} {
    set values {}
    foreach row $rows {
        dict set values [dict get $row corner] [dict get $row worst_ps]
    }
    set corner [largest $values]
    foreach row $rows {
        if {[dict get $row corner] eq $corner} {
            return $row
        }
    }
}

# NOTE
proc apart::regeneration::write_note {path command sizes_path tile print_step rows} {
    variable step
    variable division
    variable band
    variable safe_low_ps
    variable safe_high_ps
    variable steps
    variable run_ps
    set percent [format %g [expr {$band * 100}]]

    set lines [list "# Regeneration of a frozen stage" "" \
        "Written by `$command` on the extracted tile `$tile`, with the LSB of `$sizes_path` at each corner." "" \
        "The start and the stop enter `s0` and `f0` with the characterisation's 20 ps edges, the stop a delay T after the start. One ngspice run a corner bisects T from $safe_low_ps to $safe_high_ps ps, at most $steps steps, until the bracket between a T that leaves `s2` low and one that leaves it high is no wider than the LSB over $division. It then runs each side of the bracket once more. A side's regeneration time runs from `f1` rising through half the supply until `s2` is within $percent % of the supply of the rail it ends at and stays there, and every run goes [format %g [expr {$run_ps / 1000.0}]] ns past the later edge." ""]
    if {$print_step eq $step} {
        lappend lines "The print step is [string map {p { ps}} $print_step], finer than the characterisation's 5 ps. The print step caps ngspice's time step, and `s2` dwells near the latch's trip point long enough for a coarser step to move its regeneration time by tens of picoseconds." ""
    } else {
        lappend lines "The print step is [string map {p { ps}} $print_step], not the tool's [string map {p { ps}} $step]." ""
    }

    lappend lines "| corner | LSB (ps) | bracket (ps) | low side (ps) | high side (ps) | worst (ps) | CPU (s) |" \
        "| --- | --- | --- | --- | --- | --- | --- |"
    foreach row $rows {
        lappend lines [apart::characterise::markdown_row [list [dict get $row corner] [dict get $row lsb_ps] \
            [format "%.4f to %.4f" [dict get $row bracket_low_ps] [dict get $row bracket_high_ps]] \
            [format %.1f [dict get $row low_ps]] [format %.1f [dict get $row high_ps]] \
            [format %.1f [dict get $row worst_ps]] [format %.1f [dict get $row cpu_s]]]]
    }
    set worst [worst_row $rows]
    set margin [tcl::mathfunc::min {*}[lmap row $rows {dict get $row margin_ps}]]
    lappend lines "" [format "The longest regeneration is %.1f ps, at %s on the %s side. Every side settled at least %.0f ps before the end of its run." \
        [dict get $worst worst_ps] [dict get $worst corner] [dict get $worst worst_side] $margin] ""

    file mkdir [file dirname $path]
    set handle [open $path.new w]
    puts -nonewline $handle [join $lines \n]
    close $handle
    file rename -force $path.new $path
}
