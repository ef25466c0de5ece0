# Budget from the extracted stage tile

The TDC line is 32 copies of one stage. This note gives the node capacitances of that stage and the simulation cost of one conversion, both from the extracted three-stage tile `tdc_stage3` in `build/extracted/tdc_stage3.spice`. This is a flat Magic extraction of the tile layout with wiring capacitance only, and `build/netlist/tdc_stage3.spice` is its schematic. It holds 66 devices, 22 a stage, with the present leaves `freeze_buffer_1` and `fast_buffer_1` on the two lines. The capacitances and the stage delays are taken on the middle stage of a tile, stage 1, so that its inputs come from a real stage 0 and its outputs drive a real stage 2. The cost is taken on a line of 11 tiles, 33 stages in all.

## How it runs

The check writes this note. All figures come from one run of `python3 checks/stage_budget.py`. It renders `benches/stage3_capacitance.sp` at tt_27C and runs it once in `build/stage_budget/capacitance/`. It then renders `benches/stage3_transient.sp` at ss_125C and runs it 3 times, one after the other, in `build/stage_budget/transient/`, with the logs `ngspice_1.log` to `ngspice_3.log`. Every run is ngspice in batch with one thread, and both corners come from `signoff/tdc.limits.toml`.

## Node capacitance

The wiring column is the sum of every extracted capacitor that touches the node, whatever the net on its other side. The totals come from small-signal AC runs at tt_27C that add gate and junction capacitance to the wiring. The tile sits in a static state and a probe source takes the node's operating-point voltage, read from an `op` just before, with 1 V of AC on top. C is Im(I)/(2 pi f) at 100 MHz. The node's own driver stays connected. Its output conductance carries a current in phase with the probe voltage, so it adds to Re(I) only, while its drain junction and overlap are part of the node and count in Im(I).

At rest `s0` and `f0` are both low. The start-line nodes `s2` and `sm1` take their other level with `s0` high and `f0` low, and the fast-line nodes `f2`, `xfast1_fm` and `fz1` with `f0` high and `s0` low. Start and stop are never high together, so no passed stage is frozen with its TG closed, which would add the keeper node to `sm1`. The check requires each node to sit within 10% of a rail in both states and each total to exceed its wiring. The figures are from the capacitance run, logged in `build/stage_budget/capacitance/ngspice.log`.

| node | wiring (fF) | total, node low (fF) | total, node high (fF) | mean (fF) |
| --- | --- | --- | --- | --- |
| `s2` | 4.46 | 8.20 | 8.47 | 8.34 |
| `sm1` | 2.72 | 5.98 | 5.38 | 5.68 |
| `f2` | 5.65 | 10.34 | 9.94 | 10.14 |
| `xfast1_fm` | 1.07 | 3.52 | 3.62 | 3.57 |
| `fz1` | 2.34 | 4.05 | 4.06 | 4.06 |

## Cross-check

We compare the AC mean of `f2` with a hand calculation from the device sizes in the extracted netlist. The script reads the tt_27C model cards from the section `tt` of `/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice` and evaluates their parameter expressions itself, without ngspice. Each gate on the node counts its drawn W x L at the full oxide capacitance epsrox x eps0 / toxe, plus cgso, cgdo and cf on both edges. Each drain on the node counts cj x AD, cjsw on its isolation edge PD - W and cjswg on its gate edge W, all at zero bias, plus its own overlap. Full oxide on every gate and zero-bias junctions make the hand figure an upper estimate.

| device W/L (um) | bin | toxe (nm) | Cox (fF/um2) | cgso = cgdo (fF/um) | cf (fF/um) | cj (fF/um2) | cjsw (fF/um) | cjswg (fF/um) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| nfet 0.42/0.15 | nshort_model.48 | 4.148 | 8.325 | 0.2449 | 0.0014 | 1.3500 | 0.0367 | 0.2382 |
| pfet 0.42/0.15 | pshort_model.48 | 4.230 | 8.163 | 0.0525 | 0.0120 | 0.7408 | 0.0993 | 0.2401 |
| pfet 0.84/0.15 | pshort_model.40 | 4.230 | 8.163 | 0.0525 | 0.0120 | 0.7408 | 0.0993 | 0.2401 |

| `f2` term | fF |
| --- | --- |
| wiring | 5.65 |
| gate | 4.16 |
| overlap | 1.20 |
| junction | 0.82 |
| total | 11.83 |

Against the AC mean of 10.14 fF the hand figure is +17%, inside the 30% that the check allows. A factor of 2 either way fails it.

## Transient at ss_125C

The deck chains 11 instances of the tile into a 33-stage line of 726 devices. Tile k takes `s(3k)` and `f(3k)` and drives `s(3k+3)` and `f(3k+3)`, so the line runs from `s0` and `f0` to `s33` and `f33` with the outputs `hb0` to `hb32`. Two ideal pulses with 20 ps edges drive the line, the start at `s0` at 100 ps and the stop at `f0` at 800 ps.

The start edge leaves `s3` 329 ps before the stop reaches `f2`, so the start passes stage 1 before the stop can freeze it. The faster stop then gains on the start and freezes the start line where it overtakes it. At the end of the run 9 of the nodes `s1` to `s33` are above half the supply, so the conversion gave code 9. This is one real conversion with a frozen stage, not a full-scale one. The check fails a run whose code is 0 or 33, since an empty or full line is not a conversion.

The run lasts 8.00 ns, and `f33` rises 1384 ps before it ends. The check fails a run in which `f33` does not rise. The print step is 5 ps. Both delays run from 0.9 V on the stage input to 0.9 V on its output, on rising edges.

| figure | value |
| --- | --- |
| slow delay, `s1` to `s2` | 243.8 ps |
| fast delay, `f1` to `f2` | 180.4 ps |
| code | 9 of 33 |
| transient CPU time, median of 3 runs | 11.38 s |
| transient CPU time, lowest and highest run | 10.14 s and 14.17 s |
| model load, median of 3 runs | 3.84 s |

The transient CPU time is the `Transient analysis time` line and the model load the `Netlist loading time` line that `rusage all` prints after the run. The runs below also give the subcircuit expansion and netlist parsing lines, their sum with the other two, and the CPU time that the operating system reports for the whole ngspice process.

| run | transient (s) | load (s) | expansion (s) | parsing (s) | sum (s) | process (s) |
| --- | --- | --- | --- | --- | --- | --- |
| 1 | 10.136 | 3.84 | 5.91 | 1.93 | 21.82 | 20.17 |
| 2 | 11.385 | 3.76 | 6.54 | 2.11 | 23.79 | 22.15 |
| 3 | 14.174 | 4.13 | 5.94 | 2.12 | 26.37 | 24.58 |

## Cost of one conversion

The core is 32 stages like those of the tile and the encoder `tdc_encoder` of 216 devices from its schematic in `cells/`, 920 devices in all. We scale the transient CPU time of the line by the device ratio, core to line, and so assume that CPU time scales with device count. Device evaluation is most of the work at each time point. A conversion window is 34 fast stages at ss_125C, 6.13 ns. The run of 8.00 ns covers the window, so we take its CPU time as that of one conversion with no time ratio. Any time the run holds beyond the window makes the figure err high.

| figure | value |
| --- | --- |
| device ratio, core to line | 1.267 |
| CPU time of one conversion | 14.4 s |
| CPU time of one ngspice start on the core | 14.0 s |

A start is the model load plus the subcircuit expansion and netlist parsing, the last two scaled by the device ratio. A run pays it once, however many conversions it steps through.

## CI budget

We price the benches of the architecture's CI estimate with the measured figures. Each bench keeps the estimate's cost of a run relative to its 15 s conversion, now 14.4 s, and pays one start for each corner, each mismatch sample and each density worker. The line bench counts its 40 mismatch samples at tt with its 11 corners, and we count 8 density workers, one for each core of an eight-core machine. Every run is priced at the ss_125C cost, the corner at which the architecture asks for this measurement.

| bench | runs per corner | corners | CPU s a run | ngspice starts | CPU-minutes |
| --- | --- | --- | --- | --- | --- |
| line | 1 | 51 | 19.2 | 51 | 28.3 |
| codes | 20 | 11 | 7.7 | 11 | 30.8 |
| density | 270 | 1 | 7.7 | 8 | 36.5 |
| energy | 2 | 11 | 24.0 | 11 | 11.4 |
| jitter | 1 | 11 | 86.6 | 11 | 18.4 |
| kickback and reset | 1 | 11 | 57.7 | 22 | 15.7 |
| equal-fingers fault (line) | 1 | 11 | 19.2 | 11 | 6.1 |
| TG-open fault (codes) | 20 | 11 | 7.7 | 11 | 30.8 |
| total | | | | 136 | 178.0 |

Against the 120 CPU-minute budget the benches need 178. The budget does not close. It is 58 CPU-minutes over. At the estimate's own run costs and without starts the same lines come to 152. Priced with the figures of each of the 3 runs in place of the medians, the benches need from 161.4 to 214.5 CPU-minutes, so the budget fails on every run. The no-isolation fault runs the isolation rule and the min-worst-corner fault runs the tool's tests. Neither simulates, and neither is priced. All CPU times are from this machine, and a CI machine may be slower.

## Hosts

We name a host's speed by the median transient CPU time of the ss_125C runs above, the reference run. The hosts seen before are kept in `runs/hosts.csv`, each with the run that measured it. The first host ran the deck on the first cells' tile and the others on the redrawn tile, which took about 12 % less transient CPU time than the first tile on the same host.

| reference run (s) | measured by |
| --- | --- |
| 2.24 | make budget on the first cells' tile (the budget note of commit dac08e5) |
| 20.68 | make budget on the redrawn tile (the budget note of commit a40de92) |
| 11.38 | this run |

The slowest host seen took 20.68 s, 1.8 times this one. Priced there, the benches above need 323 CPU-minutes against the 120.

## Characterisation

`bin/apart-time-sizer characterise` runs outside CI and writes its CPU times to `runs/stage/cpu.csv`, with the reference run of the host it ran on, which took 10.56 s there. Each figure is the CPU time of the whole ngspice processes, model loads included.

| runs | on its host (CPU-minutes) | on the slowest host seen (CPU-minutes) |
| --- | --- | --- |
| delays of 33 tiles at one corner, the costliest (ss_n40C) | 2.8 | 5.5 |
| delays of 33 tiles at all 11 corners | 29.0 | 56.8 |
| mismatch, 792 runs | 648.4 | 1269.8 |

## What the figures leave out

- Wire resistance. signoff extracts capacitance only (`c`), so the tile has no RC delay on its wires and the transient cost has no resistor nodes.
- Bias between the rails. The AC totals are small-signal values at the two rails, and a switching node passes through mid-rail, where gate capacitance differs.
- The solved sizes. The window follows the fast delay of the present leaf pair and moves with the finger counts the solver picks.
- Activity. The start line stays low past the stage where the stop overtook it, so a conversion with a larger code switches more nodes, which may add Newton iterations at a time point.
