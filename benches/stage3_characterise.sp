middle-stage delays, swing, node capacitance and drive currents of one extracted three-stage tile

* CORNER
@HEADER@

.csparam supply_v={vdd}
.include "@NETLIST@"
.include "@SLOW_LEAF@"
.include "@FAST_LEAF@"

* SUPPLY AND EDGES
* The start line rises and falls before the stop line rises, so the two lines
* are never high together and no stage freezes. Each line runs free, and its
* falling edge is a free-running reset edge.
Vsupply vdd 0 {vdd}
Vstart s0 0 dc 0 pulse(0 {vdd} 100p 20p 20p 1.5n 20n)
Vstop f0 0 dc 0 pulse(0 {vdd} 3.1n 20p 20p 1.5n 20n)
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
tran @STEP@ 6n

meas tran slow_rise_in when v(s1)=@HALF@ rise=1
meas tran slow_rise_out when v(s2)=@HALF@ rise=1
meas tran slow_fall_in when v(s1)=@HALF@ fall=1
meas tran slow_fall_out when v(s2)=@HALF@ fall=1
meas tran fast_rise_in when v(f1)=@HALF@ rise=1
meas tran fast_rise_out when v(f2)=@HALF@ rise=1
meas tran fast_fall_in when v(f1)=@HALF@ fall=1
meas tran fast_fall_out when v(f2)=@HALF@ fall=1
meas tran slow_high max v(xtile.sm1)
meas tran slow_low min v(xtile.sm1)
meas tran fast_high max v(f2)
meas tran fast_low min v(f2)

let slow_rise_ps = (slow_rise_out - slow_rise_in) * 1e12
let slow_fall_ps = (slow_fall_out - slow_fall_in) * 1e12
let fast_rise_ps = (fast_rise_out - fast_rise_in) * 1e12
let fast_fall_ps = (fast_fall_out - fast_fall_in) * 1e12
let slow_swing_v = slow_high - slow_low
let fast_swing_v = fast_high - fast_low
echo "slow_rise_ps = $&slow_rise_ps"
echo "slow_fall_ps = $&slow_fall_ps"
echo "fast_rise_ps = $&fast_rise_ps"
echo "fast_fall_ps = $&fast_fall_ps"
echo "slow_swing_v = $&slow_swing_v"
echo "fast_swing_v = $&fast_swing_v"
* END POINT
.endc
.end
