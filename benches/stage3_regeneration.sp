regeneration time of the middle stage of one extracted three-stage tile, frozen at its decision point

* CORNER
@HEADER@

.include "@NETLIST@"

* SUPPLY AND EDGES
* Both lines launch with the characterisation's 20 ps edges and stay high to
* the end. The stop's delay after the start is set by alter for every run.
Vsupply vdd 0 {vdd}
Vstart s0 0 dc 0 pulse(0 {vdd} @LAUNCH@ 20p 20p 100n 200n)
Vstop f0 0 dc 0 pulse(0 {vdd} @LAUNCH@ 20p 20p 100n 200n)
Xtile @PORTS@ @CELL@

.control
set num_threads=1
save s2 f1

let launch = @LAUNCH@
let run = @RUN@
let low = @LOW@
let high = @HIGH@
let width = @WIDTH@
let steps = 0
let delay = 0
let stop = 0
let probe = 0
let last = 0

* The stop's pulse is altered as a vector, since a number written into the
* alter line keeps only six digits, 10 fs at 1 ns.
let shape = vector(7)
let shape[0] = 0
let shape[1] = @VDD@
let shape[3] = 20e-12
let shape[4] = 20e-12
let shape[5] = 100e-9
let shape[6] = 200e-9

* Each run ends a whole number of print steps after the later of the two
* edges. A run whose end lay half a step off that grid failed with a
* timestep too small at its last point.

* SAFE RANGE
let delay = low
let shape[2] = launch + delay
let stop = launch + 20e-12 + run
alter @vstop[pulse] = shape
tran @STEP@ $&stop
let probe = stop - @STEP@
meas tran low_end_v find v(s2) at=$&probe

let delay = high
let shape[2] = launch + delay
let stop = launch + delay + 20e-12 + run
alter @vstop[pulse] = shape
tran @STEP@ $&stop
let probe = stop - @STEP@
meas tran high_end_v find v(s2) at=$&probe

* BISECTION
* s2 ends high once the start has passed stage 1 before the stop froze it.
* The decision reads the last point of the run, which a failed measure could
* not leave unnoticed.
while steps lt @STEPS@
  if high - low le width
    break
  end
  let delay = (low + high) / 2
  let shape[2] = launch + delay
  let stop = launch + 20e-12 + run
  if delay gt 0
    let stop = stop + delay
  end
  alter @vstop[pulse] = shape
  tran @STEP@ $&stop
  let last = v(s2)[length(v(s2)) - 1]
  if last gt @HALF@
    let high = delay
  else
    let low = delay
  end
  let steps = steps + 1
end

* An echo keeps six digits, too few for a bracket of 0.1 ps, so print gives
* these at twelve.
let bracket_low_ps = low * 1e12
let bracket_high_ps = high * 1e12
set numdgt=12
print steps
print bracket_low_ps
print bracket_high_ps

* SIDES
* The low side of the bracket first, then the high side. Each measures from
* f1 at half the supply to the last time s2 enters the band within a tenth of
* the supply of the rail it ends at.
* POINT
@ALTERS@
let shape[2] = launch + delay
let stop = launch + 20e-12 + run
if delay gt 0
  let stop = stop + delay
end
alter @vstop[pulse] = shape
tran @STEP@ $&stop
let probe = stop - @STEP@
meas tran freeze_s when v(f1)=@HALF@ rise=1
meas tran end_v find v(s2) at=$&probe
if end_v gt @HALF@
  meas tran settle_s when v(s2)=@UPPER@ cross=last
else
  meas tran settle_s when v(s2)=@LOWER@ cross=last
end
echo "end_s = $&stop"
* END POINT

rusage all
.endc
.end
