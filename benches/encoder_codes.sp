code, edges, energy and valid time of the encoder behind 32 boundary gates for every code

* CORNER
@HEADER@

.csparam supply_v={vdd}

* NETLISTS
@ENCODER@
@GATES@

* TIMING
* A conversion of code k fills s1 to sk at the slow stage delay from the start
* edge. Each fb falls one feedback delay after the s that follows it. The stop
* follows the start by k + 1/2 LSB and passes f1 to f33 at the fast stage
* delay, f33 being done. The code is read well after done, start falls, and
* the start line resets from s1 upward at the slow stage delay, each fb rising
* after its s. The stop falls one pulse width after it rose. Each time is the
* start of an edge of the given length.
@TIMING@

* SUPPLY AND SOURCES
* The line's nodes are sources of their own, so the charge of the gates'
* inputs stays out of the supply. Every source holds still until the code
* loop alters it, so the first transient has no edge at all.
Vsupply vdd 0 {vdd}
@SOURCES@

* BOUNDARY GATES AND ENCODER
@CELLS@

* PROBES
@PROBES@

.options noinit

.control
set num_threads=1
let half = supply_v / 2

* SAVED VECTORS
save vsupply#branch f33 code0 code1 code2 code3 code4 code5 @SAVED@ @NODES@
let index = 0
foreach node @NODES@
  let index = index + 1
  set number = "$&index"
  save vprobe_{$number}#branch
end

* LEAKAGE
tran @STEP@ $&window
meas tran leak_charge integ vsupply#branch from=0 to=$&window
let leak_fc = -leak_charge * 1e15
echo "leak_fc = $&leak_fc"
set leak_fc = "$&leak_fc"
destroy all

* NODE CAPACITANCE
* Each node is taken at rest and in the evaluated state of code @PROBE_CODE@,
* the code's stages and fb nodes at their final levels and every f high. A
* probe hangs on 1 Tohm, which leaves the operating point and the transient
* alone. For a state's AC runs every probe takes its node's operating voltage
* and is closed to 1 mohm, and one probe at a time carries the AC.
let frequency = 100e6
compose evaluated_levels values 0 1
set state_index = 0
foreach state rest evaluated
  let level = supply_v * evaluated_levels[$state_index]
  alter @vs0[pulse] = [ $&level $&level 1u $&edge $&edge 1n 2u ]
  foreach stage @STAGES@
    let stage_level = level * ($stage le @PROBE_CODE@)
    alter @vs{$stage}[pulse] = [ $&stage_level $&stage_level 1u $&edge $&edge 1n 2u ]
  end
  foreach stage @FEEDBACKS@
    let feedback_level = supply_v - level * ($stage lt @PROBE_CODE@)
    alter @vfb{$stage}[pulse] = [ $&feedback_level $&feedback_level 1u $&edge $&edge 1n 2u ]
  end
  foreach stage @STOPS@
    alter @vf{$stage}[pulse] = [ $&level $&level 1u $&edge $&edge 1n 2u ]
  end
  op
  let index = 0
  foreach node @NODES@
    let index = index + 1
    set number = "$&index"
    let node_v = v($node)
    alter vprobe_$number dc = node_v
    alter rprobe_$number = 1e-3
  end
  let index = 0
  foreach node @NODES@
    let index = index + 1
    set number = "$&index"
    alter vprobe_$number acmag = 1
    ac lin 1 $&frequency $&frequency
    let node_ff = -imag(i(vprobe_$number)) / (2 * pi * frequency) * 1e15
    echo "node_{$number}_{$state}_ff = $&node_ff"
    alter vprobe_$number acmag = 0
  end
  let index = 0
  foreach node @NODES@
    let index = index + 1
    set number = "$&index"
    alter rprobe_$number = 1e12
  end
  destroy all
  set state_index = 1
end

* CODES
let start_width = start_fall - start_rise - edge
alter @vs0[pulse] = [ 0 $&supply_v $&start_rise $&edge $&edge $&start_width 1u ]
foreach code @CODES@
  let delay = (code_offset + $code) * lsb
  foreach stage @STAGES@
    let level = supply_v * ($stage le $code)
    let rise_at = start_rise + $stage * slow_step
    let width = start_fall + $stage * slow_step - rise_at - edge
    alter @vs{$stage}[pulse] = [ 0 $&level $&rise_at $&edge $&edge $&width 1u ]
  end
  foreach stage @FEEDBACKS@
    let level = supply_v * (1 - ($stage lt $code))
    let fall_at = start_rise + ($stage + 1) * slow_step + feedback_step
    let width = start_fall + ($stage + 1) * slow_step - fall_at - edge
    alter @vfb{$stage}[pulse] = [ $&supply_v $&level $&fall_at $&edge $&edge $&width 1u ]
  end
  foreach stage @STOPS@
    let rise_at = start_rise + delay + $stage * fast_step
    alter @vf{$stage}[pulse] = [ 0 $&supply_v $&rise_at $&edge $&edge $&start_width 1u ]
  end
  tran @STEP@ $&window
  echo "point = $code"
  echo "code = $code"

  * ENERGY
  meas tran cycle_charge integ vsupply#branch from=0 to=$&window
  let energy_fj = (-cycle_charge * 1e15 - $leak_fc) * supply_v
  echo "energy_fj = $&energy_fj"

  * CODE BITS
  * Edges are crossings of half the supply between samples. The last crossing
  * before the read, interpolated, is where the code settles, and the code is
  * valid that long after done rises, or at done if it settled before.
  meas tran done_at when v(f33)=$&half rise=1
  let settled = 0
  let before_at = time[0,length(time) - 2]
  let after_at = time[1,length(time) - 1]
  let inside = after_at lt read_at
  foreach bit 0 1 2 3 4 5
    meas tran read_v find v(code$bit) at=$&read_at
    echo "code{$bit}_v = $&read_v"
    let wave = v(code$bit)
    let last = length(wave) - 1
    let before = wave[0,last - 1]
    let after = wave[1,last]
    let high_before = before gt half
    let high_after = after gt half
    let rises = mean(high_after * (1 - high_before)) * last
    let falls = mean(high_before * (1 - high_after)) * last
    echo "code{$bit}_rises = $&rises"
    echo "code{$bit}_falls = $&falls"
    let crossed = abs(high_after - high_before)
    let slope = crossed * (after - before) + 1 - crossed
    let crossing_at = before_at + (half - before) * (after_at - before_at) / slope
    let latest = vecmax(crossed * inside * crossing_at)
    if latest gt settled
      let settled = latest
    end
  end
  let valid_ps = 0
  if settled gt done_at
    let valid_ps = (settled - done_at) * 1e12
  end
  echo "valid_ps = $&valid_ps"

  * BOUNDARY LINES
  * Every falling edge of an hb line, the one of the code among them
  let boundary_falls = 0
  foreach line @BOUNDARY@
    let wave = v($line)
    let last = length(wave) - 1
    let high_before = wave[0,last - 1] gt half
    let high_after = wave[1,last] gt half
    let boundary_falls = boundary_falls + mean(high_before * (1 - high_after)) * last
  end
  echo "boundary_falls = $&boundary_falls"

  * NODE EDGES
  let index = 0
  foreach node @NODES@
    let index = index + 1
    set number = "$&index"
    let wave = v($node)
    let last = length(wave) - 1
    let high_before = wave[0,last - 1] gt half
    let high_after = wave[1,last] gt half
    let rises = mean(high_after * (1 - high_before)) * last
    let falls = mean(high_before * (1 - high_after)) * last
    echo "node_{$number}_rises = $&rises"
    echo "node_{$number}_falls = $&falls"
  end
  destroy all
end

.endc
.end
