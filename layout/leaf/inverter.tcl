source [file join [file dirname [info script]] draw.tcl]

# A minimum inverter whose input arrives on one metal 2 track and whose
# output leaves on another at the right edge. The input track runs to inputend.
proc leaf::inverter {cellname inputname inputrow inputtrack inputend outputname outputtrack} {
    set wn 0.42
    set wp 0.42
    set cellwidth 1.45
    begin $cellname $cellwidth

    # DEVICES
    ndiff_strip 0.58 1.31 $wn
    pdiff_strip 0.58 1.31 $wp
    source 0.725 n $wn
    source 0.725 p $wp
    gate 0.945 0.15 np $wn $wp
    drain 1.165 $wn $wp

    # INPUT AND OUTPUT
    input 0.30 $inputrow 0.945 $inputtrack
    track_wire $inputtrack 0 $inputend
    via1 1.165 [set [namespace current]::track($outputtrack)]
    track_wire $outputtrack 1.165 $cellwidth

    # PORTS
    track_pin $inputname $inputtrack 0 $inputend
    track_pin $outputname $outputtrack 1.165 $cellwidth
    rail_pins
}
