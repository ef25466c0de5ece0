source [file join [file dirname [info script]] fast_buffer.tcl]
leaf::fast_buffer fast_buffer_1 1
