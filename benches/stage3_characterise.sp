middle-stage delays, swing, node capacitance and drive currents of one extracted three-stage tile

* CORNER
@HEADER@

.csparam supply_v={vdd}
.include "@NETLIST@"
.include "@SLOW_LEAF@"
.include "@FAST_LEAF@"

* SUPPLY AND EDGES
* Two cycles. In the first the start line rises and falls before the stop
* line rises, so the lines are never high together, no stage freezes and each
* falling edge is a free-running reset. The second begins at 6 ns, once the
* first has settled. The start passes all three stages, then the stop passes
* them and closes every TG, and the start falls while the stop is still high,
* so its reset fights each stage's keeper. The gaps of 0.9, 0.7 and 2.8 ns
* between those edges hold for every tile of layout/pairs at every corner,
* with about a fifth to spare at ss_n40C, and the run fails on an edge that
* comes late.
Vsupply vdd 0 {vdd}
Vstart s0 0 dc 0 pwl(0 0 100p 0 120p {vdd} 1.62n {vdd} 1.64n 0
+ 6n 0 6.02n {vdd} 7.6n {vdd} 7.62n 0)
Vstop f0 0 dc 0 pwl(0 0 3.1n 0 3.12n {vdd} 4.62n {vdd} 4.64n 0
+ 6.9n 0 6.92n {vdd} 10.4n {vdd} 10.42n 0)
Xtile s0 f0 s1 f1 s2 f2 s3 f3 hb0 hb1 hb2 vdd 0 @CELL@

* LOAD STEPS
* ngspice names a net inside an instance <instance>.<net> when it flattens the
* deck, so xtile.sm1 is the tile's own sm1. The points alter these two.
Cload_slow xtile.sm1 0 1e-21
Cload_fast f2 0 1e-21

* PROBES
* Each probe hangs on 1 Tohm, which leaves the operating point alone, and is
* closed to 1 mohm only while its own node is measured.
Rprobe_sm1 xtile.sm1 probe_sm1 1e12
Vprobe_sm1 probe_sm1 0 dc 0 ac 0
Rprobe_f2 f2 probe_f2 1e12
Vprobe_f2 probe_f2 0 dc 0 ac 0

* DRIVE CURRENTS
* Schematic leaves of the tile's own variants on a supply of their own, each
* with the node that carries its edge held at half the supply. The starved
* path pulls sm down on the slow line's rising edge and the freeze PMOS pulls
* it up on the falling one. The fast buffer's second inverter drives f.
Vleaves leaf_vdd 0 {vdd}
Xslow_rise leaf_vdd leaf_vdd slow_rise_node slow_rise_out leaf_vdd 0 @SLOW@
Vslow_rise slow_rise_node 0 {vdd/2}
Xslow_fall 0 leaf_vdd slow_fall_node slow_fall_out leaf_vdd 0 @SLOW@
Vslow_fall slow_fall_node 0 {vdd/2}
Xfast_rise leaf_vdd fast_rise_node leaf_vdd 0 @FAST@
Vfast_rise fast_rise_node 0 {vdd/2}
Xfast_fall 0 fast_fall_node leaf_vdd 0 @FAST@
Vfast_fall fast_fall_node 0 {vdd/2}

.options noinit

.control
set num_threads=1
let frequency = 100e6
compose passed_levels values 0 1

* CURRENTS
op
let slow_rise_ua = abs(i(vslow_rise)) * 1e6
let slow_fall_ua = abs(i(vslow_fall)) * 1e6
let fast_rise_ua = abs(i(vfast_rise)) * 1e6
let fast_fall_ua = abs(i(vfast_fall)) * 1e6
echo "slow_rise_ua = $&slow_rise_ua"
echo "slow_fall_ua = $&slow_fall_ua"
echo "fast_rise_ua = $&fast_rise_ua"
echo "fast_fall_ua = $&fast_fall_ua"

* NODE CAPACITANCE
* Small-signal C at 100 MHz with the node at rest and with its own line
* passed. The probe source takes the node's own operating voltage, so only
* its AC current is new.
set index = 0
foreach state rest passed
  alter vstart dc = supply_v * passed_levels[$index]
  op
  let node_v = v(xtile.sm1)
  alter vprobe_sm1 dc = node_v
  alter vprobe_sm1 acmag = 1
  alter rprobe_sm1 = 1e-3
  ac lin 1 $&frequency $&frequency
  let node_ff = -imag(i(vprobe_sm1)) / (2 * pi * frequency) * 1e15
  echo "sm1_{$state}_ff = $&node_ff"
  alter vprobe_sm1 acmag = 0
  alter rprobe_sm1 = 1e12
  alter vstart dc = 0

  alter vstop dc = supply_v * passed_levels[$index]
  op
  let node_v = v(f2)
  alter vprobe_f2 dc = node_v
  alter vprobe_f2 acmag = 1
  alter rprobe_f2 = 1e-3
  ac lin 1 $&frequency $&frequency
  let node_ff = -imag(i(vprobe_f2)) / (2 * pi * frequency) * 1e15
  echo "f2_{$state}_ff = $&node_ff"
  alter vprobe_f2 acmag = 0
  alter rprobe_f2 = 1e12
  alter vstop dc = 0

  let next = $index + 1
  set index = "$&next"
end

* POINT
@ALTERS@
tran @STEP@ 10.5n

* FREE-RUNNING CYCLE
meas tran slow_rise_in when v(s1)=@HALF@ rise=1
meas tran slow_rise_out when v(s2)=@HALF@ rise=1
meas tran slow_fall_in when v(s1)=@HALF@ fall=1
meas tran slow_fall_out when v(s2)=@HALF@ fall=1
meas tran fast_rise_in when v(f1)=@HALF@ rise=1
meas tran fast_rise_out when v(f2)=@HALF@ rise=1
meas tran fast_fall_in when v(f1)=@HALF@ fall=1
meas tran fast_fall_out when v(f2)=@HALF@ fall=1
meas tran slow_high max v(xtile.sm1) from=0 to=6n
meas tran slow_low min v(xtile.sm1) from=0 to=6n
meas tran fast_high max v(f2) from=0 to=6n
meas tran fast_low min v(f2) from=0 to=6n

* HELD CYCLE
meas tran slow_reset_in when v(s1)=@HALF@ fall=1 td=6n
meas tran slow_reset_out when v(s2)=@HALF@ fall=1 td=6n
meas tran reset_high max v(xtile.sm1) from=6n to=10.5n
meas tran reset_low min v(xtile.sm1) from=6n to=10.5n
meas tran start_passed when v(s3)=@HALF@ rise=1 td=6n
meas tran stop_rises when v(f0)=@HALF@ rise=1 td=6n
meas tran stop_passed when v(f3)=@HALF@ rise=1 td=6n
meas tran start_falls when v(s0)=@HALF@ fall=1 td=6n
meas tran start_reset when v(s3)=@HALF@ fall=1 td=6n
meas tran stop_falls when v(f0)=@HALF@ fall=1 td=6n

let slow_rise_ps = (slow_rise_out - slow_rise_in) * 1e12
let slow_fall_ps = (slow_fall_out - slow_fall_in) * 1e12
let fast_rise_ps = (fast_rise_out - fast_rise_in) * 1e12
let fast_fall_ps = (fast_fall_out - fast_fall_in) * 1e12
let slow_swing_v = slow_high - slow_low
let fast_swing_v = fast_high - fast_low
let slow_reset_ps = (slow_reset_out - slow_reset_in) * 1e12
let slow_reset_swing_v = reset_high - reset_low
let reset_passed_ps = (stop_rises - start_passed) * 1e12
let reset_closed_ps = (start_falls - stop_passed) * 1e12
let reset_held_ps = (stop_falls - start_reset) * 1e12
echo "slow_rise_ps = $&slow_rise_ps"
echo "slow_fall_ps = $&slow_fall_ps"
echo "fast_rise_ps = $&fast_rise_ps"
echo "fast_fall_ps = $&fast_fall_ps"
echo "slow_swing_v = $&slow_swing_v"
echo "fast_swing_v = $&fast_swing_v"
echo "slow_reset_ps = $&slow_reset_ps"
echo "slow_reset_swing_v = $&slow_reset_swing_v"
echo "reset_passed_ps = $&reset_passed_ps"
echo "reset_closed_ps = $&reset_closed_ps"
echo "reset_held_ps = $&reset_held_ps"
* END POINT
.endc
.end
