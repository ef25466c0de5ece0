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

A slow variant without a `reset` edge in the model stops the solver with an error that names the variant, its tile and the corner. A corner missing from the node table, the encoder's table or the ratio table stops it with an error that names the table and the corner. The committed tables stop it at the first of these. `runs/stage/model.json` holds no `reset` edge yet, `runs/stage/nodes.csv` holds tt only and `runs/energy_ratio.csv` is not written, so the pytest checks of the solved pair are listed as expected failures until the three exist. The figures of the next section come from the solver before the race and the corner energy.

The tcltests `solve-6` to `solve-9` of `tclsh tests/tcl/all.tcl` put the race and the energy just past and just inside their bounds, give unequal margins and energies in both orders, and leave a corner out of each table. Their hand check is a pair with 14 fF on the stop line and 12.5 fF on the start line at 1.8 V. That is 648 fF of switched capacitance, 2.100 pJ by C V², and 2.309 pJ with the ratio 1.10, which the command prints to the digit.

The solver also predicts the equal-fingers fault. It gives the fast buffer the chosen start line's finger count in the chosen fast unit and names the rows whose window that LSB leaves by more than the 1.5 ps model error.

## Result

The figures of this section come from `bin/apart-time-sizer solve` on the tables of `bin/apart-time-sizer characterise --workers 6` and `bin/apart-time-sizer capacitance --workers 6`, run on the tiles with the tap gate, and `runs/solve.md` lists every pair.

No pair of the grid lies inside every limit, and `make` fails with the rows that block each of the 154 pairs (22 start-line variants against 7 stop-line variants). The nearest pair, by its largest excess over a bound, is `freeze_buffer_2_long_footer_0p60` with `fast_buffer_1_long`. Its sizes are in `build/sizes.tcl` with `within no`.

| corner | slow (ps) | fast (ps) | LSB (ps) |
| --- | --- | --- | --- |
| tt_27C | 154.07 | 135.88 | 18.19 |
| tt_n40C | 153.67 | 134.92 | 18.75 |
| tt_125C | 152.26 | 135.83 | 16.42 |
| ss_n40C | 184.16 | 153.57 | 30.59 |
| ss_125C | 185.94 | 155.18 | 30.75 |
| ff_n40C | 128.81 | 118.22 | 10.59 |
| ff_125C | 126.59 | 119.01 | 7.57 |
| sf_n40C | 157.44 | 145.62 | 11.82 |
| sf_125C | 148.74 | 139.84 | 8.90 |
| fs_n40C | 154.39 | 127.92 | 26.48 |
| fs_125C | 158.92 | 133.83 | 25.09 |

It misses the `lsb` row at ss_125C by 0.75 ps and the sigma bound with 5.90 ps, or 0.324 LSB. Its energy is 2.92 pJ. With the tap inverter, in the characterisation of commit 9d8d438, the same pair gave 19.75 ps at tt, 32.39 ps at ss_n40C and 2.98 pJ, since `qb` loaded `s` and switched with the line.

The pairs that come nearest on each row are these.

| slow | fast | tt LSB (ps) | corners (ps) | energy (pJ) | sigma (LSB) | misses |
| --- | --- | --- | --- | --- | --- | --- |
| `freeze_buffer_3_long_footer_0p76_input_0p50_by_0p18` | `fast_buffer_1_long` | 15.20 | 5.50 to 26.30 | 3.22 | 0.279 | lsb at ff_125C, energy |
| `freeze_buffer_3_long_footer_0p76_input_0p63_by_0p20` | `fast_buffer_1_long` | 16.62 | 9.11 to 23.41 | 3.29 | 0.237 | energy |
| `freeze_buffer_2_long_footer_0p68` | `fast_buffer_1_long` | 15.40 | 5.12 to 27.35 | 2.93 | 0.381 | lsb at ff_125C, sigma |
| `freeze_buffer_2_footer_0p60` | `fast_buffer_1` | 13.80 | 10.64 to 17.73 | 2.61 | 0.595 | sigma |

The longer stack input brings the start line's sigma down to 2.6 to 3.1 ps and makes the start line follow the long fast buffer over the corners, but its gates, the long forward PMOS and three wide footers add about 0.3 pJ. The row stays open in `signoff/pending` with these figures.

## Attempts on the sigma and energy rows

Before this step no pair near 15 ps met the sigma bound (finding M4 of the review table). We made four rounds of start-line variants, each chosen from what the one before measured at tt with 24 seeds, against `fast_buffer_1_long` at 135.9 ps and 2.89 ps.

1. Longer footers, 0.76 um wide and 0.225 or 0.30 um long, with three stacks. The start line's sigma stayed at 4.4 to 4.5 ps, so the footer does not set it.
2. A longer stack input NMOS, 0.63/0.225, in three and four stacks. The sigma fell to 2.6 ps and the line followed the long fast buffer over the corners, but at 159 ps it gave 23.3 ps at tt. A fourth stack changed neither figure.
3. Shorter long inputs, 0.50/0.18 and 0.63/0.20. These gave the two long-input pairs of the table above, inside the LSB windows and the sigma bound at 3.28 and 3.36 pJ with the tap inverter. With the tap gate the 0.50/0.18 pair runs 1.4 ps faster and leaves the `lsb` window at ff_125C.
4. Two stacks of long inputs with the minimum footer and forward PMOS, in four sizes, to take gate area off `fz`, `sm` and `s`. All four failed DRC, because the family script draws an input no wider than its footer, so none was kept. Extracted as drawn, they came to 2.92 to 2.98 pJ, and the one inside the typical window and the sigma bound (input 0.63/0.25, 16.1 ps and 0.24 LSB) reached 30.95 ps at ss_n40C.

Two stacks of minimum devices, `freeze_buffer_2` with the long fast buffer, already come to 2.80 pJ by the same sum. The energy row therefore leaves almost no room for the gate area that the sigma bound asks of the start line, before the encoder adds its own share.

## Equal-fingers fault

For the nearest pair the fault puts `fast_buffer_2_long` on the stop line. The model predicts 52.8 ps at tt and 36.6 to 71.1 ps over the corners, so the fault leaves `lsb_typ` and `lsb` at every corner by far more than the 1.5 ps model error.

## Checks of the nearest pair

The three-stage tile `tdc_stage3_pair_2_long_footer_0p60_fast_1_long` holds the nearest pair, so that both predictions meet in one tile.

- The characterisation simulates that tile at every corner like every tile of `layout/pairs`, and `bin/apart-time-sizer predict` compares its rows with the prediction in `runs/prediction.md`. A separate run of the same deck gave the same delays to the printed digit, so the command reads the tables and does not simulate again. Every delay lands within 0.6 % of its prediction and the LSB 0.37 to 0.76 ps above it, so no corner misses the 10 % or the 1.5 ps bound. The stop line runs slightly faster beside the long-forward start line than beside `freeze_buffer_1`, which is finding M6 of the review table.
- The command also judges the reset race of review rows R21 and R25 at every corner. It reads the start line's reset, measured with the stop high, and the stop line's fall from the same tables at no extra load, and a corner where the fall plus the simulated LSB comes short of the reset is a miss. Where the sizes give the solver's race margin, at every corner or at its tightest, the note shows it beside the measured one. A table without the reset row stops the command with an error that names the tile and the corner. The present tables hold no reset rows, so `bin/apart-time-sizer predict` stops at `tt_27C` and `runs/prediction.md` is still the run before the race.
- The 24 mismatch seeds of a chain of eleven of these tiles give a stage-LSB sigma of 5.65 ps against the predicted 5.90 ps. The command takes the stage delays from the tile's own arrivals file, pooled as the characterisation pools them, and walks each seed's INL as the running sum of its stage LSBs over its own mean stage LSB, less one. That mean is the slope of the line through the seed's first and last transition, so the walk is endpoint-fitted. The note gives the worst seed and how many seeds stay within the 3 LSB of the inl_mc row, and a seed whose mean stage LSB is at or below zero stops the command, since its INL is undefined.
- We ran that step alone, `apart::predict::tile_arrivals`, on the pair tile's arrivals. In `runs/stage`, with the tap gate, the worst seed is seed 16 at 2.16 LSB and every seed stays within 3 LSB. In `runs/pair`, with the boundary gate, the step stops at seed 1, whose mean stage LSB is -0.06 ps.
- `bin/apart-time-sizer energy --nodes runs/pair/nodes.csv --workers 3` ran whole conversions on chains of eleven of these tiles at every corner and wrote `runs/energy.md` and `runs/energy_ratio.csv`. The next section gives what it found.

### Whole conversions

The energy command converts codes 10 and 22 on two chains, one of the pair's tile drawn without its boundary gates (`tdc_stage3_pair_2_long_footer_0p60_fast_1_long_bare`), which gives the lines' own figure, and one of the tile with them. Start and stop are pulses of 7.5 ns, so the start falls first, and each conversion runs through its reset.

- A first run lets both edges run free and guesses each code's centre from their arrivals. The conversion run then bisects both ends of the code's window of input delay to 0.5 ps and places the stop at the middle.
- Before the start falls, s1 to s32 must hold the code at the rails. Afterwards, an s node that rises, or one still high at the end of the run, is a stage that ran on.
- The energy is the supply's charge from the start's rising edge until every s and f node is back low, less the leakage at rest over the same time. The two codes differ only by twelve start-line stages, so their difference separates the start line's share from the stop line's pass, and the stop line's pass alone is scaled from 33 stages to 32.
- The prediction is C V² of 32 stop-line and k start-line stages from the node table at each corner, with the bare tile's nodes from the command's own runs and the gated tile's from `runs/pair/nodes.csv`, since `runs/stage/nodes.csv` still holds that tile as drawn with the tap gate.

Every conversion that held its code ran on. The stage at the code gets its footer back when the stop's falling edge reaches it, well before the start's reset does, and the start edge then runs on to s33 (review finding R25). Both codes therefore cost nearly the same.

| chain | corners with both codes | energy (pJ) | C V² without run-on (pJ) | measured / C V² |
| --- | --- | --- | --- | --- |
| bare | 7 | 3.78 to 4.05 | 2.83 to 2.89 | 1.32 to 1.40 |
| gated | 6 | 4.79 to 5.13 | 3.48 to 3.54 | 1.37 to 1.45 |

- The bare chain's worst corner is fs_125C, 1.50 pJ over the 2.55 pJ that the lines may take of the energy row.
- The boundary gates' loads add 1.01 to 1.08 pJ where both chains converted. C V² of the nodes they load gives 0.64 pJ at tt, and the run-on, which passes the start line through all 33 stages, takes most of the rest.
- At ff and sf the bare chain skips code 22, whose window is narrower than the 0.5 ps bracket, and the gated chain skips it at those corners and at tt_n40C. These corners have no row in the ratio table.
- The chain's free-running LSB is negative at tt, ff and sf, -0.4 to -9.0 ps on the bare chain, yet in a conversion at tt code 10 still takes a window of 2.3 to 2.9 ps of input delay and code 22 one of up to 1.0 ps. The guess from the free-running arrivals misses those corners by up to 320 ps and the others by up to 37 ps, and the bisection finds the windows from there.
- A print step of 5 ps at fs_125C on the bare chain (`--corners fs_125C --chains bare --step 5p`) moved the mean by 0.2 % and each end of a window by under 1 ps, for 2.6 times the CPU time. The whole run took 40 CPU-minutes, 24 minutes with 3 workers beside other work.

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

## What it leaves out

- The encoder's energy and loads. Every figure here comes from the tiles with the tap gate and covers the two lines only. The boundary gates that replaced it take 0.85 to 0.88 pJ a conversion with the loads they add to the line (the encoder note), and with them the nearest pair's LSB turns negative (the characterisation note).
- Energy at the corners where the pair's chain skips code 22, and mismatch at other corners and with more than 24 seeds.
- The partner of each line in the prediction. A pair is checked in a tile of its own only once it is chosen.
- A freeze-buffer script that draws an input wider than its footer, which the fourth round needed.
