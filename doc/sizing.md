# Stage sizing

The converter's stage pairs one start-line variant of the freeze buffer with one stop-line variant of the fast buffer. Its LSB is the difference of their rising delays. This note covers the tool's second and third steps, `apart-time-sizer fit` and `apart-time-sizer solve`, the pair they chose, and the two runs that check the prediction on the chosen pair.

## Delay model

The model is t = t0 + C V / (2 I) for the middle stage of a variant's three-stage tile, one fit for each tile, line and edge at each corner. C is the node's own capacitance from the characterisation (`sm1` on the start line, `f2` on the stop line) plus the extra load of the point, and V is the node's swing in that point. Taken with C V as the variable, the model is linear in t0 and 1 / (2 I), and `math::linearalgebra::leastSquaresSVD` of tcllib fits the three load steps. The fit writes `runs/stage/model.json` with both coefficients, the DC current of the tables beside the fitted one, the delay the model gives with no extra load and the residual of every point.

The start line has a third edge, its reset with the stop held high (characterisation note), and the fit takes it like the other two. On the run of every tile at every corner of that note, `bin/apart-time-sizer fit --input DIR` left a worst residual of 0.061 % on the reset against 0.117 % on the rising edges. A table written before the held cycle has no reset rows and is fitted without them, but once a table has one, every start line in it must have its reset.

A worst residual above 3 % of the delay stops the fit with an error that names the tile, line and edge. One t0 for all variants of a line leaves up to 10.6 % (finding M5 of the review table), so every variant keeps its own t0 and I.

## Solver

`solve` reads the model, the mismatch table, the node table, the loads that the encoder's boundary gates add to the lines (`runs/encoder_share.csv`, from `apart-time-sizer encoder`), the measured energy ratio of a chain (`runs/energy_ratio.csv`, from `apart-time-sizer energy`) and the locked limits. The options `--nodes`, `--share` and `--ratio` name other tables. Each slow variant comes from its own tile, whose stop line is `fast_buffer_1`, and each fast variant from the tile whose start line is `freeze_buffer_1`. Pairs keep the default isolation inverter and keeper pull-down. For every pair it predicts the following.

| figure | how |
| --- | --- |
| LSB at every corner | the slow variant's rising delay less the fast variant's, both from the model with no extra load |
| worst LSB corner | the corner whose LSB lies furthest outside 6 to 30 ps, or nearest to its edge when all lie inside |
| race margin at every corner | the fast variant's falling stage plus the LSB, less the slow variant's reset, which is its falling start stage measured with the stop high, all from the model with no extra load |
| worst race corner | the corner of the smallest margin |
| energy per conversion at every corner | ratio × V² × (32 C_stop + 16 C_start), with that corner's node capacitances, each less the load of its boundary-gate input, and that corner's measured-to-C V² ratio of the chain's whole conversions |
| worst-energy corner | the corner of the largest energy |
| stage-LSB sigma | the slow variant's and the fast variant's sigmas of the mismatch table, added in quadrature, and divided by the LSB at tt |

One procedure picks all three worst corners, with the negative margin as the race's violation and the excess over the bound as the energy's. The race margin must hold at every corner, because stage k gets its footer back when `f<k>` falls, and a start line that resets more slowly than that lets the frozen stage run on (rows R21 and R25 of the review table).

Each node of the energy sum comes from the tile of the variant that sets it. `sm1`, `s2` and the keeper node `fb1` form the start line and belong to its variant, `xfast1_fm` and `f2` belong to the stop line's. `fz1` is a stop-line node but carries the footers' gates, so it too comes from the start line's tile. The boundary gates' inputs on `s2`, `fb1` and `f2` are part of the node table's capacitances, and their loads at each corner, the `added_s_ff`, `added_fb_ff` and `added_f_ff` columns of the encoder run, are taken off, since they count in the encoder's share. The ratio covers what C V² misses, the short-circuit current, the reset fight and leakage (row R20 of the review table). A ratio that differs from its row's measured over predicted energy by more than 1 % is taken as a garbled table.

The energy row bounds the whole core, so the lines get what the other parts leave.

| part | share (pJ) |
| --- | --- |
| whole core, the `energy` row | 3.00 |
| encoder with the line loads of its gates | 0.30 |
| input buffers and end stages | 0.15 |
| the two lines | 2.55 |

A pair is inside the limits when its tt LSB lies in the `lsb_typ` window, its worst LSB corner in the `lsb` window, its race margin is at least zero at every corner, its energy at the worst-energy corner is at or under the lines' share and its sigma at or under 0.3 LSB. The windows and the energy row are read from the locked limits. Pairs inside rank by their tt LSB's distance from 15 ps, then by the worst LSB corner's margin. Pairs outside rank behind them by their largest excess over a bound, as a share of that bound. A lost race has no bound to take a share of, so its excess is the shortfall over the fast line's falling stage at that corner, and a margin of -10 ps against a 100 ps fall counts as 10 %.

The solver writes the first pair to `build/sizes.tcl`, with its worst-energy corner, its worst race corner and that margin, and every pair to `runs/solve.md` with the same figures. When a pair is inside, it prints that pair with its LSB, race margin and energy at every corner. While none is, it prints the three nearest pairs, each with the rows that block it (row, corner, figure and bound), and one line that counts the rest. It then still writes the nearest pair, marked `within no`, and exits with an error.

A slow variant without a `reset` edge in the model stops the solver with an error that names the variant, its tile and the corner. A corner missing from the node table, the encoder's table or the ratio table stops it with an error that names the table and the corner. The ratio table holds a chain of the pair's tile with its boundary gates beside the chain without them, and the solver takes the rows of the tile drawn without its gates (`_bare`), since the lines' share leaves the gates' loads to the encoder. A variant without a row in the mismatch table leaves its pairs blocked on sigma, as not measured, and they rank behind every pair with a sigma. If no pair has one, the solver stops.

The tcltests `solve-6` to `solve-9` of `tclsh tests/tcl/all.tcl` put the race and the energy just past and just inside their bounds, give unequal margins and energies in both orders, and leave a corner out of each table. Their hand check is a pair with 14 fF on the stop line and 12.5 fF on the start line at 1.8 V. That is 648 fF of switched capacitance, 2.100 pJ by C V², and 2.309 pJ with the ratio 1.10, which the command prints to the digit.

The solver also predicts the equal-fingers fault. It gives the fast buffer the chosen start line's finger count in the chosen fast unit and names the rows whose window that LSB leaves by more than the 1.5 ps model error.

## Attribution

Before new variants are drawn we want to know where the nearest pair's switched capacitance sits and which devices set each line's sigma. `bin/apart-time-sizer attribute --workers 3` answers both on the tile `tdc_stage3_pair_2_long_footer_0p60_fast_1_long` and wrote `runs/attribution.md` with its CSV files beside it. Every figure of this section comes from that run.

The command finds each device of the extracted tile by the nets on its gate and channel, not by Magic's instance names. A table of roles in `tcl/attribute.tcl` (freeze PMOS, stack input, footer, forward pair, keeper, TG, fast buffer, isolation inverter, boundary gate) gives every one of the tile's 72 devices exactly one role in one of its three stages, or the command stops.

### Capacitance

We put a 0 V source in series with every drain, gate and source on the middle stage's six nodes, in a copy of the extracted tile, and repeat the node table's AC measurement at tt_27C. Each source's current is its terminal's share of the node, taken at rest and with the line passed and averaged as the node table does. The drain and source junctions are BSIM4's capbd and capbs at the operating point, and the rest of those terminals' currents is channel and gate overlap. The wiring is the sum of the extracted capacitors on the node. We did not take the gates from BSIM4's cgg, since ngspice gives it without the overlap: on one 0.42/0.15 NMOS at tt, checked once outside the repository, cgg read 0.43 fF where the gate's AC current gave 0.64 fF.

| node | line | rising-edge gate | other gate | junction | channel and overlap | wiring | sum | node table |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| `sm1` | start | 1.71 | 0.50 | 0.99 | 0.99 | 2.81 | 7.01 | 7.00 |
| `s2` | start | 1.00 | 2.24 | 0.85 | 0.86 | 5.04 | 10.00 | 10.00 |
| `fb1` | start | 0.00 | 0.80 | 0.56 | 2.96 | 2.70 | 7.02 | 6.97 |
| `xfast1_fm` | stop | 1.71 | 0.50 | 0.79 | 0.70 | 1.02 | 4.71 | 4.71 |
| `f2` | stop | 0.99 | 2.85 | 0.85 | 0.86 | 5.85 | 11.40 | 11.40 |
| `fz1` | stop | 1.41 | 0.41 | 0.47 | 0.33 | 2.86 | 5.48 | 5.48 |

All figures are in fF. Every sum lies within 0.9 % of the node table, on this tile against `runs/pair/nodes.csv` and on the bare twin against a nodes run that the command makes itself, so no node is a miss of the 10 % bound.

Over a conversion, with the stop line's nodes counted 32 times and the start line's 16 times, the parts come to the following, in fJ at 1.8 V.

| tile | line | rising-edge gate | other gate | junction | channel and overlap | wiring | total |
| --- | --- | --- | --- | --- | --- | --- | --- |
| pair | start | 141 | 184 | 125 | 249 | 547 | 1246 |
| pair | stop | 426 | 391 | 219 | 196 | 1008 | 2239 |
| bare | start | 141 | 95 | 125 | 248 | 350 | 959 |
| bare | stop | 426 | 314 | 219 | 196 | 730 | 1885 |

- Wiring is the largest part, 1.56 of the pair's 3.49 pJ. The gates that carry a measured rising edge take only 0.57 pJ.
- The boundary gate adds 0.64 pJ a conversion, 0.48 pJ of it in its metal 3 runs and 0.17 pJ in its own gates. It adds 2.69 fF to `s2`, 2.69 fF to `fb1` and 3.25 fF to `f2`, which is 27 %, 38 % and 29 % of those nodes, and 0.15 and 0.16 fF of wiring to `sm1` and `fz1`.
- On `fb1` the keeper NMOS's terminal takes 2.67 fF of channel and overlap. With the line passed the keeper NMOS conducts and joins `fb1` to the 2 um channel of the keeper pull-down, 5.43 fF in that state against 0.20 fF at rest. The mean of the two states may not be the charge of a whole swing for such a node, and the energy check's start line, which simulates below its prediction, leaves room for that.

### Mismatch

For each device on a line, the command writes a copy of the extracted tile with that device's W and L doubled in all three stages, each finger included, which quarters its Vt variance at the same W/L. Every copy and the unmodified tile then run the characterisation's chain of eleven tiles with seeds 1 to 24 of `tt_mm`. The unmodified tile gives the characterisation's 5.604 and 3.380 ps again. Doubling a device also slows the line, so we give the sigma as a share of the mean stage delay as well.

| line | doubled | mean (ps) | sigma (ps) | change (ps) | sigma / mean | change of sigma / mean |
| --- | --- | --- | --- | --- | --- | --- |
| start | none | 166.37 | 5.604 | | 3.37 % | |
| start | `input_nmos` | 185.84 | 2.448 | -3.156 | 1.32 % | -60.9 % |
| start | `footer` | 161.13 | 5.518 | -0.086 | 3.42 % | +1.7 % |
| start | `freeze_pmos` | 181.59 | 6.092 | +0.488 | 3.35 % | -0.4 % |
| start | `forward_pmos` | 220.05 | 6.791 | +1.187 | 3.09 % | -8.4 % |
| start | `forward_nmos` | 184.26 | 6.022 | +0.418 | 3.27 % | -3.0 % |
| start | `keeper_pmos` | 178.02 | 5.916 | +0.312 | 3.32 % | -1.3 % |
| start | `keeper_nmos` | 174.33 | 5.879 | +0.275 | 3.37 % | +0.1 % |
| start | `tg_nmos` | 167.65 | 5.642 | +0.038 | 3.37 % | -0.1 % |
| start | `tg_pmos` | 166.90 | 5.618 | +0.014 | 3.37 % | -0.1 % |
| stop | none | 167.48 | 3.380 | | 2.02 % | |
| stop | `fast_first_nmos` | 189.91 | 2.438 | -0.942 | 1.28 % | -36.4 % |
| stop | `fast_second_pmos` | 225.41 | 3.860 | +0.480 | 1.71 % | -15.2 % |
| stop | `fast_first_pmos` | 195.71 | 3.985 | +0.605 | 2.04 % | +0.9 % |
| stop | `fast_second_nmos` | 188.44 | 3.693 | +0.314 | 1.96 % | -2.9 % |
| stop | `isolation_pmos` | 178.88 | 3.610 | +0.231 | 2.02 % | 0.0 % |
| stop | `isolation_nmos` | 177.64 | 3.707 | +0.328 | 2.09 % | +3.4 % |

- The stack input NMOS sets the start line's sigma. Quartering its Vt variance takes the line from 5.60 to 2.45 ps, which leaves little of the line's variance to the other devices, and no other start-line device lowers the sigma by more than the footer's 0.09 ps. This agrees with the third round above, where a longer input brought the line to 2.6 ps.
- The fast buffer's first NMOS sets the stop line's sigma, 3.38 to 2.44 ps. Its second PMOS comes next against the mean delay, but doubling it slows the line by 58 ps.
- The devices without a measured rising edge raise the sigma in ps about as much as they slow the line, so their share of the mean delay hardly moves.
- A device of the other line moves a line's sigma by at most 0.12 ps, the TG NMOS on the stop line, whose gate hangs on `f`.

Each sigma pools 31 stages of 24 seeds, so its standard error is about 2.6 % by the usual estimate, and the copies share their seeds with the unmodified tile, which makes their differences tighter still.

### What was run and what was not

- The split ran once at tt_27C on the pair's tile and its bare twin. Other corners were not run.
- The mismatch ran at tt_27C with 24 seeds on the pair's tile only, 16 netlists of 24 runs each. The doubled devices exist only in the netlist copies. Their drain and source areas stay as drawn, and no layout was drawn for them.
- The tests in `tests/tcl/attribute.test` cover the netlist edit, the split of a hand-made result, a missing or garbled result, the 10 % bound on both sides and the pick of the strongest device in both orders.

## Rounds on the reset race and the energy row

With the boundary gate in the tiles, the nearest pair of the first grid lost the reset race at every corner. Its start line resets in 432 ps at tt with the stop held high, against a stop line that falls in 160 ps with an LSB of -1.3 ps (characterisation note). We then drew three rounds of variants, each characterised at every corner with its mismatch at tt and solved. The attribution above came between the first round and the other two.

### Round 1, the reset race

We drew the freeze PMOS at 0.84 um and at 1.26 um (two fingers of 0.63 um), on the two-stack long-forward buffer at three footers and on the long-input buffer, and the fast buffer with its reset-edge devices at the minimum width, the first PMOS at 0.42/0.15 and the second NMOS at 0.42 um by 0.15, 0.25 and 0.35 um. Its rising-edge devices keep the long unit. These tiles, the reference tiles and the pair tile of the expected pair ran in `bin/apart-time-sizer characterise --tiles ... --workers 6` on the tile before the mirrored row (commit 86886a5), and `bin/apart-time-sizer capacitance` gave their nodes at every corner.

| variant | line | rise at tt (ps) | reset or fall at tt (ps) | reset or fall at sf_n40C (ps) | sigma (ps) |
| --- | --- | --- | --- | --- | --- |
| `freeze_buffer_2_long_footer_0p60` | start | 166.8 | 432.0 | 700.1 | 5.41 |
| `..._pullup_0p84` | start | 174.2 | 257.9 | 287.3 | 5.51 |
| `..._pullup_1p26` | start | 181.4 | 209.4 | 223.8 | 6.01 |
| `freeze_buffer_3_long_footer_0p76_input_0p63_by_0p20` | start | 165.8 | 528.8 | 829.5 | 2.74 |
| `..._pullup_1p26` | start | 176.8 | 258.3 | 272.6 | 3.04 |
| `fast_buffer_1_long` | stop | 166.8 | 159.2 | 152.1 | 3.66 |
| `fast_buffer_1_long_reset_0p42` | stop | 158.8 | 210.9 | 228.6 | 3.52 |
| `..._by_0p25` | stop | 163.5 | 235.8 | 255.5 | 3.56 |
| `..._by_0p35` | stop | 168.5 | 277.4 | 293.5 | 3.65 |

- The freeze PMOS decides the race. At 1.26 um the start line resets in 209 ps at tt and 224 ps at sf_n40C, where the forward inverter's trip point is highest, against 432 and 700 ps.
- The reset-edge devices at the minimum width slow the stop line's fall by 50 to 120 ps and leave its sigma where it was. The smaller first PMOS also takes 0.43 fF of gate off `f`.
- The pair tile `tdc_stage3_pair_2_long_footer_0p60_pullup_1p26_fast_1_long_reset_0p42_by_0p25` won the race at every corner, by 41 ps at its tightest (sf_n40C). Its LSB was 16.6 ps at tt but 7.5 ps at sf_n40C and 32.6 ps at ss_125C, its stage-LSB sigma 7.05 ps (0.42 LSB), and the solver put its lines at 2.92 pJ by C V² at fs_125C.
- The long-input start line kept its 3.0 ps, but its three `sm` drains slow the reset to 258 ps, so it needs the slowest stop-line fall, and against that its LSB sits near 8 ps.

The two-stack start line spreads its LSB over the corners about four to one, since its starved pull-down follows the NMOS corner and the stop line does not as closely, and its sigma alone is 5.8 to 6.0 ps. The long-input start line follows the stop line over the corners and matches well. The next rounds therefore took the long input.

### Round 2, shorter line wires and a slower long-input start line

Before the second round we redrew the stage tile for shorter line wires (stage cells note, Line wiring). The fast buffer now stands next to the boundary gate, the latch is 0.56 um narrower and the gate's `fb` input runs on metal 4. By the extracted capacitors this takes 168 fJ a conversion off the wiring with the gates and 44 fJ off the bare lines. Most of the bare lines' wiring sits inside the fast buffer, the isolation inverter and the freeze buffer, which a new tile order cannot reach. From this round on every figure comes from the mirrored row.

The attribution named the stack input as the device that sets the start line's sigma, so the round kept the long input and moved the start line's delay with its footers, at 0.68 and 0.60 um, and drew a stop-line fall between the first round's, with the second NMOS at 0.42/0.30.

### Round 3, less gate on `fz`

`fz` switches in every stage, and three 0.76 um footers put 1.4 fF of gate on it. The third round drew the long-input start line with narrower footers (0.50 and 0.42 um), with one shared 0.76 um footer under the three inputs, and, since the attribution found that the forward PMOS does not set the sigma, with the forward inverter back at the minimum unit under a 0.42 um footer or the shared footer.

### What the rounds measured

All tiles ran in `bin/apart-time-sizer characterise --mismatch no --workers 6` and `bin/apart-time-sizer capacitance` at every corner on the mirrored row. The mismatch ran only for the variants that win the race with some partner in the solver and for the rounds' own variants, in `bin/apart-time-sizer characterise --tiles ... --workers 8`, so the other pairs are blocked on sigma (the characterisation note). The start-line rows are against `fast_buffer_1` and the stop-line rows against `freeze_buffer_1`, as the solver takes them.

| variant | line | rise at tt (ps) | rise over the corners (ps) | reset or fall at tt (ps) | slowest reset or fall (ps) | sigma (ps) |
| --- | --- | --- | --- | --- | --- | --- |
| `freeze_buffer_2_long_footer_0p60_pullup_1p26` | start | 179.1 | 148.3 to 214.8 | 206.0 | 264.1 | 5.60 |
| `freeze_buffer_3_long_footer_0p76_input_0p63_by_0p20_pullup_1p26` | start | 173.0 | 146.5 to 201.3 | 251.3 | 322.8 | 2.92 |
| `freeze_buffer_3_long_footer_0p68_...` | start | 175.0 | 148.3 to 203.5 | 251.2 | 322.4 | 2.93 |
| `freeze_buffer_3_long_footer_0p60_...` | start | 177.7 | 150.7 to 206.6 | 251.2 | 322.1 | 2.94 |
| `freeze_buffer_3_long_footer_0p50_...` | start | 181.9 | 155.0 to 211.1 | 251.0 | 321.5 | 2.99 |
| `freeze_buffer_3_long_footer_0p42_...` | start | 186.0 | 157.4 to 217.1 | 250.9 | 321.0 | 3.09 |
| `freeze_buffer_3_long_shared_footer_0p76_...` | start | 192.2 | 165.3 to 222.4 | 243.8 | 311.9 | 3.09 |
| `freeze_buffer_3_footer_0p42_...` (minimum forward) | start | 161.7 | 135.4 to 202.2 | 237.6 | 304.3 | 2.97 |
| `freeze_buffer_3_shared_footer_0p76_...` (minimum forward) | start | 166.4 | 141.9 to 204.2 | 230.5 | 295.2 | 2.89 |
| `fast_buffer_1_long_reset_0p42` | stop | 148.4 | 128.0 to 169.4 | 201.1 | 263.6 | 3.18 |
| `fast_buffer_1_long_reset_0p42_by_0p25` | stop | 153.1 | 132.5 to 174.0 | 224.5 | 288.6 | 3.43 |
| `fast_buffer_1_long_reset_0p42_by_0p30` | stop | 155.6 | 134.8 to 176.7 | 243.2 | 320.3 | 3.16 |
| `fast_buffer_1_long_reset_0p42_by_0p35` | stop | 158.1 | 137.2 to 179.3 | 263.4 | 351.5 | 3.35 |

The names shortened with `...` end in `_input_0p63_by_0p20_pullup_1p26`. The pairs that come nearest, from `bin/apart-time-sizer solve` on these tables with the energy ratio set to 1, that is by C V² alone:

| start line | stop line | tt LSB (ps) | worst LSB (ps) | race margin (ps) | lines, C V² (pJ) | sigma (LSB) | misses |
| --- | --- | --- | --- | --- | --- | --- | --- |
| `freeze_buffer_3_long_footer_0p60_...` | `..._by_0p35` | 19.67 | 27.33 at ss_n40C | 3.32 at fs_n40C | 3.158 | 0.227 | energy |
| `freeze_buffer_3_long_footer_0p68_...` | `..._by_0p35` | 16.90 | 11.14 at ff_125C | 0.44 at fs_n40C | 3.179 | 0.263 | energy |
| `freeze_buffer_3_long_footer_0p76_...` | `..._by_0p35` | 14.91 | 9.38 at ff_125C | -1.56 at fs_n40C | 3.200 | 0.298 | race, energy |
| `freeze_buffer_3_shared_footer_0p76_...` | `..._by_0p25` | 13.34 | 30.22 at ss_n40C | -9.27 at fs_n40C | 2.822 | 0.336 | lsb, race, energy, sigma |
| `freeze_buffer_3_shared_footer_0p76_...` | `..._by_0p30` | 10.85 | 7.07 at ff_125C | 2.10 at fs_n40C | 2.842 | 0.395 | energy, sigma |
| `freeze_buffer_2_long_footer_0p60_pullup_1p26` | `..._by_0p25` | 26.07 | 42.03 at ss_125C | 28.88 at ff_n40C | 2.769 | 0.252 | lsb, lsb_typ, energy |

- The long-input start line with 0.60 or 0.68 um footers and the slowest stop-line fall lies inside both LSB windows, wins the race at every corner and keeps its sigma at 0.23 to 0.26 LSB. Only the energy row blocks it, by about 24 % of the lines' share before the measured ratio.
- The narrower footers slow the start line by 2 to 13 ps but take little energy. From 0.76 to 0.42 um the lines against `..._by_0p35` go from 3.200 to 3.108 pJ, and the start line's sigma rises to 3.1 ps.
- The shared footer takes two of the three footers off `fz`, 0.27 pJ against `..._by_0p35` (3.200 to 2.933 pJ). With the long forward unit the start line is then 19 ps slower, too slow for any drawn stop line inside the windows. With the minimum forward unit it comes back to 166 ps and the lines come to 2.82 to 2.86 pJ, but the sigma is 0.34 to 0.40 LSB at the LSB that pair reaches.
- The forward inverter at the minimum unit leaves the start line's sigma at 2.9 to 3.0 ps, as the attribution predicted, and takes a further 0.07 pJ off the lines.

## Result

The figures of this section come from `bin/apart-time-sizer solve` on the tables of the rounds above, with the encoder's loads of `make encoder WORKERS=8` and the energy ratio of pair A's bare chain, and `runs/solve.md` lists every pair.

No pair lies inside every limit. With the measured ratio of 1.07 to 1.15 every pair lies over the lines' 2.55 pJ at every corner, so the ranking by largest excess puts energy first. The nearest pair is `freeze_buffer_3_shared_footer_0p76_input_0p63_by_0p20_pullup_1p26` with `fast_buffer_1_long_reset_0p42`, in `build/sizes.tcl` with `within no`.

| corner | slow (ps) | fast (ps) | LSB (ps) | slow reset (ps) | fast fall (ps) | race margin (ps) | lines (pJ) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt_27C | 166.46 | 148.46 | 18.00 | 230.52 | 201.09 | -11.44 | 3.127 |
| tt_n40C | 168.72 | 148.82 | 19.89 | 229.91 | 199.76 | -10.26 | 3.077 |
| tt_125C | 165.37 | 146.33 | 19.04 | 230.72 | 202.71 | -8.98 | 3.223 |
| ss_n40C | 204.26 | 169.37 | 34.89 | 295.20 | 255.64 | -4.66 | 3.060 |
| ss_125C | 197.18 | 167.25 | 29.93 | 293.84 | 263.67 | -0.25 | 3.181 |
| ff_n40C | 144.51 | 130.39 | 14.12 | 182.81 | 156.55 | -12.13 | 3.095 |
| ff_125C | 141.92 | 127.97 | 13.95 | 185.83 | 160.10 | -11.78 | 3.279 |
| sf_n40C | 180.84 | 160.93 | 19.90 | 243.52 | 219.55 | -4.06 | 3.063 |
| sf_125C | 166.73 | 150.78 | 15.94 | 226.42 | 205.04 | -5.43 | 3.195 |
| fs_n40C | 162.19 | 140.68 | 21.51 | 233.42 | 196.00 | -15.91 | 3.098 |
| fs_125C | 166.93 | 143.93 | 23.00 | 243.83 | 209.49 | -11.35 | 3.270 |

It misses the `lsb` row at ss_n40C (34.9 ps), loses the race at every corner by up to 15.9 ps (fs_n40C) and takes 3.28 pJ at ff_125C. Its stage-LSB sigma is 4.30 ps, 0.239 LSB. The pairs that come nearest on each row:

| start line | stop line | tt LSB (ps) | worst LSB (ps) | race margin (ps) | lines (pJ) | sigma (LSB) | misses |
| --- | --- | --- | --- | --- | --- | --- | --- |
| `freeze_buffer_3_shared_footer_0p76_..._pullup_1p26` | `fast_buffer_1_long_reset_0p42` | 18.00 | 34.89 at ss_n40C | -15.91 at fs_n40C | 3.279 | 0.239 | lsb, race, energy |
| `freeze_buffer_3_shared_footer_0p76_..._pullup_1p26` | `..._by_0p25` (pair A) | 13.34 | 30.22 at ss_n40C | -9.27 at fs_n40C | 3.318 | 0.336 | lsb, race, energy, sigma |
| `freeze_buffer_3_long_footer_0p60_..._pullup_1p26` | `..._by_0p35` (pair B) | 19.67 | 27.33 at ss_n40C | 3.32 at fs_n40C | 3.708 | 0.227 | energy |
| `freeze_buffer_3_long_footer_0p68_..._pullup_1p26` | `..._by_0p35` | 16.90 | 11.14 at ff_125C | 0.44 at fs_n40C | 3.734 | 0.263 | energy |

Pair B is inside the solver's LSB, race and sigma rows but not the energy row, and its lines take 0.16 pJ more than the nearest pair's, so it ranks behind it. Its own tile and chain confirm the prediction (next section).

### Why no pair fits

Three rounds moved the solver's LSB, race and sigma rows inside their bounds, in the long-input pairs, and none came near the energy row.

- The sigma bound takes the long stack input. The attribution shows the input NMOS sets the start line's sigma, and with the minimum input no two-stack pair reached 0.3 LSB inside the LSB windows (first round, 0.39 to 0.42 LSB).
- The race takes the wide freeze PMOS and a stop-line fall 50 to 105 ps slower than its rise. Both cost little energy. The freeze PMOS adds gate to a start-line node, which switches in half the stages, and the stop line's first PMOS got smaller.
- The lines' energy is then 3.3 to 3.7 pJ at ff_125C, the worst corner, where whole conversions take 1.15 to 1.17 times C V². To reach 2.55 pJ the C V² of the lines must fall to about 2.2 pJ, 23 % under the shared-footer pairs and 32 % under pair B.
- The attribution splits the bare lines' 2.84 pJ by C V² into 1.08 pJ of wiring, 0.57 pJ of gates that carry a measured edge, 0.41 pJ of other gates, 0.34 pJ of junctions and 0.44 pJ of channel and overlap. The tile's redraw took 0.04 pJ of the wiring off, and the rest of it lies inside the fast buffer, the isolation inverter and the freeze buffer. The device rounds took the footers, the forward inverter and the reset-edge devices down as far as the delays and matching allow.

The remaining lever is the wiring inside those three leaves, which is over a third of the lines' energy and which none of these rounds redrew. `unbuilt:tdc:stage_pair` stays in `signoff/pending` with these figures.

## Earlier rounds on the sigma and energy rows

Before this step no pair near 15 ps met the sigma bound (finding M4 of the review table). We made four rounds of start-line variants, each chosen from what the one before measured at tt with 24 seeds, against `fast_buffer_1_long` at 135.9 ps and 2.89 ps.

1. Longer footers, 0.76 um wide and 0.225 or 0.30 um long, with three stacks. The start line's sigma stayed at 4.4 to 4.5 ps, so the footer does not set it.
2. A longer stack input NMOS, 0.63/0.225, in three and four stacks. The sigma fell to 2.6 ps and the line followed the long fast buffer over the corners, but at 159 ps it gave 23.3 ps at tt. A fourth stack changed neither figure.
3. Shorter long inputs, 0.50/0.18 and 0.63/0.20. These gave the two long-input pairs of the table above, inside the LSB windows and the sigma bound at 3.28 and 3.36 pJ with the tap inverter. With the tap gate the 0.50/0.18 pair runs 1.4 ps faster and leaves the `lsb` window at ff_125C.
4. Two stacks of long inputs with the minimum footer and forward PMOS, in four sizes, to take gate area off `fz`, `sm` and `s`. All four failed DRC, because the family script draws an input no wider than its footer, so none was kept. Extracted as drawn, they came to 2.92 to 2.98 pJ, and the one inside the typical window and the sigma bound (input 0.63/0.25, 16.1 ps and 0.24 LSB) reached 30.95 ps at ss_n40C.

Two stacks of minimum devices, `freeze_buffer_2` with the long fast buffer, already come to 2.80 pJ by the same sum. The energy row therefore leaves almost no room for the gate area that the sigma bound asks of the start line, before the encoder adds its own share.

## Equal-fingers fault

For the nearest pair, three stacks, the fault puts `fast_buffer_3_long` on the stop line. The model predicts 60.5 ps at tt and 48.1 to 85.6 ps over the corners, so the fault leaves `lsb_typ` and `lsb` at every corner by far more than the 1.5 ps model error.

## Checks of the nearest pair

The pair tiles `tdc_stage3_pair_3_shared_footer_0p76_input_0p63_by_0p20_pullup_1p26_fast_1_long_reset_0p42_by_0p25` ("pair A" below) and `tdc_stage3_pair_3_long_footer_0p60_input_0p63_by_0p20_pullup_1p26_fast_1_long_reset_0p42_by_0p35` (the pair inside the solver's LSB, race and sigma rows, "pair B") hold both variants in one tile, and each has a twin drawn without its boundary gates.

The solver's nearest pair has its own tile too, `tdc_stage3_pair_3_shared_footer_0p76_input_0p63_by_0p20_pullup_1p26_fast_1_long_reset_0p42`, characterised at every corner with its 24 seeds. `bin/apart-time-sizer predict` compares it with the prediction in `runs/prediction.md`.

- Every rising delay lands within 0.27 % of its prediction and the LSB 0.36 to 0.66 ps above it, inside the 10 % and 1.5 ps bounds at every corner.
- The tile's own reset race is lost at every corner, as predicted, by 0.44 ps at ss_125C to 16.03 ps at fs_n40C, where the solver gave -15.91 ps.
- Its seeds give a stage-LSB sigma of 4.23 ps against the predicted 4.30 ps. The worst seed's INL walk reaches 2.01 LSB (seed 7), and all 24 seeds stay within the 3 LSB of the `inl_mc` row.
- The command walks each seed's INL as the running sum of its stage LSBs over its own mean stage LSB, less one, which is endpoint-fitted, and stops on a seed whose mean stage LSB is at or below zero.

Pair A, whose solver margin is -9.27 ps at fs_n40C, did not run on in any whole conversion of codes 10 and 22 (below). The margin bounds each stage, and a small deficit adds up over the stages below the code, so the `reset` bench's conversion at code 31 is where it would show first. The solver still holds every pair to a margin of zero or more at every corner.

### Whole conversions

`bin/apart-time-sizer energy --workers 5` ran whole conversions of codes 10 and 22 at every corner on chains of eleven tiles of pair A, without and with the boundary gates, and wrote `runs/energy.md` and `runs/energy_ratio.csv`. For pair B, `bin/apart-time-sizer energy --sizes ... --chains bare --workers 8` ran the bare chain with a sizes file naming its two variants and wrote `runs/energy_long_input.md`.

- A first run lets both edges run free and guesses each code's centre from their arrivals. The conversion run then bisects both ends of the code's window of input delay to 0.5 ps and places the stop at the middle. Start and stop are pulses of 7.5 ns, so the start falls first, and each conversion runs through its reset.
- Before the start falls, s1 to s32 must hold the code at the rails. Afterwards, an s node that rises, or one still high at the end of the run, is a stage that ran on.
- The energy is the supply's charge from the start's rising edge until every s and f node is back low, less the leakage at rest over the same time. The two codes differ only by twelve start-line stages, so their difference separates the start line's share from the stop line's pass, and the stop line's pass alone is scaled from 33 stages to 32.
- The prediction is C V² of 32 stop-line and k start-line stages from the node table at each corner.

No stage ran on in any conversion of either pair at any corner, so the reset race holds in the chains as the solver predicts.

| chain | lines at tt (pJ) | lines over the corners (pJ) | worst corner | measured / C V² |
| --- | --- | --- | --- | --- |
| pair A, bare | 3.151 | 3.083 to 3.305 | ff_125C | 1.069 to 1.154 |
| pair A, with gates | 3.756 | 3.666 to 3.945 | ff_125C | 1.077 to 1.165 |
| pair B, bare | 3.530 | 3.456 to 3.729 | ff_125C | 1.072 to 1.165 |

- Both pairs lie over the lines' 2.55 pJ at every corner, pair A by 0.76 pJ and pair B by 1.18 pJ at ff_125C.
- The ratio of measured to C V² energy is largest at ff_125C, 1.15 to 1.17, so the C V² of the lines must stay under about 2.2 pJ there.
- The boundary gates' loads add 0.58 to 0.64 pJ to pair A's lines, against the encoder's whole share of 0.30 pJ.
- The earlier run of this command on the nearest pair of the first grid ran on at every code and corner, took 3.78 to 4.05 pJ on its bare chain, and could not hold code 22 at ff and sf, where its LSB was negative.
- A print step of 5 ps at fs_125C on that earlier pair's bare chain (`--corners fs_125C --chains bare --step 5p`) moved the mean by 0.2 % and each end of a window by under 1 ps, for 2.6 times the CPU time.

## Checks of the tool

| figure | compared with | agreement |
| --- | --- | --- |
| fit coefficients | numpy's least squares on the same rows, `tests/test_model.py` | within 0.01 % on every tile, line, edge and corner |
| fitted current of `fast_buffer_1` at tt | the drain current of its second inverter at an operating point with `f` at half the supply | 11.8 % above on the rising edge and 1.1 % on the falling edge, against 20 % |
| fitted C of `sm1` | the extracted node, from the footer steps of `freeze_buffer_2` | 35 % above, a listed miss, since the footer steps move t0 as well as the current |
| LSB of the chosen pair | the measured zero-load delays of the two tiles, `tests/test_solve.py` | within 0.3 ps at every corner |
| energy and sigma of the chosen pair | the node table and the mismatch table by hand, `tests/test_solve.py` | to the printed digit |
| node capacitance of `sm1` | a hand sum of the extracted wiring and the device capacitances, made once outside the repository | the hand sum is 6.4 % above the table's 5.55 fF |
| worst-corner pick | the tcltest `solve-worst-1.1` with unequal values in both orders, and the fault `min_worst_corner` | the fault fails that test in `signoff run` |

A swapped edge fails the first row, since the rising and falling fits of every tile differ in t0 by at least 1.98 ps. A factor of 2 in the fitted current fails the first two rows.

## What it leaves out

- A pair inside the energy row. The wiring inside the fast buffer, the isolation inverter and the freeze buffer was not redrawn.
- Mismatch at other corners and with more than 24 seeds, and mismatch of the variants that lose the race against every partner.
- The partner of each line in the prediction. A pair is checked in a tile of its own only once it is chosen, and pair A's and pair B's tiles were drawn before the measured ratio moved the ranking to the present nearest pair.
- Whole conversions of the present nearest pair. Its energy comes from the solver with pair A's ratio, and pair A shares its start line.
- The regeneration time of the new pairs. `runs/regeneration.md` still holds the nearest pair of the first grid.
