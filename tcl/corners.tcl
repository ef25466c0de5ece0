namespace eval apart::corners {
    # kit of the limits file, and its PDK variant under PDK_ROOT
    variable kits {sky130 sky130A}

    # rescap files name the nominal resistor and capacitor "typical"
    variable rescap_words {low low nom typical high high}
}

proc apart::corners::models {} {
    set root /opt/pdk
    if {[info exists ::env(PDK_ROOT)]} {
        set root $::env(PDK_ROOT)
    }
    return [file join $root sky130A libs.tech combined sky130.lib.spice]
}

# TABLE
# tomllib reads the locked file, so the corner table is never copied.
proc apart::corners::read_table {limits} {
    set script {
corners = table.get("corner", [])
for number, corner in enumerate(corners if isinstance(corners, list) else [], 1):
    for key, kinds in (("name", str), ("process", str), ("vdd", (int, float)), ("temp", (int, float))):
        value = corner.get(key) if isinstance(corner, dict) else None
        if value is not None and (not isinstance(value, kinds) or isinstance(value, bool)):
            sys.exit(f"[[corner]] number {number}: '{key}' is of the wrong type")
json.dump({"kit": table.get("kit", ""), "corner": corners}, sys.stdout)
}
    return [toml_json $script $limits]
}

# Runs a Python script on the limits file, loaded as table, and reads the
# JSON it prints.
proc apart::corners::toml_json {script limits} {
    if {![file isfile $limits]} {
        error "limits file $limits is missing"
    }
    set head {
import json, sys, tomllib
with open(sys.argv[1], "rb") as handle:
    table = tomllib.load(handle)
}
    if {[catch {exec python3 -c "$head$script" $limits 2>@1} text]} {
        # exec ends its message with a line of its own after python's
        set text [regsub {child process exited abnormally$} [string trim $text] ""]
        set last [lindex [split [string trim $text] \n] end]
        error "limits file $limits does not parse: $last"
    }
    return [json::json2dict $text]
}

proc apart::corners::read {limits} {
    variable kits
    set table [read_table $limits]

    set kit [dict get $table kit]
    if {![dict exists $kits $kit]} {
        error "limits file $limits names kit '$kit', and this tool has models for [join [dict keys $kits] {, }] only"
    }

    set corners {}
    set names {}
    foreach corner [dict get $table corner] {
        lappend corners [check $corner $limits [expr {[llength $corners] + 1}]]
        set name [dict get $corner name]
        if {$name in $names} {
            error "corner $name is listed twice in $limits"
        }
        lappend names $name
    }
    if {![llength $corners]} {
        error "limits file $limits has no \[\[corner\]\] tables"
    }
    return $corners
}

proc apart::corners::check {corner limits number} {
    if {[catch {dict size $corner}]} {
        error "\[\[corner\]\] number $number in $limits is not a table"
    }
    set name [expr {[dict exists $corner name] ? [dict get $corner name] : "number $number"}]
    foreach key {name process vdd temp} {
        if {![dict exists $corner $key] || [dict get $corner $key] eq ""} {
            error "corner $name in $limits has no '$key'"
        }
    }
    foreach key {vdd temp} {
        if {![string is double -strict [dict get $corner $key]]} {
            error "corner $name in $limits: '$key' is not a number"
        }
    }
    foreach key {res cap} {
        if {![dict exists $corner $key]} {
            dict set corner $key nom
        }
        if {[dict get $corner $key] ni {low nom high}} {
            error "corner $name in $limits: '$key' is [dict get $corner $key], not low, nom or high"
        }
    }
    return $corner
}

proc apart::corners::named {corners name} {
    foreach corner $corners {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "corner $name is not in the locked limits (they hold [join [lmap corner $corners {dict get $corner name}] {, }])"
}

# HEADER
# The header repeats the model library's own section with absolute paths, and
# swaps its resistor and capacitor files for those the corner names. That is
# how a fet corner meets another resistor corner, which no section pairs.
proc apart::corners::section {models name} {
    if {![file isfile $models]} {
        error "model library $models is missing"
    }
    set handle [open $models]
    set text [::read $handle]
    close $handle

    set lines {}
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".lib" && [lindex $words 1] eq [string tolower $name]} {
            set inside 1
        } elseif {$inside && [lindex $words 0] eq ".endl"} {
            return $lines
        } elseif {$inside} {
            lappend lines $line
        }
    }
    error "'$name' is not a section of $models"
}

proc apart::corners::header {corner args} {
    variable rescap_words
    set seed ""
    foreach {option value} $args {
        switch -- $option {
            -seed {set seed $value}
            default {error "unknown option $option"}
        }
    }

    set models [models]
    set name [dict get $corner name]
    set process [dict get $corner process]
    if {$seed ne ""} {
        set process ${process}_mm
    }
    if {[catch {section $models $process} lines]} {
        error "corner $name: $lines"
    }

    set res [dict get $corner res]
    set cap [dict get $corner cap]
    set folder [file dirname $models]
    set header {}
    set swapped {res 0 cap 0 rescap 0}
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[regexp -nocase {^\.param\s} $line]} {
            lappend header $line
            continue
        }
        if {![regexp -nocase {^\.include\s+"?([^"\s]+)"?$} $line -> path]} {
            error "corner $name: section $process of $models holds a line the header cannot take: $line"
        }

        if {$res ne "nom" && [regsub {parameters_res_[a-z]+\.spice$} $path "parameters_res_$res.spice" path]} {
            dict incr swapped res
        }
        if {$cap ne "nom" && [regsub {parameters_cap_[a-z]+\.spice$} $path "parameters_cap_$cap.spice" path]} {
            dict incr swapped cap
        }
        if {[regexp {^rescap/} $path] && ($res ne "nom" || $cap ne "nom")} {
            set before $path
            if {$res ne "nom"} {
                regsub {res_[a-z]+__} $path "res_[dict get $rescap_words $res]__" path
            }
            if {$cap ne "nom"} {
                regsub {__cap_[a-z]+} $path "__cap_[dict get $rescap_words $cap]" path
            }
            if {$path ne $before} {
                dict incr swapped rescap
            }
        }

        set path [file join $folder $path]
        if {![file isfile $path]} {
            error "corner $name: $path is missing"
        }
        lappend header ".include \"$path\""
    }

    foreach {part wanted} [list res [expr {$res ne "nom"}] cap [expr {$cap ne "nom"}]] {
        if {$wanted && ![dict get $swapped $part]} {
            error "corner $name: section $process of $models has no $part parameter file to swap"
        }
    }

    lappend header ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]"
    if {$seed ne ""} {
        lappend header ".options seed=$seed"
    }
    return [join $header \n]
}
