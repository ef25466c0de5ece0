namespace eval apart::ngspice {
    variable program ngspice

    # GNU time writes each run's CPU time into its folder
    variable timer /usr/bin/time

    # runs waiting, and the channel of each run in flight
    variable queue {}
    variable running {}
    variable outcomes {}
    variable finished 0
}

# DECKS
# A template is a plain ngspice deck with @NAME@ fills. Its control block may
# hold one block between the lines "* POINT" and "* END POINT", which the deck
# repeats for every point after an echo of the point's number and the point's
# own control lines at @ALTERS@. Every point after the first reuses the loaded
# circuit, so a point costs one transient and no model load.
proc apart::ngspice::render {template fills {points {}}} {
    dict for {placeholder text} $fills {
        if {[string first $placeholder $template] < 0} {
            error "deck template has no $placeholder"
        }
        set template [string map [list $placeholder $text] $template]
    }

    if {[llength $points]} {
        if {![regexp {(?w)^\* POINT\n(.*?)^\* END POINT\n} $template whole body]} {
            error "deck template has no block between '* POINT' and '* END POINT'"
        }
        if {[string first @ALTERS@ $body] < 0} {
            error "deck template's point block has no @ALTERS@"
        }
        set repeated ""
        set number 0
        foreach point $points {
            incr number
            append repeated "echo \"point = $number\"\n"
            append repeated [string map [list @ALTERS@ [join $point \n]] $body]
        }
        set template [string map [list $whole $repeated] $template]
    }

    if {[regexp {@[A-Z_]+@} $template left]} {
        error "deck template's $left is not filled"
    }
    return $template
}

# RESULTS
# Results are "name = value" lines, and rusage's transient CPU time line is
# taken as transient_cpu_s. Those before the first "point = N" line
# belong to the run, those after it to its point. Every name asked for must
# be there once, as a finite number.
proc apart::ngspice::parse {run text names {point_names {}} {points 0}} {
    set common {}
    set found {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase {^meas\S*\s+\S+\s+(\S+)\s.*failed} $line -> measure]} {
            error "$run: measure $measure failed"
        }
        if {[regexp -nocase {^error} $line]} {
            error "$run: ngspice reported '$line'"
        }
        if {[regexp {^Transient analysis time\s*=\s*(.*)$} $line -> field]} {
            set name transient_cpu_s
        } elseif {![regexp {^([A-Za-z_]\w*)\s*=\s*(.*)$} $line -> name field]} {
            continue
        }

        if {$name eq "point"} {
            lappend found {}
            continue
        }
        set wanted [expr {[llength $found] ? $point_names : $names}]
        if {$name ni $wanted} {
            continue
        }
        if {![string is double -strict $field] || [string match -nocase *nan* $field]
                || [string match -nocase *inf* $field]} {
            error "$run: result line '$line' does not parse"
        }

        if {[llength $found]} {
            lset found end [record $run [lindex $found end] $name $field]
        } else {
            set common [record $run $common $name $field]
        }
    }

    foreach name $names {
        if {![dict exists $common $name]} {
            error "$run: no $name in the ngspice output"
        }
    }
    if {[llength $found] != $points} {
        error "$run: [llength $found] of $points points in the ngspice output"
    }
    set number 0
    foreach point $found {
        incr number
        foreach name $point_names {
            if {![dict exists $point $name]} {
                error "$run: point $number has no $name in the ngspice output"
            }
        }
    }
    return [dict create common $common points $found]
}

# ngspice's meas prints its own line before the deck prints the value again,
# so a name may come twice, but only with one value.
proc apart::ngspice::record {run values name field} {
    if {[dict exists $values $name] && [dict get $values $name] != $field} {
        error "$run: $name printed twice with different values"
    }
    dict set values $name $field
    return $values
}

proc apart::ngspice::cpu_time {run folder} {
    set path [file join $folder cpu.txt]
    if {![file isfile $path]} {
        error "$run: no CPU time in $path"
    }
    set handle [open $path]
    set last [lindex [split [string trim [read $handle]] \n] end]
    close $handle
    if {[llength $last] != 2 || ![string is double -strict [lindex $last 0]]
            || ![string is double -strict [lindex $last 1]]} {
        error "$run: the CPU time line '$last' of $path does not parse"
    }
    return [expr {[lindex $last 0] + [lindex $last 1]}]
}

proc apart::ngspice::first_error {text} {
    foreach line [split $text \n] {
        # GNU time says so when it cannot start the program at all
        if {[string match -nocase *error* $line] || [string match "*: cannot run *" $line]} {
            return [string trim $line]
        }
    }
    return "no error line in its output"
}

# RUNS
# A run is a dict with its name, folder, deck text, the names it prints once,
# and the names and count of its points. Each run is one ngspice in batch in
# its own folder, with one thread, and at most the given count run at once.
# Every run goes to the end, and all errors are raised together.
proc apart::ngspice::run_all {runs workers} {
    variable queue
    variable running
    variable outcomes
    variable finished
    if {![string is integer -strict $workers] || $workers < 1} {
        error "the worker count must be a whole number of at least 1, not '$workers'"
    }
    set names [lmap run $runs {dict get $run name}]
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "two runs share a name"
    }

    set ::env(OMP_NUM_THREADS) 1
    set queue $runs
    set running {}
    set outcomes {}
    set finished 0
    while {[llength $queue] && [dict size $running] < $workers} {
        launch
    }
    while {[dict size $running]} {
        vwait [namespace current]::finished
    }

    set errors {}
    set results {}
    foreach name $names {
        set outcome [dict get $outcomes $name]
        if {[dict get $outcome status] eq "error"} {
            lappend errors [dict get $outcome message]
        } else {
            dict set results $name [dict get $outcome results]
        }
    }
    if {[llength $errors]} {
        error [join $errors \n]
    }
    return $results
}

proc apart::ngspice::launch {} {
    variable program
    variable timer
    variable queue
    variable running
    variable outcomes

    while {[llength $queue]} {
        set queue [lassign $queue run]
        set name [dict get $run name]
        set folder [dict get $run folder]
        file mkdir $folder
        set handle [open [file join $folder deck.sp] w]
        puts -nonewline $handle [dict get $run deck]
        close $handle

        # The child takes the working folder at the moment it starts.
        set here [pwd]
        cd $folder
        file delete cpu.txt
        set failed [catch {open |[list $timer -o cpu.txt -f "%U %S" $program -b deck.sp 2>@1] r} channel]
        cd $here
        if {$failed} {
            dict set outcomes $name [dict create status error message "$name: ngspice did not start: $channel"]
            continue
        }
        fconfigure $channel -blocking 0
        dict set running $channel [dict create run $run output ""]
        fileevent $channel readable [list [namespace current]::collect $channel]
        return
    }
}

proc apart::ngspice::collect {channel} {
    variable queue
    variable running
    variable outcomes
    variable finished

    set entry [dict get $running $channel]
    dict append entry output [read $channel]
    if {![eof $channel]} {
        dict set running $channel $entry
        return
    }

    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {set status [lindex $code 2]}
            CHILDKILLED {set status "signal [lindex $code 2]"}
            default {set status $message}
        }
    }
    dict unset running $channel

    set run [dict get $entry run]
    set name [dict get $run name]
    set output [dict get $entry output]
    set handle [open [file join [dict get $run folder] ngspice.log] w]
    puts -nonewline $handle $output
    close $handle

    if {$status ne "0"} {
        set outcome [dict create status error message "$name: ngspice exited with $status ([first_error $output])"]
    } elseif {[catch {parse $name $output [dict get $run names] [dict get $run point_names] [dict get $run points]} results]} {
        set outcome [dict create status error message $results]
    } elseif {[catch {cpu_time $name [dict get $run folder]} seconds]} {
        set outcome [dict create status error message $seconds]
    } else {
        dict set results cpu_s $seconds
        set outcome [dict create status done results $results]
    }
    dict set outcomes $name $outcome

    if {[llength $queue]} {
        launch
    }
    incr finished
}

# NETLIST LINES
# A netlist's lines with each continuation line joined to the one before.
proc apart::ngspice::logical_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[string trimright [lindex $lines end]] [string trim [string range $line 1 end]]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}
