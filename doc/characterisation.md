# Stage characterisation

The converter's LSB is the difference of two stage delays, one on each line, and the slow line's delay depends only on its own variant and loads, the fast line's only on its own. The sizing tool therefore measures each line variant once, in a three-stage tile with a fixed partner, and predicts every pair from the two. This note describes that first step of the tool, `apart-time-sizer characterise`, and what it measured. The tables themselves are in `runs/stage/`, and `runs/stage/summary.md` gathers them.

## How it runs

`make characterise` (or `bin/apart-time-sizer characterise --workers N`) takes the tiles in this order.

1. It reads the eleven corners from `signoff/tdc.limits.toml` through Python's tomllib, so no second copy of the corner table exists.
2. It runs `signoff extract signoff/tdc.toml` on `tdc_stage3` and on every tile of `layout/pairs`, 33 tiles in all. `tdc_stage3` characterises both lines. Every other tile characterises the line whose leaves differ from those of `tdc_stage3`, with the isolation inverter counted on the stop line and the keeper pull-down on the start line. The three pair tiles at the end of the file hold a slow and a fast variant together and so characterise both lines.
3. It runs the host's reference run alone, then every delay run and every mismatch run side by side, at most N at a time. Each run is one ngspice 45 in batch with one thread in its own folder under `build/characterise/`, and loads the models once.
4. It writes one delay table a corner, `runs/stage/<corner>.csv`, the mismatch table `runs/stage/mismatch.csv`, the raw arrivals of each tile in `runs/stage/arrivals/`, the CPU times in `runs/stage/cpu.csv` and the summary. Each file begins with the command that wrote it.

### Partial runs

A run of some tiles (`--tiles a,b`) into a folder that already holds tables keeps the rows of every other tile and replaces those of the named tiles where they stood. A tile the table lacks is added at its end. This holds for the delay tables of the run's corners, `mismatch.csv` and the arrivals, and `capacitance --tiles` does the same in `nodes.csv`, keyed by tile and corner, so a node table keeps the corners that a run left out. `cpu.csv` records the present run only.

- A table whose header differs from the one the command writes, whose rows have the wrong number of fields or whose first line names no command stops the run before any simulation. It is never merged.
- The first line of a merged table names every run whose rows it may still hold, in the order they first wrote into it, separated by semicolons. A run that replaces every row names itself alone.

The run that wrote the tables, on the tiles with the tap gate and `en` tied low, took 115 minutes of wall time with 6 workers beside other work, on a host whose reference run took 10.56 s of transient CPU. The budget note prices its CPU time on the slowest host seen. `make characterise` also runs `bin/apart-time-sizer capacitance`, which writes `runs/stage/nodes.csv`, the capacitance of each node that a line charges in the middle stage, for the energy prediction of the sizing note.

The driver stops with an error that names the run on a non-zero exit of ngspice, a failed measure, a result line that does not parse, a missing result or a missing corner. Every run goes to its end first, so one error does not hide another.

### Corner headers

Each deck starts with a header that repeats the section of `libs.tech/combined/sky130.lib.spice` for the corner's process, with absolute paths. A corner that names its own resistor and capacitor corner, as the brown-out monitor's crossings do, gets that corner's parameter files in place of the section's own. That pairs ss or ff transistors with low or high resistors, which no section of the library does. A mismatch sample takes the `_mm` section and sets `.options seed`.

## Delay runs

One run a tile and a corner, on `benches/stage3_characterise.sp`. The extracted tile is driven by two ideal sources with 20 ps edges, in two cycles within 10.5 ns.

1. The free-running cycle. The start line rises at 100 ps and falls 1.5 ns later, and only then does the stop line rise and fall. The two lines are never high together, so no stage freezes and each falling edge is a free-running reset edge.
2. The held cycle, from 6 ns, once the first has settled. The start rises, the stop rises 0.9 ns later once the start edge has passed all three stages, the start falls 0.7 ns after that once the stop has passed them and closed every TG, and the stop falls 2.8 ns later still. The start line's falling edge therefore resets every stage against its keeper through the closed TG, as it does at the end of a conversion.

The middle stage's delay runs from half the supply on `s1` to half the supply on `s2`, and likewise from `f1` to `f2`. The `reset` rows take the held cycle's fall from `s1` to `s2`. The run fails unless the start had passed `s3` when the stop rose, the stop had passed `f3` when the start fell, and the start's reset had passed `s3` when the stop fell, at every load step.

| column | meaning |
| --- | --- |
| `edge` | `rise` for the measured conversion edge, `fall` for the free-running reset edge, `reset` for the start line's reset with the stop held high (start line only) |
| `extra_load_ff` | a capacitor of 0, 1 or 2 fF on the node that the line's current charges, stepped by `alter` in the loaded circuit |
| `delay_ps` | the middle stage's delay |
| `node`, `node_ff` | `sm1` for the start line and `f2` for the stop line, with the node's small-signal capacitance at 100 MHz, the mean of the node at rest and with its own line passed |
| `swing_v` | the highest less the lowest voltage of that node during the cycle that carries the edge |
| `current_ua` | the drive current of the line's own leaf schematic with the node held at half the supply: the starved path on the start line's rising edge, the freeze PMOS on both its falling edges (without the keeper), and the fast buffer's second PMOS and NMOS on the stop line |

The swing comes to a little more than the supply, since the node overshoots both rails by some tens of millivolts when its neighbours switch.

## Mismatch runs

One run a tile and a seed, with seeds 1 to 24 at tt_27C, on `benches/stage3_mismatch.sp`. The deck chains eleven copies of the tile into a 33-stage line and loads the kit's `tt_mm` section once. Its first point launches the start line alone and its second the stop line alone, each by `alter` of both pulse sources and a new `tran` that halts once the last node has crossed. Each point prints its rising arrivals at nodes 1 to 33.

Stage k runs from node k to node k + 1. We keep stages 1 to 31, away from the ideal input edge and the unloaded end. A line's stage sigma is the root of the mean, over those stages, of each stage's sample variance over the seeds. The `lsb` row takes the slow stage less the fast stage, seed by seed, and sets the two line sigmas added in quadrature beside it.

Every tile uses the same 24 seeds. Samples of two variants are therefore drawn alike where their netlists place devices alike, which makes the comparison of two variants less noisy than independent draws would. The accumulated sigma over many stages, which the INL yield needs, can be taken from the raw arrivals and is not in the table.

## Print step

We ran `tdc_stage3` at tt_27C and ss_125C with a print step of 5 ps and of 20 ps, and two mismatch seeds at tt (`bin/apart-time-sizer characterise --tiles tdc_stage3 --corners tt_27C,ss_125C --seeds 2 --step S`).

| corner | middle-stage rising delay | 5 ps | 20 ps |
| --- | --- | --- | --- |
| tt_27C | start line (ps) | 178.37 | 178.87 |
| tt_27C | stop line (ps) | 118.27 | 119.23 |
| ss_125C | start line (ps) | 231.46 | 231.97 |
| ss_125C | stop line (ps) | 145.15 | 146.00 |
| tt_27C | mismatch sigma of the start line, 2 seeds (ps) | 8.533 | 8.506 |
| tt_27C | mismatch sigma of the stop line, 2 seeds (ps) | 7.192 | 7.087 |
| tt_27C | CPU time of the delay run (s) | 1.9 | 0.9 |
| tt_27C | CPU time of the two mismatch runs (s) | 25.0 | 13.2 |

At 20 ps every delay of the two runs comes out 0.2 to 1.0 ps longer, at both edges and all three loads, the stop line's more than the start line's, so the LSB falls by about 0.5 ps. That is a third of the 1.5 ps within which the solver's prediction must hold, for half the CPU time. We keep 5 ps for every run of this step.

## Tables on the mirrored row

`runs/stage/` now holds every tile as drawn on the mirrored row with the boundary gate (stage cells note). It was written in four runs, in this order.

1. `bin/apart-time-sizer characterise --mismatch no --workers 6` on all 42 tiles that `layout/pairs` held then, and `bin/apart-time-sizer capacitance --corners` with all eleven corners.
2. `bin/apart-time-sizer characterise --tiles ... --workers 6` and `--workers 8` on the tiles that need a mismatch run (below), with their delays again, and `capacitance` on the tiles added by the later rounds and the new pair tiles.
3. The same on the two pair tiles of the sizing note.
4. The same on `tdc_stage3`, whose mismatch the tests of the default pair take.

Mismatch is the costly part, about 25 s a seed on this host and 24 seeds a tile. A variant whose reset loses the race against every partner cannot be chosen, whatever its sigma, so we ran the mismatch only for the variants that win the race with some partner in a first solve on the delay tables, for the sizing rounds' own variants, for the pair tiles and for `tdc_stage3`. The solver blocks a pair on sigma while either of its variants has no mismatch row and ranks it behind every measured pair (sizing note). The mismatch rows of the tap-gate runs were dropped rather than kept beside the new ones.

## Results before the boundary gate

All figures of this section come from the run `bin/apart-time-sizer characterise --workers 6` on the tiles with the tap gate, whose tables `runs/stage/` held until the run above replaced them.

- At tt the start line's rising delay runs from 128.2 ps (`freeze_buffer_2_footer_0p76`) to 208.2 ps (`freeze_buffer_1_long`), and the stop line's from 80.7 ps (`fast_buffer_3`) to 160.1 ps (`fast_buffer_1_matched`, all four devices at the long size). They agree within 0.3 ps with the free-running chains of the stage grid note.
- The start line's reset edge slows as fingers are added, from 203.6 ps at one finger to 247.4 ps at three, since the freeze PMOS stays one unit while `sm` grows. The reset bench will see it.
- Each femtofarad on `sm1` adds 14.3 ps at one finger and 6.4 ps at three. The drive current at half the supply predicts 9.2 ps for one finger through C V / (2 I), so the current during the edge is well below the DC figure and the fit must carry that factor.
- Over the corners the default pair's LSB runs from 42.4 ps at ff_n40C to 84.4 ps at ss_125C. The pair `freeze_buffer_2_footer_0p60` with `fast_buffer_1` gives 13.8 ps at tt and stays between 10.6 ps (ff_125C) and 17.7 ps (ss_125C), inside 6 to 30 ps. The long fast unit follows the corners differently from the minimum one and is fastest at fs_n40C.
- The long unit of the fast buffer halves the stop line's mismatch, from 6.63 to 2.90 ps at one finger, 3.23 to 1.51 ps at two and 2.37 to 1.15 ps at three. The long forward PMOS does not lower the start line's, which goes from 8.70 to 9.97 ps at one finger and from 4.99 to 5.34 ps at two. The start line's sigma falls with fingers instead, to 4.05 ps at three and to 4.81 ps for the widest footer at two. A longer footer leaves it at 4.4 to 4.5 ps, and a longer stack input NMOS brings it to 2.6 ps (0.63/0.20 and 0.63/0.225) and 3.1 ps (0.50/0.18).
- The isolation inverter of two fingers slows the stop line to 132.6 ps at tt and raises its sigma to 7.73 ps.

## The nearest pair with the boundary gate

The encoder's boundary gate took the tap gate's place in every tile, and its three inputs reach it on metal 3 runs across the row (stage-cell note). We characterised the nearest pair's tile again at every corner with `bin/apart-time-sizer characterise --tiles tdc_stage3_pair_2_long_footer_0p60_fast_1_long --workers 5 --output runs/pair`, and took its node capacitances at every corner with `capacitance` into the same folder. The other 32 tiles wait for the lean-stage issue, which characterises every tile, so `runs/stage` still holds the tiles with the tap gate and its input record no longer matches the sources. That record's test and the hand check of `f2` on `tdc_stage3` are listed as expected failures until then.

The middle stage's rising delays, before from `runs/stage` and now from `runs/pair`:

| corner | start line before (ps) | start line now (ps) | stop line before (ps) | stop line now (ps) | LSB before (ps) | LSB now (ps) |
| --- | --- | --- | --- | --- | --- | --- |
| tt_27C | 154.03 | 166.77 | 135.34 | 168.08 | 18.69 | -1.31 |
| tt_n40C | 153.62 | 167.02 | 134.33 | 168.83 | 19.29 | -1.81 |
| tt_125C | 152.21 | 164.04 | 135.32 | 165.83 | 16.89 | -1.79 |
| ss_n40C | 184.12 | 200.24 | 153.06 | 192.50 | 31.06 | 7.74 |
| ss_125C | 185.88 | 200.30 | 154.70 | 189.37 | 31.18 | 10.93 |
| ff_n40C | 128.78 | 139.87 | 117.62 | 147.61 | 11.16 | -7.74 |
| ff_125C | 126.55 | 136.36 | 118.47 | 145.46 | 8.08 | -9.10 |
| sf_n40C | 157.40 | 171.56 | 144.82 | 182.83 | 12.58 | -11.27 |
| sf_125C | 148.69 | 160.56 | 139.20 | 171.33 | 9.49 | -10.77 |
| fs_n40C | 154.33 | 167.22 | 127.48 | 159.18 | 26.85 | 8.04 |
| fs_125C | 158.87 | 170.86 | 133.40 | 162.68 | 25.47 | 8.18 |

- The stop line slows by 29 to 39 ps a stage. Its node `f2` grows from 8.15 to 11.40 fF at tt, of which the gate input is under 1 fF and the rest is the metal 3 run from the fast buffer's strap across the isolation inverter, the latch and the freeze buffer to the gate at the row's right end.
- The start line slows by 10 to 16 ps, with `s2` from 7.31 to 10.00 fF and `fb1` from 4.29 to 6.97 fF (against the same tile drawn without its boundary gates, `..._bare`).
- The pair's LSB is negative at tt and at six other corners, so this pair no longer converts. The schematic study of the encoder priced each wire within its row at 0.5 fF and found the LSB at 19.8 ps, and the drawn runs are four to six times that.
- The stage-LSB sigma at tt is 6.37 ps over 24 seeds (5.65 ps before), 6.54 ps by the two line sigmas in quadrature.

The gate's stop-line input therefore has to sit next to the fast buffer, or the pair has to be sized again with this load. Both belong to the lean-stage issue, which redraws the stage for the shortest line wires and characterises every tile.

### What the sizing step takes from here

The sizing note fits the delay model to these tables and picks a pair. Its review findings M4 to M7 hold what the tables showed on sigma, the model, line independence and energy.

## The reset with the stop held high

Stage k gets its footer back when `f<k>` falls, so the start line's reset must reach `s<k>` first. The solver will therefore hold the `reset` row of the start line at or under the stop line's `fall` row plus the LSB at every corner. The `fall` row of the start line is the reset without the keeper fight and does not serve.

### Timing of the held cycle

We set the three gaps of the held cycle from a run of every tile at every corner on the present drawings, `bin/apart-time-sizer characterise --mismatch no --workers 3 --output DIR`, with the tiles extracted beforehand by `signoff extract signoff/tdc.toml -j 3`. Each gap is set by a different tile, and the least spare over the three load steps is this.

| gap | slowest variant | spare at ss_n40C (ps) | least spare over the corners (ps) |
| --- | --- | --- | --- |
| start rise to stop rise, 0.9 ns | `freeze_buffer_1_long` | 159 | 98, at ss_125C |
| stop rise to start fall, 0.7 ns | `fast_buffer_1_matched` | 132 | 128, at ss_125C |
| start fall to stop fall, 2.8 ns | `freeze_buffer_4_long_footer_0p76_input_0p63_by_0p225` | 522 | 210, at sf_n40C |

The start line's reset is slowest at sf_n40C, not at ss_n40C. At tt the held reset is 1.65 to 1.76 times the free-running fall over the tiles, from 372.5 ps on `tdc_stage3` to 580.9 ps on the four-finger long-input variant.

The held cycle leaves the free-running rows alone. The nearest pair's tile, run again with `bin/apart-time-sizer characterise --tiles tdc_stage3_pair_2_long_footer_0p60_fast_1_long --workers 3 --mismatch no --output /tmp/race_pair`, gave every rise and fall row of `runs/pair` to the printed digit at all eleven corners.

### The nearest pair

The same run gives the race of the nearest pair's tile. Its rising delays are those of the table above.

| corner | start fall (ps) | stop fall (ps) | start reset (ps) | stop fall plus LSB (ps) | reset late by (ps) |
| --- | --- | --- | --- | --- | --- |
| tt_27C | 256.15 | 160.44 | 431.99 | 159.13 | 272.86 |
| tt_n40C | 258.91 | 156.44 | 474.94 | 154.63 | 320.31 |
| tt_125C | 253.07 | 164.97 | 400.93 | 163.18 | 237.75 |
| ss_n40C | 333.89 | 197.65 | 605.95 | 205.39 | 400.56 |
| ss_125C | 330.45 | 210.51 | 516.01 | 221.44 | 294.57 |
| ff_n40C | 200.87 | 127.80 | 364.51 | 120.06 | 244.45 |
| ff_125C | 198.75 | 134.35 | 315.22 | 125.25 | 189.97 |
| sf_n40C | 290.26 | 153.21 | 700.17 | 141.94 | 558.23 |
| sf_125C | 259.61 | 155.42 | 445.63 | 144.65 | 300.98 |
| fs_n40C | 248.72 | 165.83 | 406.69 | 173.87 | 232.82 |
| fs_125C | 257.52 | 179.23 | 388.27 | 187.41 | 200.86 |

- The keeper fight makes the reset 1.51 to 2.41 times the free-running fall, the most at sf_n40C.
- The reset loses the race at every corner, by 190 to 558 ps a stage, so the stop line's falling edge has to be slowed by about that much or the start line's reset sped up before any pair of this grid can pass the solver's bound.

## Checks

Each kind of figure in the tables is compared once with a second simulation or a hand calculation, in `tests/test_characterisation.py` and the tool's tcltest tests, which `make test` runs.

| figure | compared with | agreement |
| --- | --- | --- |
| rising delay at tt | the mean stage delay of the same tile's 24-seed chain, another deck | -0.51 to +0.15 % over the 33 tiles, against 1 % allowed |
| drive currents | one device of each kind at the same bias, `tests/test_characterisation.py` | within 2 % |
| node capacitance of `f2` | the budget note's hand figure from device sizes and wiring | inside its 30 % |
| mismatch sigmas | `checks/mismatch_check.py`, numpy on the raw arrivals | to the printed digit on all 33 tiles, against 2 % allowed |
| stage-LSB sigma | the two line sigmas in quadrature | 0.969 to 1.027 of the quadrature sum over the 33 tiles, 0.992 on `tdc_stage3` |
| a point stepped by `alter` | a fresh run of the same point, tcltest `characterise-3.1` | same to the printed digit |

The chain's mean lies more than 1 % from the falling delay of every tile but the three pair tiles, whose stop line falls 0.84 to 1.00 % from it. A swapped edge therefore fails the first row except on those tiles, a listed miss in `tests/test_characterisation.py`, and a swapped line or a factor of 2 fails every row. The quadrature rows say only that the two lines' samples are independent, as they must be when each line is launched alone and the lines share no device.

## What it leaves out

- Wire resistance. signoff extracts capacitance only.
- Mismatch at other corners, and more than 24 samples.
- Node capacitances at other corners than tt.
