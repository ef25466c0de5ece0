source [file join [file dirname [info script]] inverter.tcl]
leaf::inverter tap_inverter s_out b t1 0.46 qb t2
