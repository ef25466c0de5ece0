package require math::linearalgebra
package require json::write

namespace eval apart::fit {
    variable limits signoff/tdc.limits.toml
    variable input runs/stage
    variable output runs/stage/model.json

    # A worst residual above this share of the delay stops the fit.
    variable residual_limit_pct 3.0

    # Two coefficients a group, and one point more to leave a residual.
    variable least_points 3
}

# ONE GROUP
# The rows of one tile, line and edge at one corner: the same variant, node
# and DC current, and one row for each extra load. t = t0 + C V / (2 I) is
# linear in t0 and 1 / (2 I) once C V is taken as the variable, with C the
# node's own capacitance plus the extra load and V the swing of that point.
# With C in fF, V in volts and t in ps, 1 / (2 I) comes out in ps per fC and
# I in mA.
proc apart::fit::group {rows} {
    variable least_points
    variable residual_limit_pct

    set first [lindex $rows 0]
    set name "[dict get $first tile] [dict get $first line] [dict get $first edge]"
    if {[llength $rows] < $least_points} {
        error "$name: [llength $rows] points, and the fit needs $least_points"
    }
    foreach key {variant node node_ff current_ua} {
        set values [lsort -unique [lmap row $rows {dict get $row $key}]]
        if {[llength $values] != 1} {
            error "$name: the rows hold more than one $key ([join $values {, }])"
        }
    }
    foreach key {extra_load_ff delay_ps node_ff swing_v current_ua} {
        foreach row $rows {
            if {![string is double -strict [dict get $row $key]]} {
                error "$name: $key '[dict get $row $key]' is not a number"
            }
        }
    }
    set loads [lmap row $rows {dict get $row extra_load_ff}]
    if {[llength [lsort -unique -real $loads]] != [llength $loads]} {
        error "$name: an extra load is listed twice"
    }

    set node_ff [dict get $first node_ff]
    set matrix {}
    set delays {}
    foreach row $rows {
        set charge [expr {($node_ff + [dict get $row extra_load_ff]) * [dict get $row swing_v]}]
        lappend matrix [list 1.0 $charge]
        lappend delays [dict get $row delay_ps]
    }
    lassign [math::linearalgebra::leastSquaresSVD $matrix $delays] t0 slope
    if {$slope <= 0} {
        error "$name: the delay does not grow with the load"
    }

    # RESIDUALS
    set residuals {}
    set worst 0.0
    foreach pair $matrix delay $delays {
        set residual [expr {$delay - ($t0 + $slope * [lindex $pair 1])}]
        lappend residuals $residual
        set worst [expr {max($worst, abs($residual) / $delay * 100.0)}]
    }
    if {$worst > $residual_limit_pct} {
        error "$name: worst residual [format %.2f $worst] % of the delay, above $residual_limit_pct %"
    }

    # The delay of the stage as it stands, with no extra load.
    set bare [lindex [lsort -real -index 0 [lmap row $rows {list [dict get $row extra_load_ff] [dict get $row swing_v]}]] 0]
    lassign $bare bare_load bare_swing
    set bare_delay [expr {$t0 + $slope * ($node_ff + $bare_load) * $bare_swing}]

    return [dict create \
        variant [dict get $first variant] \
        node [dict get $first node] \
        t0_ps $t0 \
        current_ua [expr {1000.0 / (2.0 * $slope)}] \
        dc_current_ua [dict get $first current_ua] \
        node_ff $node_ff \
        swing_v $bare_swing \
        delay_ps $bare_delay \
        residuals_ps $residuals \
        worst_residual_pct $worst]
}

# ONE CORNER
# Every tile, line and edge of one table, keyed tile, line, edge. A table
# written before the held cycle has no reset rows at all. Once it has one,
# every slow line must have its reset edge.
proc apart::fit::corner {rows} {
    set line_edges $apart::characterise::line_edges
    set groups [dict create]
    set held 0
    foreach row $rows {
        foreach key {tile line variant edge extra_load_ff delay_ps node node_ff swing_v current_ua} {
            if {![dict exists $row $key]} {
                error "a row has no $key"
            }
        }
        set tile [dict get $row tile]
        set line [dict get $row line]
        set edge [dict get $row edge]
        if {![dict exists $line_edges $line] || $edge ni {rise fall reset}} {
            error "$tile: line '$line' or edge '$edge' is not known"
        }
        if {$edge ni [dict get $line_edges $line]} {
            error "$tile: the $line line takes no $edge edge"
        }
        if {$edge eq "reset"} {
            set held 1
        }
        dict lappend groups [list $tile $line $edge] $row
    }
    set model [dict create]
    dict for {key rows} $groups {
        lassign $key tile line edge
        dict set model $tile $line $edge [group $rows]
    }
    foreach tile [dict keys $model] {
        dict for {line edges} [dict get $model $tile] {
            foreach edge [dict get $line_edges $line] {
                if {($edge ne "reset" || $held) && ![dict exists $edges $edge]} {
                    error "$tile: the $line line has no $edge edge"
                }
            }
        }
    }
    return $model
}

# MODEL FILE
proc apart::fit::number {value} {
    return [format %.6g $value]
}

proc apart::fit::write {path commands model} {
    set corners {}
    dict for {corner tiles} $model {
        set tile_objects {}
        dict for {tile lines} $tiles {
            set line_objects {}
            dict for {line edges} $lines {
                set edge_objects {}
                dict for {edge fit} $edges {
                    set fields {}
                    dict for {key value} $fit {
                        switch -- $key {
                            variant - node {lappend fields $key [json::write string $value]}
                            residuals_ps {lappend fields $key [json::write array {*}[lmap one $value {number $one}]]}
                            default {lappend fields $key [number $value]}
                        }
                    }
                    lappend edge_objects $edge [json::write object {*}$fields]
                }
                lappend line_objects $line [json::write object {*}$edge_objects]
            }
            lappend tile_objects $tile [json::write object {*}$line_objects]
        }
        lappend corners $corner [json::write object {*}$tile_objects]
    }
    set text [json::write object \
        command [json::write string "bin/apart-time-sizer fit"] \
        model [json::write string "t = t0 + C * V / (2 * I)"] \
        tables [json::write object {*}[concat {*}[lmap {corner command} $commands {
            list $corner [json::write string $command]
        }]]] \
        corners [json::write object {*}$corners]]
    file mkdir [file dirname $path]
    set handle [open $path.new w]
    puts $handle $text
    close $handle
    file rename -force $path.new $path
}

# Reads model.json back and checks that every corner asked for is there
# with the rising and falling edges of every line of every tile, and every
# other edge it holds in the same form.
proc apart::fit::read {path corner_names} {
    if {![file isfile $path]} {
        error "model $path is missing: run apart-time-sizer fit first"
    }
    if {[catch {json::json2dict [apart::characterise::source_text $path]} model] || [catch {dict get $model corners} corners]} {
        error "model $path does not read as the fit's JSON"
    }
    foreach corner $corner_names {
        if {![dict exists $corners $corner]} {
            error "model $path has no corner $corner"
        }
        dict for {tile lines} [dict get $corners $corner] {
            dict for {line edges} $lines {
                foreach edge [lsort -unique [list rise fall {*}[dict keys $edges]]] {
                    foreach key {variant t0_ps current_ua node_ff swing_v delay_ps} {
                        if {![dict exists $edges $edge $key]} {
                            error "model $path: $tile $line $edge at $corner has no $key"
                        }
                    }
                    foreach key {t0_ps current_ua node_ff swing_v delay_ps} {
                        if {![string is double -strict [dict get $edges $edge $key]]} {
                            error "model $path: $key of $tile $line $edge at $corner is not a number"
                        }
                    }
                }
            }
        }
    }
    return $corners
}

# Model delay of one tile's line and edge with extra_ff on its node.
proc apart::fit::delay {fit {extra_ff 0}} {
    return [expr {[dict get $fit t0_ps] + ([dict get $fit node_ff] + $extra_ff) * [dict get $fit swing_v]
        * 1000.0 / (2.0 * [dict get $fit current_ua])}]
}

# The worst residual of each edge over every corner, tile and line
proc apart::fit::worst_residuals {model} {
    set worst [dict create]
    dict for {name tiles} $model {
        dict for {tile lines} $tiles {
            dict for {line edges} $lines {
                dict for {edge fit} $edges {
                    set residual [dict get $fit worst_residual_pct]
                    if {![dict exists $worst $edge] || $residual > [dict get $worst $edge]} {
                        dict set worst $edge $residual
                    }
                }
            }
        }
    }
    return $worst
}

# COMMAND
proc apart::fit::main {arguments} {
    variable limits
    variable input
    variable output
    set options [apart::command::options fit $arguments [dict create --input $input --output $output]]
    cd $apart::root

    set model [dict create]
    set commands {}
    foreach corner [apart::corners::read $limits] {
        set name [dict get $corner name]
        set path [file join [dict get $options --input] $name.csv]
        if {![file isfile $path]} {
            error "$path is missing: characterise did not run at $name"
        }
        if {[catch {corner [apart::characterise::read_table $path]} fits]} {
            error "$path: $fits"
        }
        dict set model $name $fits
        lappend commands $name [apart::characterise::command_of $path]
    }
    write [dict get $options --output] $commands $model

    set residuals [join [lmap {edge residual} [worst_residuals $model] {format "%s %.3f %%" $edge $residual}] ", "]
    puts "fitted [dict size [dict get $model [lindex [dict keys $model] 0]]] tiles at [dict size $model] corners, worst residual $residuals"
    puts "wrote [dict get $options --output]"
}
