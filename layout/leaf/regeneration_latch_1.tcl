source [file join [file dirname [info script]] draw.tcl]

set wn 0.42
set wp 0.42
set lweak 2.0
leaf::begin regeneration_latch_1 4.19

# TRANSMISSION GATE
leaf::ndiff_strip 0.58 4.05 $wn
leaf::pdiff_strip 0.58 1.75 $wp
leaf::drain 0.725 $wn $wp
leaf::gate 0.945 0.15 n $wn $wp a
leaf::gate 0.945 0.15 p $wn $wp b
leaf::drain 1.165 $wn $wp

# KEEPER
leaf::gate 1.385 0.15 np $wn $wp
leaf::source 1.605 p $wp
leaf::gate [expr {1.76 + $lweak / 2.0}] $lweak n $wn $wp a
leaf::source 3.905 n $wn

# WEAK GATE TIED TO VDD
leaf::pad 3.50 a
leaf::mcon 3.50 $leaf::row(a)
leaf::m1_wire 3.50 $leaf::row(a) 3.50 3.60

# STOP INPUTS
leaf::input 0.30 a 0.945 t4
leaf::track_wire t4 0 0.46
leaf::input 0.30 b 0.945 t3
leaf::track_wire t3 0 4.19

# KEEPER INPUT FROM THE START LINE
leaf::input 2.00 b 1.385 t1
leaf::track_wire t1 1.84 4.19

# MID NODE
leaf::via1 0.725 $leaf::track(t2)
leaf::track_wire t2 0.565 4.19

# PORTS
leaf::track_pin s_out t1 1.84 4.19
leaf::track_pin f_in t4 0 0.46
leaf::track_pin fz t3 0 4.19
leaf::track_pin sm t2 0.565 4.19
leaf::rail_pins
