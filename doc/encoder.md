# Encoder

The encoder `tdc_encoder` turns the one-hot boundary lines of the 32-stage line into `code[5:0]`, 0 to 32. Every stage i carries a boundary gate `hb<i> = NAND(s<i>, fb<i>, f<i+1>)` in its own row, so `hb<k>` falls only when the thermometer ends at stage k and the stop has passed it. Code 32 has no stage gate, and the encoder's end gate makes `hb32 = NAND(s32, done)` from the start line's last output and `done`, the stop line's node after the line. `hb0` stands for code 0 and the encoder does not take it.

At most one line falls in a conversion, so each code bit is a static OR of the lines whose code has that bit set, and only the paths of the set bits switch. No enable net spans the column.

## Choice of the gate

We compared the candidate boundary gates at tt before drawing one, with `bin/apart-time-sizer boundary --workers 6 --step 10p --offset 2.0`, which wrote `runs/boundary.md`. The line is a chain of eleven extracted tiles of the nearest pair as they stood with the tap gate, since the schematic line with the stage's extracted wiring added ran at 123.5 and 120.2 ps a stage, an LSB of 3.4 ps against 18.6 ps extracted. The gates and code trees are schematics on a supply of their own. Each wire is a capacitor of 0.5 fF within its own row, from the extracted `qb1` of `tdc_stage3`, and 1.0 fF more for each row it crosses, from the 33 fF of the tap gates' `en` strap over 32 rows. The added line loads are the line supply's energy against the bare chain at the same code, and the share is those loads plus the gates' own supply.

| candidate | gate | LSB (ps) | share (pJ) | gates and trees (pJ) | line loads (pJ) | valid after done (ps) |
| --- | --- | --- | --- | --- | --- | --- |
| a0 | `NOR(fb<k-1>, s<k+1>, fz<k>)` | 32.74 | 0.640 | 0.155 | 0.485 | 746 |
| a1 | `NOR(fb<k-1>, s<k+1>, fz<k+1>)` | 32.84 | 1.039 | 0.160 | 0.879 | 750 |
| b0 | `NAND(s<k>, fb<k>, f<k>)` | 19.80 | 0.563 | 0.212 | 0.352 | 586 |
| b1 | `NAND(s<k>, fb<k>, f<k+1>)` | 19.79 | 0.560 | 0.203 | 0.357 | 706 |
| gated-tap tree | the first encoder | 18.56 | 0.650 | 0.283 | 0.368 | 809 |

Every candidate read every code right, and none raised a boundary line beyond the one of its code in this run. An earlier run of the same command with the input delays 2.8 LSB later, whose report was never written because its bare line missed a code, saw three such glitches on b0 and none on b1. The gated-tap tree's low bits rose and fell back 12 times.

- The NOR form puts two inputs on the start line, one of them a wire from the row below, and slows the start stage by 14 ps while the stop line keeps its speed. The LSB nearly doubles, and its line loads cost the most. At g = 1 the `fz` wire from the row above and a second end stage add 0.4 pJ.
- The NAND form loads both lines alike and keeps the LSB. b0 and b1 cost the same within 0.003 pJ. At g = 1 the stop input is the stage's own output `f<k+1>`, so every input is still in the gate's own row, and each gate opens one stop stage later, after its stage's feedback has settled.

We draw b1, `hb<k> = NAND(s<k>, fb<k>, f<k+1>)` with g = 1. Its top gate takes `f33`, the output of the stage after the line that gives stage 32 its load, and that stage's fast buffer, about 0.05 pJ by C V² of its `fm` and `f`, is not in the shares of this note.

The drawn gate costs more than the study's estimate. Its inputs reach it on metal 3 runs across the row, and the run from the fast buffer to the gate at the row's right end adds 2.3 fF to `f<k+1>` against the study's 0.5 fF. The pair's stop stage slows from 135 to 168 ps at tt and its LSB turns negative (characterisation note).

## Regeneration time

A stage that the stop freezes at its decision point regenerates slowly through its latch, and the code is valid only once it has. `bin/apart-time-sizer regeneration --workers 3` (`make regeneration`) bisects the input delay on the extracted pair tile at every corner until the bracket around the middle stage's decision is no wider than LSB/64, and times each side from `f1` rising to `s2` within 10 % of its final rail. `runs/regeneration.md` holds the table.

| corner | low side (ps) | high side (ps) | worst (ps) |
| --- | --- | --- | --- |
| tt_27C | 1373.7 | 1106.8 | 1373.7 |
| tt_n40C | 1646.1 | 1555.9 | 1646.1 |
| tt_125C | 1247.1 | 908.8 | 1247.1 |
| ss_n40C | 2954.8 | 3601.3 | 3601.3 |
| ss_125C | 1394.0 | 1201.8 | 1394.0 |
| ff_n40C | 1285.5 | 1011.1 | 1285.5 |
| ff_125C | 853.3 | 863.6 | 863.6 |
| sf_n40C | 1470.9 | 1439.1 | 1470.9 |
| sf_125C | 939.5 | 1282.8 | 1282.8 |
| fs_n40C | 1834.7 | 1214.3 | 1834.7 |
| fs_125C | 1243.7 | 811.5 | 1243.7 |

The longest is 3.6 ns at ss_n40C. The boundary gate's input and run on `fb` slow the latch, and on the tile with the tap gate the same command gave 0.66 to 2.12 ns, the longest also at ss_n40C. A side's time grows as its input delay nears the decision point, which the bracket leaves anywhere inside it, so we take the larger side. An input nearer its transition than the bracket takes longer still, and until the frozen stage resolves neither neighbouring boundary line falls, so the code reads 0.

- The print step is 0.1 ps. On the tile with the tap gate at tt, steps of 1 and 0.5 ps agreed with each other but lay 20 to 25 ps from 0.05 ps, and 0.1 ps came within 1.5 ps of it at half the CPU time.
- On that tile at tt, each side's input delay run once more as a plain transient at 0.05 ps, read by hand from its printed `meas` lines, gave 907.3 and 921.9 ps against the command's 905.8 and 923.0 ps.

The regeneration, not the encoder, sets when a code near a transition is valid. At code 31 the boundary stage's `f31` rises two stop stages before `done`, so at ss_n40C its stage settles about 3.3 ns after `done`, against the encoder's 0.75 ns there. W min and the `codes` bench's read time take the later of the two.

## Codes and energy

`make encoder` runs `bin/apart-time-sizer encoder --workers N` on the extracted `tdc_encoder` behind 32 extracted `nand3` boundary gates at every corner, and writes `runs/encoder.md`, `runs/encoder.csv` and `runs/encoder_share.csv`.

- The line's nodes are sources with the solved pair's stage delays at each corner from `build/sizes.tcl`.
- At code k the stop reaches `f<k>` 2 LSB after the start reached `s<k>`. On the chain of the study at tt, `f16` rose 39.3 ps after `s16` at code 16. Each `fb` falls 0.34 of a slow stage after the `s` that follows it, as `fb1` fell 52 ps after `s2` on the extracted pair tile at tt.
- The share is the cell's and gates' own energy over the 33 codes plus the loads their inputs add to the line. The loads come from the node capacitances of the pair tile and of the same tile drawn without its boundary gates (`..._bare`), at every corner, for 33 stop-line `f` nodes and 16 start-line `s` and `fb` nodes a conversion.

| corner | cell and gates (pJ) | line loads (pJ) | share (pJ) | valid after done (ps) |
| --- | --- | --- | --- | --- |
| tt_27C | 0.237 | 0.511 | 0.748 | 543.1 |
| tt_n40C | 0.229 | 0.512 | 0.741 | 533.4 |
| tt_125C | 0.249 | 0.512 | 0.761 | 549.9 |
| ss_n40C | 0.228 | 0.511 | 0.740 | 726.6 |
| ss_125C | 0.247 | 0.509 | 0.757 | 769.4 |
| ff_n40C | 0.230 | 0.513 | 0.744 | 397.8 |
| ff_125C | 0.251 | 0.516 | 0.767 | 410.6 |
| sf_n40C | 0.225 | 0.512 | 0.737 | 553.7 |
| sf_125C | 0.246 | 0.510 | 0.756 | 526.1 |
| fs_n40C | 0.230 | 0.513 | 0.743 | 560.2 |
| fs_125C | 0.252 | 0.517 | 0.769 | 604.1 |

All 33 codes read right at all eleven corners, and no code bit rose or fell more than once in a cycle. At sf_n40C and sf_125C one boundary line fell beyond the one of its code, a glitch that left every code right. The share is 0.74 to 0.77 pJ against 0.30 pJ, the most at fs_125C. It is a listed miss in `tests/test_encoder.py` and stays in the energy row of `signoff/pending`.

These figures come from `make encoder WORKERS=8` on the mirrored row (stage cells note), with the line's delays and loads of the pair that `build/sizes.tcl` named then, `freeze_buffer_3_shared_footer_0p76_input_0p63_by_0p20_pullup_1p26` with `fast_buffer_1_long_reset_0p42_by_0p25` (pair A of the sizing note). The row's redraw brought the gates' added capacitance on `f` from 3.25 to 2.32 fF and on `fb` from 2.68 to 2.36 fF at tt, and the share down from 0.85 to 0.88 pJ on the row before it.

The gates add 2.69 fF to `s`, 2.68 fF to `fb` and 3.25 fF to `f` at tt. The stop line's 33 nodes take 0.35 pJ of the 0.63 pJ of loads, and the metal 3 runs are most of each node's figure (stage-cell note). The cell and gates alone take 0.23 to 0.25 pJ.

### Checks of the figures

- C V². A separate run of code 21 at tt probes every net of the encoder and the gates and sums the nets that toggle once each way. Its 58 such nets carry 85.7 fF, and C V² of 277.8 fJ stands against the 258.6 fJ measured at that code, a ratio of 0.931 inside the 20 % we allow. The stack nodes of gates 22 to 31, above the boundary, do not cross half the supply once each way and are left out.
- Line loads against a chain. `bin/apart-time-sizer energy --workers 1 --output build/energy/pair.md` and `bin/apart-time-sizer energy --bare yes --workers 1 --output build/energy/bare.md` run whole cycles of each line on chains of eleven pair tiles with and without boundary gates at tt.

| line | chain with gates (fJ a stage) | chain without (fJ a stage) | difference (fJ) | C V² of the added loads (fJ) | ratio |
| --- | --- | --- | --- | --- | --- |
| start | 73.58 | 54.32 | 19.26 | 17.40 | 1.107 |
| stop | 76.68 | 64.57 | 12.11 | 10.54 | 1.149 |

Over a conversion the chains give 0.696 pJ of added loads against 0.616 pJ by C V² with the same stage counts, 13 % more and within the 20 % we allow. The chain counts the slower edges' short-circuit current too.

## Structure

- Each of bits 0 to 4 takes the 16 codes from 1 to 31 that have the bit set, four at a time in code order. Each group of four is a NAND4 of its lines, high when one of them falls, and stands in the row nearest the mean of its four codes.
- Each bit's four group nets meet in a NOR4, and an inverter drives the code bit.
- `code5` is the inverter of `hb32`.

| bit | group rows | NOR4 row |
| --- | --- | --- |
| 0 | 4, 12, 20, 28 | 16 |
| 1 | 5, 13, 21, 29 | 19 |
| 2 | 6, 14, 22, 30 | 15 |
| 3 | 10, 14, 26, 30 | 24 |
| 4 | 18, 22, 26, 30 | 25 |

Rows 14, 22, 26 and 30 hold two or three groups of the same four lines, which abut and share each pad's track. Each NOR4 stands between its second and third group, which gives the shortest group nets a bit can have. `cells/encoder.tcl` holds the groups and the order in which each gate takes its inputs, `cells/write_cells.tcl` writes the schematic from it, and `layout/encoder.tcl` places and wires the leaves from the same procedures. The cell has 216 devices, all minimum.

## Leaves

Every gate is a leaf of its own, clean in DRC, LVS and extraction on its own. All devices are NMOS 0.42/0.15 and PMOS 0.42/0.15.

| leaf | function | script | width (um) | area (um²) |
| --- | --- | --- | --- | --- |
| `nand4` | a group, `y = NAND(a, b, c, d)` | `layout/leaf/logic_gate.tcl` | 2.57 | 11.80 |
| `nor4` | a bit, `y = NOR(a, b, c, d)` | `layout/leaf/logic_gate.tcl` | 2.57 | 11.80 |
| `code_inverter` | `y = NOT a`, a code bit | `layout/leaf/inverter.tcl` | 1.45 | 7.32 |
| `end_gate` | `hb = NAND(s_out, done)` | `layout/leaf/nand.tcl` | 2.18 | 10.24 |
| `nand3` | the boundary gate of a stage, drawn for the stage tile | `layout/leaf/logic_gate.tcl` | 1.965 | 9.38 |

The code inverter takes `a` on t1 at its left edge, where a gate's output leaves, and gives `y` on t2 at its right edge. The end gate has `done` next to its output, so `s32` sees the load of an inverter, and `hb` leaves on t2.

The logic gates stand left to right in input order from the rail contact, so `a` drives the series device at the rail and the last input the one at the output. The series strip has contacts at its two ends only. The parallel strip has one in every gap, alternately rail and output, and its outputs meet on metal 1 along the strip. That line turns beyond the last contact to the series output and to the output via.

Every input lands on a metal 2 pad, and each pad of a gate has a row of its own. The pads stand in columns 0.64 um apart, the outer ones 0.325 um inside the edges. The output leaves on t1 at the right edge. Each pin's centre is kept as a cell property `port_a`, `port_b` and so on, in um from the cell's lower left corner. Magic reads a property named `c` as one of its own options, which is why the names carry the prefix.

| pin | `nand3` | `nand4` | `nor4` |
| --- | --- | --- | --- |
| `a` | 0.345, 1.000 | 0.325, 1.000 | 0.325, 2.900 |
| `b` | 0.985, 2.050 | 0.965, 2.050 | 0.965, 2.050 |
| `c` | 1.625, 1.500 | 1.605, 1.500 | 1.605, 1.500 |
| `d` | | 2.245, 2.475 | 2.245, 2.475 |
| `y` | 1.815, 2.900 | 2.420, 2.900 | 2.420, 2.900 |

## Floorplan

The cell is a column of 32 rows of 4.0 um that stands against the line's column, row k beside stage k. It is 9.00 um wide and 128 um tall, 1152 um² by signoff's measure.

- `hb<k>` enters at the left edge in row k on metal 2 track t1, where the stage's boundary gate leaves it. It runs on t1 to its own metal 3 column, and that column runs to the rows of its groups. In each such row a via and a metal 2 jog along the pad's own row reach the pad.
- A group net leaves its gate on t1 to its column and runs on metal 3, or on metal 4 where the metal 3 column is taken, to its NOR's row, where a jog reaches the pad.
- Columns stand 0.64 um apart from x = 1.50 um, clear of the two metal 3 power straps at the left edge. Each row's gates sit right of the column of the row's own line and left of the columns of their outputs.

Every line and group net is paid for whenever its code occurs. We searched the row positions of the gates, the order of their pads and the columns of every net for the narrowest cell first and then for the least wire, each group net weighted four times a line since it switches at four codes. The result stands as tables in `layout/encoder.tcl` and `cells/encoder.tcl`, and DRC and LVS check what they give.

## Ports

| port | direction | place |
| --- | --- | --- |
| `hb1` to `hb31` | in | metal 2 at the left edge, row k, track t1 (y = 4.0k + 2.90 um) |
| `s32`, `done` | in | metal 3 at the top edge, x = 5.34 and 6.62 um |
| `code0` to `code5` | out | metal 2 at the right edge on t2 of rows 16, 19, 15, 24, 25 and 31 |
| `vdd`, `vss` | supply | metal 3 straps at the left edge, x = 0.22 and 0.86 um |

## Wiring

`signoff run signoff/tdc.toml --only drc,lvs,pex` passes on the cell and on every leaf. The table sums every capacitor of `signoff extract signoff/tdc.toml tdc_encoder` that touches the net, as `checks/stage_budget.py` does for the stage's nodes. It is wiring only, without the gate inputs.

| net | what it spans | wiring (fF) |
| --- | --- | --- |
| `hb16` | least of the lines, one group two rows up | 2.39 |
| `hb1` | one group three rows up | 3.08 |
| `hb31` | three rows down to five groups | 7.86 |
| `hb23` | most of the lines, a column at x = 6.62 um | 8.07 |
| `group2_1` | least of the group nets, row 14 to row 15 | 3.06 |
| `group0_0` | row 4 to row 16 | 9.28 |
| `group3_0` | most of the group nets, row 10 to row 24 | 13.44 |
| `code0_low` | NOR4 to its inverter | 1.83 |

The 31 lines carry 153.4 fF of wiring in all and the 20 group nets 151.1 fF. Averaged over the 33 codes, a conversion moves 23.0 fF of line and group wiring, about 74 fJ at 1.8 V. The whole cell carries 275 fF of wiring by signoff's `tdc_encoder.wiring_fF`.

## Switch-level check

`python3 checks/encoder_logic.py` evaluates the committed schematics of 32 boundary gates (`nand3`, instance `xboundary<i>` with `a = s<i>`, `b = fb<i>`, `c = f<i+1>`, `y = hb<i>`) and `tdc_encoder` on every thermometer code from 0 to 32, with every `f` and `done` high, and reads the code. It then reads every code again with every `f` and `done` low, the stop not arrived, and each must give 0. A clean run prints `33 of 33 codes right`. The check runs in `make test`, and the sign-off fault `encoder_swapped_bits` plants a swap of `code2` and `code3` in a copy of the schematic, which the check catches as code 4 read as 8 and code 8 read as 4.

## Open items

- The share. The encoder takes 0.74 to 0.77 pJ a conversion against 0.30 pJ, 0.51 to 0.52 pJ of it in the loads the gates and their runs add to the line, even with the gate next to the fast buffer on the mirrored row.
- Identical groups. Rows 14, 22, 26 and 30 hold groups of the same four lines, so one gate per row with its output taken to two or three NORs would save five NAND4s and one or two gate inputs on each of those lines. We kept one gate per group, as the structure was simulated.
- The equal loads of every `s`, `fb` and `f` on the extracted line, the valid window with the encoder delay in the datasheet's W min, and the `codes` and `density` benches on the core wait for the core.
