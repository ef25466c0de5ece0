source [file join [file dirname [info script]] draw.tcl]

set wn 0.42
set wfreeze 0.42
set wforward 0.84
leaf::begin freeze_buffer_1 2.34

# FREEZE INVERTER
leaf::ndiff_strip 0.58 2.20 $wn
leaf::pdiff_strip 0.58 1.60 $wfreeze
leaf::drain 0.725 $wn $wfreeze
leaf::gate 0.945 0.15 np $wn $wfreeze
leaf::gate 1.395 0.15 n $wn $wforward b
leaf::source 1.615 n $wn
leaf::source 1.39 p $wforward

# FORWARD INVERTER
leaf::pdiff_strip 1.20 2.20 $wforward
leaf::gate 1.835 0.15 np $wn $wforward
leaf::drain 2.055 $wn $wforward

# START INPUT, STRAP FROM THE ROW BELOW
leaf::strap 0.30 t4 bottom
leaf::input 0.30 a 0.945 t4

# FOOTER GATE
leaf::pad 1.395 b
leaf::mcon 1.395 $leaf::row(b)
leaf::via1 1.395 $leaf::track(t3)
leaf::track_wire t3 0 1.555

# MID NODE TO THE FORWARD GATE AND THE LATCH
leaf::mcon 0.725 $leaf::row(a)
leaf::li_wire 0.64 1.92 $leaf::row(a)
leaf::pad 1.835 a
leaf::via1 0.725 $leaf::track(t2)
leaf::track_wire t2 0 0.885

# OUTPUT, STRAP TO THE ROW ABOVE
leaf::via1 2.055 $leaf::track(t1)
leaf::track_wire t1 0 2.34
leaf::strap 0.30 t1 top

# PORTS
leaf::pin s_in metal2 0.17 0 0.43 0.40
leaf::track_pin fz t3 0 1.555
leaf::track_pin sm t2 0 0.885
leaf::track_pin s_out t1 0 2.34
leaf::rail_pins
