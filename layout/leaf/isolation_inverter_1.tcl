source [file join [file dirname [info script]] inverter.tcl]

# f_in passes on to the latch, so its track spans the whole leaf
leaf::inverter isolation_inverter_1 f_in a t4 1.45 fz t3
