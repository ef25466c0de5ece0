package ifneeded apart 0.1 [list source [file join $dir apart.tcl]]
