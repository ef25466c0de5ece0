package require Tcl 8.6
package require json
package require csv

namespace eval apart {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

apply {{folder} {
    foreach part {corners ngspice tiles characterise energy encoder boundary fit solve predict regeneration attribute command} {
        source [file join $folder $part.tcl]
    }
}} [file dirname [file normalize [info script]]]

package provide apart 0.1
