# Prediction of the solved pair

The solver's two line variants share one extracted three-stage tile of `layout/pairs`, whose middle stage `bin/apart-time-sizer characterise --workers 7` simulated at every corner with its mismatch seeds. The solver predicts each line from that variant's own tile, where the other line is the default partner, and this note checks that both predictions hold when the two variants share a tile. Each rising delay must come within 10 % of its prediction and the LSB, the slow less the fast rising delay, within 1.5 ps.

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
| tt_27C | 155.62 | 155.57 | -0.03 | 135.87 | 135.34 | -0.39 | 19.75 | 20.23 | 0.48 |
| tt_n40C | 155.35 | 155.31 | -0.03 | 134.91 | 134.33 | -0.43 | 20.45 | 20.98 | 0.53 |
| tt_125C | 153.67 | 153.61 | -0.04 | 135.82 | 135.32 | -0.37 | 17.84 | 18.29 | 0.45 |
| ss_n40C | 185.95 | 185.90 | -0.03 | 153.56 | 153.06 | -0.33 | 32.39 | 32.84 | 0.45 |
| ss_125C | 187.48 | 187.41 | -0.04 | 155.17 | 154.70 | -0.30 | 32.31 | 32.71 | 0.40 |
| ff_n40C | 130.38 | 130.34 | -0.03 | 118.22 | 117.62 | -0.51 | 12.16 | 12.72 | 0.56 |
| ff_125C | 127.87 | 127.83 | -0.03 | 119.00 | 118.48 | -0.44 | 8.87 | 9.35 | 0.48 |
| sf_n40C | 159.56 | 159.51 | -0.03 | 145.61 | 144.82 | -0.54 | 13.95 | 14.69 | 0.74 |
| sf_125C | 150.29 | 150.24 | -0.03 | 139.83 | 139.20 | -0.45 | 10.46 | 11.04 | 0.58 |
| fs_n40C | 155.90 | 155.83 | -0.04 | 127.91 | 127.48 | -0.34 | 27.99 | 28.35 | 0.36 |
| fs_125C | 160.31 | 160.26 | -0.03 | 133.82 | 133.40 | -0.31 | 26.49 | 26.86 | 0.37 |

## Misses

No miss at any corner.

## Mismatch at tt_27C

24 seeds of a chain of eleven pair tiles, pooled over stages 1 to 31. The start line's stage sigma is 5.435 ps and the stop line's 2.771 ps. The stage LSB is measured seed by seed and set beside the two line sigmas in quadrature. A simulated sigma in LSB is taken of the chain's mean stage LSB, 20.12 ps.

| figure | sigma (ps) | sigma (LSB) | against the prediction |
| --- | --- | --- | --- |
| predicted | 6.151 | 0.311 |  |
| simulated stage LSB | 6.082 | 0.302 | 0.989 |
| line sigmas in quadrature | 6.101 | 0.303 | 0.992 |
