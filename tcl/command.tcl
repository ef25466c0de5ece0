namespace eval apart::command {
    variable usage {usage: apart-time-sizer COMMAND [--option value ...]

commands:
  characterise   delays of every line variant's three-stage tile at the locked
                 corners, and each variant's mismatch at tt. A run of some
                 tiles keeps the other tiles' rows in the tables it finds
                 --corners a,b  --tiles a,b  --workers N  --step 5p
                 --seeds N  --output runs/stage  --mismatch yes|no
  report         rewrites summary.md from the tables that characterise wrote
                 --output runs/stage
  capacitance    small-signal capacitance of the nodes that each line of every
                 tile's middle stage charges, into nodes.csv, keeping the rows
                 of other tiles and corners
                 --corners tt_27C  --tiles a,b  --workers N  --output runs/stage
  fit            the delay model of every variant at every corner
                 --input runs/stage  --output runs/stage/model.json
  solve          the pair of slow and fast variants inside every limit
                 --model runs/stage/model.json  --mismatch runs/stage/mismatch.csv
                 --nodes runs/stage/nodes.csv  --share runs/encoder_share.csv
                 --ratio runs/energy_ratio.csv  --pairs layout/pairs
                 --output build/sizes.tcl  --report runs/solve.md
  energy         whole conversions of codes 10 and 22 with their reset on
                 chains of the solved pair's tile without and with its boundary
                 gates at the locked corners, with run-on checks, against C V^2
                 of its nodes, into the report and the ratio table
                 --corners a,b  --chains bare,gated  --workers N  --step 20p
                 --sizes build/sizes.tcl  --nodes runs/stage/nodes.csv
                 --output runs/energy.md  --ratios runs/energy_ratio.csv
  encoder        every code of the encoder behind its boundary gates at the
                 locked corners, with edges, energy, valid time, the loads the
                 gates add to the pair's tile and the C V^2 check at tt
                 --corners a,b  --workers N  --step 20p  --compare yes|no
                 --loads yes|no  --sizes build/sizes.tcl
                 --netlist build/extracted/tdc_encoder.spice
                 --gates build/extracted/nand3.spice  --output runs/encoder.md
  boundary       the boundary-gate candidates and the gated-tap tree on a
                 schematic line of the solved pair, every code at one corner
                 --corner tt_27C  --workers N  --step 5p  --lsb PS  --offset PS
                 --output runs/boundary.md
  predict        the solved pair's own tile at every corner and its mismatch
                 at tt, from the characterisation, against the prediction
                 --sizes build/sizes.tcl  --input runs/stage
                 --output runs/prediction.md
  regeneration   regeneration time of the pair tile's middle stage frozen at
                 its decision point, at the locked corners
                 --workers N  --corners a,b  --tile NAME  --step 0.1p
                 --sizes build/sizes.tcl  --output runs/regeneration.md
  attribute      the pair tile's node capacitances split into device gates,
                 junctions and wiring at tt, with and without boundary gates,
                 and each line's sigma with one device's W and L doubled
                 --sizes build/sizes.tcl  --nodes runs/stage/nodes.csv
                 --workers N  --seeds 24  --step 5p  --devices all|a,b
                 --energy yes|no  --mismatch yes|no
                 --output runs/attribution.md}
}

# Options come as --name value pairs, each with its default in defaults.
proc apart::command::options {command arguments defaults} {
    set options $defaults
    foreach {option value} $arguments {
        if {![dict exists $options $option]} {
            error "$command takes [join [dict keys $options] {, }], not '$option'"
        }
        if {$value eq ""} {
            error "$command: $option needs a value"
        }
        dict set options $option $value
    }
    return $options
}

proc apart::command::main {arguments} {
    variable usage
    set arguments [lassign $arguments command]
    switch -- $command {
        characterise {apart::characterise::main $arguments}
        report {apart::characterise::report $arguments}
        capacitance {apart::energy::capacitance_main $arguments}
        fit {apart::fit::main $arguments}
        solve {apart::solve::main $arguments}
        energy {apart::energy::main $arguments}
        encoder {apart::encoder::main $arguments}
        boundary {apart::boundary::main $arguments}
        predict {apart::predict::main $arguments}
        regeneration {apart::regeneration::main $arguments}
        attribute {apart::attribute::main $arguments}
        help - -h - --help {puts $usage}
        default {error "unknown command '$command'\n$usage"}
    }
}
