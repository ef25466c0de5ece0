# Stage delays of the leaf variants

Each row of `layout/pairs` is a three-stage tile that changes one leaf of `tdc_stage3` and keeps the others. The start line's delay depends on its own leaf and not on the fast buffer, and the other way round, so we characterise each line variant once and predict the LSB of every pair from two tiles. `tdc_stage3` itself stands for `freeze_buffer_1` and `fast_buffer_1`. The isolation inverter and keeper pull-down tiles are characterised on the stop line and the start line, and we give both delays for every tile.

This note is generated. `python3 checks/stage_grid.py --corners tt_27C --workers 6` wrote it.

## Method

- The deck `benches/stage3_chain.sp` chains 11 copies of the extracted tile `build/extracted/<tile>.spice` into 33 stages. Tile k takes `s(3k)` and `f(3k)` and drives `s(3k+3)` and `f(3k+3)`.
- For the slow delay a start pulse drives `s0` and `f0` stays low, so every footer stays on. For the fast delay a stop pulse drives `f0` and `s0` stays low.
- The stage delay is (t(`s30`) - t(`s3`)) / 27 at half the supply on the rising edge, or the same from `f3` to `f30`. The print step is 5 ps, and each run stops once the edge has crossed at `s30` or `f30`.
- We made 42 ngspice runs with one thread each, 6 side by side. Each keeps its deck and log in `build/stage_grid/<corner>/<tile>/<slow or fast>/`. They took 297 s of wall time and 1754 s of CPU time on the machine that ran them.
- The wiring of a node is the sum of every extracted capacitor that touches it, whatever is on its other side. A capacitor from a node to itself does not count. The wiring does not depend on the corner.

The nodes are those of the middle stage, stage 1.

| node | meaning |
| --- | --- |
| `s2` | start line output |
| `sm1` | start line mid node |
| `f2` | stop line output |
| `xfast1_fm` | stop line mid node |
| `fz1` | freeze control |
| `qb1` | tap output |

## Delays at tt_27C

| tile | characterises | line | slow (ps) | fast (ps) | `s2` (fF) | `sm1` (fF) | `f2` (fF) | `xfast1_fm` (fF) | `fz1` (fF) | `qb1` (fF) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| `tdc_stage3` | `freeze_buffer_1`, `fast_buffer_1` | both | 178.2 | 118.2 | 3.50 | 2.59 | 3.32 | 1.07 | 2.20 | 0.51 |
| `tdc_stage3_freeze_buffer_2` | `freeze_buffer_2` | start | 140.3 | 117.8 | 3.79 | 2.69 | 3.32 | 1.07 | 2.73 | 0.51 |
| `tdc_stage3_freeze_buffer_3` | `freeze_buffer_3` | start | 137.1 | 117.6 | 4.28 | 3.10 | 3.32 | 1.07 | 3.02 | 0.51 |
| `tdc_stage3_freeze_buffer_1_long` | `freeze_buffer_1_long` | start | 209.7 | 118.2 | 3.53 | 2.58 | 3.32 | 1.07 | 2.20 | 0.51 |
| `tdc_stage3_freeze_buffer_2_long` | `freeze_buffer_2_long` | start | 163.8 | 117.8 | 3.82 | 2.68 | 3.32 | 1.07 | 2.73 | 0.51 |
| `tdc_stage3_freeze_buffer_3_long` | `freeze_buffer_3_long` | start | 158.9 | 117.6 | 4.31 | 3.09 | 3.32 | 1.07 | 3.03 | 0.51 |
| `tdc_stage3_freeze_buffer_2_footer_0p50` | `freeze_buffer_2_footer_0p50` | start | 136.9 | 117.8 | 3.80 | 2.69 | 3.32 | 1.07 | 2.71 | 0.51 |
| `tdc_stage3_freeze_buffer_2_long_footer_0p50` | `freeze_buffer_2_long_footer_0p50` | start | 159.7 | 117.8 | 3.82 | 2.68 | 3.32 | 1.07 | 2.71 | 0.51 |
| `tdc_stage3_freeze_buffer_2_footer_0p60` | `freeze_buffer_2_footer_0p60` | start | 133.4 | 117.7 | 3.83 | 2.67 | 3.32 | 1.07 | 2.67 | 0.51 |
| `tdc_stage3_freeze_buffer_2_long_footer_0p60` | `freeze_buffer_2_long_footer_0p60` | start | 155.5 | 117.7 | 3.86 | 2.66 | 3.32 | 1.07 | 2.67 | 0.51 |
| `tdc_stage3_freeze_buffer_2_footer_0p68` | `freeze_buffer_2_footer_0p68` | start | 131.1 | 117.6 | 3.85 | 2.65 | 3.32 | 1.07 | 2.63 | 0.51 |
| `tdc_stage3_freeze_buffer_2_long_footer_0p68` | `freeze_buffer_2_long_footer_0p68` | start | 152.7 | 117.6 | 3.88 | 2.64 | 3.32 | 1.07 | 2.64 | 0.51 |
| `tdc_stage3_freeze_buffer_2_footer_0p76` | `freeze_buffer_2_footer_0p76` | start | 129.5 | 117.6 | 3.87 | 2.63 | 3.32 | 1.07 | 2.60 | 0.51 |
| `tdc_stage3_freeze_buffer_2_long_footer_0p76` | `freeze_buffer_2_long_footer_0p76` | start | 150.7 | 117.6 | 3.90 | 2.62 | 3.32 | 1.07 | 2.60 | 0.51 |
| `tdc_stage3_fast_buffer_2` | `fast_buffer_2` | stop | 178.1 | 84.2 | 3.50 | 2.59 | 3.62 | 1.31 | 2.19 | 0.51 |
| `tdc_stage3_fast_buffer_3` | `fast_buffer_3` | stop | 178.2 | 80.7 | 3.50 | 2.59 | 4.55 | 2.04 | 2.19 | 0.51 |
| `tdc_stage3_fast_buffer_1_long` | `fast_buffer_1_long` | stop | 178.2 | 135.9 | 3.50 | 2.59 | 3.33 | 1.01 | 2.19 | 0.51 |
| `tdc_stage3_fast_buffer_2_long` | `fast_buffer_2_long` | stop | 178.1 | 101.3 | 3.50 | 2.59 | 3.67 | 1.28 | 2.19 | 0.51 |
| `tdc_stage3_fast_buffer_3_long` | `fast_buffer_3_long` | stop | 178.2 | 98.4 | 3.50 | 2.59 | 4.68 | 2.06 | 2.19 | 0.51 |
| `tdc_stage3_isolation_inverter_2` | `isolation_inverter_2` | stop | 177.7 | 132.6 | 3.50 | 2.58 | 3.60 | 1.07 | 2.27 | 0.51 |
| `tdc_stage3_keeper_pulldown_2` | `keeper_pulldown_2` | start | 178.2 | 118.5 | 3.50 | 2.59 | 3.34 | 1.07 | 2.20 | 0.51 |

## Predicted LSB at tt_27C

Each entry is the slow delay of the row's start-line variant minus the fast delay of the column's stop-line variant, in ps.

| start line \ stop line | `fast_buffer_1` | `fast_buffer_2` | `fast_buffer_3` | `fast_buffer_1_long` | `fast_buffer_2_long` | `fast_buffer_3_long` |
| --- | --- | --- | --- | --- | --- | --- |
| `freeze_buffer_1` | 59.9 | 94.0 | 97.4 | 42.3 | 76.8 | 79.7 |
| `freeze_buffer_2` | 22.1 | 56.1 | 59.6 | 4.4 | 39.0 | 41.9 |
| `freeze_buffer_3` | 18.9 | 53.0 | 56.4 | 1.3 | 35.8 | 38.7 |
| `freeze_buffer_1_long` | 91.5 | 125.5 | 129.0 | 73.8 | 108.4 | 111.3 |
| `freeze_buffer_2_long` | 45.6 | 79.6 | 83.1 | 27.9 | 62.5 | 65.4 |
| `freeze_buffer_3_long` | 40.6 | 74.7 | 78.1 | 23.0 | 57.6 | 60.4 |
| `freeze_buffer_2_footer_0p50` | 18.6 | 52.7 | 56.1 | 1.0 | 35.5 | 38.4 |
| `freeze_buffer_2_long_footer_0p50` | 41.4 | 75.5 | 78.9 | 23.8 | 58.4 | 61.2 |
| `freeze_buffer_2_footer_0p60` | 15.2 | 49.2 | 52.7 | -2.5 | 32.1 | 35.0 |
| `freeze_buffer_2_long_footer_0p60` | 37.2 | 71.3 | 74.7 | 19.6 | 54.1 | 57.0 |
| `freeze_buffer_2_footer_0p68` | 12.9 | 46.9 | 50.4 | -4.8 | 29.8 | 32.7 |
| `freeze_buffer_2_long_footer_0p68` | 34.4 | 68.5 | 71.9 | 16.8 | 51.3 | 54.2 |
| `freeze_buffer_2_footer_0p76` | 11.3 | 45.3 | 48.8 | -6.4 | 28.2 | 31.1 |
| `freeze_buffer_2_long_footer_0p76` | 32.4 | 66.5 | 69.9 | 14.8 | 49.4 | 52.2 |

## Independence of the two lines

A tile that keeps `freeze_buffer_1` must give a slow delay within 1% of that of `tdc_stage3`, and a tile that keeps `fast_buffer_1` and `isolation_inverter_1` a fast delay within 1%. The isolation inverter loads the stop line, so its tile is held on the slow delay only. We apply both limits at every corner of the run.

| corner | delay held | tiles | largest deviation | tile |
| --- | --- | --- | --- | --- |
| tt_27C | slow, tiles with `freeze_buffer_1` | 7 | -0.25% | `tdc_stage3_isolation_inverter_2` |
| tt_27C | fast, tiles with `fast_buffer_1` and `isolation_inverter_1` | 14 | -0.54% | `tdc_stage3_freeze_buffer_2_long_footer_0p76` |

Every held delay is within 1% of that of `tdc_stage3`, so each pair's LSB can be predicted from the two tiles.
