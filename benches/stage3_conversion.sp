whole conversions with their reset on a chain of eleven extracted three-stage tiles

* CORNER
@HEADER@

.include "@NETLIST@"

* SUPPLY AND EDGES
* Start and stop are pulses of one width, so the start falls first. The stop
* is placed by alter, and before the first search step it stays low.
Vsupply vdd 0 {vdd}
Vstart s0 0 pulse(0 {vdd} @START_DELAY@ 20p 20p @WIDTH@ 1u)
Vstop f0 0 pulse(0 {vdd} 1u 20p 20p @WIDTH@ 2u)

* LINE
@LINE@

.options noinit

.control
set num_threads=1
save vsupply#branch @SAVED@

* SEARCH STATE
* Made before the first analysis, so they live in the const plot and outlast
* every destroy. The stop's pulse is altered as a vector, since a number
* written into the alter line keeps only six digits.
let launch = @LAUNCH@
let lead = @LEAD@
let bracket = @BRACKET@
let shape = vector(7)
let shape[0] = 0
let shape[1] = @VDD@
let shape[3] = 20e-12
let shape[4] = 20e-12
let shape[5] = @WIDTH@
let shape[6] = 2e-6
let delay = 0
let nodes_high = 0
let steps = 0
let count_low = 0
let count_high = 0
@STATE@

* LEAKAGE
* Both inputs rest low at the operating point, so the supply current there is
* the leakage that every conversion pays over its own window.
op
let leak_na = -vsupply#branch * 1e9
echo "leak_na = $&leak_na"
destroy all

* SEARCH
* Each code's window of input delay is bisected from both ends, starting from
* the free-running guess. A step runs until the start is about to fall and
* counts the s nodes above half the supply.
@SEARCH@
set numdgt=12
@EDGES@

* POINT
@ALTERS@
alter @vstop[pulse] = shape
tran @STEP@ @WINDOW@

* CODE
* Each s node just before the start falls, and the stop's arrival at f33
@LEVELS@
meas tran done when v(f33)=@HALF@ rise=1
let done_ns = done * 1e9
echo "done_ns = $&done_ns"

* RUN-ON
* The highest level of each s node once the start has fallen, and its level
* at the end of the window
@PEAKS@

* RESET
* busy counts the s and f nodes above a tenth of the supply. The last time
* point at which any is there ends the reset and the energy window.
@BUSY@
let reset_end = vecmax(time * (busy gt 0))
let reset_ns = reset_end * 1e9
echo "reset_ns = $&reset_ns"
meas tran charge integ vsupply#branch from=@RISE_TIME@ to=$&reset_end
let charge_fc = -charge * 1e15
echo "charge_fc = $&charge_fc"
destroy all
* END POINT
.endc
.end
