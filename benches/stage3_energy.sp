whole-cycle supply energy of each line on a chain of eleven extracted three-stage tiles

* CORNER
@HEADER@

.csparam supply_v={vdd}
.include "@NETLIST@"

* SUPPLY AND EDGES
* Both sources hold their edge past the end of the window, so the first run
* has no edge at all. Each point then launches one line by alter.
Vsupply vdd 0 {vdd}
Vstart s0 0 pulse(0 {vdd} 1u 20p 20p 20n 40n)
Vstop f0 0 pulse(0 {vdd} 1u 20p 20p 20n 40n)

* LINE
@LINE@

.options noinit

.control
set num_threads=1
save vsupply#branch s33 f33

* LEAKAGE
tran @STEP@ @WINDOW@
meas tran leak_charge integ vsupply#branch from=0 to=@WINDOW@
let leak_fc = -leak_charge * 1e15
echo "leak_fc = $&leak_fc"
set leak_fc = "$&leak_fc"
destroy all

* POINT
@ALTERS@
tran @STEP@ @WINDOW@

* The source's own edge is charged by the source, not by the supply, so the
* supply charge covers 33 stages of the line.
meas tran cycle_charge integ vsupply#branch from=0 to=@WINDOW@
meas tran arrival when v({$line}33)=@HALF@ rise=1
meas tran return when v({$line}33)=@HALF@ fall=1
let cycle_fc = -cycle_charge * 1e15
let stage_fj = (cycle_fc - $leak_fc) * supply_v / 33
let arrival_ns = arrival * 1e9
let return_ns = return * 1e9
echo "cycle_fc = $&cycle_fc"
echo "stage_fj = $&stage_fj"
echo "arrival_ns = $&arrival_ns"
echo "return_ns = $&return_ns"
destroy all
* END POINT
.endc
.end
