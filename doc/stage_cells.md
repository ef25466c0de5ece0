# Stage cells

One stage of the freeze Vernier line is six leaf cells abutted in a row. From left to right they are the keeper pull-down, the freeze buffer, the regeneration latch, the isolation inverter, the fast buffer and the boundary gate. The middle three are drawn mirrored. The stop line enters the fast buffer and goes on to the isolation inverter and to the latch's TG, which sits at the latch's edge next to the isolation inverter. The freeze control `fz` runs from the isolation inverter through the TG to the footers of the freeze buffer. The latch's keeper sits at its other edge, so `sm` and the start line output reach it from the freeze buffer next door. The boundary gate stands at the right edge, next to the encoder. Stage i gives `hb<i> = NAND(s<i>, fb<i>, f<i+1>)` from its start-line input, its keeper node and its stop-line output. `fb<i>` is high only while `s<i+1>` is low, so `hb<i>` falls only in the stage where the thermometer ends, and only once the stop has left that stage. All three inputs are in the gate's own row, so the tiles still only abut.

The keeper is weak by a long always-on NMOS in series with its pull-down. That device is 1.5 or 2.0 um long and is the widest piece of the stage. Drawn inside the latch, it lay under `sm` and `fz` (and under `f` once the TG moved beside the freeze buffer). We therefore draw it as a leaf of its own at the left end, where no line net passes. Its one node, `weak`, reaches the latch on metal 4 over the `vss` rail.

## Families

Each family is one parametrised Magic Tcl script in `layout/leaf/`, and each variant is a cell of its own. `cells/variants.tcl` lists the variants with their sizes. `cells/write_cells.tcl` writes their schematics into `cells/` from the same table (`make cells`), and a test holds the committed schematics equal to what it writes. All devices are `sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8`. Sizes are W/L in um.

| family | variants | devices |
| --- | --- | --- |
| freeze buffer | `freeze_buffer_1`, `_2`, `_3` | freeze PMOS 0.42/0.15; 1, 2 or 3 stacks of an input NMOS 0.42/0.15 over a footer 0.42/0.15; forward inverter NMOS 0.42/0.15 and PMOS 0.84/0.15 |
| | `freeze_buffer_1_long`, `_2_long`, `_3_long` | the same with the longer-channel forward PMOS 1.26/0.225 |
| | `freeze_buffer_2_footer_0p50`, `_0p60`, `_0p68`, `_0p76` | two stacks with the footer widened to 0.50, 0.60, 0.68 or 0.76 um |
| | `freeze_buffer_2_long_footer_0p50` to `_0p76` | the same steps with the longer-channel forward PMOS |
| | `freeze_buffer_3_long_footer_0p76` | three stacks with the longer-channel forward PMOS and the footer at 0.76 um |
| | `freeze_buffer_3_long_footer_0p76_by_0p225`, `_by_0p30` | the same footer lengthened to 0.225 or 0.30 um |
| | `freeze_buffer_2_long_footer_0p76_by_0p30` | two stacks with the longer-channel forward PMOS and a footer of 0.76/0.30 |
| | `freeze_buffer_3_long_footer_0p76_input_0p63_by_0p225`, `_0p63_by_0p20`, `_0p50_by_0p18` | three stacks with the longer-channel forward PMOS, the footer at 0.76 um and an input NMOS of 0.63/0.225, 0.63/0.20 or 0.50/0.18 |
| | `freeze_buffer_4_long_footer_0p76_input_0p63_by_0p225` | four such stacks with the input NMOS at 0.63/0.225 |
| | `freeze_buffer_2_long_footer_0p60_pullup_0p84` | two stacks with the longer-channel forward PMOS, the footer at 0.60 um and a freeze PMOS of 0.84/0.15 |
| | `freeze_buffer_2_long_footer_0p50_pullup_1p26`, `_0p60_pullup_1p26`, `_0p76_pullup_1p26` | the same with the footer at 0.50, 0.60 or 0.76 um and a freeze PMOS of two fingers of 0.63/0.15 |
| | `freeze_buffer_3_long_footer_0p76_input_0p63_by_0p20_pullup_1p26` | `freeze_buffer_3_long_footer_0p76_input_0p63_by_0p20` with the freeze PMOS of two fingers of 0.63/0.15 |
| | `freeze_buffer_3_long_footer_0p68_input_0p63_by_0p20_pullup_1p26` and the same with `footer_0p60`, `footer_0p50` or `footer_0p42` | the same with its three footers at 0.68, 0.60, 0.50 or 0.42 um |
| | `freeze_buffer_3_long_shared_footer_0p76_input_0p63_by_0p20_pullup_1p26` | its three input NMOS on one stack node over a single footer of 0.76/0.15 |
| | `freeze_buffer_3_footer_0p42_input_0p63_by_0p20_pullup_1p26`, `freeze_buffer_3_shared_footer_0p76_input_0p63_by_0p20_pullup_1p26` | the 0.42 um footers or the shared footer under long inputs, with the minimum forward unit |
| fast buffer | `fast_buffer_1`, `_2`, `_3` | two inverters of 1, 2 or 3 fingers, each finger NMOS 0.42/0.15 and PMOS 0.84/0.15 |
| | `fast_buffer_1_long`, `_2_long`, `_3_long` | the same with the edge-carrying devices, first NMOS and second PMOS, at 0.63/0.225 and 1.26/0.225 |
| | `fast_buffer_1_matched` | one finger with all four devices at the long unit, each NMOS 0.63/0.225 and each PMOS 1.26/0.225 |
| | `fast_buffer_1_long_reset_0p42`, `_by_0p25`, `_by_0p30`, `_by_0p35` | `fast_buffer_1_long` with the first PMOS at 0.42/0.15 and the second NMOS at 0.42/0.15, 0.42/0.25, 0.42/0.30 or 0.42/0.35 |
| isolation inverter | `isolation_inverter_1`, `_2` | 1 or 2 fingers of NMOS 0.42/0.15 and PMOS 0.42/0.15, two fingers sharing their drain |
| regeneration latch | `regeneration_latch` | keeper PMOS 0.42/0.15, keeper NMOS 0.42/0.15 with its source on `weak`, TG NMOS and PMOS 0.42/0.15 |
| keeper pull-down | `keeper_pulldown_1`, `_2` | one NMOS 0.42/2.0 or 0.42/1.5 from `weak` to `vss`, gate tied to `vdd` |
| boundary gate | `nand3` | NAND3 of minimum devices, NMOS 0.42/0.15 and PMOS 0.42/0.15. `s<i>` drives the NMOS at the rail, `fb<i>` the middle one and `f<i+1>` the one next to the output, each with its own PMOS |

The longer-channel units are 1.5 times the minimum in W and L, and only the devices that carry the measured rising edge get them. The keeper is weak by its long pull-down, not by gate area on `s_out`, so the start line carries only minimum gates. The two keeper pull-downs are the latch's two keeper sizes. Their reset-fight margins against both forward units at the eleven corners are in the reset-fight note.

The footer steps change the footer alone, whose gate is on `fz` and whose drain lies inside the stack, so `s` and `sm` keep their load. A footer wider than 0.76 um would bring the n diffusion within 0.34 um of the well, so the row has no wider step. Where the footer is wider than the input device, the shared diffusion between them jogs, and the gap between the two gates grows from 0.30 to 0.34 um. The jog serves an input wider than its footer in the same way. The `vss` column beside such a footer keeps to the footer's width, since a column of the input's width came within 0.04 um of the footer poly above the footer's diffusion. Where the two widths differ by less than 0.08 um, the footer row rises until its pads clear the li of the columns beside them by 0.17 um. Neither rule moves anything in the earlier variants.

The footer is also stepped in length at its widest, which again leaves `s` and `sm` as they were. The input NMOS of a stack may be longer and wider than the minimum. Its gate is on `s_in`, so it adds load to the start line of the stage before, and its drain adds to `sm`. An input 0.76 um wide broke the li spacing and the poly contact spacing beside the footer pads, so the input stops at 0.63 um. The freeze PMOS keeps its size on the first input gate. The matched fast buffer has equal widths in both inverters, so its strips run straight.

### Reset race

The start line's falling edge has to beat the stop line's (review rows R21 and R25). Two sets of parameters serve that race, and both leave every earlier variant as it was, in its schematic and in its drawing.

- `pullup {W L}` sizes the freeze PMOS, which pulls `sm` up when the start line falls. Its default is 0.42/0.15. The strip of a single finger must clear the input row's poly by 0.075 um, so one finger is at most 1.20, 1.105 or 0.945 um wide over a footer of 0.50, 0.60 or 0.76 um, as the leaf build reports when it refuses a wider one. With `pullup_fingers 2` the width is split between two fingers on the input gates either side of an `sm` drain, which they share, so the 1.26 um variants take two fingers of 0.63 um and need at least two stacks.
- `first_p {W L}` and `second_n {W L}` set the fast buffer's first PMOS and second NMOS apart from its unit. These devices carry only the stop line's falling edge, so the reset edge slows while the measured rising edge keeps its devices. Where such a device is longer than the other half of its gate column, the two halves meet at the edge of the poly bar that joins the inverter's gates, so that no notch narrower than the poly spacing opens under or over the bar.

`tests/test_cells.py` draws the widest single finger over a 0.60 um footer and one 5 nm wider, which the build refuses.

### Footers on fz

The three-stack long-input buffer with the wide freeze PMOS keeps the start line's stage sigma low but runs fast, and its footers are gates on `fz`, which switches in every stage of a conversion. Two sets of variants take gate area off `fz`.

- The footer steps narrow all three footers from 0.76 um to 0.68, 0.60, 0.50 or 0.42 um. The weaker pull-down is meant to slow the start line as well.
- `footers 1` draws the inputs over one shared footer. The inputs alternate between `sm` and stack columns, and the footer stands at the right end beside the last stack column. The stack columns are contacted and joined on metal 1 at the height of the `sm` contacts, so an `sm` column between them rises to t2 on li. The drain of a freeze PMOS of two fingers stands on such a column and reaches the p strip on li too. The schematic has one `XNF` on the node `stack`, which the three `XNI` share.

By W times L in the schematics, the footers put 0.342 um² of gate on `fz` in a stage with three of 0.76 um, 0.189 um² with three of 0.42 um and 0.114 um² with the shared one. `tests/test_cells.py` counts Magic's DRC errors on footers of 0.42 and 0.50 um under a 0.63 um input, on footers 0.03 um narrower and 0.05 um wider than that input, which broke li spacing before the footer row rose, and on shared footers over two and three inputs.

## Ports

| leaf | ports, in schematic order |
| --- | --- |
| freeze buffer | `s_in fz sm s_out vdd vss` |
| fast buffer | `f_in f_out vdd vss` |
| isolation inverter | `f_in fz vdd vss` |
| `regeneration_latch` | `s_out f_in fz sm weak fb vdd vss` |
| keeper pull-down | `weak vdd vss` |
| boundary gate `nand3` | `a b c y vdd vss`, with `a = s<i>`, `b = fb<i>`, `c = f<i+1>` and `y = hb<i>` |
| `tdc_stage` | `s0 f0 s1 f1 hb0 vdd vss` |
| `tdc_stage3` and the tiles of `layout/pairs` | `s0 f0 s1 f1 s2 f2 s3 f3 hb0 hb1 hb2 vdd vss` |

## Row plan

Every leaf is 4.0 um tall, with `vss` at the bottom and `vdd` at the top on metal 1. The rails stop 70 nm short of the row edge, so rows stack unflipped with metal 1 spacing between the `vdd` rail of one row and the `vss` rail of the next. Each leaf carries its own substrate and well taps under the rails, and its n-well reaches 0.19 um past both side edges so that a leaf is clean on its own.

Signals between leaves run on four horizontal metal 2 tracks.

| track | centre (um) | nets |
| --- | --- | --- |
| t1 | 2.90 | `s_out` from the freeze buffer to the keeper, `f_out` between the drains of a fast buffer of two or three fingers, `hb` out of the boundary gate |
| t3 | 2.05 | `fz` from the isolation inverter through the TG to the footers |
| t2 | 1.50 | `sm` from the TG to the freeze buffer |
| t4 | 1.00 | `f_in` from the fast buffer to the isolation inverter and the TG, `s_in` inside the freeze buffer |

The line nets cross rows on metal 2 straps. The start line's strap sits 0.30 um inside the freeze buffer's own left edge, next to its input pad, which is the edge next to the latch once the leaf is mirrored. The stop line's strap sits on the fast buffer's last output drain, so that the output needs no run back across the leaf. The fast buffer records that position in its `strap` property, and the tiler reads it. Two metal 3 straps over the keeper pull-down join all `vdd` rails and all `vss` rails of a tile through via1 and via2.

The boundary gate's inputs cannot use the tracks, which are taken across the latch, the isolation inverter and the fast buffer, so each runs above them in its own row. The latch brings its keeper node up to an `fb` pad on metal 2 half way between t3 and t1, where no track passes, and keeps the pad's centre in its `port_fb` property. Each run leaves its source through a via, goes right at its own height and turns down or up on metal 3 to its pad column of the gate. The farthest source takes the gate's leftmost column and runs lowest, and the nearest takes its rightmost column and runs highest, so no run crosses another.

| input | source | layer | run height (um) |
| --- | --- | --- | --- |
| `a`, `s<i>` | start line's strap, below its via1 | metal 3 | 0.29 |
| `b`, `fb<i>` | latch's `fb` pad | metal 4 | 2.475 |
| `c`, `f<i+1>` | stop line's strap, above its via1 | metal 3 | 3.55 |

The runs are 0.30 um wide and their columns 0.33 um, the width of a via2's metal 3 pad. `f<i+1>` runs over the `vdd` rail and `s<i>` over the `vss` rail. The `fb<i>` run drops to metal 3 through a via3 that stands 0.125 um left of its column, so that the via's metal 3 pad keeps its spacing from the `f<i+1>` column. The only other metal 3 in a row is the pair of power straps over the keeper pull-down and the pads of the `weak` wire's vias.

The fast buffer's input track stops 0.14 um short of the leaf's left edge, so the tiler joins it to the isolation inverter's track with a 0.20 um piece of metal 2 on t4.

## Tiles

`layout/tile.tcl` runs in Magic. With no arguments it abuts the default leaves (`keeper_pulldown_1`, `fast_buffer_1`, `isolation_inverter_1`, `regeneration_latch`, `freeze_buffer_1` and `nand3`) into `tdc_stage` and places three such rows into `tdc_stage3`. With `TILE` set it builds that three-stage tile from the leaves that `layout/pairs` gives it. `make pairs` builds every tile in that file, and `make layout` builds the leaves, the default tiles and the pairs. Each tile of `layout/pairs` characterises one leaf variant, and all its other leaves are those of `tdc_stage3`. Slow-line variants meet `fast_buffer_1`, and fast-line variants meet `freeze_buffer_1`. The tiles under the file's solved pair candidates are the exception, since each holds a slow and a fast variant together. The tiler labels `s<i>`, `f<i>` and `hb<i>` in the top cell, draws the `weak` wire and the boundary gate's three runs of each row, and writes `.mag`, GDS and the tile schematic from the leaf order it places.

A `TILE` named after a tile of `layout/pairs` with `_bare` appended is that tile without its boundary gates and their runs, and without the `hb` ports. The Makefile's `BARE_TILES` draws one for the nearest pair, `tdc_stage3_pair_2_long_footer_0p60_fast_1_long_bare`, whose node capacitances the encoder run takes as the line without the encoder's loads, and one for the reset-race pair, `tdc_stage3_pair_2_long_footer_0p60_pullup_1p26_fast_1_long_reset_0p42_by_0p25_bare`.

## Results

The figures below come from one run of `signoff run signoff/tdc.toml` on the release before the long footers and longer input devices. DRC, LVS and extraction passed on all 48 cells then, and the run ended in SIGNOFF OPEN with only the specification rows of `signoff/pending` open. The added leaves and tiles were then taken through `signoff run signoff/tdc.toml --only drc,lvs,pex`, which passes on all 69 cells with the third pair tile, and their areas come from that run. The boundary gate and the tiles that hold it come from `signoff run signoff/tdc.toml --only drc,lvs,pex` on the release before the mirrored row, which passed on all 79 cells. The latch and the tiles were then redrawn for shorter line wiring (below), and their areas come from `signoff run signoff/tdc.toml --only drc,lvs,pex` on that change, which passed on all 75 cells of the list before the reset-race leaves. The reset-race leaves and tiles were drawn beside that change, and every cell's area comes from `signoff run signoff/tdc.toml --only drc,lvs,pex` on the merged release. The narrower and shared footers and the slower reset came last. With them `signoff run signoff/tdc.toml --only drc,lvs,pex` passes on all 105 cells, and their areas come from that run. The two minimum-forward buffers and the three pair tiles of the sizing note's later rounds take their areas from the sign-off of `.ci/run` on a fresh clone, where DRC, LVS and extraction passed on all 115 cells.

| cell | area (um²) |
| --- | --- |
| `freeze_buffer_1`, `_2`, `_3` | 13.28, 16.84, 20.72 |
| `freeze_buffer_2_footer_*` | 17.16 |
| `freeze_buffer_3_long_footer_0p76` | 21.50 |
| `freeze_buffer_3_long_footer_0p76_by_0p225`, `_by_0p30` | 22.40, 23.30 |
| `freeze_buffer_2_long_footer_0p76_by_0p30` | 18.66 |
| `freeze_buffer_3_long_footer_0p76_input_0p50_by_0p18`, `_0p63_by_0p20`, `_0p63_by_0p225` | 21.86, 22.10, 22.40 |
| `freeze_buffer_4_long_footer_0p76_input_0p63_by_0p225` | 26.42 |
| `freeze_buffer_2_long_footer_*_pullup_*` | 17.46 |
| `freeze_buffer_3_long_footer_*_input_0p63_by_0p20_pullup_1p26` | 22.10 |
| `freeze_buffer_3_long_shared_footer_0p76_input_0p63_by_0p20_pullup_1p26` | 17.98 |
| `freeze_buffer_3_footer_0p42_input_0p63_by_0p20_pullup_1p26`, `freeze_buffer_3_shared_footer_0p76_input_0p63_by_0p20_pullup_1p26` (minimum forward unit) | 21.80, 17.68 |
| `fast_buffer_1`, `_2`, `_3` | 9.06, 12.58, 16.10 |
| `fast_buffer_1_long`, `_2_long`, `_3_long` | 9.98, 14.10, 18.22 |
| `fast_buffer_1_matched` | 9.66 |
| `fast_buffer_1_long_reset_0p42`, `_by_0p25`, `_by_0p30`, `_by_0p35` | 9.98, 10.08, 10.28, 10.48 |
| `isolation_inverter_1`, `_2` | 7.32, 9.08 |
| `regeneration_latch` | 9.08 |
| `keeper_pulldown_1`, `_2` | 14.72, 12.72 |
| `nand3` | 9.38 |
| `tdc_stage` | 55.24 |
| `tdc_stage3` | 165.72 |
| `tdc_stage3_pair_input_0p50_by_0p18_fast_1_long`, `tdc_stage3_pair_input_0p63_by_0p20_fast_1_long`, `tdc_stage3_pair_2_long_footer_0p60_fast_1_long` | 194.22, 194.94, 181.02 |
| `tdc_stage3_pair_2_long_footer_0p60_pullup_1p26_fast_1_long_reset_0p42_by_0p25` and its bare twin | 181.32, 157.74 |
| `tdc_stage3_freeze_buffer_3_long_footer_*_input_0p63_by_0p20_pullup_1p26` | 192.18 |
| `tdc_stage3_freeze_buffer_3_long_shared_footer_0p76_input_0p63_by_0p20_pullup_1p26` | 179.82 |
| `tdc_stage3_freeze_buffer_3_footer_0p42_input_0p63_by_0p20_pullup_1p26`, `tdc_stage3_freeze_buffer_3_shared_footer_0p76_input_0p63_by_0p20_pullup_1p26` | 191.28, 178.92 |
| `tdc_stage3_pair_3_shared_footer_0p76_input_0p63_by_0p20_pullup_1p26_fast_1_long_reset_0p42` and its bare twin | 181.68, 158.10 |
| `tdc_stage3_pair_3_shared_footer_0p76_input_0p63_by_0p20_pullup_1p26_fast_1_long_reset_0p42_by_0p25` and its bare twin | 181.98, 158.40 |
| `tdc_stage3_pair_3_long_footer_0p60_input_0p63_by_0p20_pullup_1p26_fast_1_long_reset_0p42_by_0p35` and its bare twin | 196.44, 172.86 |
| `tdc_stage3_fast_buffer_1_long_reset_0p42_by_0p30` | 169.38 |

Signoff measures the area over all drawn layers, so the n-well overhang at the ends is included. The longer forward PMOS adds 0.30 um² to a freeze buffer. By the sum of its leaves, the largest stage the grid allows (four long-input stacks with the long forward unit beside a three-finger long fast buffer) comes to about 80 um² with the boundary gate, inside the 90 um² a stage of the area plan.

### Boundary gate

The boundary gate took the tap gate's place in every tile, and the stage is 0.215 um narrower. Its three runs add wiring to the line nodes. The table sums every capacitor of `signoff extract signoff/tdc.toml tdc_stage3` that touches each node of the middle stage, with `wiring_capacitance` of `checks/stage_budget.py`, on the tap gate's release (commit 1062cb0) and on this one.

| node | tap gate (fF) | boundary gate (fF) |
| --- | --- | --- |
| `s1` | 3.56 | 4.45 |
| `f2` | 3.32 | 5.65 |
| keeper node, `xlatch1_fb` then `fb1` | 0.75 | 2.49 |
| `sm1` | 2.60 | 2.72 |
| `fz1` | 2.20 | 2.34 |
| gate output, `qb1` then `hb1` | 0.62 | 0.91 |

- `f2` gains the most, since its run crosses the isolation inverter, the latch and the freeze buffer. Of its 2.33 fF, 0.57 fF is coupling to `fb1`, whose run lies 1.075 um below it from the latch to the gate.
- The keeper node was inside the latch and is now the tile net `fb1`, which the node bench, the energy check and the solver read under that name.

### Wiring of the middle stage

We compare the middle stage of `tdc_stage3` before and after the redraw. Both columns are the wiring figures of `python3 checks/stage_budget.py`, which sums every capacitor of `signoff extract signoff/tdc.toml tdc_stage3` that touches the node. The first column is that run on the first cells (commit cf34495). The second is the same run on the redrawn cells. The default leaves have the same device sizes in both.

| node | before (fF) | after (fF) | change |
| --- | --- | --- | --- |
| `s2` | 3.76 | 3.50 | -7 % |
| `sm1` | 2.71 | 2.59 | -4 % |
| `f2` | 3.32 | 3.32 | 0 |
| `xfast1_fm` | 1.08 | 1.07 | -1 % |
| `fz1` | 2.58 | 2.20 | -15 % |
| `qb1` | 0.51 | 0.51 | 0 |

- `fz` gains the most, since it no longer crosses the long keeper device on its way to the footers.
- `s2` and `sm1` lose the run over the long device. `sm1` keeps 0.66 fF of coupling to `fz1`, where the two run side by side on t2 and t3 across the keeper and the stacks.
- `f2` is unchanged. The stop line's strap at the last drain saves the output's run back across the fast buffer, and the `weak` wire that crosses the fast buffer takes about as much back in coupling (0.09 fF).
- The `weak` node itself carries 1.68 fF of wiring. It only slows the keeper's pull-down, which is weak by design.

Two other floorplans were drawn on the way. We rebuilt each at its commit and summed the wiring of `signoff extract` on its `tdc_stage3` in the same way.

| floorplan | commit | `s2` | `sm1` | `f2` | `fz1` |
| --- | --- | --- | --- | --- | --- |
| long device in the latch, TG beside the freeze buffer | e6e67a6 | 3.85 | 2.37 | 4.10 | 2.55 |
| keeper pull-down at the left end, `weak` on metal 4 over the `vdd` rail | 35063d9 | 3.58 | 2.58 | 3.49 | 2.23 |

The first cut `sm` most but sent `f` across the whole latch. In the second, the stop line's strap still ran back across the fast buffer.

### Line wiring

Wiring is about 38 % of the switched capacitance of the lines. The stop line's nodes `f`, `fz` and `fm` switch in all 32 stages of a conversion and the start line's `s`, `sm` and `fb` in 16 on average, so a femtofarad on a stop-line node costs twice one on a start-line node. The row was redrawn for the stop line first.

- The freeze buffer, the latch and the isolation inverter are drawn mirrored, so that the fast buffer stands next to the boundary gate. The `f<i+1>` run to the gate shrinks from 9.8 to 1.9 um of metal 3, and it no longer passes over the isolation inverter, the latch and the freeze buffer. The `s<i>` run grows from 4.0 to 6.1 um, at half the weight.
- The `weak` wire now crosses the freeze buffer instead of the fast buffer and the isolation inverter.
- The latch's keeper input pad stands on the keeper gate, level with the `fb` pad, instead of 0.77 um to its right. The latch narrows from 2.45 to 1.89 um, which shortens `fz`, `sm` and `s_out` where they cross it and takes most of the poly off `s_out`.
- `fb<i>` runs to the gate on metal 4. On metal 3 it coupled to the `f<i+1>` run above it and the `s<i>` run below it. On metal 4 it couples to the `fb` runs of the rows next to it instead, so this step gains little.

The table gives the wiring of the middle stage's six line nodes in the nearest pair's tile and in its `_bare` twin, before the change (commit ca5be74) and after it. Each figure sums every capacitor that touches the node in `signoff extract signoff/tdc.toml tdc_stage3_pair_2_long_footer_0p60_fast_1_long tdc_stage3_pair_2_long_footer_0p60_fast_1_long_bare`, with `wiring_capacitance` of `checks/stage_budget.py`. The changes are taken before rounding. The last row is the C V² of a conversion from this wiring alone, 32 times the stop-line nodes and 16 times the start-line nodes at 1.8 V.

| node | tile before (fF) | tile after (fF) | change (fF) | bare before (fF) | bare after (fF) | change (fF) |
| --- | --- | --- | --- | --- | --- | --- |
| `f2` | 5.85 | 4.62 | -1.23 | 3.33 | 3.03 | -0.30 |
| `fz1` | 2.86 | 2.66 | -0.20 | 2.70 | 2.59 | -0.10 |
| `xfast1_fm` | 1.02 | 1.04 | +0.02 | 1.01 | 0.98 | -0.03 |
| `s2` | 5.05 | 5.06 | +0.02 | 3.26 | 3.28 | +0.01 |
| `sm1` | 2.81 | 2.66 | -0.16 | 2.67 | 2.62 | -0.05 |
| `fb1` | 2.70 | 2.41 | -0.29 | 0.83 | 0.88 | +0.05 |
| wiring C V² of a conversion (fJ) | 1555 | 1387 | -168 | 1080 | 1036 | -44 |

- Most of the gain is in the boundary gate's runs, which the tile has and the bare twin lacks. They added 475 fJ a conversion before and add 351 fJ now.
- In the bare tile nearly all the wiring lies inside the leaves, and the fast buffer, the isolation inverter and the freeze buffer are unchanged. `fz` and `sm` still couple by 0.76 fF where t3 and t2 run side by side, mostly across the freeze buffer.
- `fb1` of the bare tile gains 0.05 fF, since the keeper input pad now stands beside the `fb` pad. `s2` couples 0.08 fF more to `weak`, whose via in the narrower latch stands 0.56 um nearer the start line's strap, and loses about as much elsewhere.
