# Prediction of the solved pair

The solver's two line variants share one extracted three-stage tile of `layout/pairs`, whose middle stage `bin/apart-time-sizer characterise --workers 6` simulated at every corner with its mismatch seeds. The solver predicts each line from that variant's own tile, where the other line is the default partner, and this note checks that both predictions hold when the two variants share a tile. Each rising delay must come within 10 % of its prediction and the LSB, the slow less the fast rising delay, within 1.5 ps.

Written by `bin/apart-time-sizer predict` from `build/sizes.tcl` and the characterisation tables.

## Pair

| item | value |
| --- | --- |
| start line (slow) | `freeze_buffer_2_long_footer_0p60` |
| stop line (fast) | `fast_buffer_1_long` |
| tile | `tdc_stage3_pair_2_long_footer_0p60_fast_1_long` |
| inside the solver's limits | no |

## Delays

Middle-stage rising delays in ps with no extra load, from the characterisation deck at its print step. Each error is the simulated figure less the predicted one, in percent of the prediction for a delay and in ps for the LSB.

| corner | slow predicted | slow simulated | slow error (%) | fast predicted | fast simulated | fast error (%) | LSB predicted | LSB simulated | LSB error (ps) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_27C | 154.07 | 154.03 | -0.03 | 135.88 | 135.34 | -0.40 | 18.19 | 18.69 | 0.50 |
| tt_n40C | 153.67 | 153.62 | -0.03 | 134.92 | 134.33 | -0.44 | 18.75 | 19.29 | 0.54 |
| tt_125C | 152.26 | 152.21 | -0.03 | 135.83 | 135.32 | -0.38 | 16.42 | 16.89 | 0.47 |
| ss_n40C | 184.16 | 184.12 | -0.02 | 153.57 | 153.06 | -0.33 | 30.59 | 31.06 | 0.47 |
| ss_125C | 185.94 | 185.88 | -0.03 | 155.18 | 154.70 | -0.31 | 30.75 | 31.18 | 0.43 |
| ff_n40C | 128.81 | 128.78 | -0.02 | 118.22 | 117.62 | -0.51 | 10.59 | 11.16 | 0.57 |
| ff_125C | 126.59 | 126.55 | -0.03 | 119.01 | 118.47 | -0.45 | 7.57 | 8.08 | 0.51 |
| sf_n40C | 157.44 | 157.40 | -0.03 | 145.62 | 144.82 | -0.55 | 11.82 | 12.58 | 0.76 |
| sf_125C | 148.74 | 148.69 | -0.03 | 139.84 | 139.20 | -0.46 | 8.90 | 9.49 | 0.59 |
| fs_n40C | 154.39 | 154.33 | -0.04 | 127.92 | 127.48 | -0.34 | 26.48 | 26.85 | 0.37 |
| fs_125C | 158.92 | 158.87 | -0.03 | 133.83 | 133.40 | -0.32 | 25.09 | 25.47 | 0.38 |

## Misses

No miss at any corner.

## Mismatch at tt_27C

24 seeds of a chain of eleven pair tiles, pooled over stages 1 to 31. The start line's stage sigma is 5.017 ps and the stop line's 2.882 ps. The stage LSB is measured seed by seed and set beside the two line sigmas in quadrature. A simulated sigma in LSB is taken of the chain's mean stage LSB, 18.72 ps.

| figure | sigma (ps) | sigma (LSB) | against the prediction |
| --- | --- | --- | --- |
| predicted | 5.900 | 0.324 |  |
| simulated stage LSB | 5.652 | 0.302 | 0.958 |
| line sigmas in quadrature | 5.786 | 0.309 | 0.981 |
