device and wiring shares of the capacitance of the nodes that each line of the middle stage charges, on one extracted three-stage tile with a 0 V source on every device terminal at those nodes

* CORNER
@HEADER@

.csparam supply_v={vdd}
.include "@NETLIST@"

* SUPPLY AND INPUTS
Vsupply vdd 0 {vdd}
Vstart s0 0 0
Vstop f0 0 0
Xtile @PORTS@ @CELL@

* PROBES
* As in the nodes deck, each probe hangs on 1 Tohm and is closed to 1 mohm
* only while its own node is measured.
@PROBES@

.control
set num_threads=1
let frequency = 100e6
compose passed_levels values 0 1
set index = 0

* STATES
* Each line's nodes at rest and with that line passed by its own source, the
* other source low, as the nodes deck takes them.
foreach state rest passed

  * START LINE
@START@

  * STOP LINE
@STOP@

  let next = $index + 1
  set index = "$&next"
end
.endc
.end
