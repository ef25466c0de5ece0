set leafname $env(LEAF)
set folder $env(FOLDER)

if {[catch {
    source [file join [file dirname [info script]] $leafname.tcl]
    set errors [leaf::finish $folder]
} message]} {
    puts stderr "$leafname: $message"
    exit 1
}

if {$errors > 0} {
    puts stderr "$leafname: $errors DRC errors in Magic"
    foreach {why boxes} [drc listall why] {
        puts stderr "  $why: [llength $boxes]"
    }
    exit 1
}
exit 0
