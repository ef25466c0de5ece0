small-signal node capacitance of the middle stage of the extracted three-stage tile

* CORNER
@HEADER@

* the supply as a control vector, named apart from the vdd node
.csparam supply_v={vdd}
.include "@NETLIST@"

* SUPPLY AND INPUTS
Vsupply vdd 0 {vdd}
Vstart s0 0 0
Vstop f0 0 0
Xtile s0 f0 s1 f1 s2 f2 s3 f3 hb0 hb1 hb2 vdd 0 tdc_stage3

* PROBES
* ngspice names a net inside an instance <instance>.<net> when it flattens the
* deck, so xtile.sm1 below is the tile's own sm1. Each probe hangs on 1 Tohm,
* which leaves the operating point alone, and is closed to 1 mohm only while
* its own node is measured.
Rprobe_s2 s2 probe_s2 1e12
Vprobe_s2 probe_s2 0 dc 0 ac 0
Rprobe_sm1 xtile.sm1 probe_sm1 1e12
Vprobe_sm1 probe_sm1 0 dc 0 ac 0
Rprobe_f2 f2 probe_f2 1e12
Vprobe_f2 probe_f2 0 dc 0 ac 0
Rprobe_xfast1_fm xtile.xfast1_fm probe_xfast1_fm 1e12
Vprobe_xfast1_fm probe_xfast1_fm 0 dc 0 ac 0
Rprobe_fz1 xtile.fz1 probe_fz1 1e12
Vprobe_fz1 probe_fz1 0 dc 0 ac 0

.control
set num_threads=1
let frequency = 100e6
echo "frequency_hz = $&frequency"

* STATES
* rest has both lines low, start has the start line passed with the stop low,
* and stop has the stop line passed with the start low. Start and stop are
* never high together, so no passed stage is frozen with its TG closed.
compose start_levels values 0 1 0
compose stop_levels values 0 0 1
set index = 0

foreach state rest start stop
  alter vstart dc = supply_v * start_levels[$index]
  alter vstop dc = supply_v * stop_levels[$index]

  * OPERATING POINT
  op
  set operating_plot = $curplot
  let v_s2 = v(s2)
  let v_sm1 = v(xtile.sm1)
  let v_f2 = v(f2)
  let v_xfast1_fm = v(xtile.xfast1_fm)
  let v_fz1 = v(xtile.fz1)

  * ONE NODE AT A TIME
  * The probe source takes the node's own operating voltage, so the operating
  * point does not move when it closes and only its AC current is new.
  foreach node s2 sm1 f2 xfast1_fm fz1
    setplot $operating_plot
    let node_v = v_$node
    echo "v_{$node}_{$state} = $&node_v"
    alter vprobe_$node dc = node_v
    alter vprobe_$node acmag = 1
    alter rprobe_$node = 1e-3
    ac lin 1 $&frequency $&frequency
    let node_cap_ff = -imag(i(vprobe_$node)) / (2 * pi * frequency) * 1e15
    echo "cap_{$node}_{$state}_ff = $&node_cap_ff"
    alter vprobe_$node acmag = 0
    alter rprobe_$node = 1e12
  end

  let next = $index + 1
  set index = "$&next"
end
.endc
.end
