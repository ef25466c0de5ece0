set leafname $env(LEAF)
set folder $env(FOLDER)

if {[catch {
    source [file join [file dirname [info script]] $leafname.tcl]
    leaf::finish $folder
} message]} {
    puts stderr "$leafname: $message"
    exit 1
}
exit 0
