boundary-gate candidates on a 32-stage schematic line, every code at one corner

* CORNER
@HEADER@

.csparam supply_v={vdd}

* LEAVES
@LEAVES@

* LINE AND ENCODER
* The line and its end stages run on vline, the boundary gates and the code
* trees on vencoder, so the encoder's own charge and what its inputs add to the
* line come apart. The wire of every net is a capacitor to ground.
Vline vdd 0 {vdd}
Vencoder venc 0 {vdd}
Vstart s0 0 pulse(0 0 1u 50p 50p 1n 2u)
Vstop f0 0 pulse(0 0 1u 50p 50p 1n 2u)
@CIRCUIT@

.options noinit

.control
set num_threads=1
let half = supply_v / 2
save vline#branch vencoder#branch f8 f24 @SAVED@

* LEAKAGE
tran @STEP@ @WINDOW@
meas tran line_leak integ vline#branch from=0 to=@WINDOW@
meas tran encoder_leak integ vencoder#branch from=0 to=@WINDOW@
let line_leak_fc = -line_leak * 1e15
let encoder_leak_fc = -encoder_leak * 1e15
echo "line_leak_fc = $&line_leak_fc"
echo "encoder_leak_fc = $&encoder_leak_fc"
set line_leak_fc = "$&line_leak_fc"
set encoder_leak_fc = "$&encoder_leak_fc"
destroy all

* FREE-RUNNING DELAYS
* The stop comes long after the start has left the line, so both lines run free.
alter @vstart[pulse] = [ 0 $&supply_v 0.5n 50p 50p 8n 40n ]
alter @vstop[pulse] = [ 0 $&supply_v 12n 50p 50p 8n 40n ]
tran @STEP@ 20n
meas tran slow_ps trig v(s8) val=$&half rise=1 targ v(s24) val=$&half rise=1
meas tran fast_ps trig v(f8) val=$&half rise=1 targ v(f24) val=$&half rise=1
let slow_stage_ps = slow_ps * 1e12 / 16
let fast_stage_ps = fast_ps * 1e12 / 16
echo "slow_stage_ps = $&slow_stage_ps"
echo "fast_stage_ps = $&fast_stage_ps"
destroy all

* POINT
@ALTERS@
tran @STEP@ @WINDOW@

* ENERGY
meas tran line_charge integ vline#branch from=0 to=@WINDOW@
meas tran encoder_charge integ vencoder#branch from=0 to=@WINDOW@
let line_fj = (-line_charge * 1e15 - $line_leak_fc) * supply_v
let encoder_fj = (-encoder_charge * 1e15 - $encoder_leak_fc) * supply_v
echo "line_fj = $&line_fj"
echo "encoder_fj = $&encoder_fj"

* THERMOMETER AT THE READ
let passed = 0
foreach stage 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32
  meas tran stage_v find v(s$stage) at=@READ@
  if stage_v gt half
    let passed = passed + 1
  end
end
echo "passed = $&passed"

* CODE BITS
* The last crossing of half the supply before the read is where the code
* settles. Edges are counted over the whole cycle.
meas tran done_at when v(@DONE@)=$&half rise=1
let settled = 0
let before_at = time[0,length(time) - 2]
let after_at = time[1,length(time) - 1]
let inside = after_at lt @READ@
foreach bit 0 1 2 3 4 5
  meas tran read_v find v(code$bit) at=@READ@
  echo "code{$bit}_v = $&read_v"
  let wave = v(code$bit)
  let last = length(wave) - 1
  let before = wave[0,last - 1]
  let after = wave[1,last]
  let high_before = before gt half
  let high_after = after gt half
  let rises = mean(high_after * (1 - high_before)) * last
  echo "code{$bit}_rises = $&rises"
  let crossed = abs(high_after - high_before)
  let slope = crossed * (after - before) + 1 - crossed
  let crossing_at = before_at + (half - before) * (after_at - before_at) / slope
  let latest = vecmax(crossed * inside * crossing_at)
  if latest gt settled
    let settled = latest
  end
end
let encoder_ps = 0
if settled gt done_at
  let encoder_ps = (settled - done_at) * 1e12
end
echo "encoder_ps = $&encoder_ps"

* BOUNDARY LINES
* Each count is of edges into the line's active level.
let active_edges = 0
foreach line @ACTIVE@
  let wave = v($line)
  let last = length(wave) - 1
  let active_before = wave[0,last - 1] @ACTIVE_TEST@ half
  let active_after = wave[1,last] @ACTIVE_TEST@ half
  let active_edges = active_edges + mean(active_after * (1 - active_before)) * last
end
echo "active_edges = $&active_edges"
destroy all
* END POINT

.endc
.end
