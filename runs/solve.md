# Stage pair

Written by `bin/apart-time-sizer solve` from the delay model, the mismatch table and the node capacitances of the characterisation.

## Chosen pair

No pair lies inside every limit. The pair nearest to them is `freeze_buffer_2_long_footer_0p60` with `fast_buffer_1_long`, which misses lsb at ss_125C (30.8 ps, 6 to 30 ps), sigma at tt_27C (0.324 LSB, at most 0.3 LSB).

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

The worst corner is ss_125C. The energy per conversion over uniform inputs is 2.92 pJ by C V squared of the line nodes, and the stage-LSB sigma is 5.90 ps, or 0.324 LSB.

## Equal-fingers fault

With `fast_buffer_2_long` in place of the fast buffer the model predicts the LSB below.

| corner | LSB (ps) |
| --- | --- |
| tt_27C | 52.78 |
| tt_n40C | 54.03 |
| tt_125C | 49.79 |
| ss_n40C | 71.11 |
| ss_125C | 69.21 |
| ff_n40C | 41.18 |
| ff_125C | 36.59 |
| sf_n40C | 50.74 |
| sf_125C | 43.93 |
| fs_n40C | 59.16 |
| fs_125C | 57.44 |

It leaves lsb at tt_27C, lsb_typ at tt_27C, lsb at tt_n40C, lsb at tt_125C, lsb at ss_n40C, lsb at ss_125C, lsb at ff_n40C, lsb at ff_125C, lsb at sf_n40C, lsb at sf_125C, lsb at fs_n40C, lsb at fs_125C by more than the model error.

## Every pair

Ranked as the solver ranks them. Inside every limit comes first, nearest 15.0 ps at tt first. The sigma bound is 0.3 LSB.

| slow | fast | tt LSB (ps) | worst corner | its LSB (ps) | energy (pJ) | sigma (LSB) | misses |
| --- | --- | --- | --- | --- | --- | --- | --- |
| freeze_buffer_2_long_footer_0p60 | fast_buffer_1_long | 18.19 | ss_125C | 30.75 | 2.92 | 0.324 | lsb at ss_125C (30.8 ps, 6 to 30 ps), sigma at tt_27C (0.324 LSB, at most 0.3 LSB) |
| freeze_buffer_3_long_footer_0p76_input_0p50_by_0p18 | fast_buffer_1_long | 15.20 | ff_125C | 5.50 | 3.22 | 0.279 | lsb at ff_125C (5.5 ps, 6 to 30 ps), energy at tt_27C (3.22 pJ, at most 3.0 pJ) |
| freeze_buffer_3_long_footer_0p76_input_0p63_by_0p20 | fast_buffer_1_long | 16.62 | ff_125C | 9.11 | 3.29 | 0.237 | energy at tt_27C (3.29 pJ, at most 3.0 pJ) |
| freeze_buffer_3_long_footer_0p76_input_0p63_by_0p225 | fast_buffer_1_long | 22.03 | ss_n40C | 28.57 | 3.32 | 0.178 | lsb_typ at tt_27C (22.0 ps, 10 to 20 ps), energy at tt_27C (3.32 pJ, at most 3.0 pJ) |
| freeze_buffer_3_long_footer_0p76_by_0p30 | fast_buffer_1_long | 19.47 | ss_n40C | 32.09 | 3.39 | 0.272 | lsb at ss_n40C (32.1 ps, 6 to 30 ps), energy at tt_27C (3.39 pJ, at most 3.0 pJ) |
| freeze_buffer_4_long_footer_0p76_input_0p63_by_0p225 | fast_buffer_1_long | 22.46 | ss_n40C | 30.79 | 3.57 | 0.171 | lsb at ss_n40C (30.8 ps, 6 to 30 ps), lsb_typ at tt_27C (22.5 ps, 10 to 20 ps), energy at tt_27C (3.57 pJ, at most 3.0 pJ) |
| freeze_buffer_2_long_footer_0p76_by_0p30 | fast_buffer_1_long | 22.48 | ss_125C | 36.52 | 3.09 | 0.266 | lsb at ss_125C (36.5 ps, 6 to 30 ps), lsb_typ at tt_27C (22.5 ps, 10 to 20 ps), energy at tt_27C (3.09 pJ, at most 3.0 pJ) |
| freeze_buffer_2_long_footer_0p50 | fast_buffer_1_long | 22.40 | ss_125C | 36.59 | 2.90 | 0.267 | lsb at ss_125C (36.6 ps, 6 to 30 ps), lsb_typ at tt_27C (22.4 ps, 10 to 20 ps) |
| freeze_buffer_3_long | fast_buffer_1_long | 21.62 | ss_n40C | 37.23 | 3.07 | 0.243 | lsb at ss_n40C (37.2 ps, 6 to 30 ps), lsb_typ at tt_27C (21.6 ps, 10 to 20 ps), energy at tt_27C (3.07 pJ, at most 3.0 pJ) |
| freeze_buffer_3_long_footer_0p76_by_0p225 | fast_buffer_1_long | 15.57 | ff_125C | 4.43 | 3.28 | 0.345 | lsb at ff_125C (4.4 ps, 6 to 30 ps), energy at tt_27C (3.28 pJ, at most 3.0 pJ), sigma at tt_27C (0.345 LSB, at most 0.3 LSB) |
| freeze_buffer_2_long_footer_0p68 | fast_buffer_1_long | 15.40 | ff_125C | 5.12 | 2.93 | 0.381 | lsb at ff_125C (5.1 ps, 6 to 30 ps), sigma at tt_27C (0.381 LSB, at most 0.3 LSB) |
| freeze_buffer_2 | fast_buffer_1 | 20.62 | ss_125C | 28.94 | 2.58 | 0.402 | lsb_typ at tt_27C (20.6 ps, 10 to 20 ps), sigma at tt_27C (0.402 LSB, at most 0.3 LSB) |
| freeze_buffer_2_long_footer_0p76 | fast_buffer_1_long | 13.44 | ff_125C | 3.34 | 2.94 | 0.435 | lsb at ff_125C (3.3 ps, 6 to 30 ps), sigma at tt_27C (0.435 LSB, at most 0.3 LSB) |
| freeze_buffer_3_long_footer_0p76 | fast_buffer_1 | 29.09 | sf_n40C | 29.56 | 2.94 | 0.275 | lsb_typ at tt_27C (29.1 ps, 10 to 20 ps) |
| freeze_buffer_2_long | fast_buffer_1_long | 26.55 | ss_125C | 44.18 | 2.88 | 0.229 | lsb at ss_125C (44.2 ps, 6 to 30 ps), lsb_typ at tt_27C (26.5 ps, 10 to 20 ps) |
| freeze_buffer_3 | fast_buffer_1 | 17.55 | ss_n40C | 24.74 | 2.76 | 0.443 | sigma at tt_27C (0.443 LSB, at most 0.3 LSB) |
| freeze_buffer_2_long_footer_0p76 | fast_buffer_1 | 31.03 | ss_125C | 33.79 | 2.71 | 0.269 | lsb at ss_125C (33.8 ps, 6 to 30 ps), lsb_typ at tt_27C (31.0 ps, 10 to 20 ps) |
| freeze_buffer_2_footer_0p50 | fast_buffer_1 | 17.22 | ss_125C | 22.57 | 2.59 | 0.479 | sigma at tt_27C (0.479 LSB, at most 0.3 LSB) |
| freeze_buffer_3_long_footer_0p76_input_0p50_by_0p18 | fast_buffer_1 | 32.79 | sf_n40C | 36.38 | 2.99 | 0.223 | lsb at sf_n40C (36.4 ps, 6 to 30 ps), lsb_typ at tt_27C (32.8 ps, 10 to 20 ps) |
| freeze_buffer_2_long_footer_0p68 | fast_buffer_1 | 32.99 | ss_125C | 36.67 | 2.70 | 0.253 | lsb at ss_125C (36.7 ps, 6 to 30 ps), lsb_typ at tt_27C (33.0 ps, 10 to 20 ps) |
| freeze_buffer_3_long_footer_0p76_by_0p225 | fast_buffer_1 | 33.16 | ss_125C | 33.71 | 3.05 | 0.242 | lsb at ss_125C (33.7 ps, 6 to 30 ps), lsb_typ at tt_27C (33.2 ps, 10 to 20 ps), energy at tt_27C (3.05 pJ, at most 3.0 pJ) |
| freeze_buffer_3_long_footer_0p76_input_0p63_by_0p20 | fast_buffer_1 | 34.21 | sf_n40C | 40.80 | 3.06 | 0.209 | lsb at sf_n40C (40.8 ps, 6 to 30 ps), lsb_typ at tt_27C (34.2 ps, 10 to 20 ps), energy at tt_27C (3.06 pJ, at most 3.0 pJ) |
| freeze_buffer_2_footer_0p76 | fast_buffer_2_long | 26.94 | ss_n40C | 51.66 | 3.56 | 0.187 | lsb at ss_n40C (51.7 ps, 6 to 30 ps), lsb_typ at tt_27C (26.9 ps, 10 to 20 ps), energy at tt_27C (3.56 pJ, at most 3.0 pJ) |
| freeze_buffer_2_footer_0p68 | fast_buffer_2_long | 28.52 | ss_n40C | 53.48 | 3.55 | 0.177 | lsb at ss_n40C (53.5 ps, 6 to 30 ps), lsb_typ at tt_27C (28.5 ps, 10 to 20 ps), energy at tt_27C (3.55 pJ, at most 3.0 pJ) |
| freeze_buffer_2_long_footer_0p60 | fast_buffer_1 | 35.78 | ss_125C | 40.78 | 2.69 | 0.234 | lsb at ss_125C (40.8 ps, 6 to 30 ps), lsb_typ at tt_27C (35.8 ps, 10 to 20 ps) |
| freeze_buffer_2_footer_0p76 | fast_buffer_3_long | 29.86 | ss_n40C | 55.08 | 4.50 | 0.166 | lsb at ss_n40C (55.1 ps, 6 to 30 ps), lsb_typ at tt_27C (29.9 ps, 10 to 20 ps), energy at tt_27C (4.50 pJ, at most 3.0 pJ) |
| freeze_buffer_3_long_footer_0p76_by_0p30 | fast_buffer_1 | 37.06 | ss_125C | 39.28 | 3.16 | 0.215 | lsb at ss_125C (39.3 ps, 6 to 30 ps), lsb_typ at tt_27C (37.1 ps, 10 to 20 ps), energy at tt_27C (3.16 pJ, at most 3.0 pJ) |
| freeze_buffer_2_footer_0p60 | fast_buffer_2_long | 30.80 | ss_n40C | 56.17 | 3.54 | 0.165 | lsb at ss_n40C (56.2 ps, 6 to 30 ps), lsb_typ at tt_27C (30.8 ps, 10 to 20 ps), energy at tt_27C (3.54 pJ, at most 3.0 pJ) |
| freeze_buffer_1 | fast_buffer_1_matched | 16.57 | ss_125C | 46.16 | 2.86 | 0.566 | lsb at ss_125C (46.2 ps, 6 to 30 ps), sigma at tt_27C (0.566 LSB, at most 0.3 LSB) |
| freeze_buffer_2_footer_0p68 | fast_buffer_3_long | 31.44 | ss_n40C | 56.90 | 4.49 | 0.158 | lsb at ss_n40C (56.9 ps, 6 to 30 ps), lsb_typ at tt_27C (31.4 ps, 10 to 20 ps), energy at tt_27C (4.49 pJ, at most 3.0 pJ) |
| freeze_buffer_3_long | fast_buffer_1 | 39.21 | ss_125C | 44.19 | 2.84 | 0.202 | lsb at ss_125C (44.2 ps, 6 to 30 ps), lsb_typ at tt_27C (39.2 ps, 10 to 20 ps) |
| freeze_buffer_3_long_footer_0p76_input_0p63_by_0p225 | fast_buffer_1 | 39.62 | sf_n40C | 46.68 | 3.09 | 0.180 | lsb at sf_n40C (46.7 ps, 6 to 30 ps), lsb_typ at tt_27C (39.6 ps, 10 to 20 ps), energy at tt_27C (3.09 pJ, at most 3.0 pJ) |
| freeze_buffer_2_footer_0p60 | fast_buffer_1 | 13.80 | ff_125C | 10.64 | 2.61 | 0.595 | sigma at tt_27C (0.595 LSB, at most 0.3 LSB) |
| freeze_buffer_2_footer_0p60 | fast_buffer_3_long | 33.71 | ss_n40C | 59.59 | 4.47 | 0.148 | lsb at ss_n40C (59.6 ps, 6 to 30 ps), lsb_typ at tt_27C (33.7 ps, 10 to 20 ps), energy at tt_27C (4.47 pJ, at most 3.0 pJ) |
| freeze_buffer_2_long_footer_0p50 | fast_buffer_1 | 39.98 | ss_125C | 46.62 | 2.67 | 0.211 | lsb at ss_125C (46.6 ps, 6 to 30 ps), lsb_typ at tt_27C (40.0 ps, 10 to 20 ps) |
| freeze_buffer_2_footer_0p50 | fast_buffer_2_long | 34.22 | ss_n40C | 60.02 | 3.52 | 0.150 | lsb at ss_n40C (60.0 ps, 6 to 30 ps), lsb_typ at tt_27C (34.2 ps, 10 to 20 ps), energy at tt_27C (3.52 pJ, at most 3.0 pJ) |
| freeze_buffer_4_long_footer_0p76_input_0p63_by_0p225 | fast_buffer_1 | 40.05 | sf_n40C | 49.84 | 3.34 | 0.177 | lsb at sf_n40C (49.8 ps, 6 to 30 ps), lsb_typ at tt_27C (40.0 ps, 10 to 20 ps), energy at tt_27C (3.34 pJ, at most 3.0 pJ) |
| freeze_buffer_2_long_footer_0p76_by_0p30 | fast_buffer_1 | 40.07 | ss_125C | 46.55 | 2.86 | 0.211 | lsb at ss_125C (46.5 ps, 6 to 30 ps), lsb_typ at tt_27C (40.1 ps, 10 to 20 ps) |
| freeze_buffer_3_long_footer_0p76 | fast_buffer_1_long | 11.50 | ff_125C | -0.11 | 3.17 | 0.464 | lsb at ff_125C (-0.1 ps, 6 to 30 ps), energy at tt_27C (3.17 pJ, at most 3.0 pJ), sigma at tt_27C (0.464 LSB, at most 0.3 LSB) |
| freeze_buffer_2_footer_0p50 | fast_buffer_3_long | 37.13 | ss_n40C | 63.44 | 4.46 | 0.136 | lsb at ss_n40C (63.4 ps, 6 to 30 ps), lsb_typ at tt_27C (37.1 ps, 10 to 20 ps), energy at tt_27C (4.46 pJ, at most 3.0 pJ) |
| freeze_buffer_3 | fast_buffer_2_long | 34.55 | ss_n40C | 63.63 | 3.69 | 0.125 | lsb at ss_n40C (63.6 ps, 6 to 30 ps), lsb_typ at tt_27C (34.5 ps, 10 to 20 ps), energy at tt_27C (3.69 pJ, at most 3.0 pJ) |
| freeze_buffer_2 | fast_buffer_2_long | 37.63 | ss_n40C | 65.26 | 3.50 | 0.138 | lsb at ss_n40C (65.3 ps, 6 to 30 ps), lsb_typ at tt_27C (37.6 ps, 10 to 20 ps), energy at tt_27C (3.50 pJ, at most 3.0 pJ) |
| freeze_buffer_2_footer_0p76 | fast_buffer_2 | 43.99 | ss_n40C | 58.37 | 3.12 | 0.132 | lsb at ss_n40C (58.4 ps, 6 to 30 ps), lsb_typ at tt_27C (44.0 ps, 10 to 20 ps), energy at tt_27C (3.12 pJ, at most 3.0 pJ) |
| freeze_buffer_2_long | fast_buffer_1 | 44.14 | ss_125C | 54.21 | 2.65 | 0.193 | lsb at ss_125C (54.2 ps, 6 to 30 ps), lsb_typ at tt_27C (44.1 ps, 10 to 20 ps) |
| freeze_buffer_3 | fast_buffer_3_long | 37.46 | ss_n40C | 67.05 | 4.63 | 0.112 | lsb at ss_n40C (67.1 ps, 6 to 30 ps), lsb_typ at tt_27C (37.5 ps, 10 to 20 ps), energy at tt_27C (4.63 pJ, at most 3.0 pJ) |
| freeze_buffer_2_footer_0p68 | fast_buffer_2 | 45.57 | ss_n40C | 60.18 | 3.10 | 0.127 | lsb at ss_n40C (60.2 ps, 6 to 30 ps), lsb_typ at tt_27C (45.6 ps, 10 to 20 ps), energy at tt_27C (3.10 pJ, at most 3.0 pJ) |
| freeze_buffer_2 | fast_buffer_3_long | 40.54 | ss_n40C | 68.68 | 4.44 | 0.126 | lsb at ss_n40C (68.7 ps, 6 to 30 ps), lsb_typ at tt_27C (40.5 ps, 10 to 20 ps), energy at tt_27C (4.44 pJ, at most 3.0 pJ) |
| freeze_buffer_3_long_footer_0p76 | fast_buffer_2_long | 46.09 | ss_n40C | 65.36 | 3.86 | 0.102 | lsb at ss_n40C (65.4 ps, 6 to 30 ps), lsb_typ at tt_27C (46.1 ps, 10 to 20 ps), energy at tt_27C (3.86 pJ, at most 3.0 pJ) |
| freeze_buffer_2_footer_0p68 | fast_buffer_1 | 11.52 | ff_125C | 8.71 | 2.63 | 0.712 | sigma at tt_27C (0.712 LSB, at most 0.3 LSB) |
| freeze_buffer_2_footer_0p76 | fast_buffer_3 | 47.53 | ss_n40C | 63.02 | 3.81 | 0.113 | lsb at ss_n40C (63.0 ps, 6 to 30 ps), lsb_typ at tt_27C (47.5 ps, 10 to 20 ps), energy at tt_27C (3.81 pJ, at most 3.0 pJ) |
| freeze_buffer_2_footer_0p60 | fast_buffer_2 | 47.84 | ss_n40C | 62.88 | 3.09 | 0.122 | lsb at ss_n40C (62.9 ps, 6 to 30 ps), lsb_typ at tt_27C (47.8 ps, 10 to 20 ps), energy at tt_27C (3.09 pJ, at most 3.0 pJ) |
| freeze_buffer_2_long_footer_0p76 | fast_buffer_2_long | 48.03 | ss_n40C | 65.67 | 3.64 | 0.110 | lsb at ss_n40C (65.7 ps, 6 to 30 ps), lsb_typ at tt_27C (48.0 ps, 10 to 20 ps), energy at tt_27C (3.64 pJ, at most 3.0 pJ) |
| freeze_buffer_3_long_footer_0p76 | fast_buffer_3_long | 49.00 | ss_n40C | 68.78 | 4.80 | 0.094 | lsb at ss_n40C (68.8 ps, 6 to 30 ps), lsb_typ at tt_27C (49.0 ps, 10 to 20 ps), energy at tt_27C (4.80 pJ, at most 3.0 pJ) |
| freeze_buffer_2_footer_0p68 | fast_buffer_3 | 49.10 | ss_n40C | 64.83 | 3.80 | 0.110 | lsb at ss_n40C (64.8 ps, 6 to 30 ps), lsb_typ at tt_27C (49.1 ps, 10 to 20 ps), energy at tt_27C (3.80 pJ, at most 3.0 pJ) |
| freeze_buffer_1 | fast_buffer_1_long | 40.76 | ss_125C | 74.50 | 2.63 | 0.225 | lsb at ss_125C (74.5 ps, 6 to 30 ps), lsb_typ at tt_27C (40.8 ps, 10 to 20 ps) |
| freeze_buffer_3_long_footer_0p76_input_0p50_by_0p18 | fast_buffer_2_long | 49.79 | ss_n40C | 66.82 | 3.91 | 0.069 | lsb at ss_n40C (66.8 ps, 6 to 30 ps), lsb_typ at tt_27C (49.8 ps, 10 to 20 ps), energy at tt_27C (3.91 pJ, at most 3.0 pJ) |
| freeze_buffer_2_long_footer_0p68 | fast_buffer_2_long | 49.99 | ss_n40C | 67.87 | 3.62 | 0.106 | lsb at ss_n40C (67.9 ps, 6 to 30 ps), lsb_typ at tt_27C (50.0 ps, 10 to 20 ps), energy at tt_27C (3.62 pJ, at most 3.0 pJ) |
| freeze_buffer_3_long_footer_0p76_by_0p225 | fast_buffer_2_long | 50.16 | ss_n40C | 69.04 | 3.97 | 0.095 | lsb at ss_n40C (69.0 ps, 6 to 30 ps), lsb_typ at tt_27C (50.2 ps, 10 to 20 ps), energy at tt_27C (3.97 pJ, at most 3.0 pJ) |
| freeze_buffer_2_long_footer_0p76 | fast_buffer_3_long | 50.94 | ss_n40C | 69.09 | 4.58 | 0.102 | lsb at ss_n40C (69.1 ps, 6 to 30 ps), lsb_typ at tt_27C (50.9 ps, 10 to 20 ps), energy at tt_27C (4.58 pJ, at most 3.0 pJ) |
| freeze_buffer_3_long_footer_0p76_input_0p63_by_0p20 | fast_buffer_2_long | 51.21 | ss_n40C | 63.93 | 3.99 | 0.060 | lsb at ss_n40C (63.9 ps, 6 to 30 ps), lsb_typ at tt_27C (51.2 ps, 10 to 20 ps), energy at tt_27C (3.99 pJ, at most 3.0 pJ) |
| freeze_buffer_2_footer_0p50 | fast_buffer_2 | 51.27 | ss_n40C | 66.72 | 3.07 | 0.115 | lsb at ss_n40C (66.7 ps, 6 to 30 ps), lsb_typ at tt_27C (51.3 ps, 10 to 20 ps), energy at tt_27C (3.07 pJ, at most 3.0 pJ) |
| freeze_buffer_2_footer_0p60 | fast_buffer_3 | 51.38 | ss_n40C | 67.53 | 3.78 | 0.105 | lsb at ss_n40C (67.5 ps, 6 to 30 ps), lsb_typ at tt_27C (51.4 ps, 10 to 20 ps), energy at tt_27C (3.78 pJ, at most 3.0 pJ) |
| freeze_buffer_3 | fast_buffer_2 | 51.60 | ss_n40C | 70.34 | 3.24 | 0.100 | lsb at ss_n40C (70.3 ps, 6 to 30 ps), lsb_typ at tt_27C (51.6 ps, 10 to 20 ps), energy at tt_27C (3.24 pJ, at most 3.0 pJ) |
| freeze_buffer_3_long_footer_0p76_input_0p50_by_0p18 | fast_buffer_3_long | 52.71 | ss_n40C | 70.25 | 4.85 | 0.063 | lsb at ss_n40C (70.2 ps, 6 to 30 ps), lsb_typ at tt_27C (52.7 ps, 10 to 20 ps), energy at tt_27C (4.85 pJ, at most 3.0 pJ) |
| freeze_buffer_2_long_footer_0p60 | fast_buffer_2_long | 52.78 | ss_n40C | 71.11 | 3.61 | 0.101 | lsb at ss_n40C (71.1 ps, 6 to 30 ps), lsb_typ at tt_27C (52.8 ps, 10 to 20 ps), energy at tt_27C (3.61 pJ, at most 3.0 pJ) |
| freeze_buffer_2_long_footer_0p68 | fast_buffer_3_long | 52.91 | ss_n40C | 71.29 | 4.56 | 0.099 | lsb at ss_n40C (71.3 ps, 6 to 30 ps), lsb_typ at tt_27C (52.9 ps, 10 to 20 ps), energy at tt_27C (4.56 pJ, at most 3.0 pJ) |
| freeze_buffer_3_long_footer_0p76_by_0p225 | fast_buffer_3_long | 53.08 | ss_n40C | 72.46 | 4.91 | 0.088 | lsb at ss_n40C (72.5 ps, 6 to 30 ps), lsb_typ at tt_27C (53.1 ps, 10 to 20 ps), energy at tt_27C (4.91 pJ, at most 3.0 pJ) |
| freeze_buffer_3_long_footer_0p76_by_0p30 | fast_buffer_2_long | 54.06 | ss_n40C | 72.61 | 4.08 | 0.087 | lsb at ss_n40C (72.6 ps, 6 to 30 ps), lsb_typ at tt_27C (54.1 ps, 10 to 20 ps), energy at tt_27C (4.08 pJ, at most 3.0 pJ) |
| freeze_buffer_3_long_footer_0p76_input_0p63_by_0p20 | fast_buffer_3_long | 54.13 | ss_n40C | 67.35 | 4.93 | 0.054 | lsb at ss_n40C (67.4 ps, 6 to 30 ps), lsb_typ at tt_27C (54.1 ps, 10 to 20 ps), energy at tt_27C (4.93 pJ, at most 3.0 pJ) |
| freeze_buffer_2 | fast_buffer_2 | 54.67 | ss_n40C | 71.97 | 3.05 | 0.109 | lsb at ss_n40C (72.0 ps, 6 to 30 ps), lsb_typ at tt_27C (54.7 ps, 10 to 20 ps), energy at tt_27C (3.05 pJ, at most 3.0 pJ) |
| freeze_buffer_2_footer_0p50 | fast_buffer_3 | 54.80 | ss_n40C | 71.37 | 3.76 | 0.099 | lsb at ss_n40C (71.4 ps, 6 to 30 ps), lsb_typ at tt_27C (54.8 ps, 10 to 20 ps), energy at tt_27C (3.76 pJ, at most 3.0 pJ) |
| freeze_buffer_2_footer_0p76 | fast_buffer_1 | 9.94 | ff_125C | 7.29 | 2.64 | 0.824 | lsb_typ at tt_27C (9.9 ps, 10 to 20 ps), sigma at tt_27C (0.824 LSB, at most 0.3 LSB) |
| freeze_buffer_1_long | fast_buffer_1_matched | 48.20 | ss_125C | 82.38 | 2.94 | 0.219 | lsb at ss_125C (82.4 ps, 6 to 30 ps), lsb_typ at tt_27C (48.2 ps, 10 to 20 ps) |
| freeze_buffer_3 | fast_buffer_3 | 55.13 | ss_n40C | 74.99 | 3.93 | 0.085 | lsb at ss_n40C (75.0 ps, 6 to 30 ps), lsb_typ at tt_27C (55.1 ps, 10 to 20 ps), energy at tt_27C (3.93 pJ, at most 3.0 pJ) |
| freeze_buffer_2_long_footer_0p60 | fast_buffer_3_long | 55.70 | ss_n40C | 74.53 | 4.55 | 0.095 | lsb at ss_n40C (74.5 ps, 6 to 30 ps), lsb_typ at tt_27C (55.7 ps, 10 to 20 ps), energy at tt_27C (4.55 pJ, at most 3.0 pJ) |
| freeze_buffer_3_long | fast_buffer_2_long | 56.21 | ss_n40C | 77.75 | 3.76 | 0.082 | lsb at ss_n40C (77.7 ps, 6 to 30 ps), lsb_typ at tt_27C (56.2 ps, 10 to 20 ps), energy at tt_27C (3.76 pJ, at most 3.0 pJ) |
| freeze_buffer_3_long_footer_0p76_input_0p63_by_0p225 | fast_buffer_2_long | 56.62 | ss_n40C | 69.09 | 4.01 | 0.054 | lsb at ss_n40C (69.1 ps, 6 to 30 ps), lsb_typ at tt_27C (56.6 ps, 10 to 20 ps), energy at tt_27C (4.01 pJ, at most 3.0 pJ) |
| freeze_buffer_3_long_footer_0p76_by_0p30 | fast_buffer_3_long | 56.97 | ss_n40C | 76.03 | 5.02 | 0.080 | lsb at ss_n40C (76.0 ps, 6 to 30 ps), lsb_typ at tt_27C (57.0 ps, 10 to 20 ps), energy at tt_27C (5.02 pJ, at most 3.0 pJ) |
| freeze_buffer_2_long_footer_0p50 | fast_buffer_2_long | 56.99 | ss_n40C | 75.75 | 3.59 | 0.095 | lsb at ss_n40C (75.7 ps, 6 to 30 ps), lsb_typ at tt_27C (57.0 ps, 10 to 20 ps), energy at tt_27C (3.59 pJ, at most 3.0 pJ) |
| freeze_buffer_4_long_footer_0p76_input_0p63_by_0p225 | fast_buffer_2_long | 57.05 | ss_n40C | 71.31 | 4.26 | 0.051 | lsb at ss_n40C (71.3 ps, 6 to 30 ps), lsb_typ at tt_27C (57.1 ps, 10 to 20 ps), energy at tt_27C (4.26 pJ, at most 3.0 pJ) |
| freeze_buffer_2_long_footer_0p76_by_0p30 | fast_buffer_2_long | 57.07 | ss_125C | 74.98 | 3.78 | 0.095 | lsb at ss_125C (75.0 ps, 6 to 30 ps), lsb_typ at tt_27C (57.1 ps, 10 to 20 ps), energy at tt_27C (3.78 pJ, at most 3.0 pJ) |
| freeze_buffer_2 | fast_buffer_3 | 58.21 | ss_n40C | 76.62 | 3.75 | 0.095 | lsb at ss_n40C (76.6 ps, 6 to 30 ps), lsb_typ at tt_27C (58.2 ps, 10 to 20 ps), energy at tt_27C (3.75 pJ, at most 3.0 pJ) |
| freeze_buffer_1 | fast_buffer_1 | 58.35 | ss_125C | 84.52 | 2.40 | 0.187 | lsb at ss_125C (84.5 ps, 6 to 30 ps), lsb_typ at tt_27C (58.3 ps, 10 to 20 ps) |
| freeze_buffer_3_long | fast_buffer_3_long | 59.12 | ss_n40C | 81.17 | 4.70 | 0.076 | lsb at ss_n40C (81.2 ps, 6 to 30 ps), lsb_typ at tt_27C (59.1 ps, 10 to 20 ps), energy at tt_27C (4.70 pJ, at most 3.0 pJ) |
| freeze_buffer_3_long_footer_0p76_input_0p63_by_0p225 | fast_buffer_3_long | 59.54 | ss_n40C | 72.51 | 4.95 | 0.048 | lsb at ss_n40C (72.5 ps, 6 to 30 ps), lsb_typ at tt_27C (59.5 ps, 10 to 20 ps), energy at tt_27C (4.95 pJ, at most 3.0 pJ) |
| freeze_buffer_2_long_footer_0p50 | fast_buffer_3_long | 59.90 | ss_n40C | 79.17 | 4.53 | 0.089 | lsb at ss_n40C (79.2 ps, 6 to 30 ps), lsb_typ at tt_27C (59.9 ps, 10 to 20 ps), energy at tt_27C (4.53 pJ, at most 3.0 pJ) |
| freeze_buffer_4_long_footer_0p76_input_0p63_by_0p225 | fast_buffer_3_long | 59.97 | ss_n40C | 74.73 | 5.20 | 0.046 | lsb at ss_n40C (74.7 ps, 6 to 30 ps), lsb_typ at tt_27C (60.0 ps, 10 to 20 ps), energy at tt_27C (5.20 pJ, at most 3.0 pJ) |
| freeze_buffer_2_long_footer_0p76_by_0p30 | fast_buffer_3_long | 59.99 | ss_125C | 77.48 | 4.72 | 0.089 | lsb at ss_125C (77.5 ps, 6 to 30 ps), lsb_typ at tt_27C (60.0 ps, 10 to 20 ps), energy at tt_27C (4.72 pJ, at most 3.0 pJ) |
| freeze_buffer_2_long | fast_buffer_2_long | 61.14 | ss_125C | 82.64 | 3.57 | 0.091 | lsb at ss_125C (82.6 ps, 6 to 30 ps), lsb_typ at tt_27C (61.1 ps, 10 to 20 ps), energy at tt_27C (3.57 pJ, at most 3.0 pJ) |
| freeze_buffer_3_long_footer_0p76 | fast_buffer_2 | 63.14 | ss_n40C | 72.07 | 3.42 | 0.087 | lsb at ss_n40C (72.1 ps, 6 to 30 ps), lsb_typ at tt_27C (63.1 ps, 10 to 20 ps), energy at tt_27C (3.42 pJ, at most 3.0 pJ) |
| freeze_buffer_2_long | fast_buffer_3_long | 64.05 | ss_n40C | 85.38 | 4.51 | 0.085 | lsb at ss_n40C (85.4 ps, 6 to 30 ps), lsb_typ at tt_27C (64.1 ps, 10 to 20 ps), energy at tt_27C (4.51 pJ, at most 3.0 pJ) |
| freeze_buffer_2_long_footer_0p76 | fast_buffer_2 | 65.08 | ss_125C | 74.77 | 3.19 | 0.093 | lsb at ss_125C (74.8 ps, 6 to 30 ps), lsb_typ at tt_27C (65.1 ps, 10 to 20 ps), energy at tt_27C (3.19 pJ, at most 3.0 pJ) |
| freeze_buffer_3_long_footer_0p76 | fast_buffer_3 | 66.67 | ss_n40C | 76.72 | 4.11 | 0.076 | lsb at ss_n40C (76.7 ps, 6 to 30 ps), lsb_typ at tt_27C (66.7 ps, 10 to 20 ps), energy at tt_27C (4.11 pJ, at most 3.0 pJ) |
| freeze_buffer_3_long_footer_0p76_input_0p50_by_0p18 | fast_buffer_2 | 66.84 | sf_n40C | 74.07 | 3.47 | 0.067 | lsb at sf_n40C (74.1 ps, 6 to 30 ps), lsb_typ at tt_27C (66.8 ps, 10 to 20 ps), energy at tt_27C (3.47 pJ, at most 3.0 pJ) |
| freeze_buffer_2_long_footer_0p68 | fast_buffer_2 | 67.04 | ss_125C | 77.65 | 3.18 | 0.090 | lsb at ss_125C (77.6 ps, 6 to 30 ps), lsb_typ at tt_27C (67.0 ps, 10 to 20 ps), energy at tt_27C (3.18 pJ, at most 3.0 pJ) |
| freeze_buffer_3_long_footer_0p76_by_0p225 | fast_buffer_2 | 67.21 | ss_n40C | 75.74 | 3.53 | 0.083 | lsb at ss_n40C (75.7 ps, 6 to 30 ps), lsb_typ at tt_27C (67.2 ps, 10 to 20 ps), energy at tt_27C (3.53 pJ, at most 3.0 pJ) |
| freeze_buffer_3_long_footer_0p76_input_0p63_by_0p20 | fast_buffer_2 | 68.26 | sf_n40C | 78.49 | 3.54 | 0.061 | lsb at sf_n40C (78.5 ps, 6 to 30 ps), lsb_typ at tt_27C (68.3 ps, 10 to 20 ps), energy at tt_27C (3.54 pJ, at most 3.0 pJ) |
| freeze_buffer_2_long_footer_0p76 | fast_buffer_3 | 68.61 | ss_125C | 78.20 | 3.88 | 0.082 | lsb at ss_125C (78.2 ps, 6 to 30 ps), lsb_typ at tt_27C (68.6 ps, 10 to 20 ps), energy at tt_27C (3.88 pJ, at most 3.0 pJ) |
| freeze_buffer_2_long_footer_0p60 | fast_buffer_2 | 69.83 | ss_125C | 81.76 | 3.17 | 0.087 | lsb at ss_125C (81.8 ps, 6 to 30 ps), lsb_typ at tt_27C (69.8 ps, 10 to 20 ps), energy at tt_27C (3.17 pJ, at most 3.0 pJ) |
| freeze_buffer_3_long_footer_0p76_input_0p50_by_0p18 | fast_buffer_3 | 70.37 | sf_n40C | 78.51 | 4.16 | 0.055 | lsb at sf_n40C (78.5 ps, 6 to 30 ps), lsb_typ at tt_27C (70.4 ps, 10 to 20 ps), energy at tt_27C (4.16 pJ, at most 3.0 pJ) |
| freeze_buffer_2_long_footer_0p68 | fast_buffer_3 | 70.57 | ss_125C | 81.07 | 3.87 | 0.080 | lsb at ss_125C (81.1 ps, 6 to 30 ps), lsb_typ at tt_27C (70.6 ps, 10 to 20 ps), energy at tt_27C (3.87 pJ, at most 3.0 pJ) |
| freeze_buffer_3_long_footer_0p76_by_0p225 | fast_buffer_3 | 70.74 | ss_n40C | 80.39 | 4.22 | 0.072 | lsb at ss_n40C (80.4 ps, 6 to 30 ps), lsb_typ at tt_27C (70.7 ps, 10 to 20 ps), energy at tt_27C (4.22 pJ, at most 3.0 pJ) |
| freeze_buffer_3_long_footer_0p76_by_0p30 | fast_buffer_2 | 71.10 | ss_125C | 80.26 | 3.64 | 0.077 | lsb at ss_125C (80.3 ps, 6 to 30 ps), lsb_typ at tt_27C (71.1 ps, 10 to 20 ps), energy at tt_27C (3.64 pJ, at most 3.0 pJ) |
| freeze_buffer_3_long_footer_0p76_input_0p63_by_0p20 | fast_buffer_3 | 71.79 | sf_n40C | 82.92 | 4.23 | 0.050 | lsb at sf_n40C (82.9 ps, 6 to 30 ps), lsb_typ at tt_27C (71.8 ps, 10 to 20 ps), energy at tt_27C (4.23 pJ, at most 3.0 pJ) |
| freeze_buffer_3_long | fast_buffer_2 | 73.26 | ss_125C | 85.17 | 3.32 | 0.074 | lsb at ss_125C (85.2 ps, 6 to 30 ps), lsb_typ at tt_27C (73.3 ps, 10 to 20 ps), energy at tt_27C (3.32 pJ, at most 3.0 pJ) |
| freeze_buffer_2_long_footer_0p60 | fast_buffer_3 | 73.37 | ss_125C | 85.18 | 3.86 | 0.077 | lsb at ss_125C (85.2 ps, 6 to 30 ps), lsb_typ at tt_27C (73.4 ps, 10 to 20 ps), energy at tt_27C (3.86 pJ, at most 3.0 pJ) |
| freeze_buffer_3_long_footer_0p76_input_0p63_by_0p225 | fast_buffer_2 | 73.67 | sf_n40C | 84.37 | 3.57 | 0.057 | lsb at sf_n40C (84.4 ps, 6 to 30 ps), lsb_typ at tt_27C (73.7 ps, 10 to 20 ps), energy at tt_27C (3.57 pJ, at most 3.0 pJ) |
| freeze_buffer_1_long | fast_buffer_1_long | 72.39 | ss_125C | 110.72 | 2.71 | 0.143 | lsb at ss_125C (110.7 ps, 6 to 30 ps), lsb_typ at tt_27C (72.4 ps, 10 to 20 ps) |
| freeze_buffer_2_long_footer_0p50 | fast_buffer_2 | 74.03 | ss_125C | 87.59 | 3.15 | 0.083 | lsb at ss_125C (87.6 ps, 6 to 30 ps), lsb_typ at tt_27C (74.0 ps, 10 to 20 ps), energy at tt_27C (3.15 pJ, at most 3.0 pJ) |
| freeze_buffer_4_long_footer_0p76_input_0p63_by_0p225 | fast_buffer_2 | 74.10 | sf_n40C | 87.53 | 3.82 | 0.055 | lsb at sf_n40C (87.5 ps, 6 to 30 ps), lsb_typ at tt_27C (74.1 ps, 10 to 20 ps), energy at tt_27C (3.82 pJ, at most 3.0 pJ) |
| freeze_buffer_2_long_footer_0p76_by_0p30 | fast_buffer_2 | 74.12 | ss_125C | 87.52 | 3.34 | 0.083 | lsb at ss_125C (87.5 ps, 6 to 30 ps), lsb_typ at tt_27C (74.1 ps, 10 to 20 ps), energy at tt_27C (3.34 pJ, at most 3.0 pJ) |
| freeze_buffer_3_long_footer_0p76_by_0p30 | fast_buffer_3 | 74.64 | ss_n40C | 83.96 | 4.33 | 0.067 | lsb at ss_n40C (84.0 ps, 6 to 30 ps), lsb_typ at tt_27C (74.6 ps, 10 to 20 ps), energy at tt_27C (4.33 pJ, at most 3.0 pJ) |
| freeze_buffer_1 | fast_buffer_2_long | 75.35 | ss_125C | 112.95 | 3.33 | 0.117 | lsb at ss_125C (113.0 ps, 6 to 30 ps), lsb_typ at tt_27C (75.4 ps, 10 to 20 ps), energy at tt_27C (3.33 pJ, at most 3.0 pJ) |
| freeze_buffer_3_long | fast_buffer_3 | 76.79 | ss_n40C | 89.10 | 4.01 | 0.065 | lsb at ss_n40C (89.1 ps, 6 to 30 ps), lsb_typ at tt_27C (76.8 ps, 10 to 20 ps), energy at tt_27C (4.01 pJ, at most 3.0 pJ) |
| freeze_buffer_3_long_footer_0p76_input_0p63_by_0p225 | fast_buffer_3 | 77.20 | sf_n40C | 88.80 | 4.26 | 0.046 | lsb at sf_n40C (88.8 ps, 6 to 30 ps), lsb_typ at tt_27C (77.2 ps, 10 to 20 ps), energy at tt_27C (4.26 pJ, at most 3.0 pJ) |
| freeze_buffer_2_long_footer_0p50 | fast_buffer_3 | 77.57 | ss_125C | 91.02 | 3.84 | 0.074 | lsb at ss_125C (91.0 ps, 6 to 30 ps), lsb_typ at tt_27C (77.6 ps, 10 to 20 ps), energy at tt_27C (3.84 pJ, at most 3.0 pJ) |
| freeze_buffer_4_long_footer_0p76_input_0p63_by_0p225 | fast_buffer_3 | 77.63 | sf_n40C | 91.96 | 4.51 | 0.045 | lsb at sf_n40C (92.0 ps, 6 to 30 ps), lsb_typ at tt_27C (77.6 ps, 10 to 20 ps), energy at tt_27C (4.51 pJ, at most 3.0 pJ) |
| freeze_buffer_2_long_footer_0p76_by_0p30 | fast_buffer_3 | 77.65 | ss_125C | 90.95 | 4.03 | 0.074 | lsb at ss_125C (90.9 ps, 6 to 30 ps), lsb_typ at tt_27C (77.7 ps, 10 to 20 ps), energy at tt_27C (4.03 pJ, at most 3.0 pJ) |
| freeze_buffer_2_long | fast_buffer_2 | 78.19 | ss_125C | 95.18 | 3.13 | 0.080 | lsb at ss_125C (95.2 ps, 6 to 30 ps), lsb_typ at tt_27C (78.2 ps, 10 to 20 ps), energy at tt_27C (3.13 pJ, at most 3.0 pJ) |
| freeze_buffer_1 | fast_buffer_3_long | 78.27 | ss_125C | 115.46 | 4.26 | 0.112 | lsb at ss_125C (115.5 ps, 6 to 30 ps), lsb_typ at tt_27C (78.3 ps, 10 to 20 ps), energy at tt_27C (4.26 pJ, at most 3.0 pJ) |
| freeze_buffer_2_long | fast_buffer_3 | 81.72 | ss_125C | 98.61 | 3.82 | 0.071 | lsb at ss_125C (98.6 ps, 6 to 30 ps), lsb_typ at tt_27C (81.7 ps, 10 to 20 ps), energy at tt_27C (3.82 pJ, at most 3.0 pJ) |
| freeze_buffer_1_long | fast_buffer_1 | 89.98 | ss_125C | 120.75 | 2.48 | 0.133 | lsb at ss_125C (120.7 ps, 6 to 30 ps), lsb_typ at tt_27C (90.0 ps, 10 to 20 ps) |
| freeze_buffer_1 | fast_buffer_2 | 92.40 | ss_125C | 125.50 | 2.88 | 0.100 | lsb at ss_125C (125.5 ps, 6 to 30 ps), lsb_typ at tt_27C (92.4 ps, 10 to 20 ps) |
| freeze_buffer_1 | fast_buffer_3 | 95.93 | ss_125C | 128.93 | 3.57 | 0.094 | lsb at ss_125C (128.9 ps, 6 to 30 ps), lsb_typ at tt_27C (95.9 ps, 10 to 20 ps), energy at tt_27C (3.57 pJ, at most 3.0 pJ) |
| freeze_buffer_1_long | fast_buffer_2_long | 106.98 | ss_125C | 149.18 | 3.40 | 0.094 | lsb at ss_125C (149.2 ps, 6 to 30 ps), lsb_typ at tt_27C (107.0 ps, 10 to 20 ps), energy at tt_27C (3.40 pJ, at most 3.0 pJ) |
| freeze_buffer_1_long | fast_buffer_3_long | 109.90 | ss_125C | 151.68 | 4.34 | 0.091 | lsb at ss_125C (151.7 ps, 6 to 30 ps), lsb_typ at tt_27C (109.9 ps, 10 to 20 ps), energy at tt_27C (4.34 pJ, at most 3.0 pJ) |
| freeze_buffer_1_long | fast_buffer_2 | 124.03 | ss_125C | 161.72 | 2.95 | 0.085 | lsb at ss_125C (161.7 ps, 6 to 30 ps), lsb_typ at tt_27C (124.0 ps, 10 to 20 ps) |
| freeze_buffer_2 | fast_buffer_1_long | 3.04 | sf_125C | -8.24 | 2.80 | 1.900 | lsb at sf_125C (-8.2 ps, 6 to 30 ps), lsb_typ at tt_27C (3.0 ps, 10 to 20 ps), sigma at tt_27C (1.900 LSB, at most 0.3 LSB) |
| freeze_buffer_1_long | fast_buffer_3 | 127.56 | ss_125C | 165.15 | 3.65 | 0.080 | lsb at ss_125C (165.2 ps, 6 to 30 ps), lsb_typ at tt_27C (127.6 ps, 10 to 20 ps), energy at tt_27C (3.65 pJ, at most 3.0 pJ) |
| freeze_buffer_2_long | fast_buffer_1_matched | 2.36 | sf_125C | -10.06 | 3.11 | 2.705 | lsb at sf_125C (-10.1 ps, 6 to 30 ps), lsb_typ at tt_27C (2.4 ps, 10 to 20 ps), energy at tt_27C (3.11 pJ, at most 3.0 pJ), sigma at tt_27C (2.705 LSB, at most 0.3 LSB) |
| freeze_buffer_3 | fast_buffer_1_long | -0.04 | sf_125C | -12.33 | 2.99 | inf | lsb at sf_125C (-12.3 ps, 6 to 30 ps), lsb_typ at tt_27C (-0.0 ps, 10 to 20 ps), sigma at tt_27C (inf LSB, at most 0.3 LSB) |
| freeze_buffer_2_footer_0p50 | fast_buffer_1_long | -0.37 | sf_125C | -10.95 | 2.82 | inf | lsb at sf_125C (-10.9 ps, 6 to 30 ps), lsb_typ at tt_27C (-0.4 ps, 10 to 20 ps), sigma at tt_27C (inf LSB, at most 0.3 LSB) |
| freeze_buffer_2_long_footer_0p76_by_0p30 | fast_buffer_1_matched | -1.71 | sf_125C | -10.44 | 3.32 | inf | lsb at sf_125C (-10.4 ps, 6 to 30 ps), lsb_typ at tt_27C (-1.7 ps, 10 to 20 ps), energy at tt_27C (3.32 pJ, at most 3.0 pJ), sigma at tt_27C (inf LSB, at most 0.3 LSB) |
| freeze_buffer_4_long_footer_0p76_input_0p63_by_0p225 | fast_buffer_1_matched | -1.73 | fs_125C | -9.06 | 3.80 | inf | lsb at fs_125C (-9.1 ps, 6 to 30 ps), lsb_typ at tt_27C (-1.7 ps, 10 to 20 ps), energy at tt_27C (3.80 pJ, at most 3.0 pJ), sigma at tt_27C (inf LSB, at most 0.3 LSB) |
| freeze_buffer_2_long_footer_0p50 | fast_buffer_1_matched | -1.80 | sf_125C | -13.34 | 3.13 | inf | lsb at sf_125C (-13.3 ps, 6 to 30 ps), lsb_typ at tt_27C (-1.8 ps, 10 to 20 ps), energy at tt_27C (3.13 pJ, at most 3.0 pJ), sigma at tt_27C (inf LSB, at most 0.3 LSB) |
| freeze_buffer_3_long_footer_0p76_input_0p63_by_0p225 | fast_buffer_1_matched | -2.16 | ff_125C | -7.16 | 3.55 | inf | lsb at ff_125C (-7.2 ps, 6 to 30 ps), lsb_typ at tt_27C (-2.2 ps, 10 to 20 ps), energy at tt_27C (3.55 pJ, at most 3.0 pJ), sigma at tt_27C (inf LSB, at most 0.3 LSB) |
| freeze_buffer_3_long | fast_buffer_1_matched | -2.57 | sf_125C | -15.92 | 3.30 | inf | lsb at sf_125C (-15.9 ps, 6 to 30 ps), lsb_typ at tt_27C (-2.6 ps, 10 to 20 ps), energy at tt_27C (3.30 pJ, at most 3.0 pJ), sigma at tt_27C (inf LSB, at most 0.3 LSB) |
| freeze_buffer_2_footer_0p60 | fast_buffer_1_long | -3.79 | sf_125C | -14.04 | 2.84 | inf | lsb at sf_125C (-14.0 ps, 6 to 30 ps), lsb_typ at tt_27C (-3.8 ps, 10 to 20 ps), sigma at tt_27C (inf LSB, at most 0.3 LSB) |
| freeze_buffer_3_long_footer_0p76_by_0p30 | fast_buffer_1_matched | -4.73 | sf_125C | -15.19 | 3.62 | inf | lsb at sf_125C (-15.2 ps, 6 to 30 ps), lsb_typ at tt_27C (-4.7 ps, 10 to 20 ps), energy at tt_27C (3.62 pJ, at most 3.0 pJ), sigma at tt_27C (inf LSB, at most 0.3 LSB) |
| freeze_buffer_2_long_footer_0p60 | fast_buffer_1_matched | -6.00 | sf_125C | -17.12 | 3.15 | inf | lsb at sf_125C (-17.1 ps, 6 to 30 ps), lsb_typ at tt_27C (-6.0 ps, 10 to 20 ps), energy at tt_27C (3.15 pJ, at most 3.0 pJ), sigma at tt_27C (inf LSB, at most 0.3 LSB) |
| freeze_buffer_2_footer_0p68 | fast_buffer_1_long | -6.07 | sf_125C | -16.26 | 2.85 | inf | lsb at sf_125C (-16.3 ps, 6 to 30 ps), lsb_typ at tt_27C (-6.1 ps, 10 to 20 ps), sigma at tt_27C (inf LSB, at most 0.3 LSB) |
| freeze_buffer_3_long_footer_0p76_input_0p63_by_0p20 | fast_buffer_1_matched | -7.57 | sf_125C | -13.48 | 3.53 | inf | lsb at sf_125C (-13.5 ps, 6 to 30 ps), lsb_typ at tt_27C (-7.6 ps, 10 to 20 ps), energy at tt_27C (3.53 pJ, at most 3.0 pJ), sigma at tt_27C (inf LSB, at most 0.3 LSB) |
| freeze_buffer_2_footer_0p76 | fast_buffer_1_long | -7.65 | sf_125C | -17.87 | 2.87 | inf | lsb at sf_125C (-17.9 ps, 6 to 30 ps), lsb_typ at tt_27C (-7.6 ps, 10 to 20 ps), sigma at tt_27C (inf LSB, at most 0.3 LSB) |
| freeze_buffer_3_long_footer_0p76_by_0p225 | fast_buffer_1_matched | -8.62 | sf_125C | -20.06 | 3.51 | inf | lsb at sf_125C (-20.1 ps, 6 to 30 ps), lsb_typ at tt_27C (-8.6 ps, 10 to 20 ps), energy at tt_27C (3.51 pJ, at most 3.0 pJ), sigma at tt_27C (inf LSB, at most 0.3 LSB) |
| freeze_buffer_2_long_footer_0p68 | fast_buffer_1_matched | -8.79 | sf_125C | -19.82 | 3.16 | inf | lsb at sf_125C (-19.8 ps, 6 to 30 ps), lsb_typ at tt_27C (-8.8 ps, 10 to 20 ps), energy at tt_27C (3.16 pJ, at most 3.0 pJ), sigma at tt_27C (inf LSB, at most 0.3 LSB) |
| freeze_buffer_3_long_footer_0p76_input_0p50_by_0p18 | fast_buffer_1_matched | -8.99 | sf_125C | -16.53 | 3.45 | inf | lsb at sf_125C (-16.5 ps, 6 to 30 ps), lsb_typ at tt_27C (-9.0 ps, 10 to 20 ps), energy at tt_27C (3.45 pJ, at most 3.0 pJ), sigma at tt_27C (inf LSB, at most 0.3 LSB) |
| freeze_buffer_2_long_footer_0p76 | fast_buffer_1_matched | -10.75 | sf_125C | -21.78 | 3.17 | inf | lsb at sf_125C (-21.8 ps, 6 to 30 ps), lsb_typ at tt_27C (-10.8 ps, 10 to 20 ps), energy at tt_27C (3.17 pJ, at most 3.0 pJ), sigma at tt_27C (inf LSB, at most 0.3 LSB) |
| freeze_buffer_3_long_footer_0p76 | fast_buffer_1_matched | -12.69 | sf_125C | -25.00 | 3.40 | inf | lsb at sf_125C (-25.0 ps, 6 to 30 ps), lsb_typ at tt_27C (-12.7 ps, 10 to 20 ps), energy at tt_27C (3.40 pJ, at most 3.0 pJ), sigma at tt_27C (inf LSB, at most 0.3 LSB) |
| freeze_buffer_2 | fast_buffer_1_matched | -21.16 | sf_125C | -34.26 | 3.04 | inf | lsb at sf_125C (-34.3 ps, 6 to 30 ps), lsb_typ at tt_27C (-21.2 ps, 10 to 20 ps), energy at tt_27C (3.04 pJ, at most 3.0 pJ), sigma at tt_27C (inf LSB, at most 0.3 LSB) |
| freeze_buffer_3 | fast_buffer_1_matched | -24.23 | sf_125C | -38.35 | 3.22 | inf | lsb at sf_125C (-38.3 ps, 6 to 30 ps), lsb_typ at tt_27C (-24.2 ps, 10 to 20 ps), energy at tt_27C (3.22 pJ, at most 3.0 pJ), sigma at tt_27C (inf LSB, at most 0.3 LSB) |
| freeze_buffer_2_footer_0p50 | fast_buffer_1_matched | -24.56 | sf_125C | -36.97 | 3.05 | inf | lsb at sf_125C (-37.0 ps, 6 to 30 ps), lsb_typ at tt_27C (-24.6 ps, 10 to 20 ps), energy at tt_27C (3.05 pJ, at most 3.0 pJ), sigma at tt_27C (inf LSB, at most 0.3 LSB) |
| freeze_buffer_2_footer_0p60 | fast_buffer_1_matched | -27.99 | sf_125C | -40.07 | 3.07 | inf | lsb at sf_125C (-40.1 ps, 6 to 30 ps), lsb_typ at tt_27C (-28.0 ps, 10 to 20 ps), energy at tt_27C (3.07 pJ, at most 3.0 pJ), sigma at tt_27C (inf LSB, at most 0.3 LSB) |
| freeze_buffer_2_footer_0p68 | fast_buffer_1_matched | -30.26 | sf_125C | -42.28 | 3.09 | inf | lsb at sf_125C (-42.3 ps, 6 to 30 ps), lsb_typ at tt_27C (-30.3 ps, 10 to 20 ps), energy at tt_27C (3.09 pJ, at most 3.0 pJ), sigma at tt_27C (inf LSB, at most 0.3 LSB) |
| freeze_buffer_2_footer_0p76 | fast_buffer_1_matched | -31.84 | sf_125C | -43.89 | 3.10 | inf | lsb at sf_125C (-43.9 ps, 6 to 30 ps), lsb_typ at tt_27C (-31.8 ps, 10 to 20 ps), energy at tt_27C (3.10 pJ, at most 3.0 pJ), sigma at tt_27C (inf LSB, at most 0.3 LSB) |
