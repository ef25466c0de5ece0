free-running arrivals of both lines on a chain of eleven extracted three-stage tiles

* CORNER
@HEADER@

.include "@NETLIST@"

* SUPPLY AND EDGES
* The stop rises once the start edge has left the line, so no stage freezes
* and both edges run free. Both pulses stay high past the end of the run.
Vsupply vdd 0 {vdd}
Vstart s0 0 pulse(0 {vdd} @START_DELAY@ 20p 20p 1u 2u)
Vstop f0 0 pulse(0 {vdd} @STOP_DELAY@ 20p 20p 1u 2u)

* LINE
@LINE@

.options noinit

.control
set num_threads=1

* The run halts at the first time point past the stop's crossing at f33,
* which is the last that the measures need. The window is only a cap for a
* line that never gets there, and then the last measure fails.
stop when v(f33) > @HALF@
tran @STEP@ @WINDOW@

* ARRIVALS
@ARRIVALS@
.endc
.end
