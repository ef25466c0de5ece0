code, edges, energy and delays of the encoder and its 32 tap gates for every code

* CORNER
@HEADER@

.csparam supply_v={vdd}

* NETLISTS
@ENCODER@
@TAP@

* TIMING
* A conversion of code k fills s1 to sk at 150 ps a stage from the start edge.
* done follows the longest fill, the code is read while en is high, start
* falls, and the line resets from s1 upward at 200 ps a stage before done
* falls. Each time is the start of an 80 ps ramp. The read comes 3 ns after
* done, because the extracted encoder's last code bit crosses half the supply
* about 1 ns after en at tt_27C and must be at its rail when read.
.csparam edge=80p
.csparam start_rise=0.5n
.csparam fill_step=150p
.csparam done_rise=5.8n
.csparam read_at=8.8n
.csparam start_fall=9.3n
.csparam reset_step=200p
.csparam done_fall=16.2n
.csparam window=17.5n

* SUPPLY AND SOURCES
* Every source holds still until the code loop alters it, so the first
* transient has no edge at all. The line's stages are sources of their own,
* so the charge of the tap gates' s inputs stays out of the supply.
Vsupply vdd 0 {vdd}
Vstart start 0 pulse(0 0 1u 80p 80p 1n 2u)
Vdone done 0 pulse(0 0 1u 80p 80p 1n 2u)
Vs1 s1 0 pulse(0 0 1u 80p 80p 1n 2u)
Vs2 s2 0 pulse(0 0 1u 80p 80p 1n 2u)
Vs3 s3 0 pulse(0 0 1u 80p 80p 1n 2u)
Vs4 s4 0 pulse(0 0 1u 80p 80p 1n 2u)
Vs5 s5 0 pulse(0 0 1u 80p 80p 1n 2u)
Vs6 s6 0 pulse(0 0 1u 80p 80p 1n 2u)
Vs7 s7 0 pulse(0 0 1u 80p 80p 1n 2u)
Vs8 s8 0 pulse(0 0 1u 80p 80p 1n 2u)
Vs9 s9 0 pulse(0 0 1u 80p 80p 1n 2u)
Vs10 s10 0 pulse(0 0 1u 80p 80p 1n 2u)
Vs11 s11 0 pulse(0 0 1u 80p 80p 1n 2u)
Vs12 s12 0 pulse(0 0 1u 80p 80p 1n 2u)
Vs13 s13 0 pulse(0 0 1u 80p 80p 1n 2u)
Vs14 s14 0 pulse(0 0 1u 80p 80p 1n 2u)
Vs15 s15 0 pulse(0 0 1u 80p 80p 1n 2u)
Vs16 s16 0 pulse(0 0 1u 80p 80p 1n 2u)
Vs17 s17 0 pulse(0 0 1u 80p 80p 1n 2u)
Vs18 s18 0 pulse(0 0 1u 80p 80p 1n 2u)
Vs19 s19 0 pulse(0 0 1u 80p 80p 1n 2u)
Vs20 s20 0 pulse(0 0 1u 80p 80p 1n 2u)
Vs21 s21 0 pulse(0 0 1u 80p 80p 1n 2u)
Vs22 s22 0 pulse(0 0 1u 80p 80p 1n 2u)
Vs23 s23 0 pulse(0 0 1u 80p 80p 1n 2u)
Vs24 s24 0 pulse(0 0 1u 80p 80p 1n 2u)
Vs25 s25 0 pulse(0 0 1u 80p 80p 1n 2u)
Vs26 s26 0 pulse(0 0 1u 80p 80p 1n 2u)
Vs27 s27 0 pulse(0 0 1u 80p 80p 1n 2u)
Vs28 s28 0 pulse(0 0 1u 80p 80p 1n 2u)
Vs29 s29 0 pulse(0 0 1u 80p 80p 1n 2u)
Vs30 s30 0 pulse(0 0 1u 80p 80p 1n 2u)
Vs31 s31 0 pulse(0 0 1u 80p 80p 1n 2u)
Vs32 s32 0 pulse(0 0 1u 80p 80p 1n 2u)

* ENCODER AND TAP GATES
* The far tap gate's en input is the encoder's en net itself, since no
* wiring of the line is in this deck.
Xencoder qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15 qb16 qb17 qb18 qb19 qb20 qb21 qb22 qb23 qb24 qb25 qb26 qb27 qb28 qb29 qb30 qb31 start done en code0 code1 code2 code3 code4 code5 vdd 0 tdc_encoder
Xtap0 s1 en qb0 vdd 0 tap_gate
Xtap1 s2 en qb1 vdd 0 tap_gate
Xtap2 s3 en qb2 vdd 0 tap_gate
Xtap3 s4 en qb3 vdd 0 tap_gate
Xtap4 s5 en qb4 vdd 0 tap_gate
Xtap5 s6 en qb5 vdd 0 tap_gate
Xtap6 s7 en qb6 vdd 0 tap_gate
Xtap7 s8 en qb7 vdd 0 tap_gate
Xtap8 s9 en qb8 vdd 0 tap_gate
Xtap9 s10 en qb9 vdd 0 tap_gate
Xtap10 s11 en qb10 vdd 0 tap_gate
Xtap11 s12 en qb11 vdd 0 tap_gate
Xtap12 s13 en qb12 vdd 0 tap_gate
Xtap13 s14 en qb13 vdd 0 tap_gate
Xtap14 s15 en qb14 vdd 0 tap_gate
Xtap15 s16 en qb15 vdd 0 tap_gate
Xtap16 s17 en qb16 vdd 0 tap_gate
Xtap17 s18 en qb17 vdd 0 tap_gate
Xtap18 s19 en qb18 vdd 0 tap_gate
Xtap19 s20 en qb19 vdd 0 tap_gate
Xtap20 s21 en qb20 vdd 0 tap_gate
Xtap21 s22 en qb21 vdd 0 tap_gate
Xtap22 s23 en qb22 vdd 0 tap_gate
Xtap23 s24 en qb23 vdd 0 tap_gate
Xtap24 s25 en qb24 vdd 0 tap_gate
Xtap25 s26 en qb25 vdd 0 tap_gate
Xtap26 s27 en qb26 vdd 0 tap_gate
Xtap27 s28 en qb27 vdd 0 tap_gate
Xtap28 s29 en qb28 vdd 0 tap_gate
Xtap29 s30 en qb29 vdd 0 tap_gate
Xtap30 s31 en qb30 vdd 0 tap_gate
Xtap31 s32 en qb31 vdd 0 tap_gate

* PROBES
@PROBES@

.options noinit

.control
set num_threads=1
let half = supply_v / 2

* SAVED VECTORS
save vsupply#branch start done en code0 code1 code2 code3 code4 code5 @NODES@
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
* with the code's stages, start and done held high. A probe hangs on 1 Tohm,
* which leaves the operating point and the transient alone. For a state's AC
* runs every probe takes its node's operating voltage and is closed to
* 1 mohm, and one probe at a time carries the AC. Each node then gives its own
* capacitance to every other, and none carries its neighbours' through a
* transmission gate that is on.
let frequency = 100e6
compose evaluated_levels values 0 1
set state_index = 0
foreach state rest evaluated
  let level = supply_v * evaluated_levels[$state_index]
  alter @vstart[pulse] = [ $&level $&level 1u $&edge $&edge 1n 2u ]
  alter @vdone[pulse] = [ $&level $&level 1u $&edge $&edge 1n 2u ]
  foreach stage 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32
    let stage_level = level * ($stage le @PROBE_CODE@)
    alter @vs{$stage}[pulse] = [ $&stage_level $&stage_level 1u $&edge $&edge 1n 2u ]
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

* CONVERSION EDGES
let start_width = start_fall - start_rise - edge
let done_width = done_fall - done_rise - edge
alter @vstart[pulse] = [ 0 $&supply_v $&start_rise $&edge $&edge $&start_width 1u ]
alter @vdone[pulse] = [ 0 $&supply_v $&done_rise $&edge $&edge $&done_width 1u ]

* CODES
foreach code @CODES@
  foreach stage 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32
    let level = supply_v * ($stage le $code)
    let rise_at = start_rise + $stage * fill_step
    let width = start_fall + $stage * reset_step - rise_at - edge
    alter @vs{$stage}[pulse] = [ 0 $&level $&rise_at $&edge $&edge $&width 1u ]
  end
  tran @STEP@ $&window
  echo "point = $code"
  echo "code = $code"

  * ENERGY
  meas tran cycle_charge integ vsupply#branch from=0 to=$&window
  let energy_fj = (-cycle_charge * 1e15 - $leak_fc) * supply_v
  echo "energy_fj = $&energy_fj"

  * ENABLE
  meas tran en_up when v(en)=$&half rise=1
  meas tran en_rise trig v(done) val=$&half rise=1 targ v(en) val=$&half rise=1
  meas tran en_fall trig v(start) val=$&half fall=1 targ v(en) val=$&half fall=1
  let en_rise_ps = en_rise * 1e12
  let en_fall_ps = en_fall * 1e12
  echo "en_rise_ps = $&en_rise_ps"
  echo "en_fall_ps = $&en_fall_ps"

  * CODE BITS
  * Edges are crossings of half the supply between samples. The last crossing
  * while en is high, interpolated, is where the code settles.
  let settled = 0
  let before_at = time[0,length(time) - 2]
  let after_at = time[1,length(time) - 1]
  let inside = (after_at gt en_up) * (after_at lt start_fall)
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
  let encoder_ps = 0
  if settled gt 0
    let encoder_ps = (settled - en_up) * 1e12
  end
  echo "encoder_ps = $&encoder_ps"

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
