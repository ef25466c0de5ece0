source [file join [file dirname [info script]] draw.tcl]

set wn 0.42
set wp 0.42
leaf::begin isolation_inverter_1 1.45

# DEVICES
leaf::ndiff_strip 0.58 1.31 $wn
leaf::pdiff_strip 0.58 1.31 $wp
leaf::source 0.725 n $wn
leaf::source 0.725 p $wp
leaf::gate 0.945 0.15 np $wn $wp
leaf::drain 1.165 $wn $wp

# INPUT FROM THE STOP LINE
leaf::pad 0.30 a
leaf::poly_bar 0.30 0.945 a
leaf::mcon 0.30 $leaf::row(a)
leaf::m1_wire 0.30 $leaf::track(t4) 0.30 $leaf::row(a)
leaf::via1 0.30 $leaf::track(t4)
leaf::track_wire t4 0 1.45

# OUTPUT TO THE FOOTER AND TG
leaf::via1 1.165 $leaf::track(t3)
leaf::track_wire t3 1.165 1.45

# PORTS
leaf::track_pin f_in t4 0 1.45
leaf::track_pin fz t3 1.165 1.45
leaf::rail_pins
