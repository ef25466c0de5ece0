small-signal capacitance of the nodes that each line of the middle stage charges, on one extracted three-stage tile

* CORNER
@HEADER@

.csparam supply_v={vdd}
.include "@NETLIST@"

* SUPPLY AND INPUTS
Vsupply vdd 0 {vdd}
Vstart s0 0 0
Vstop f0 0 0
Xtile @PORTS@ @CELL@

* PROBES
* ngspice names a net inside an instance <instance>.<net> when it flattens the
* deck, so xtile.sm1 is the tile's own sm1. Each probe hangs on 1 Tohm, which
* leaves the operating point alone, and is closed to 1 mohm only while its own
* node is measured.
Rprobe_sm1 xtile.sm1 probe_sm1 1e12
Vprobe_sm1 probe_sm1 0 dc 0 ac 0
Rprobe_s2 s2 probe_s2 1e12
Vprobe_s2 probe_s2 0 dc 0 ac 0
Rprobe_fb1 xtile.fb1 probe_fb1 1e12
Vprobe_fb1 probe_fb1 0 dc 0 ac 0
Rprobe_xfast1_fm xtile.xfast1_fm probe_xfast1_fm 1e12
Vprobe_xfast1_fm probe_xfast1_fm 0 dc 0 ac 0
Rprobe_f2 f2 probe_f2 1e12
Vprobe_f2 probe_f2 0 dc 0 ac 0
Rprobe_fz1 xtile.fz1 probe_fz1 1e12
Vprobe_fz1 probe_fz1 0 dc 0 ac 0

.control
set num_threads=1
let frequency = 100e6
compose passed_levels values 0 1
set index = 0

* STATES
* Each line's nodes are taken at rest and with that line passed by its own
* source, the other source low. Start and stop are never high together, so no
* passed stage is frozen with its TG closed onto the keeper node.
foreach state rest passed

  * START LINE
  alter vstart dc = supply_v * passed_levels[$index]
  op
  set operating_plot = $curplot
  let v_sm1 = v(xtile.sm1)
  let v_s2 = v(s2)
  let v_fb1 = v(xtile.fb1)

  * The probe source takes the node's own operating voltage, so the operating
  * point does not move when it closes and only its AC current is new.
  foreach node sm1 s2 fb1
    setplot $operating_plot
    let node_v = v_$node
    echo "v_{$node}_{$state} = $&node_v"
    alter vprobe_$node dc = node_v
    alter vprobe_$node acmag = 1
    alter rprobe_$node = 1e-3
    ac lin 1 $&frequency $&frequency
    let node_ff = -imag(i(vprobe_$node)) / (2 * pi * frequency) * 1e15
    echo "{$node}_{$state}_ff = $&node_ff"
    alter vprobe_$node acmag = 0
    alter rprobe_$node = 1e12
  end
  alter vstart dc = 0

  * STOP LINE
  alter vstop dc = supply_v * passed_levels[$index]
  op
  set operating_plot = $curplot
  let v_xfast1_fm = v(xtile.xfast1_fm)
  let v_f2 = v(f2)
  let v_fz1 = v(xtile.fz1)

  foreach node xfast1_fm f2 fz1
    setplot $operating_plot
    let node_v = v_$node
    echo "v_{$node}_{$state} = $&node_v"
    alter vprobe_$node dc = node_v
    alter vprobe_$node acmag = 1
    alter rprobe_$node = 1e-3
    ac lin 1 $&frequency $&frequency
    let node_ff = -imag(i(vprobe_$node)) / (2 * pi * frequency) * 1e15
    echo "{$node}_{$state}_ff = $&node_ff"
    alter vprobe_$node acmag = 0
    alter rprobe_$node = 1e12
  end
  alter vstop dc = 0

  let next = $index + 1
  set index = "$&next"
end
.endc
.end
