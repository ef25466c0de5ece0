# Stage pair

Written by `bin/apart-time-sizer solve` from the delay model, the mismatch table and the node capacitances of the characterisation.

## Chosen pair

No pair lies inside every limit. The pair nearest to them is `freeze_buffer_2_long_footer_0p60` with `fast_buffer_1_long`, which misses lsb at ss_n40C (32.4 ps, 6 to 30 ps), sigma at tt_27C (0.311 LSB, at most 0.3 LSB).

| corner | slow (ps) | fast (ps) | LSB (ps) |
| --- | --- | --- | --- |
| tt_27C | 155.62 | 135.87 | 19.75 |
| tt_n40C | 155.35 | 134.91 | 20.45 |
| tt_125C | 153.67 | 135.82 | 17.84 |
| ss_n40C | 185.95 | 153.56 | 32.39 |
| ss_125C | 187.48 | 155.17 | 32.31 |
| ff_n40C | 130.38 | 118.22 | 12.16 |
| ff_125C | 127.87 | 119.00 | 8.87 |
| sf_n40C | 159.56 | 145.61 | 13.95 |
| sf_125C | 150.29 | 139.83 | 10.46 |
| fs_n40C | 155.90 | 127.91 | 27.99 |
| fs_125C | 160.31 | 133.82 | 26.49 |

The worst corner is ss_n40C. The energy per conversion over uniform inputs is 2.98 pJ by C V squared of the line nodes, and the stage-LSB sigma is 6.15 ps, or 0.311 LSB.

## Equal-fingers fault

With `fast_buffer_2_long` in place of the fast buffer the model predicts the LSB below.

| corner | LSB (ps) |
| --- | --- |
| tt_27C | 54.34 |
| tt_n40C | 55.72 |
| tt_125C | 51.21 |
| ss_n40C | 72.89 |
| ss_125C | 70.76 |
| ff_n40C | 42.76 |
| ff_125C | 37.88 |
| sf_n40C | 52.88 |
| sf_125C | 45.49 |
| fs_n40C | 60.68 |
| fs_125C | 58.83 |

It leaves lsb at tt_27C, lsb_typ at tt_27C, lsb at tt_n40C, lsb at tt_125C, lsb at ss_n40C, lsb at ss_125C, lsb at ff_n40C, lsb at ff_125C, lsb at sf_n40C, lsb at sf_125C, lsb at fs_n40C, lsb at fs_125C by more than the model error.

## Every pair

Ranked as the solver ranks them. Inside every limit comes first, nearest 15.0 ps at tt first. The sigma bound is 0.3 LSB.

| slow | fast | tt LSB (ps) | worst corner | its LSB (ps) | energy (pJ) | sigma (LSB) | misses |
| --- | --- | --- | --- | --- | --- | --- | --- |
| freeze_buffer_2_long_footer_0p60 | fast_buffer_1_long | 19.75 | ss_n40C | 32.39 | 2.98 | 0.311 | lsb at ss_n40C (32.4 ps, 6 to 30 ps), sigma at tt_27C (0.311 LSB, at most 0.3 LSB) |
| freeze_buffer_3_long_footer_0p76_input_0p50_by_0p18 | fast_buffer_1_long | 16.62 | ff_125C | 6.67 | 3.28 | 0.257 | energy at tt_27C (3.28 pJ, at most 3.0 pJ) |
| freeze_buffer_3_long_footer_0p76_by_0p225 | fast_buffer_1_long | 17.07 | ff_125C | 5.64 | 3.34 | 0.310 | lsb at ff_125C (5.6 ps, 6 to 30 ps), energy at tt_27C (3.34 pJ, at most 3.0 pJ), sigma at tt_27C (0.310 LSB, at most 0.3 LSB) |
| freeze_buffer_3_long_footer_0p76_input_0p63_by_0p20 | fast_buffer_1_long | 17.87 | ff_125C | 10.28 | 3.36 | 0.218 | energy at tt_27C (3.36 pJ, at most 3.0 pJ) |
| freeze_buffer_3_long_footer_0p76_by_0p30 | fast_buffer_1_long | 20.97 | ss_n40C | 33.86 | 3.45 | 0.256 | lsb at ss_n40C (33.9 ps, 6 to 30 ps), lsb_typ at tt_27C (21.0 ps, 10 to 20 ps), energy at tt_27C (3.45 pJ, at most 3.0 pJ) |
| freeze_buffer_3_long_footer_0p76_input_0p63_by_0p225 | fast_buffer_1_long | 23.35 | ss_n40C | 29.66 | 3.38 | 0.166 | lsb_typ at tt_27C (23.3 ps, 10 to 20 ps), energy at tt_27C (3.38 pJ, at most 3.0 pJ) |
| freeze_buffer_2_long_footer_0p68 | fast_buffer_1_long | 16.97 | ff_125C | 6.40 | 2.99 | 0.361 | sigma at tt_27C (0.361 LSB, at most 0.3 LSB) |
| freeze_buffer_4_long_footer_0p76_input_0p63_by_0p225 | fast_buffer_1_long | 23.55 | sf_n40C | 31.80 | 3.63 | 0.164 | lsb at sf_n40C (31.8 ps, 6 to 30 ps), lsb_typ at tt_27C (23.5 ps, 10 to 20 ps), energy at tt_27C (3.63 pJ, at most 3.0 pJ) |
| freeze_buffer_2 | fast_buffer_1 | 22.19 | ss_125C | 30.50 | 2.64 | 0.377 | lsb at ss_125C (30.5 ps, 6 to 30 ps), lsb_typ at tt_27C (22.2 ps, 10 to 20 ps), sigma at tt_27C (0.377 LSB, at most 0.3 LSB) |
| freeze_buffer_2_long_footer_0p76_by_0p30 | fast_buffer_1_long | 24.07 | ss_125C | 38.12 | 3.15 | 0.243 | lsb at ss_125C (38.1 ps, 6 to 30 ps), lsb_typ at tt_27C (24.1 ps, 10 to 20 ps), energy at tt_27C (3.15 pJ, at most 3.0 pJ) |
| freeze_buffer_2_long_footer_0p50 | fast_buffer_1_long | 23.96 | ss_125C | 38.16 | 2.96 | 0.259 | lsb at ss_125C (38.2 ps, 6 to 30 ps), lsb_typ at tt_27C (24.0 ps, 10 to 20 ps) |
| freeze_buffer_3_long | fast_buffer_1_long | 23.14 | ss_n40C | 39.01 | 3.13 | 0.233 | lsb at ss_n40C (39.0 ps, 6 to 30 ps), lsb_typ at tt_27C (23.1 ps, 10 to 20 ps), energy at tt_27C (3.13 pJ, at most 3.0 pJ) |
| freeze_buffer_2_long_footer_0p76 | fast_buffer_1_long | 14.97 | ff_125C | 4.59 | 3.01 | 0.404 | lsb at ff_125C (4.6 ps, 6 to 30 ps), energy at tt_27C (3.01 pJ, at most 3.0 pJ), sigma at tt_27C (0.404 LSB, at most 0.3 LSB) |
| freeze_buffer_3 | fast_buffer_1 | 18.98 | ss_n40C | 26.71 | 2.83 | 0.414 | sigma at tt_27C (0.414 LSB, at most 0.3 LSB) |
| freeze_buffer_2_footer_0p50 | fast_buffer_1 | 18.75 | ss_125C | 24.14 | 2.66 | 0.433 | sigma at tt_27C (0.433 LSB, at most 0.3 LSB) |
| freeze_buffer_2_long | fast_buffer_1_long | 28.10 | ss_125C | 45.75 | 2.94 | 0.228 | lsb at ss_125C (45.8 ps, 6 to 30 ps), lsb_typ at tt_27C (28.1 ps, 10 to 20 ps) |
| freeze_buffer_3_long_footer_0p76 | fast_buffer_1 | 30.54 | sf_n40C | 31.64 | 3.00 | 0.259 | lsb at sf_n40C (31.6 ps, 6 to 30 ps), lsb_typ at tt_27C (30.5 ps, 10 to 20 ps), energy at tt_27C (3.00 pJ, at most 3.0 pJ) |
| freeze_buffer_2_long_footer_0p76 | fast_buffer_1 | 32.57 | ss_125C | 35.34 | 2.78 | 0.259 | lsb at ss_125C (35.3 ps, 6 to 30 ps), lsb_typ at tt_27C (32.6 ps, 10 to 20 ps) |
| freeze_buffer_3_long_footer_0p76_input_0p50_by_0p18 | fast_buffer_1 | 34.21 | sf_n40C | 38.56 | 3.05 | 0.213 | lsb at sf_n40C (38.6 ps, 6 to 30 ps), lsb_typ at tt_27C (34.2 ps, 10 to 20 ps), energy at tt_27C (3.05 pJ, at most 3.0 pJ) |
| freeze_buffer_2_long_footer_0p68 | fast_buffer_1 | 34.57 | ss_125C | 38.22 | 2.76 | 0.246 | lsb at ss_125C (38.2 ps, 6 to 30 ps), lsb_typ at tt_27C (34.6 ps, 10 to 20 ps) |
| freeze_buffer_3_long_footer_0p76_by_0p225 | fast_buffer_1 | 34.66 | ss_125C | 35.12 | 3.11 | 0.228 | lsb at ss_125C (35.1 ps, 6 to 30 ps), lsb_typ at tt_27C (34.7 ps, 10 to 20 ps), energy at tt_27C (3.11 pJ, at most 3.0 pJ) |
| freeze_buffer_1 | fast_buffer_1_matched | 18.38 | ss_125C | 48.05 | 2.93 | 0.520 | lsb at ss_125C (48.1 ps, 6 to 30 ps), sigma at tt_27C (0.520 LSB, at most 0.3 LSB) |
| freeze_buffer_2_footer_0p60 | fast_buffer_1 | 15.31 | ff_125C | 11.83 | 2.68 | 0.529 | sigma at tt_27C (0.529 LSB, at most 0.3 LSB) |
| freeze_buffer_3_long_footer_0p76_input_0p63_by_0p20 | fast_buffer_1 | 35.47 | sf_n40C | 42.96 | 3.13 | 0.199 | lsb at sf_n40C (43.0 ps, 6 to 30 ps), lsb_typ at tt_27C (35.5 ps, 10 to 20 ps), energy at tt_27C (3.13 pJ, at most 3.0 pJ) |
| freeze_buffer_2_footer_0p76 | fast_buffer_2_long | 28.41 | ss_n40C | 53.63 | 3.63 | 0.174 | lsb at ss_n40C (53.6 ps, 6 to 30 ps), lsb_typ at tt_27C (28.4 ps, 10 to 20 ps), energy at tt_27C (3.63 pJ, at most 3.0 pJ) |
| freeze_buffer_3_long_footer_0p76 | fast_buffer_1_long | 12.94 | ff_125C | 1.03 | 3.23 | 0.409 | lsb at ff_125C (1.0 ps, 6 to 30 ps), energy at tt_27C (3.23 pJ, at most 3.0 pJ), sigma at tt_27C (0.409 LSB, at most 0.3 LSB) |
| freeze_buffer_2_footer_0p68 | fast_buffer_2_long | 30.02 | ss_n40C | 55.48 | 3.61 | 0.165 | lsb at ss_n40C (55.5 ps, 6 to 30 ps), lsb_typ at tt_27C (30.0 ps, 10 to 20 ps), energy at tt_27C (3.61 pJ, at most 3.0 pJ) |
| freeze_buffer_2_long_footer_0p60 | fast_buffer_1 | 37.35 | ss_125C | 42.33 | 2.75 | 0.228 | lsb at ss_125C (42.3 ps, 6 to 30 ps), lsb_typ at tt_27C (37.3 ps, 10 to 20 ps) |
| freeze_buffer_2_footer_0p76 | fast_buffer_3_long | 31.33 | ss_n40C | 57.07 | 4.57 | 0.155 | lsb at ss_n40C (57.1 ps, 6 to 30 ps), lsb_typ at tt_27C (31.3 ps, 10 to 20 ps), energy at tt_27C (4.57 pJ, at most 3.0 pJ) |
| freeze_buffer_3_long_footer_0p76_by_0p30 | fast_buffer_1 | 38.57 | ss_125C | 40.73 | 3.22 | 0.207 | lsb at ss_125C (40.7 ps, 6 to 30 ps), lsb_typ at tt_27C (38.6 ps, 10 to 20 ps), energy at tt_27C (3.22 pJ, at most 3.0 pJ) |
| freeze_buffer_2_footer_0p60 | fast_buffer_2_long | 32.31 | ss_n40C | 58.19 | 3.60 | 0.154 | lsb at ss_n40C (58.2 ps, 6 to 30 ps), lsb_typ at tt_27C (32.3 ps, 10 to 20 ps), energy at tt_27C (3.60 pJ, at most 3.0 pJ) |
| freeze_buffer_2_footer_0p68 | fast_buffer_3_long | 32.94 | ss_n40C | 58.91 | 4.55 | 0.148 | lsb at ss_n40C (58.9 ps, 6 to 30 ps), lsb_typ at tt_27C (32.9 ps, 10 to 20 ps), energy at tt_27C (4.55 pJ, at most 3.0 pJ) |
| freeze_buffer_3_long | fast_buffer_1 | 40.74 | ss_125C | 45.66 | 2.90 | 0.196 | lsb at ss_125C (45.7 ps, 6 to 30 ps), lsb_typ at tt_27C (40.7 ps, 10 to 20 ps) |
| freeze_buffer_3_long_footer_0p76_input_0p63_by_0p225 | fast_buffer_1 | 40.94 | sf_n40C | 48.91 | 3.15 | 0.172 | lsb at sf_n40C (48.9 ps, 6 to 30 ps), lsb_typ at tt_27C (40.9 ps, 10 to 20 ps), energy at tt_27C (3.15 pJ, at most 3.0 pJ) |
| freeze_buffer_2_footer_0p60 | fast_buffer_3_long | 35.22 | ss_n40C | 61.63 | 4.54 | 0.139 | lsb at ss_n40C (61.6 ps, 6 to 30 ps), lsb_typ at tt_27C (35.2 ps, 10 to 20 ps), energy at tt_27C (4.54 pJ, at most 3.0 pJ) |
| freeze_buffer_4_long_footer_0p76_input_0p63_by_0p225 | fast_buffer_1 | 41.15 | sf_n40C | 51.87 | 3.40 | 0.171 | lsb at sf_n40C (51.9 ps, 6 to 30 ps), lsb_typ at tt_27C (41.1 ps, 10 to 20 ps), energy at tt_27C (3.40 pJ, at most 3.0 pJ) |
| freeze_buffer_2_footer_0p50 | fast_buffer_2_long | 35.74 | ss_n40C | 62.03 | 3.58 | 0.140 | lsb at ss_n40C (62.0 ps, 6 to 30 ps), lsb_typ at tt_27C (35.7 ps, 10 to 20 ps), energy at tt_27C (3.58 pJ, at most 3.0 pJ) |
| freeze_buffer_2_footer_0p68 | fast_buffer_1 | 13.03 | ff_125C | 9.85 | 2.69 | 0.620 | sigma at tt_27C (0.620 LSB, at most 0.3 LSB) |
| freeze_buffer_2_long_footer_0p50 | fast_buffer_1 | 41.56 | ss_125C | 48.17 | 2.73 | 0.206 | lsb at ss_125C (48.2 ps, 6 to 30 ps), lsb_typ at tt_27C (41.6 ps, 10 to 20 ps) |
| freeze_buffer_2_long_footer_0p76_by_0p30 | fast_buffer_1 | 41.67 | ss_125C | 48.14 | 2.92 | 0.199 | lsb at ss_125C (48.1 ps, 6 to 30 ps), lsb_typ at tt_27C (41.7 ps, 10 to 20 ps) |
| freeze_buffer_2_footer_0p50 | fast_buffer_3_long | 38.66 | ss_n40C | 65.46 | 4.52 | 0.128 | lsb at ss_n40C (65.5 ps, 6 to 30 ps), lsb_typ at tt_27C (38.7 ps, 10 to 20 ps), energy at tt_27C (4.52 pJ, at most 3.0 pJ) |
| freeze_buffer_3 | fast_buffer_2_long | 35.98 | ss_n40C | 65.57 | 3.75 | 0.128 | lsb at ss_n40C (65.6 ps, 6 to 30 ps), lsb_typ at tt_27C (36.0 ps, 10 to 20 ps), energy at tt_27C (3.75 pJ, at most 3.0 pJ) |
| freeze_buffer_2 | fast_buffer_2_long | 39.18 | ss_n40C | 67.30 | 3.56 | 0.138 | lsb at ss_n40C (67.3 ps, 6 to 30 ps), lsb_typ at tt_27C (39.2 ps, 10 to 20 ps), energy at tt_27C (3.56 pJ, at most 3.0 pJ) |
| freeze_buffer_2_footer_0p76 | fast_buffer_2 | 45.45 | ss_n40C | 60.34 | 3.18 | 0.125 | lsb at ss_n40C (60.3 ps, 6 to 30 ps), lsb_typ at tt_27C (45.5 ps, 10 to 20 ps), energy at tt_27C (3.18 pJ, at most 3.0 pJ) |
| freeze_buffer_2_long | fast_buffer_1 | 45.70 | ss_125C | 55.77 | 2.71 | 0.190 | lsb at ss_125C (55.8 ps, 6 to 30 ps), lsb_typ at tt_27C (45.7 ps, 10 to 20 ps) |
| freeze_buffer_3 | fast_buffer_3_long | 38.89 | ss_n40C | 69.01 | 4.69 | 0.115 | lsb at ss_n40C (69.0 ps, 6 to 30 ps), lsb_typ at tt_27C (38.9 ps, 10 to 20 ps), energy at tt_27C (4.69 pJ, at most 3.0 pJ) |
| freeze_buffer_2_footer_0p68 | fast_buffer_2 | 47.07 | ss_n40C | 62.19 | 3.17 | 0.120 | lsb at ss_n40C (62.2 ps, 6 to 30 ps), lsb_typ at tt_27C (47.1 ps, 10 to 20 ps), energy at tt_27C (3.17 pJ, at most 3.0 pJ) |
| freeze_buffer_2 | fast_buffer_3_long | 42.10 | ss_n40C | 70.73 | 4.50 | 0.126 | lsb at ss_n40C (70.7 ps, 6 to 30 ps), lsb_typ at tt_27C (42.1 ps, 10 to 20 ps), energy at tt_27C (4.50 pJ, at most 3.0 pJ) |
| freeze_buffer_2_footer_0p76 | fast_buffer_1 | 11.42 | ff_125C | 8.41 | 2.70 | 0.707 | sigma at tt_27C (0.707 LSB, at most 0.3 LSB) |
| freeze_buffer_3_long_footer_0p76 | fast_buffer_2_long | 47.53 | ss_n40C | 67.07 | 3.93 | 0.098 | lsb at ss_n40C (67.1 ps, 6 to 30 ps), lsb_typ at tt_27C (47.5 ps, 10 to 20 ps), energy at tt_27C (3.93 pJ, at most 3.0 pJ) |
| freeze_buffer_2_footer_0p76 | fast_buffer_3 | 48.99 | ss_n40C | 65.00 | 3.87 | 0.108 | lsb at ss_n40C (65.0 ps, 6 to 30 ps), lsb_typ at tt_27C (49.0 ps, 10 to 20 ps), energy at tt_27C (3.87 pJ, at most 3.0 pJ) |
| freeze_buffer_2_footer_0p60 | fast_buffer_2 | 49.35 | ss_n40C | 64.90 | 3.15 | 0.115 | lsb at ss_n40C (64.9 ps, 6 to 30 ps), lsb_typ at tt_27C (49.4 ps, 10 to 20 ps), energy at tt_27C (3.15 pJ, at most 3.0 pJ) |
| freeze_buffer_2_long_footer_0p76 | fast_buffer_2_long | 49.56 | ss_n40C | 67.46 | 3.70 | 0.111 | lsb at ss_n40C (67.5 ps, 6 to 30 ps), lsb_typ at tt_27C (49.6 ps, 10 to 20 ps), energy at tt_27C (3.70 pJ, at most 3.0 pJ) |
| freeze_buffer_3_long_footer_0p76 | fast_buffer_3_long | 50.45 | ss_n40C | 70.51 | 4.86 | 0.091 | lsb at ss_n40C (70.5 ps, 6 to 30 ps), lsb_typ at tt_27C (50.4 ps, 10 to 20 ps), energy at tt_27C (4.86 pJ, at most 3.0 pJ) |
| freeze_buffer_2_footer_0p68 | fast_buffer_3 | 50.60 | ss_n40C | 66.84 | 3.86 | 0.105 | lsb at ss_n40C (66.8 ps, 6 to 30 ps), lsb_typ at tt_27C (50.6 ps, 10 to 20 ps), energy at tt_27C (3.86 pJ, at most 3.0 pJ) |
| freeze_buffer_1 | fast_buffer_1_long | 42.57 | ss_125C | 76.39 | 2.69 | 0.219 | lsb at ss_125C (76.4 ps, 6 to 30 ps), lsb_typ at tt_27C (42.6 ps, 10 to 20 ps) |
| freeze_buffer_3_long_footer_0p76_input_0p50_by_0p18 | fast_buffer_2_long | 51.21 | ss_n40C | 68.34 | 3.98 | 0.068 | lsb at ss_n40C (68.3 ps, 6 to 30 ps), lsb_typ at tt_27C (51.2 ps, 10 to 20 ps), energy at tt_27C (3.98 pJ, at most 3.0 pJ) |
| freeze_buffer_2_long_footer_0p68 | fast_buffer_2_long | 51.56 | ss_n40C | 69.64 | 3.69 | 0.109 | lsb at ss_n40C (69.6 ps, 6 to 30 ps), lsb_typ at tt_27C (51.6 ps, 10 to 20 ps), energy at tt_27C (3.69 pJ, at most 3.0 pJ) |
| freeze_buffer_3_long_footer_0p76_by_0p225 | fast_buffer_2_long | 51.66 | ss_n40C | 70.78 | 4.04 | 0.090 | lsb at ss_n40C (70.8 ps, 6 to 30 ps), lsb_typ at tt_27C (51.7 ps, 10 to 20 ps), energy at tt_27C (4.04 pJ, at most 3.0 pJ) |
| freeze_buffer_3_long_footer_0p76_input_0p63_by_0p20 | fast_buffer_2_long | 52.46 | ss_n40C | 64.98 | 4.05 | 0.058 | lsb at ss_n40C (65.0 ps, 6 to 30 ps), lsb_typ at tt_27C (52.5 ps, 10 to 20 ps), energy at tt_27C (4.05 pJ, at most 3.0 pJ) |
| freeze_buffer_2_long_footer_0p76 | fast_buffer_3_long | 52.48 | ss_n40C | 70.89 | 4.64 | 0.104 | lsb at ss_n40C (70.9 ps, 6 to 30 ps), lsb_typ at tt_27C (52.5 ps, 10 to 20 ps), energy at tt_27C (4.64 pJ, at most 3.0 pJ) |
| freeze_buffer_2_footer_0p50 | fast_buffer_2 | 52.79 | ss_n40C | 68.74 | 3.14 | 0.108 | lsb at ss_n40C (68.7 ps, 6 to 30 ps), lsb_typ at tt_27C (52.8 ps, 10 to 20 ps), energy at tt_27C (3.14 pJ, at most 3.0 pJ) |
| freeze_buffer_2_footer_0p60 | fast_buffer_3 | 52.88 | ss_n40C | 69.56 | 3.85 | 0.100 | lsb at ss_n40C (69.6 ps, 6 to 30 ps), lsb_typ at tt_27C (52.9 ps, 10 to 20 ps), energy at tt_27C (3.85 pJ, at most 3.0 pJ) |
| freeze_buffer_3 | fast_buffer_2 | 53.02 | ss_n40C | 72.29 | 3.31 | 0.101 | lsb at ss_n40C (72.3 ps, 6 to 30 ps), lsb_typ at tt_27C (53.0 ps, 10 to 20 ps), energy at tt_27C (3.31 pJ, at most 3.0 pJ) |
| freeze_buffer_3_long_footer_0p76_input_0p50_by_0p18 | fast_buffer_3_long | 54.12 | ss_n40C | 71.77 | 4.92 | 0.062 | lsb at ss_n40C (71.8 ps, 6 to 30 ps), lsb_typ at tt_27C (54.1 ps, 10 to 20 ps), energy at tt_27C (4.92 pJ, at most 3.0 pJ) |
| freeze_buffer_2_long_footer_0p60 | fast_buffer_2_long | 54.34 | ss_n40C | 72.89 | 3.68 | 0.104 | lsb at ss_n40C (72.9 ps, 6 to 30 ps), lsb_typ at tt_27C (54.3 ps, 10 to 20 ps), energy at tt_27C (3.68 pJ, at most 3.0 pJ) |
| freeze_buffer_2_long_footer_0p68 | fast_buffer_3_long | 54.48 | ss_n40C | 73.07 | 4.63 | 0.101 | lsb at ss_n40C (73.1 ps, 6 to 30 ps), lsb_typ at tt_27C (54.5 ps, 10 to 20 ps), energy at tt_27C (4.63 pJ, at most 3.0 pJ) |
| freeze_buffer_3_long_footer_0p76_by_0p225 | fast_buffer_3_long | 54.57 | ss_n40C | 74.21 | 4.98 | 0.084 | lsb at ss_n40C (74.2 ps, 6 to 30 ps), lsb_typ at tt_27C (54.6 ps, 10 to 20 ps), energy at tt_27C (4.98 pJ, at most 3.0 pJ) |
| freeze_buffer_3_long_footer_0p76_input_0p63_by_0p20 | fast_buffer_3_long | 55.38 | ss_n40C | 68.41 | 4.99 | 0.052 | lsb at ss_n40C (68.4 ps, 6 to 30 ps), lsb_typ at tt_27C (55.4 ps, 10 to 20 ps), energy at tt_27C (4.99 pJ, at most 3.0 pJ) |
| freeze_buffer_3_long_footer_0p76_by_0p30 | fast_buffer_2_long | 55.56 | ss_n40C | 74.37 | 4.15 | 0.086 | lsb at ss_n40C (74.4 ps, 6 to 30 ps), lsb_typ at tt_27C (55.6 ps, 10 to 20 ps), energy at tt_27C (4.15 pJ, at most 3.0 pJ) |
| freeze_buffer_1_long | fast_buffer_1_matched | 49.93 | ss_125C | 84.18 | 3.00 | 0.210 | lsb at ss_125C (84.2 ps, 6 to 30 ps), lsb_typ at tt_27C (49.9 ps, 10 to 20 ps), energy at tt_27C (3.00 pJ, at most 3.0 pJ) |
| freeze_buffer_2 | fast_buffer_2 | 56.23 | ss_n40C | 74.01 | 3.12 | 0.108 | lsb at ss_n40C (74.0 ps, 6 to 30 ps), lsb_typ at tt_27C (56.2 ps, 10 to 20 ps), energy at tt_27C (3.12 pJ, at most 3.0 pJ) |
| freeze_buffer_2_footer_0p50 | fast_buffer_3 | 56.32 | ss_n40C | 73.39 | 3.83 | 0.095 | lsb at ss_n40C (73.4 ps, 6 to 30 ps), lsb_typ at tt_27C (56.3 ps, 10 to 20 ps), energy at tt_27C (3.83 pJ, at most 3.0 pJ) |
| freeze_buffer_3 | fast_buffer_3 | 56.56 | ss_n40C | 76.94 | 4.00 | 0.088 | lsb at ss_n40C (76.9 ps, 6 to 30 ps), lsb_typ at tt_27C (56.6 ps, 10 to 20 ps), energy at tt_27C (4.00 pJ, at most 3.0 pJ) |
| freeze_buffer_2_long_footer_0p60 | fast_buffer_3_long | 57.26 | ss_n40C | 76.33 | 4.61 | 0.097 | lsb at ss_n40C (76.3 ps, 6 to 30 ps), lsb_typ at tt_27C (57.3 ps, 10 to 20 ps), energy at tt_27C (4.61 pJ, at most 3.0 pJ) |
| freeze_buffer_3_long | fast_buffer_2_long | 57.73 | ss_n40C | 79.52 | 3.83 | 0.083 | lsb at ss_n40C (79.5 ps, 6 to 30 ps), lsb_typ at tt_27C (57.7 ps, 10 to 20 ps), energy at tt_27C (3.83 pJ, at most 3.0 pJ) |
| freeze_buffer_3_long_footer_0p76_input_0p63_by_0p225 | fast_buffer_2_long | 57.94 | ss_n40C | 70.17 | 4.08 | 0.052 | lsb at ss_n40C (70.2 ps, 6 to 30 ps), lsb_typ at tt_27C (57.9 ps, 10 to 20 ps), energy at tt_27C (4.08 pJ, at most 3.0 pJ) |
| freeze_buffer_4_long_footer_0p76_input_0p63_by_0p225 | fast_buffer_2_long | 58.14 | ss_n40C | 72.02 | 4.33 | 0.051 | lsb at ss_n40C (72.0 ps, 6 to 30 ps), lsb_typ at tt_27C (58.1 ps, 10 to 20 ps), energy at tt_27C (4.33 pJ, at most 3.0 pJ) |
| freeze_buffer_3_long_footer_0p76_by_0p30 | fast_buffer_3_long | 58.48 | ss_n40C | 77.80 | 5.09 | 0.080 | lsb at ss_n40C (77.8 ps, 6 to 30 ps), lsb_typ at tt_27C (58.5 ps, 10 to 20 ps), energy at tt_27C (5.09 pJ, at most 3.0 pJ) |
| freeze_buffer_2_long_footer_0p50 | fast_buffer_2_long | 58.55 | ss_n40C | 77.52 | 3.66 | 0.097 | lsb at ss_n40C (77.5 ps, 6 to 30 ps), lsb_typ at tt_27C (58.6 ps, 10 to 20 ps), energy at tt_27C (3.66 pJ, at most 3.0 pJ) |
| freeze_buffer_2_long_footer_0p76_by_0p30 | fast_buffer_2_long | 58.66 | ss_125C | 76.56 | 3.85 | 0.090 | lsb at ss_125C (76.6 ps, 6 to 30 ps), lsb_typ at tt_27C (58.7 ps, 10 to 20 ps), energy at tt_27C (3.85 pJ, at most 3.0 pJ) |
| freeze_buffer_2 | fast_buffer_3 | 59.76 | ss_n40C | 78.66 | 3.81 | 0.096 | lsb at ss_n40C (78.7 ps, 6 to 30 ps), lsb_typ at tt_27C (59.8 ps, 10 to 20 ps), energy at tt_27C (3.81 pJ, at most 3.0 pJ) |
| freeze_buffer_1 | fast_buffer_1 | 60.17 | ss_125C | 86.41 | 2.47 | 0.183 | lsb at ss_125C (86.4 ps, 6 to 30 ps), lsb_typ at tt_27C (60.2 ps, 10 to 20 ps) |
| freeze_buffer_3_long | fast_buffer_3_long | 60.65 | ss_n40C | 82.96 | 4.76 | 0.078 | lsb at ss_n40C (83.0 ps, 6 to 30 ps), lsb_typ at tt_27C (60.6 ps, 10 to 20 ps), energy at tt_27C (4.76 pJ, at most 3.0 pJ) |
| freeze_buffer_3_long_footer_0p76_input_0p63_by_0p225 | fast_buffer_3_long | 60.85 | ss_n40C | 73.60 | 5.01 | 0.047 | lsb at ss_n40C (73.6 ps, 6 to 30 ps), lsb_typ at tt_27C (60.9 ps, 10 to 20 ps), energy at tt_27C (5.01 pJ, at most 3.0 pJ) |
| freeze_buffer_4_long_footer_0p76_input_0p63_by_0p225 | fast_buffer_3_long | 61.06 | ss_n40C | 75.46 | 5.27 | 0.046 | lsb at ss_n40C (75.5 ps, 6 to 30 ps), lsb_typ at tt_27C (61.1 ps, 10 to 20 ps), energy at tt_27C (5.27 pJ, at most 3.0 pJ) |
| freeze_buffer_2_long_footer_0p50 | fast_buffer_3_long | 61.47 | ss_n40C | 80.96 | 4.59 | 0.091 | lsb at ss_n40C (81.0 ps, 6 to 30 ps), lsb_typ at tt_27C (61.5 ps, 10 to 20 ps), energy at tt_27C (4.59 pJ, at most 3.0 pJ) |
| freeze_buffer_2_long_footer_0p76_by_0p30 | fast_buffer_3_long | 61.58 | ss_125C | 79.08 | 4.79 | 0.085 | lsb at ss_125C (79.1 ps, 6 to 30 ps), lsb_typ at tt_27C (61.6 ps, 10 to 20 ps), energy at tt_27C (4.79 pJ, at most 3.0 pJ) |
| freeze_buffer_2_long | fast_buffer_2_long | 62.69 | ss_125C | 84.20 | 3.64 | 0.094 | lsb at ss_125C (84.2 ps, 6 to 30 ps), lsb_typ at tt_27C (62.7 ps, 10 to 20 ps), energy at tt_27C (3.64 pJ, at most 3.0 pJ) |
| freeze_buffer_3_long_footer_0p76 | fast_buffer_2 | 64.58 | ss_n40C | 73.78 | 3.48 | 0.084 | lsb at ss_n40C (73.8 ps, 6 to 30 ps), lsb_typ at tt_27C (64.6 ps, 10 to 20 ps), energy at tt_27C (3.48 pJ, at most 3.0 pJ) |
| freeze_buffer_2_long | fast_buffer_3_long | 65.61 | ss_n40C | 87.15 | 4.58 | 0.089 | lsb at ss_n40C (87.1 ps, 6 to 30 ps), lsb_typ at tt_27C (65.6 ps, 10 to 20 ps), energy at tt_27C (4.58 pJ, at most 3.0 pJ) |
| freeze_buffer_2_long_footer_0p76 | fast_buffer_2 | 66.61 | ss_125C | 76.32 | 3.26 | 0.093 | lsb at ss_125C (76.3 ps, 6 to 30 ps), lsb_typ at tt_27C (66.6 ps, 10 to 20 ps), energy at tt_27C (3.26 pJ, at most 3.0 pJ) |
| freeze_buffer_3_long_footer_0p76 | fast_buffer_3 | 68.11 | ss_n40C | 78.44 | 4.17 | 0.074 | lsb at ss_n40C (78.4 ps, 6 to 30 ps), lsb_typ at tt_27C (68.1 ps, 10 to 20 ps), energy at tt_27C (4.17 pJ, at most 3.0 pJ) |
| freeze_buffer_3_long_footer_0p76_input_0p50_by_0p18 | fast_buffer_2 | 68.25 | sf_n40C | 76.25 | 3.53 | 0.065 | lsb at sf_n40C (76.2 ps, 6 to 30 ps), lsb_typ at tt_27C (68.3 ps, 10 to 20 ps), energy at tt_27C (3.53 pJ, at most 3.0 pJ) |
| freeze_buffer_2_long_footer_0p68 | fast_buffer_2 | 68.61 | ss_125C | 79.20 | 3.24 | 0.091 | lsb at ss_125C (79.2 ps, 6 to 30 ps), lsb_typ at tt_27C (68.6 ps, 10 to 20 ps), energy at tt_27C (3.24 pJ, at most 3.0 pJ) |
| freeze_buffer_3_long_footer_0p76_by_0p225 | fast_buffer_2 | 68.70 | ss_n40C | 77.49 | 3.59 | 0.079 | lsb at ss_n40C (77.5 ps, 6 to 30 ps), lsb_typ at tt_27C (68.7 ps, 10 to 20 ps), energy at tt_27C (3.59 pJ, at most 3.0 pJ) |
| freeze_buffer_3_long_footer_0p76_input_0p63_by_0p20 | fast_buffer_2 | 69.51 | sf_n40C | 80.64 | 3.61 | 0.059 | lsb at sf_n40C (80.6 ps, 6 to 30 ps), lsb_typ at tt_27C (69.5 ps, 10 to 20 ps), energy at tt_27C (3.61 pJ, at most 3.0 pJ) |
| freeze_buffer_2_long_footer_0p76 | fast_buffer_3 | 70.14 | ss_125C | 79.74 | 3.95 | 0.083 | lsb at ss_125C (79.7 ps, 6 to 30 ps), lsb_typ at tt_27C (70.1 ps, 10 to 20 ps), energy at tt_27C (3.95 pJ, at most 3.0 pJ) |
| freeze_buffer_2_long_footer_0p60 | fast_buffer_2 | 71.38 | ss_125C | 83.30 | 3.23 | 0.088 | lsb at ss_125C (83.3 ps, 6 to 30 ps), lsb_typ at tt_27C (71.4 ps, 10 to 20 ps), energy at tt_27C (3.23 pJ, at most 3.0 pJ) |
| freeze_buffer_3_long_footer_0p76_input_0p50_by_0p18 | fast_buffer_3 | 71.78 | sf_n40C | 80.68 | 4.22 | 0.055 | lsb at sf_n40C (80.7 ps, 6 to 30 ps), lsb_typ at tt_27C (71.8 ps, 10 to 20 ps), energy at tt_27C (4.22 pJ, at most 3.0 pJ) |
| freeze_buffer_2_long_footer_0p68 | fast_buffer_3 | 72.14 | ss_125C | 82.63 | 3.93 | 0.082 | lsb at ss_125C (82.6 ps, 6 to 30 ps), lsb_typ at tt_27C (72.1 ps, 10 to 20 ps), energy at tt_27C (3.93 pJ, at most 3.0 pJ) |
| freeze_buffer_3_long_footer_0p76_by_0p225 | fast_buffer_3 | 72.23 | ss_n40C | 82.14 | 4.28 | 0.070 | lsb at ss_n40C (82.1 ps, 6 to 30 ps), lsb_typ at tt_27C (72.2 ps, 10 to 20 ps), energy at tt_27C (4.28 pJ, at most 3.0 pJ) |
| freeze_buffer_3_long_footer_0p76_by_0p30 | fast_buffer_2 | 72.61 | ss_125C | 81.71 | 3.70 | 0.076 | lsb at ss_125C (81.7 ps, 6 to 30 ps), lsb_typ at tt_27C (72.6 ps, 10 to 20 ps), energy at tt_27C (3.70 pJ, at most 3.0 pJ) |
| freeze_buffer_3_long_footer_0p76_input_0p63_by_0p20 | fast_buffer_3 | 73.04 | sf_n40C | 85.08 | 4.30 | 0.049 | lsb at sf_n40C (85.1 ps, 6 to 30 ps), lsb_typ at tt_27C (73.0 ps, 10 to 20 ps), energy at tt_27C (4.30 pJ, at most 3.0 pJ) |
| freeze_buffer_3_long | fast_buffer_2 | 74.78 | ss_125C | 86.64 | 3.38 | 0.074 | lsb at ss_125C (86.6 ps, 6 to 30 ps), lsb_typ at tt_27C (74.8 ps, 10 to 20 ps), energy at tt_27C (3.38 pJ, at most 3.0 pJ) |
| freeze_buffer_2_long_footer_0p60 | fast_buffer_3 | 74.92 | ss_125C | 86.73 | 3.92 | 0.079 | lsb at ss_125C (86.7 ps, 6 to 30 ps), lsb_typ at tt_27C (74.9 ps, 10 to 20 ps), energy at tt_27C (3.92 pJ, at most 3.0 pJ) |
| freeze_buffer_3_long_footer_0p76_input_0p63_by_0p225 | fast_buffer_2 | 74.98 | sf_n40C | 86.60 | 3.63 | 0.054 | lsb at sf_n40C (86.6 ps, 6 to 30 ps), lsb_typ at tt_27C (75.0 ps, 10 to 20 ps), energy at tt_27C (3.63 pJ, at most 3.0 pJ) |
| freeze_buffer_1_long | fast_buffer_1_long | 74.13 | ss_125C | 112.52 | 2.77 | 0.139 | lsb at ss_125C (112.5 ps, 6 to 30 ps), lsb_typ at tt_27C (74.1 ps, 10 to 20 ps) |
| freeze_buffer_4_long_footer_0p76_input_0p63_by_0p225 | fast_buffer_2 | 75.18 | sf_n40C | 89.55 | 3.88 | 0.054 | lsb at sf_n40C (89.5 ps, 6 to 30 ps), lsb_typ at tt_27C (75.2 ps, 10 to 20 ps), energy at tt_27C (3.88 pJ, at most 3.0 pJ) |
| freeze_buffer_2_long_footer_0p50 | fast_buffer_2 | 75.60 | ss_125C | 89.15 | 3.21 | 0.084 | lsb at ss_125C (89.1 ps, 6 to 30 ps), lsb_typ at tt_27C (75.6 ps, 10 to 20 ps), energy at tt_27C (3.21 pJ, at most 3.0 pJ) |
| freeze_buffer_2_long_footer_0p76_by_0p30 | fast_buffer_2 | 75.71 | ss_125C | 89.11 | 3.40 | 0.079 | lsb at ss_125C (89.1 ps, 6 to 30 ps), lsb_typ at tt_27C (75.7 ps, 10 to 20 ps), energy at tt_27C (3.40 pJ, at most 3.0 pJ) |
| freeze_buffer_3_long_footer_0p76_by_0p30 | fast_buffer_3 | 76.14 | ss_n40C | 85.73 | 4.39 | 0.067 | lsb at ss_n40C (85.7 ps, 6 to 30 ps), lsb_typ at tt_27C (76.1 ps, 10 to 20 ps), energy at tt_27C (4.39 pJ, at most 3.0 pJ) |
| freeze_buffer_1 | fast_buffer_2_long | 77.16 | ss_125C | 114.83 | 3.39 | 0.117 | lsb at ss_125C (114.8 ps, 6 to 30 ps), lsb_typ at tt_27C (77.2 ps, 10 to 20 ps), energy at tt_27C (3.39 pJ, at most 3.0 pJ) |
| freeze_buffer_3_long | fast_buffer_3 | 78.31 | ss_n40C | 90.89 | 4.07 | 0.066 | lsb at ss_n40C (90.9 ps, 6 to 30 ps), lsb_typ at tt_27C (78.3 ps, 10 to 20 ps), energy at tt_27C (4.07 pJ, at most 3.0 pJ) |
| freeze_buffer_3_long_footer_0p76_input_0p63_by_0p225 | fast_buffer_3 | 78.51 | sf_n40C | 91.03 | 4.32 | 0.045 | lsb at sf_n40C (91.0 ps, 6 to 30 ps), lsb_typ at tt_27C (78.5 ps, 10 to 20 ps), energy at tt_27C (4.32 pJ, at most 3.0 pJ) |
| freeze_buffer_4_long_footer_0p76_input_0p63_by_0p225 | fast_buffer_3 | 78.72 | sf_n40C | 93.99 | 4.57 | 0.045 | lsb at sf_n40C (94.0 ps, 6 to 30 ps), lsb_typ at tt_27C (78.7 ps, 10 to 20 ps), energy at tt_27C (4.57 pJ, at most 3.0 pJ) |
| freeze_buffer_2_long_footer_0p50 | fast_buffer_3 | 79.13 | ss_125C | 92.58 | 3.90 | 0.076 | lsb at ss_125C (92.6 ps, 6 to 30 ps), lsb_typ at tt_27C (79.1 ps, 10 to 20 ps), energy at tt_27C (3.90 pJ, at most 3.0 pJ) |
| freeze_buffer_2_long_footer_0p76_by_0p30 | fast_buffer_3 | 79.24 | ss_125C | 92.54 | 4.09 | 0.071 | lsb at ss_125C (92.5 ps, 6 to 30 ps), lsb_typ at tt_27C (79.2 ps, 10 to 20 ps), energy at tt_27C (4.09 pJ, at most 3.0 pJ) |
| freeze_buffer_2_long | fast_buffer_2 | 79.74 | ss_125C | 96.75 | 3.19 | 0.082 | lsb at ss_125C (96.7 ps, 6 to 30 ps), lsb_typ at tt_27C (79.7 ps, 10 to 20 ps), energy at tt_27C (3.19 pJ, at most 3.0 pJ) |
| freeze_buffer_1 | fast_buffer_3_long | 80.08 | ss_125C | 117.35 | 4.33 | 0.112 | lsb at ss_125C (117.4 ps, 6 to 30 ps), lsb_typ at tt_27C (80.1 ps, 10 to 20 ps), energy at tt_27C (4.33 pJ, at most 3.0 pJ) |
| freeze_buffer_2_long | fast_buffer_3 | 83.27 | ss_125C | 100.18 | 3.88 | 0.074 | lsb at ss_125C (100.2 ps, 6 to 30 ps), lsb_typ at tt_27C (83.3 ps, 10 to 20 ps), energy at tt_27C (3.88 pJ, at most 3.0 pJ) |
| freeze_buffer_2 | fast_buffer_1_long | 4.59 | sf_125C | -6.78 | 2.87 | 1.294 | lsb at sf_125C (-6.8 ps, 6 to 30 ps), lsb_typ at tt_27C (4.6 ps, 10 to 20 ps), sigma at tt_27C (1.294 LSB, at most 0.3 LSB) |
| freeze_buffer_1_long | fast_buffer_1 | 91.72 | ss_125C | 122.53 | 2.54 | 0.129 | lsb at ss_125C (122.5 ps, 6 to 30 ps), lsb_typ at tt_27C (91.7 ps, 10 to 20 ps) |
| freeze_buffer_1 | fast_buffer_2 | 94.21 | ss_125C | 127.38 | 2.94 | 0.100 | lsb at ss_125C (127.4 ps, 6 to 30 ps), lsb_typ at tt_27C (94.2 ps, 10 to 20 ps) |
| freeze_buffer_1 | fast_buffer_3 | 97.74 | ss_125C | 130.81 | 3.64 | 0.094 | lsb at ss_125C (130.8 ps, 6 to 30 ps), lsb_typ at tt_27C (97.7 ps, 10 to 20 ps), energy at tt_27C (3.64 pJ, at most 3.0 pJ) |
| freeze_buffer_1_long | fast_buffer_2_long | 108.72 | ss_125C | 150.96 | 3.46 | 0.092 | lsb at ss_125C (151.0 ps, 6 to 30 ps), lsb_typ at tt_27C (108.7 ps, 10 to 20 ps), energy at tt_27C (3.46 pJ, at most 3.0 pJ) |
| freeze_buffer_1_long | fast_buffer_3_long | 111.63 | ss_125C | 153.48 | 4.40 | 0.089 | lsb at ss_125C (153.5 ps, 6 to 30 ps), lsb_typ at tt_27C (111.6 ps, 10 to 20 ps), energy at tt_27C (4.40 pJ, at most 3.0 pJ) |
| freeze_buffer_2_long | fast_buffer_1_matched | 3.91 | sf_125C | -8.49 | 3.18 | 1.718 | lsb at sf_125C (-8.5 ps, 6 to 30 ps), lsb_typ at tt_27C (3.9 ps, 10 to 20 ps), energy at tt_27C (3.18 pJ, at most 3.0 pJ), sigma at tt_27C (1.718 LSB, at most 0.3 LSB) |
| freeze_buffer_1_long | fast_buffer_2 | 125.76 | ss_125C | 163.51 | 3.02 | 0.082 | lsb at ss_125C (163.5 ps, 6 to 30 ps), lsb_typ at tt_27C (125.8 ps, 10 to 20 ps), energy at tt_27C (3.02 pJ, at most 3.0 pJ) |
| freeze_buffer_1_long | fast_buffer_3 | 129.29 | ss_125C | 166.94 | 3.71 | 0.079 | lsb at ss_125C (166.9 ps, 6 to 30 ps), lsb_typ at tt_27C (129.3 ps, 10 to 20 ps), energy at tt_27C (3.71 pJ, at most 3.0 pJ) |
| freeze_buffer_3 | fast_buffer_1_long | 1.39 | sf_125C | -11.00 | 3.06 | 3.756 | lsb at sf_125C (-11.0 ps, 6 to 30 ps), lsb_typ at tt_27C (1.4 ps, 10 to 20 ps), energy at tt_27C (3.06 pJ, at most 3.0 pJ), sigma at tt_27C (3.756 LSB, at most 0.3 LSB) |
| freeze_buffer_2_footer_0p50 | fast_buffer_1_long | 1.15 | sf_125C | -9.51 | 2.89 | 4.863 | lsb at sf_125C (-9.5 ps, 6 to 30 ps), lsb_typ at tt_27C (1.2 ps, 10 to 20 ps), sigma at tt_27C (4.863 LSB, at most 0.3 LSB) |
| freeze_buffer_2_long_footer_0p76_by_0p30 | fast_buffer_1_matched | -0.12 | sf_125C | -8.85 | 3.38 | inf | lsb at sf_125C (-8.9 ps, 6 to 30 ps), lsb_typ at tt_27C (-0.1 ps, 10 to 20 ps), energy at tt_27C (3.38 pJ, at most 3.0 pJ), sigma at tt_27C (inf LSB, at most 0.3 LSB) |
| freeze_buffer_2_long_footer_0p50 | fast_buffer_1_matched | -0.23 | sf_125C | -11.78 | 3.19 | inf | lsb at sf_125C (-11.8 ps, 6 to 30 ps), lsb_typ at tt_27C (-0.2 ps, 10 to 20 ps), energy at tt_27C (3.19 pJ, at most 3.0 pJ), sigma at tt_27C (inf LSB, at most 0.3 LSB) |
| freeze_buffer_4_long_footer_0p76_input_0p63_by_0p225 | fast_buffer_1_matched | -0.64 | fs_125C | -8.43 | 3.86 | inf | lsb at fs_125C (-8.4 ps, 6 to 30 ps), lsb_typ at tt_27C (-0.6 ps, 10 to 20 ps), energy at tt_27C (3.86 pJ, at most 3.0 pJ), sigma at tt_27C (inf LSB, at most 0.3 LSB) |
| freeze_buffer_3_long_footer_0p76_input_0p63_by_0p225 | fast_buffer_1_matched | -0.85 | ff_125C | -5.91 | 3.61 | inf | lsb at ff_125C (-5.9 ps, 6 to 30 ps), lsb_typ at tt_27C (-0.8 ps, 10 to 20 ps), energy at tt_27C (3.61 pJ, at most 3.0 pJ), sigma at tt_27C (inf LSB, at most 0.3 LSB) |
| freeze_buffer_3_long | fast_buffer_1_matched | -1.05 | sf_125C | -14.42 | 3.36 | inf | lsb at sf_125C (-14.4 ps, 6 to 30 ps), lsb_typ at tt_27C (-1.1 ps, 10 to 20 ps), energy at tt_27C (3.36 pJ, at most 3.0 pJ), sigma at tt_27C (inf LSB, at most 0.3 LSB) |
| freeze_buffer_2_footer_0p60 | fast_buffer_1_long | -2.28 | sf_125C | -12.61 | 2.91 | inf | lsb at sf_125C (-12.6 ps, 6 to 30 ps), lsb_typ at tt_27C (-2.3 ps, 10 to 20 ps), sigma at tt_27C (inf LSB, at most 0.3 LSB) |
| freeze_buffer_3_long_footer_0p76_by_0p30 | fast_buffer_1_matched | -3.22 | sf_125C | -13.67 | 3.68 | inf | lsb at sf_125C (-13.7 ps, 6 to 30 ps), lsb_typ at tt_27C (-3.2 ps, 10 to 20 ps), energy at tt_27C (3.68 pJ, at most 3.0 pJ), sigma at tt_27C (inf LSB, at most 0.3 LSB) |
| freeze_buffer_2_long_footer_0p60 | fast_buffer_1_matched | -4.44 | sf_125C | -15.56 | 3.21 | inf | lsb at sf_125C (-15.6 ps, 6 to 30 ps), lsb_typ at tt_27C (-4.4 ps, 10 to 20 ps), energy at tt_27C (3.21 pJ, at most 3.0 pJ), sigma at tt_27C (inf LSB, at most 0.3 LSB) |
| freeze_buffer_2_footer_0p68 | fast_buffer_1_long | -4.57 | sf_125C | -14.84 | 2.92 | inf | lsb at sf_125C (-14.8 ps, 6 to 30 ps), lsb_typ at tt_27C (-4.6 ps, 10 to 20 ps), sigma at tt_27C (inf LSB, at most 0.3 LSB) |
| freeze_buffer_2_footer_0p76 | fast_buffer_1_long | -6.18 | sf_125C | -16.48 | 2.93 | inf | lsb at sf_125C (-16.5 ps, 6 to 30 ps), lsb_typ at tt_27C (-6.2 ps, 10 to 20 ps), sigma at tt_27C (inf LSB, at most 0.3 LSB) |
| freeze_buffer_3_long_footer_0p76_input_0p63_by_0p20 | fast_buffer_1_matched | -6.32 | sf_125C | -11.95 | 3.59 | inf | lsb at sf_125C (-11.9 ps, 6 to 30 ps), lsb_typ at tt_27C (-6.3 ps, 10 to 20 ps), energy at tt_27C (3.59 pJ, at most 3.0 pJ), sigma at tt_27C (inf LSB, at most 0.3 LSB) |
| freeze_buffer_3_long_footer_0p76_by_0p225 | fast_buffer_1_matched | -7.13 | sf_125C | -18.58 | 3.57 | inf | lsb at sf_125C (-18.6 ps, 6 to 30 ps), lsb_typ at tt_27C (-7.1 ps, 10 to 20 ps), energy at tt_27C (3.57 pJ, at most 3.0 pJ), sigma at tt_27C (inf LSB, at most 0.3 LSB) |
| freeze_buffer_2_long_footer_0p68 | fast_buffer_1_matched | -7.22 | sf_125C | -18.27 | 3.23 | inf | lsb at sf_125C (-18.3 ps, 6 to 30 ps), lsb_typ at tt_27C (-7.2 ps, 10 to 20 ps), energy at tt_27C (3.23 pJ, at most 3.0 pJ), sigma at tt_27C (inf LSB, at most 0.3 LSB) |
| freeze_buffer_3_long_footer_0p76_input_0p50_by_0p18 | fast_buffer_1_matched | -7.58 | ff_125C | -15.18 | 3.52 | inf | lsb at ff_125C (-15.2 ps, 6 to 30 ps), lsb_typ at tt_27C (-7.6 ps, 10 to 20 ps), energy at tt_27C (3.52 pJ, at most 3.0 pJ), sigma at tt_27C (inf LSB, at most 0.3 LSB) |
| freeze_buffer_2_long_footer_0p76 | fast_buffer_1_matched | -9.22 | sf_125C | -20.24 | 3.24 | inf | lsb at sf_125C (-20.2 ps, 6 to 30 ps), lsb_typ at tt_27C (-9.2 ps, 10 to 20 ps), energy at tt_27C (3.24 pJ, at most 3.0 pJ), sigma at tt_27C (inf LSB, at most 0.3 LSB) |
| freeze_buffer_3_long_footer_0p76 | fast_buffer_1_matched | -11.25 | sf_125C | -23.59 | 3.46 | inf | lsb at sf_125C (-23.6 ps, 6 to 30 ps), lsb_typ at tt_27C (-11.3 ps, 10 to 20 ps), energy at tt_27C (3.46 pJ, at most 3.0 pJ), sigma at tt_27C (inf LSB, at most 0.3 LSB) |
| freeze_buffer_2 | fast_buffer_1_matched | -19.60 | sf_125C | -32.80 | 3.10 | inf | lsb at sf_125C (-32.8 ps, 6 to 30 ps), lsb_typ at tt_27C (-19.6 ps, 10 to 20 ps), energy at tt_27C (3.10 pJ, at most 3.0 pJ), sigma at tt_27C (inf LSB, at most 0.3 LSB) |
| freeze_buffer_3 | fast_buffer_1_matched | -22.81 | sf_125C | -37.02 | 3.29 | inf | lsb at sf_125C (-37.0 ps, 6 to 30 ps), lsb_typ at tt_27C (-22.8 ps, 10 to 20 ps), energy at tt_27C (3.29 pJ, at most 3.0 pJ), sigma at tt_27C (inf LSB, at most 0.3 LSB) |
| freeze_buffer_2_footer_0p50 | fast_buffer_1_matched | -23.04 | sf_125C | -35.53 | 3.12 | inf | lsb at sf_125C (-35.5 ps, 6 to 30 ps), lsb_typ at tt_27C (-23.0 ps, 10 to 20 ps), energy at tt_27C (3.12 pJ, at most 3.0 pJ), sigma at tt_27C (inf LSB, at most 0.3 LSB) |
| freeze_buffer_2_footer_0p60 | fast_buffer_1_matched | -26.48 | sf_125C | -38.63 | 3.14 | inf | lsb at sf_125C (-38.6 ps, 6 to 30 ps), lsb_typ at tt_27C (-26.5 ps, 10 to 20 ps), energy at tt_27C (3.14 pJ, at most 3.0 pJ), sigma at tt_27C (inf LSB, at most 0.3 LSB) |
| freeze_buffer_2_footer_0p68 | fast_buffer_1_matched | -28.76 | sf_125C | -40.87 | 3.15 | inf | lsb at sf_125C (-40.9 ps, 6 to 30 ps), lsb_typ at tt_27C (-28.8 ps, 10 to 20 ps), energy at tt_27C (3.15 pJ, at most 3.0 pJ), sigma at tt_27C (inf LSB, at most 0.3 LSB) |
| freeze_buffer_2_footer_0p76 | fast_buffer_1_matched | -30.37 | sf_125C | -42.50 | 3.16 | inf | lsb at sf_125C (-42.5 ps, 6 to 30 ps), lsb_typ at tt_27C (-30.4 ps, 10 to 20 ps), energy at tt_27C (3.16 pJ, at most 3.0 pJ), sigma at tt_27C (inf LSB, at most 0.3 LSB) |
