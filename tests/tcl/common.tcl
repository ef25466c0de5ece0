package require tcltest 2.5
namespace import ::tcltest::*

namespace eval apart_test {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable cases [file join $root tests cases tcl]
    variable own_tmpdir ""
}
lappend auto_path [file join $apart_test::root tcl]
package require apart

# all.tcl hands every test file its scratch folder with -tmpdir. A test file
# run alone makes one, so it never writes into the current directory.
if {[file normalize [temporaryDirectory]] eq [file normalize [workingDirectory]]} {
    set apart_test::own_tmpdir [file join \
        [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] apart-tcltest-[pid]]
    file mkdir $apart_test::own_tmpdir
    configure -tmpdir $apart_test::own_tmpdir
}

proc apart_test::finish {} {
    variable own_tmpdir
    ::tcltest::cleanupTests
    if {$own_tmpdir ne ""} {
        file delete -force $own_tmpdir
    }
}

proc apart_test::case {name} {
    variable cases
    return [file join $cases $name]
}

# A fresh folder under the scratch folder, removed by cleanupTests.
proc apart_test::folder {name} {
    set path [file join [::tcltest::temporaryDirectory] $name]
    file delete -force $path
    return [::tcltest::makeDirectory $name]
}

# A limits file in a fresh folder, from its text.
proc apart_test::limits {name text} {
    return [::tcltest::makeFile $text $name.toml [folder $name]]
}

# An executable shell script that stands in for ngspice.
proc apart_test::stand_in {name script} {
    set path [::tcltest::makeFile "#!/bin/sh\n$script" ngspice [folder $name]]
    file attributes $path -permissions 0755
    return $path
}

# A run dict for apart::ngspice::run_all.
proc apart_test::run {name folder deck names {point_names {}} {points 0}} {
    return [dict create name $name folder $folder deck $deck names $names \
        point_names $point_names points $points]
}

proc apart_test::corner {args} {
    return [dict merge {name x process tt vdd 1.8 temp 27 res nom cap nom} $args]
}
