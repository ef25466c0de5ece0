source [file join [file dirname [info script]] draw.tcl]

set wn 0.42
set wp 0.42
leaf::begin tap_inverter 1.45

# DEVICES
leaf::ndiff_strip 0.58 1.31 $wn
leaf::pdiff_strip 0.58 1.31 $wp
leaf::source 0.725 n $wn
leaf::source 0.725 p $wp
leaf::gate 0.945 0.15 np $wn $wp
leaf::drain 1.165 $wn $wp

# INPUT FROM THE START LINE
leaf::pad 0.30 b
leaf::poly_bar 0.30 0.945 b
leaf::mcon 0.30 $leaf::row(b)
leaf::m1_wire 0.30 $leaf::row(b) 0.30 $leaf::track(t1)
leaf::via1 0.30 $leaf::track(t1)
leaf::track_wire t1 0 0.46

# OUTPUT TO THE ENCODER
leaf::via1 1.165 $leaf::track(t2)
leaf::track_wire t2 1.165 1.45

# PORTS
leaf::track_pin s_out t1 0 0.46
leaf::track_pin qb t2 1.165 1.45
leaf::rail_pins
