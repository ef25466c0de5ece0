# Stage pair

Written by `bin/apart-time-sizer solve` from the delay model, the mismatch table and the node capacitances of the characterisation, the loads of the encoder's boundary gates and the measured energy ratio of the chain.

## Chosen pair

No pair lies inside every limit. The pair nearest to them is `freeze_buffer_3_shared_footer_0p76_input_0p63_by_0p20_pullup_1p26` with `fast_buffer_1_long_reset_0p42`, which misses lsb at ss_n40C (34.9 ps, 6 to 30 ps), race at fs_n40C (-15.91 ps, margin at least 0 ps), energy at ff_125C (3.279 pJ, at most 2.55 pJ for the lines).

| corner | slow (ps) | fast (ps) | LSB (ps) | slow reset (ps) | fast fall (ps) | race margin (ps) | energy (pJ) |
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

The worst LSB corner is ss_n40C. The reset race is tightest at fs_n40C, with a margin of -15.91 ps of the fast line's fall and the LSB over the slow line's reset.

The energy per conversion over uniform inputs is largest at ff_125C, 3.279 pJ against the lines' 2.55 pJ, which is the energy row less 0.30 pJ for the encoder and 0.15 pJ for the input buffers and end stages. It is C V squared of the line nodes without the boundary gates' loads, scaled at each corner by the measured ratio of the chain of `tdc_stage3_pair_3_shared_footer_0p76_input_0p63_by_0p20_pullup_1p26_fast_1_long_reset_0p42_by_0p25_bare`.

The stage-LSB sigma is 4.30 ps, or 0.239 LSB.

## Equal-fingers fault

With `fast_buffer_3_long` in place of the fast buffer the model predicts the LSB below.

| corner | LSB (ps) |
| --- | --- |
| tt_27C | 60.46 |
| tt_n40C | 64.37 |
| tt_125C | 58.29 |
| ss_n40C | 85.60 |
| ss_125C | 74.83 |
| ff_n40C | 52.96 |
| ff_125C | 48.11 |
| sf_n40C | 69.29 |
| sf_125C | 57.29 |
| fs_n40C | 62.39 |
| fs_125C | 60.74 |

It leaves lsb at tt_27C, lsb_typ at tt_27C, lsb at tt_n40C, lsb at tt_125C, lsb at ss_n40C, lsb at ss_125C, lsb at ff_n40C, lsb at ff_125C, lsb at sf_n40C, lsb at sf_125C, lsb at fs_n40C, lsb at fs_125C by more than the model error.

## Every pair

Ranked as the solver ranks them. Inside every limit comes first, nearest 15.0 ps at tt first. The sigma bound is 0.3 LSB.

| slow | fast | tt LSB (ps) | worst LSB corner | its LSB (ps) | race corner | margin (ps) | energy corner | energy (pJ) | sigma (LSB) | misses |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| freeze_buffer_3_shared_footer_0p76_input_0p63_by_0p20_pullup_1p26 | fast_buffer_1_long_reset_0p42 | 18.00 | ss_n40C | 34.89 | fs_n40C | -15.91 | ff_125C | 3.279 | 0.239 | lsb at ss_n40C (34.9 ps, 6 to 30 ps), race at fs_n40C (-15.91 ps, margin at least 0 ps), energy at ff_125C (3.279 pJ, at most 2.55 pJ for the lines) |
| freeze_buffer_2_long_footer_0p76_pullup_1p26 | fast_buffer_1_long_reset_0p42_by_0p25 | 20.83 | ss_n40C | 34.48 | ff_n40C | 25.20 | ff_125C | 3.305 | 0.313 | lsb at ss_n40C (34.5 ps, 6 to 30 ps), lsb_typ at tt_27C (20.8 ps, 10 to 20 ps), energy at ff_125C (3.305 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (0.313 LSB, at most 0.3 LSB) |
| freeze_buffer_2_long_footer_0p60_pullup_1p26 | fast_buffer_1_long_reset_0p42_by_0p35 | 21.07 | ss_125C | 36.00 | ff_n40C | 50.87 | ff_125C | 3.318 | 0.309 | lsb at ss_125C (36.0 ps, 6 to 30 ps), lsb_typ at tt_27C (21.1 ps, 10 to 20 ps), energy at ff_125C (3.318 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (0.309 LSB, at most 0.3 LSB) |
| freeze_buffer_3_shared_footer_0p76_input_0p63_by_0p20_pullup_1p26 | fast_buffer_1_long_reset_0p42_by_0p25 | 13.34 | ss_n40C | 30.22 | fs_n40C | -9.27 | ff_125C | 3.318 | 0.336 | lsb at ss_n40C (30.2 ps, 6 to 30 ps), race at fs_n40C (-9.27 ps, margin at least 0 ps), energy at ff_125C (3.318 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (0.336 LSB, at most 0.3 LSB) |
| freeze_buffer_2_long_footer_0p60_pullup_1p26 | fast_buffer_1_long_reset_0p42_by_0p30 | 23.58 | ss_125C | 39.04 | ff_n40C | 39.08 | ff_125C | 3.295 | 0.272 | lsb at ss_125C (39.0 ps, 6 to 30 ps), lsb_typ at tt_27C (23.6 ps, 10 to 20 ps), energy at ff_125C (3.295 pJ, at most 2.55 pJ for the lines) |
| freeze_buffer_2_long_footer_0p76_pullup_1p26 | fast_buffer_1_long_reset_0p42_by_0p30 | 18.34 | ss_n40C | 31.82 | ff_n40C | 35.40 | ff_125C | 3.327 | 0.348 | lsb at ss_n40C (31.8 ps, 6 to 30 ps), energy at ff_125C (3.327 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (0.348 LSB, at most 0.3 LSB) |
| freeze_buffer_3_shared_footer_0p76_input_0p63_by_0p20_pullup_1p26 | fast_buffer_1_long_reset_0p42_by_0p30 | 10.85 | ff_125C | 7.07 | fs_n40C | 2.10 | ff_125C | 3.340 | 0.395 | energy at ff_125C (3.340 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (0.395 LSB, at most 0.3 LSB) |
| freeze_buffer_2_long_footer_0p76_pullup_1p26 | fast_buffer_1_long_reset_0p42 | 25.49 | ss_125C | 39.93 | ff_n40C | 9.38 | ff_125C | 3.265 | 0.251 | lsb at ss_125C (39.9 ps, 6 to 30 ps), lsb_typ at tt_27C (25.5 ps, 10 to 20 ps), energy at ff_125C (3.265 pJ, at most 2.55 pJ for the lines) |
| freeze_buffer_3_footer_0p42_input_0p63_by_0p20_pullup_1p26 | fast_buffer_1_long_reset_0p42 | 13.24 | ss_n40C | 32.90 | fs_125C | -26.62 | ff_125C | 3.478 | 0.329 | lsb at ss_n40C (32.9 ps, 6 to 30 ps), race at fs_125C (-26.62 ps, margin at least 0 ps), energy at ff_125C (3.478 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (0.329 LSB, at most 0.3 LSB) |
| freeze_buffer_2_long_footer_0p76_pullup_1p26 | fast_buffer_1_long_reset_0p42_by_0p35 | 15.83 | ff_125C | 6.46 | ff_n40C | 47.19 | ff_125C | 3.350 | 0.41 | energy at ff_125C (3.350 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (0.410 LSB, at most 0.3 LSB) |
| freeze_buffer_2_long_footer_0p60_pullup_1p26 | fast_buffer_1_long_reset_0p42_by_0p25 | 26.07 | ss_125C | 42.03 | ff_n40C | 28.88 | ff_125C | 3.273 | 0.252 | lsb at ss_125C (42.0 ps, 6 to 30 ps), lsb_typ at tt_27C (26.1 ps, 10 to 20 ps), energy at ff_125C (3.273 pJ, at most 2.55 pJ for the lines) |
| freeze_buffer_2_long_footer_0p50_pullup_1p26 | fast_buffer_1_long_reset_0p42_by_0p35 | 25.67 | ss_125C | 42.38 | ff_n40C | 54.81 | ff_125C | 3.296 | 0.256 | lsb at ss_125C (42.4 ps, 6 to 30 ps), lsb_typ at tt_27C (25.7 ps, 10 to 20 ps), energy at ff_125C (3.296 pJ, at most 2.55 pJ for the lines) |
| freeze_buffer_3_long_footer_0p42_input_0p63_by_0p20_pullup_1p26 | fast_buffer_1_long_reset_0p42_by_0p35 | 27.93 | ss_n40C | 37.80 | fs_n40C | 13.02 | ff_125C | 3.647 | 0.163 | lsb at ss_n40C (37.8 ps, 6 to 30 ps), lsb_typ at tt_27C (27.9 ps, 10 to 20 ps), energy at ff_125C (3.647 pJ, at most 2.55 pJ for the lines) |
| freeze_buffer_3_long_footer_0p68_input_0p63_by_0p20_pullup_1p26 | fast_buffer_1_long_reset_0p42 | 26.55 | ss_n40C | 34.15 | fs_125C | -32.86 | ff_125C | 3.650 | 0.163 | lsb at ss_n40C (34.1 ps, 6 to 30 ps), lsb_typ at tt_27C (26.6 ps, 10 to 20 ps), race at fs_125C (-32.86 ps, margin at least 0 ps), energy at ff_125C (3.650 pJ, at most 2.55 pJ for the lines) |
| freeze_buffer_3_long_footer_0p50_input_0p63_by_0p20_pullup_1p26 | fast_buffer_1_long_reset_0p42_by_0p30 | 26.33 | ss_n40C | 34.47 | fs_n40C | -5.04 | ff_125C | 3.655 | 0.165 | lsb at ss_n40C (34.5 ps, 6 to 30 ps), lsb_typ at tt_27C (26.3 ps, 10 to 20 ps), race at fs_n40C (-5.04 ps, margin at least 0 ps), energy at ff_125C (3.655 pJ, at most 2.55 pJ for the lines) |
| freeze_buffer_3_long_footer_0p60_input_0p63_by_0p20_pullup_1p26 | fast_buffer_1_long_reset_0p42_by_0p25 | 24.66 | ss_n40C | 32.64 | fs_n40C | -21.07 | ff_125C | 3.664 | 0.183 | lsb at ss_n40C (32.6 ps, 6 to 30 ps), lsb_typ at tt_27C (24.7 ps, 10 to 20 ps), race at fs_n40C (-21.07 ps, margin at least 0 ps), energy at ff_125C (3.664 pJ, at most 2.55 pJ for the lines) |
| freeze_buffer_3_long_footer_0p50_input_0p63_by_0p20_pullup_1p26 | fast_buffer_1_long_reset_0p42_by_0p25 | 28.81 | ss_n40C | 37.13 | fs_n40C | -16.42 | ff_125C | 3.632 | 0.158 | lsb at ss_n40C (37.1 ps, 6 to 30 ps), lsb_typ at tt_27C (28.8 ps, 10 to 20 ps), race at fs_n40C (-16.42 ps, margin at least 0 ps), energy at ff_125C (3.632 pJ, at most 2.55 pJ for the lines) |
| freeze_buffer_3_long_footer_0p76_input_0p63_by_0p20_pullup_1p26 | fast_buffer_1_long_reset_0p42 | 24.56 | ss_n40C | 31.98 | fs_125C | -35.69 | ff_125C | 3.675 | 0.176 | lsb at ss_n40C (32.0 ps, 6 to 30 ps), lsb_typ at tt_27C (24.6 ps, 10 to 20 ps), race at fs_125C (-35.69 ps, margin at least 0 ps), energy at ff_125C (3.675 pJ, at most 2.55 pJ for the lines) |
| freeze_buffer_3_long_footer_0p50_input_0p63_by_0p20_pullup_1p26 | fast_buffer_1_long_reset_0p42_by_0p35 | 23.81 | ss_n40C | 31.82 | fs_n40C | 7.97 | ff_125C | 3.677 | 0.188 | lsb at ss_n40C (31.8 ps, 6 to 30 ps), lsb_typ at tt_27C (23.8 ps, 10 to 20 ps), energy at ff_125C (3.677 pJ, at most 2.55 pJ for the lines) |
| freeze_buffer_3_long_footer_0p60_input_0p63_by_0p20_pullup_1p26 | fast_buffer_1_long_reset_0p42_by_0p30 | 22.18 | ss_n40C | 29.98 | fs_n40C | -9.70 | ff_125C | 3.686 | 0.195 | lsb_typ at tt_27C (22.2 ps, 10 to 20 ps), race at fs_n40C (-9.70 ps, margin at least 0 ps), energy at ff_125C (3.686 pJ, at most 2.55 pJ for the lines) |
| freeze_buffer_3_long_footer_0p68_input_0p63_by_0p20_pullup_1p26 | fast_buffer_1_long_reset_0p42_by_0p25 | 21.90 | ss_n40C | 29.48 | fs_n40C | -23.95 | ff_125C | 3.689 | 0.206 | lsb_typ at tt_27C (21.9 ps, 10 to 20 ps), race at fs_n40C (-23.95 ps, margin at least 0 ps), energy at ff_125C (3.689 pJ, at most 2.55 pJ for the lines) |
| freeze_buffer_3_long_footer_0p60_input_0p63_by_0p20_pullup_1p26 | fast_buffer_1_long_reset_0p42_by_0p35 | 19.67 | ss_n40C | 27.33 | fs_n40C | 3.32 | ff_125C | 3.708 | 0.227 | energy at ff_125C (3.708 pJ, at most 2.55 pJ for the lines) |
| freeze_buffer_3_long_footer_0p68_input_0p63_by_0p20_pullup_1p26 | fast_buffer_1_long_reset_0p42_by_0p30 | 19.41 | ss_n40C | 26.82 | fs_n40C | -12.57 | ff_125C | 3.711 | 0.222 | race at fs_n40C (-12.57 ps, margin at least 0 ps), energy at ff_125C (3.711 pJ, at most 2.55 pJ for the lines) |
| freeze_buffer_3_long_footer_0p76_input_0p63_by_0p20_pullup_1p26 | fast_buffer_1_long_reset_0p42_by_0p25 | 19.90 | ss_n40C | 27.31 | fs_n40C | -25.95 | ff_125C | 3.715 | 0.226 | race at fs_n40C (-25.95 ps, margin at least 0 ps), energy at ff_125C (3.715 pJ, at most 2.55 pJ for the lines) |
| freeze_buffer_3_long_footer_0p68_input_0p63_by_0p20_pullup_1p26 | fast_buffer_1_long_reset_0p42_by_0p35 | 16.90 | ff_125C | 11.14 | fs_n40C | 0.44 | ff_125C | 3.734 | 0.263 | energy at ff_125C (3.734 pJ, at most 2.55 pJ for the lines) |
| freeze_buffer_3_long_footer_0p76_input_0p63_by_0p20_pullup_1p26 | fast_buffer_1_long_reset_0p42_by_0p30 | 17.42 | ss_n40C | 24.65 | fs_n40C | -14.57 | ff_125C | 3.737 | 0.247 | race at fs_n40C (-14.57 ps, margin at least 0 ps), energy at ff_125C (3.737 pJ, at most 2.55 pJ for the lines) |
| freeze_buffer_3_long_footer_0p60_input_0p63_by_0p20_pullup_1p26 | fast_buffer_1_long_reset_0p42 | 29.32 | ss_n40C | 37.31 | fs_125C | -28.98 | ff_125C | 3.624 | 0.148 | lsb at ss_n40C (37.3 ps, 6 to 30 ps), lsb_typ at tt_27C (29.3 ps, 10 to 20 ps), race at fs_125C (-28.98 ps, margin at least 0 ps), energy at ff_125C (3.624 pJ, at most 2.55 pJ for the lines) |
| freeze_buffer_3_long_footer_0p76_input_0p63_by_0p20_pullup_1p26 | fast_buffer_1_long_reset_0p42_by_0p35 | 14.91 | ff_125C | 9.38 | fs_n40C | -1.56 | ff_125C | 3.759 | 0.298 | race at fs_n40C (-1.56 ps, margin at least 0 ps), energy at ff_125C (3.759 pJ, at most 2.55 pJ for the lines) |
| freeze_buffer_2_long_footer_0p50_pullup_1p26 | fast_buffer_1_long_reset_0p42_by_0p30 | 28.18 | ss_125C | 45.42 | ff_n40C | 43.01 | ff_125C | 3.273 | 0.23 | lsb at ss_125C (45.4 ps, 6 to 30 ps), lsb_typ at tt_27C (28.2 ps, 10 to 20 ps), energy at ff_125C (3.273 pJ, at most 2.55 pJ for the lines) |
| freeze_buffer_3_long_footer_0p42_input_0p63_by_0p20_pullup_1p26 | fast_buffer_1_long_reset_0p42_by_0p30 | 30.44 | ss_n40C | 40.45 | fs_n40C | 0.01 | ff_125C | 3.625 | 0.145 | lsb at ss_n40C (40.4 ps, 6 to 30 ps), lsb_typ at tt_27C (30.4 ps, 10 to 20 ps), energy at ff_125C (3.625 pJ, at most 2.55 pJ for the lines) |
| freeze_buffer_2_long_footer_0p60_pullup_1p26 | fast_buffer_1_long_reset_0p42 | 30.73 | ss_125C | 47.64 | ff_n40C | 13.06 | ff_125C | 3.233 | 0.209 | lsb at ss_125C (47.6 ps, 6 to 30 ps), lsb_typ at tt_27C (30.7 ps, 10 to 20 ps), energy at ff_125C (3.233 pJ, at most 2.55 pJ for the lines) |
| freeze_buffer_2_long_footer_0p50_pullup_1p26 | fast_buffer_1_long_reset_0p42_by_0p25 | 30.67 | ss_125C | 48.41 | ff_n40C | 32.82 | ff_125C | 3.251 | 0.216 | lsb at ss_125C (48.4 ps, 6 to 30 ps), lsb_typ at tt_27C (30.7 ps, 10 to 20 ps), energy at ff_125C (3.251 pJ, at most 2.55 pJ for the lines) |
| freeze_buffer_3_long_footer_0p42_input_0p63_by_0p20_pullup_1p26 | fast_buffer_1_long_reset_0p42_by_0p25 | 32.92 | ss_n40C | 43.11 | fs_n40C | -11.37 | ff_125C | 3.602 | 0.14 | lsb at ss_n40C (43.1 ps, 6 to 30 ps), lsb_typ at tt_27C (32.9 ps, 10 to 20 ps), race at fs_n40C (-11.37 ps, margin at least 0 ps), energy at ff_125C (3.602 pJ, at most 2.55 pJ for the lines) |
| freeze_buffer_3_long_footer_0p50_input_0p63_by_0p20_pullup_1p26 | fast_buffer_1_long_reset_0p42 | 33.47 | ss_n40C | 41.80 | ss_n40C | -23.63 | ff_125C | 3.593 | 0.13 | lsb at ss_n40C (41.8 ps, 6 to 30 ps), lsb_typ at tt_27C (33.5 ps, 10 to 20 ps), race at ss_n40C (-23.63 ps, margin at least 0 ps), energy at ff_125C (3.593 pJ, at most 2.55 pJ for the lines) |
| freeze_buffer_3_shared_footer_0p76_input_0p63_by_0p20_pullup_1p26 | fast_buffer_1 | 29.22 | sf_125C | 36.07 | ss_n40C | -110.72 | ff_125C | 3.115 | 0.271 | lsb at sf_125C (36.1 ps, 6 to 30 ps), lsb_typ at tt_27C (29.2 ps, 10 to 20 ps), race at ss_n40C (-110.72 ps, margin at least 0 ps), energy at ff_125C (3.115 pJ, at most 2.55 pJ for the lines) |
| freeze_buffer_3_long_shared_footer_0p76_input_0p63_by_0p20_pullup_1p26 | fast_buffer_1_long_reset_0p42_by_0p35 | 34.17 | ss_125C | 43.61 | fs_n40C | 23.72 | ff_125C | 3.447 | 0.133 | lsb at ss_125C (43.6 ps, 6 to 30 ps), lsb_typ at tt_27C (34.2 ps, 10 to 20 ps), energy at ff_125C (3.447 pJ, at most 2.55 pJ for the lines) |
| freeze_buffer_3_footer_0p42_input_0p63_by_0p20_pullup_1p26 | fast_buffer_1_long_reset_0p42_by_0p25 | 8.58 | sf_125C | 2.76 | fs_n40C | -18.88 | ff_125C | 3.518 | 0.529 | lsb at sf_125C (2.8 ps, 6 to 30 ps), lsb_typ at tt_27C (8.6 ps, 10 to 20 ps), race at fs_n40C (-18.88 ps, margin at least 0 ps), energy at ff_125C (3.518 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (0.529 LSB, at most 0.3 LSB) |
| freeze_buffer_3_shared_footer_0p76_input_0p63_by_0p20_pullup_1p26 | fast_buffer_1_long_reset_0p42_by_0p35 | 8.34 | sf_125C | 4.69 | fs_n40C | 15.11 | ff_125C | 3.363 | 0.53 | lsb at sf_125C (4.7 ps, 6 to 30 ps), lsb_typ at tt_27C (8.3 ps, 10 to 20 ps), energy at ff_125C (3.363 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (0.530 LSB, at most 0.3 LSB) |
| freeze_buffer_3_footer_0p42_input_0p63_by_0p20_pullup_1p26 | fast_buffer_1 | 24.46 | sf_n40C | 30.85 | ss_n40C | -121.80 | ff_125C | 3.314 | 0.325 | lsb at sf_n40C (30.9 ps, 6 to 30 ps), lsb_typ at tt_27C (24.5 ps, 10 to 20 ps), race at ss_n40C (-121.80 ps, margin at least 0 ps), energy at ff_125C (3.314 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (0.325 LSB, at most 0.3 LSB) |
| freeze_buffer_2_long_footer_0p50_pullup_1p26 | fast_buffer_1_long_reset_0p42 | 35.33 | ss_125C | 54.02 | ff_n40C | 17.00 | ff_125C | 3.212 | 0.184 | lsb at ss_125C (54.0 ps, 6 to 30 ps), lsb_typ at tt_27C (35.3 ps, 10 to 20 ps), energy at ff_125C (3.212 pJ, at most 2.55 pJ for the lines) |
| freeze_buffer_3_long_shared_footer_0p76_input_0p63_by_0p20_pullup_1p26 | fast_buffer_1_long_reset_0p42_by_0p30 | 36.68 | ss_125C | 46.65 | fs_n40C | 10.70 | ff_125C | 3.425 | 0.121 | lsb at ss_125C (46.6 ps, 6 to 30 ps), lsb_typ at tt_27C (36.7 ps, 10 to 20 ps), energy at ff_125C (3.425 pJ, at most 2.55 pJ for the lines) |
| freeze_buffer_2_long_footer_0p76_pullup_1p26 | fast_buffer_1 | 36.71 | ss_125C | 40.63 | ss_n40C | -75.49 | ff_125C | 3.101 | 0.252 | lsb at ss_125C (40.6 ps, 6 to 30 ps), lsb_typ at tt_27C (36.7 ps, 10 to 20 ps), race at ss_n40C (-75.49 ps, margin at least 0 ps), energy at ff_125C (3.101 pJ, at most 2.55 pJ for the lines) |
| freeze_buffer_3_long_footer_0p42_input_0p63_by_0p20_pullup_1p26 | fast_buffer_1_long_reset_0p42 | 37.58 | ss_n40C | 47.78 | fs_n40C | -18.00 | ff_125C | 3.563 | 0.118 | lsb at ss_n40C (47.8 ps, 6 to 30 ps), lsb_typ at tt_27C (37.6 ps, 10 to 20 ps), race at fs_n40C (-18.00 ps, margin at least 0 ps), energy at ff_125C (3.563 pJ, at most 2.55 pJ for the lines) |
| freeze_buffer_3_long_footer_0p76_input_0p63_by_0p20_pullup_1p26 | fast_buffer_1 | 35.79 | sf_125C | 42.66 | ss_n40C | -139.49 | ff_125C | 3.511 | 0.222 | lsb at sf_125C (42.7 ps, 6 to 30 ps), lsb_typ at tt_27C (35.8 ps, 10 to 20 ps), race at ss_n40C (-139.49 ps, margin at least 0 ps), energy at ff_125C (3.511 pJ, at most 2.55 pJ for the lines) |
| freeze_buffer_3_long_footer_0p68_input_0p63_by_0p20_pullup_1p26 | fast_buffer_1 | 37.78 | sf_125C | 44.68 | ss_n40C | -137.36 | ff_125C | 3.486 | 0.21 | lsb at sf_125C (44.7 ps, 6 to 30 ps), lsb_typ at tt_27C (37.8 ps, 10 to 20 ps), race at ss_n40C (-137.36 ps, margin at least 0 ps), energy at ff_125C (3.486 pJ, at most 2.55 pJ for the lines) |
| freeze_buffer_3_long_shared_footer_0p76_input_0p63_by_0p20_pullup_1p26 | fast_buffer_1_long_reset_0p42_by_0p25 | 39.17 | ss_125C | 49.64 | fs_n40C | -0.67 | ff_125C | 3.403 | 0.118 | lsb at ss_125C (49.6 ps, 6 to 30 ps), lsb_typ at tt_27C (39.2 ps, 10 to 20 ps), race at fs_n40C (-0.67 ps, margin at least 0 ps), energy at ff_125C (3.403 pJ, at most 2.55 pJ for the lines) |
| freeze_buffer_3_long_footer_0p60_input_0p63_by_0p20_pullup_1p26 | fast_buffer_1 | 40.55 | sf_125C | 47.39 | ss_n40C | -134.23 | ff_125C | 3.460 | 0.196 | lsb at sf_125C (47.4 ps, 6 to 30 ps), lsb_typ at tt_27C (40.5 ps, 10 to 20 ps), race at ss_n40C (-134.23 ps, margin at least 0 ps), energy at ff_125C (3.460 pJ, at most 2.55 pJ for the lines) |
| freeze_buffer_1 | fast_buffer_1_long_reset_0p42_by_0p35 | 28.66 | ss_125C | 62.48 | sf_n40C | -303.07 | ff_125C | 2.896 | 0.34 | lsb at ss_125C (62.5 ps, 6 to 30 ps), lsb_typ at tt_27C (28.7 ps, 10 to 20 ps), race at sf_n40C (-303.07 ps, margin at least 0 ps), energy at ff_125C (2.896 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (0.340 LSB, at most 0.3 LSB) |
| freeze_buffer_2_long_footer_0p60_pullup_1p26 | fast_buffer_1 | 41.95 | ss_125C | 48.34 | ss_n40C | -69.52 | ff_125C | 3.069 | 0.221 | lsb at ss_125C (48.3 ps, 6 to 30 ps), lsb_typ at tt_27C (41.9 ps, 10 to 20 ps), race at ss_n40C (-69.52 ps, margin at least 0 ps), energy at ff_125C (3.069 pJ, at most 2.55 pJ for the lines) |
| freeze_buffer_3_long_shared_footer_0p76_input_0p63_by_0p20_pullup_1p26 | fast_buffer_1_long_reset_0p42 | 43.83 | ss_125C | 55.25 | fs_n40C | -7.31 | ff_125C | 3.363 | 0.101 | lsb at ss_125C (55.2 ps, 6 to 30 ps), lsb_typ at tt_27C (43.8 ps, 10 to 20 ps), race at fs_n40C (-7.31 ps, margin at least 0 ps), energy at ff_125C (3.363 pJ, at most 2.55 pJ for the lines) |
| freeze_buffer_1 | fast_buffer_1_long_reset_0p42_by_0p30 | 31.17 | ss_125C | 65.52 | sf_n40C | -318.83 | ff_125C | 2.873 | 0.31 | lsb at ss_125C (65.5 ps, 6 to 30 ps), lsb_typ at tt_27C (31.2 ps, 10 to 20 ps), race at sf_n40C (-318.83 ps, margin at least 0 ps), energy at ff_125C (2.873 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (0.310 LSB, at most 0.3 LSB) |
| freeze_buffer_3_long_footer_0p50_input_0p63_by_0p20_pullup_1p26 | fast_buffer_1 | 44.69 | sf_125C | 51.18 | ss_n40C | -129.69 | ff_125C | 3.429 | 0.178 | lsb at sf_125C (51.2 ps, 6 to 30 ps), lsb_typ at tt_27C (44.7 ps, 10 to 20 ps), race at ss_n40C (-129.69 ps, margin at least 0 ps), energy at ff_125C (3.429 pJ, at most 2.55 pJ for the lines) |
| freeze_buffer_2_long_footer_0p50_pullup_1p26 | fast_buffer_1 | 46.55 | ss_125C | 54.72 | ss_n40C | -64.48 | ff_125C | 3.048 | 0.2 | lsb at ss_125C (54.7 ps, 6 to 30 ps), lsb_typ at tt_27C (46.6 ps, 10 to 20 ps), race at ss_n40C (-64.48 ps, margin at least 0 ps), energy at ff_125C (3.048 pJ, at most 2.55 pJ for the lines) |
| freeze_buffer_1 | fast_buffer_1_long_reset_0p42_by_0p25 | 33.65 | ss_125C | 68.51 | sf_n40C | -333.56 | ff_125C | 2.851 | 0.29 | lsb at ss_125C (68.5 ps, 6 to 30 ps), lsb_typ at tt_27C (33.7 ps, 10 to 20 ps), race at sf_n40C (-333.56 ps, margin at least 0 ps), energy at ff_125C (2.851 pJ, at most 2.55 pJ for the lines) |
| freeze_buffer_3_footer_0p42_input_0p63_by_0p20_pullup_1p26 | fast_buffer_1_long_reset_0p42_by_0p30 | 6.10 | sf_125C | -0.11 | fs_n40C | -7.51 | ff_125C | 3.540 | 0.711 | lsb at sf_125C (-0.1 ps, 6 to 30 ps), lsb_typ at tt_27C (6.1 ps, 10 to 20 ps), race at fs_n40C (-7.51 ps, margin at least 0 ps), energy at ff_125C (3.540 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (0.711 LSB, at most 0.3 LSB) |
| freeze_buffer_3_long_footer_0p42_input_0p63_by_0p20_pullup_1p26 | fast_buffer_1 | 48.80 | sf_125C | 54.51 | ss_n40C | -123.64 | ff_125C | 3.399 | 0.164 | lsb at sf_125C (54.5 ps, 6 to 30 ps), lsb_typ at tt_27C (48.8 ps, 10 to 20 ps), race at ss_n40C (-123.64 ps, margin at least 0 ps), energy at ff_125C (3.399 pJ, at most 2.55 pJ for the lines) |
| freeze_buffer_1 | fast_buffer_1_long_reset_0p42 | 38.31 | ss_125C | 74.12 | sf_n40C | -354.04 | ff_125C | 2.811 | 0.253 | lsb at ss_125C (74.1 ps, 6 to 30 ps), lsb_typ at tt_27C (38.3 ps, 10 to 20 ps), race at sf_n40C (-354.04 ps, margin at least 0 ps), energy at ff_125C (2.811 pJ, at most 2.55 pJ for the lines) |
| freeze_buffer_3_long_shared_footer_0p76_input_0p63_by_0p20_pullup_1p26 | fast_buffer_1 | 55.05 | sf_125C | 64.11 | ss_n40C | -111.30 | ff_125C | 3.199 | 0.145 | lsb at sf_125C (64.1 ps, 6 to 30 ps), lsb_typ at tt_27C (55.0 ps, 10 to 20 ps), race at ss_n40C (-111.30 ps, margin at least 0 ps), energy at ff_125C (3.199 pJ, at most 2.55 pJ for the lines) |
| freeze_buffer_3_footer_0p42_input_0p63_by_0p20_pullup_1p26 | fast_buffer_1_long_reset_0p42_by_0p35 | 3.58 | sf_125C | -2.96 | fs_n40C | 5.50 | ff_125C | 3.563 | 1.248 | lsb at sf_125C (-3.0 ps, 6 to 30 ps), lsb_typ at tt_27C (3.6 ps, 10 to 20 ps), energy at ff_125C (3.563 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (1.248 LSB, at most 0.3 LSB) |
| freeze_buffer_1 | fast_buffer_1 | 49.53 | ss_125C | 74.82 | sf_n40C | -438.08 | ff_125C | 2.647 | 0.237 | lsb at ss_125C (74.8 ps, 6 to 30 ps), lsb_typ at tt_27C (49.5 ps, 10 to 20 ps), race at sf_n40C (-438.08 ps, margin at least 0 ps), energy at ff_125C (2.647 pJ, at most 2.55 pJ for the lines) |
| freeze_buffer_2_long | fast_buffer_1_long_reset_0p42_by_0p35 | 14.82 | sf_125C | 3.42 | sf_n40C | -396.37 | ff_125C | 3.185 | not measured | lsb at sf_125C (3.4 ps, 6 to 30 ps), race at sf_n40C (-396.37 ps, margin at least 0 ps), energy at ff_125C (3.185 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long_footer_0p60_pullup_0p84 | fast_buffer_1_long | 15.43 | ff_125C | 5.41 | sf_n40C | -128.37 | ff_125C | 3.289 | not measured | lsb at ff_125C (5.4 ps, 6 to 30 ps), race at sf_n40C (-128.37 ps, margin at least 0 ps), energy at ff_125C (3.289 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_4_long_footer_0p76_input_0p63_by_0p225 | fast_buffer_1_long_reset_0p42_by_0p25 | 14.46 | ff_125C | 7.11 | sf_n40C | -594.78 | ff_125C | 3.945 | not measured | race at sf_n40C (-594.78 ps, margin at least 0 ps), energy at ff_125C (3.945 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long | fast_buffer_1_long_reset_0p42_by_0p25 | 14.42 | ff_125C | 2.45 | sf_n40C | -488.39 | ff_125C | 3.359 | not measured | lsb at ff_125C (2.5 ps, 6 to 30 ps), race at sf_n40C (-488.39 ps, margin at least 0 ps), energy at ff_125C (3.359 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long_footer_0p50 | fast_buffer_1_long_reset_0p42_by_0p25 | 15.63 | ss_125C | 30.34 | sf_n40C | -430.28 | ff_125C | 3.161 | not measured | lsb at ss_125C (30.3 ps, 6 to 30 ps), race at sf_n40C (-430.28 ps, margin at least 0 ps), energy at ff_125C (3.161 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p76_input_0p63_by_0p225 | fast_buffer_1_long_reset_0p42_by_0p25 | 14.33 | ff_125C | 8.60 | sf_n40C | -548.56 | ff_125C | 3.650 | not measured | race at sf_n40C (-548.56 ps, margin at least 0 ps), energy at ff_125C (3.650 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long_footer_0p76_by_0p30 | fast_buffer_1_long_reset_0p42_by_0p25 | 15.74 | ss_125C | 30.31 | sf_n40C | -431.49 | ff_125C | 3.390 | not measured | lsb at ss_125C (30.3 ps, 6 to 30 ps), race at sf_n40C (-431.49 ps, margin at least 0 ps), energy at ff_125C (3.390 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long_footer_0p60 | fast_buffer_1_long_reset_0p42 | 16.02 | ss_125C | 30.06 | sf_n40C | -453.47 | ff_125C | 3.144 | not measured | lsb at ss_125C (30.1 ps, 6 to 30 ps), race at sf_n40C (-453.47 ps, margin at least 0 ps), energy at ff_125C (3.144 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long_footer_0p60_pullup_0p84 | fast_buffer_1_long_reset_0p42_by_0p35 | 13.80 | ff_125C | 4.32 | ff_n40C | -9.35 | ff_125C | 3.276 | not measured | lsb at ff_125C (4.3 ps, 6 to 30 ps), race at ff_n40C (-9.35 ps, margin at least 0 ps), energy at ff_125C (3.276 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long_footer_0p60_pullup_0p84 | fast_buffer_1_long_reset_0p42_by_0p30 | 16.31 | ss_125C | 30.75 | ff_n40C | -21.14 | ff_125C | 3.253 | not measured | lsb at ss_125C (30.8 ps, 6 to 30 ps), race at ff_n40C (-21.14 ps, margin at least 0 ps), energy at ff_125C (3.253 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p76_input_0p63_by_0p20 | fast_buffer_1_long_reset_0p42 | 13.57 | ff_125C | 7.50 | sf_n40C | -564.62 | ff_125C | 3.585 | not measured | race at sf_n40C (-564.62 ps, margin at least 0 ps), energy at ff_125C (3.585 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long | fast_buffer_1_long | 16.45 | ss_125C | 33.89 | sf_n40C | -530.76 | ff_125C | 3.198 | not measured | lsb at ss_125C (33.9 ps, 6 to 30 ps), race at sf_n40C (-530.76 ps, margin at least 0 ps), energy at ff_125C (3.198 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p76_input_0p63_by_0p20_pullup_1p26 | fast_buffer_1_long | 16.54 | ff_125C | 10.48 | ss_n40C | -112.56 | ff_125C | 3.773 | not measured | race at ss_n40C (-112.56 ps, margin at least 0 ps), energy at ff_125C (3.773 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long_footer_0p76_by_0p30 | fast_buffer_1_long_reset_0p42_by_0p30 | 13.26 | sf_n40C | 4.45 | sf_n40C | -416.75 | ff_125C | 3.412 | not measured | lsb at sf_n40C (4.5 ps, 6 to 30 ps), race at sf_n40C (-416.75 ps, margin at least 0 ps), energy at ff_125C (3.412 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long_footer_0p68 | fast_buffer_1_long_reset_0p42 | 13.17 | ff_125C | 4.01 | sf_n40C | -455.20 | ff_125C | 3.160 | not measured | lsb at ff_125C (4.0 ps, 6 to 30 ps), race at sf_n40C (-455.20 ps, margin at least 0 ps), energy at ff_125C (3.160 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long_footer_0p50 | fast_buffer_1_long_reset_0p42_by_0p30 | 13.14 | sf_125C | 2.92 | sf_n40C | -415.55 | ff_125C | 3.184 | not measured | lsb at sf_125C (2.9 ps, 6 to 30 ps), race at sf_n40C (-415.55 ps, margin at least 0 ps), energy at ff_125C (3.184 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p76_by_0p225 | fast_buffer_1_long_reset_0p42 | 13.07 | ff_125C | 3.02 | sf_n40C | -514.58 | ff_125C | 3.572 | not measured | lsb at ff_125C (3.0 ps, 6 to 30 ps), race at sf_n40C (-514.58 ps, margin at least 0 ps), energy at ff_125C (3.572 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p76_by_0p30 | fast_buffer_1_long_reset_0p42 | 17.06 | ss_n40C | 29.45 | sf_n40C | -514.16 | ff_125C | 3.705 | not measured | race at sf_n40C (-514.16 ps, margin at least 0 ps), energy at ff_125C (3.705 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long | fast_buffer_1_long_reset_0p42_by_0p30 | 17.33 | ss_125C | 35.00 | sf_n40C | -412.13 | ff_125C | 3.162 | not measured | lsb at ss_125C (35.0 ps, 6 to 30 ps), race at sf_n40C (-412.13 ps, margin at least 0 ps), energy at ff_125C (3.162 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long_footer_0p76_pullup_1p26 | fast_buffer_1_long | 17.46 | ss_n40C | 30.41 | sf_n40C | -63.25 | ff_125C | 3.363 | not measured | lsb at ss_n40C (30.4 ps, 6 to 30 ps), race at sf_n40C (-63.25 ps, margin at least 0 ps), energy at ff_125C (3.363 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p76_input_0p50_by_0p18 | fast_buffer_1_long_reset_0p42 | 12.48 | ff_125C | 3.99 | sf_n40C | -534.60 | ff_125C | 3.499 | not measured | lsb at ff_125C (4.0 ps, 6 to 30 ps), race at sf_n40C (-534.60 ps, margin at least 0 ps), energy at ff_125C (3.499 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p76_by_0p30 | fast_buffer_1_long_reset_0p42_by_0p25 | 12.40 | ff_125C | 2.98 | sf_n40C | -493.68 | ff_125C | 3.744 | not measured | lsb at ff_125C (3.0 ps, 6 to 30 ps), race at sf_n40C (-493.68 ps, margin at least 0 ps), energy at ff_125C (3.744 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long_footer_0p76_by_0p30 | fast_buffer_1_long | 12.38 | sf_n40C | 3.47 | sf_n40C | -535.38 | ff_125C | 3.448 | not measured | lsb at sf_n40C (3.5 ps, 6 to 30 ps), race at sf_n40C (-535.38 ps, margin at least 0 ps), energy at ff_125C (3.448 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long_footer_0p50 | fast_buffer_1_long | 12.26 | sf_125C | 1.98 | sf_n40C | -534.17 | ff_125C | 3.219 | not measured | lsb at sf_125C (2.0 ps, 6 to 30 ps), race at sf_n40C (-534.17 ps, margin at least 0 ps), energy at ff_125C (3.219 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_4_long_footer_0p76_input_0p63_by_0p225 | fast_buffer_1_long_reset_0p42_by_0p30 | 11.98 | ff_125C | 4.80 | sf_n40C | -580.05 | ff_125C | 3.967 | not measured | lsb at ff_125C (4.8 ps, 6 to 30 ps), race at sf_n40C (-580.05 ps, margin at least 0 ps), energy at ff_125C (3.967 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long | fast_buffer_1_long_reset_0p42_by_0p30 | 11.93 | sf_125C | -0.16 | sf_n40C | -473.66 | ff_125C | 3.381 | not measured | lsb at sf_125C (-0.2 ps, 6 to 30 ps), race at sf_n40C (-473.66 ps, margin at least 0 ps), energy at ff_125C (3.381 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p76_input_0p63_by_0p225 | fast_buffer_1_long_reset_0p42_by_0p30 | 11.85 | ff_125C | 6.29 | sf_n40C | -533.83 | ff_125C | 3.672 | not measured | race at sf_n40C (-533.83 ps, margin at least 0 ps), energy at ff_125C (3.672 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p68_input_0p63_by_0p20_pullup_1p26 | fast_buffer_1_long | 18.53 | ss_n40C | 25.41 | ss_n40C | -110.44 | ff_125C | 3.747 | not measured | race at ss_n40C (-110.44 ps, margin at least 0 ps), energy at ff_125C (3.747 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long_footer_0p60 | fast_buffer_1_long_reset_0p42_by_0p25 | 11.36 | ff_125C | 1.88 | sf_n40C | -432.99 | ff_125C | 3.184 | not measured | lsb at ff_125C (1.9 ps, 6 to 30 ps), race at sf_n40C (-432.99 ps, margin at least 0 ps), energy at ff_125C (3.184 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long_footer_0p60_pullup_0p84 | fast_buffer_1_long_reset_0p42_by_0p25 | 18.79 | ss_125C | 33.74 | ff_n40C | -31.34 | ff_125C | 3.231 | not measured | lsb at ss_125C (33.7 ps, 6 to 30 ps), race at ff_n40C (-31.34 ps, margin at least 0 ps), energy at ff_125C (3.231 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long_footer_0p76 | fast_buffer_1_long_reset_0p42 | 11.19 | ff_125C | 2.20 | sf_n40C | -456.42 | ff_125C | 3.177 | not measured | lsb at ff_125C (2.2 ps, 6 to 30 ps), race at sf_n40C (-456.42 ps, margin at least 0 ps), energy at ff_125C (3.177 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_4_long_footer_0p76_input_0p63_by_0p225 | fast_buffer_1_long | 11.10 | ff_125C | 3.56 | sf_n40C | -698.67 | ff_125C | 4.003 | not measured | lsb at ff_125C (3.6 ps, 6 to 30 ps), race at sf_n40C (-698.67 ps, margin at least 0 ps), energy at ff_125C (4.003 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_shared_footer_0p76_input_0p63_by_0p20_pullup_1p26 | fast_buffer_1_matched | 11.06 | ff_n40C | 7.02 | ss_n40C | -120.34 | ff_125C | 3.723 | not measured | race at ss_n40C (-120.34 ps, margin at least 0 ps), energy at ff_125C (3.723 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long | fast_buffer_1_long | 11.05 | ff_125C | -1.10 | sf_n40C | -592.28 | ff_125C | 3.417 | not measured | lsb at ff_125C (-1.1 ps, 6 to 30 ps), race at sf_n40C (-592.28 ps, margin at least 0 ps), energy at ff_125C (3.417 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2 | fast_buffer_1 | 11.01 | ff_n40C | 7.02 | sf_n40C | -500.78 | ff_125C | 2.852 | not measured | race at sf_n40C (-500.78 ps, margin at least 0 ps), energy at ff_125C (2.852 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p76_input_0p63_by_0p225 | fast_buffer_1_long_reset_0p42 | 18.99 | ss_n40C | 24.80 | sf_n40C | -569.05 | ff_125C | 3.610 | not measured | race at sf_n40C (-569.05 ps, margin at least 0 ps), energy at ff_125C (3.610 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p76_input_0p63_by_0p225 | fast_buffer_1_long | 10.97 | ff_125C | 5.05 | sf_n40C | -652.46 | ff_125C | 3.708 | not measured | lsb at ff_125C (5.0 ps, 6 to 30 ps), race at sf_n40C (-652.46 ps, margin at least 0 ps), energy at ff_125C (3.708 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long | fast_buffer_1_long_reset_0p42 | 19.08 | ss_n40C | 34.47 | sf_n40C | -508.87 | ff_125C | 3.320 | not measured | lsb at ss_n40C (34.5 ps, 6 to 30 ps), race at sf_n40C (-508.87 ps, margin at least 0 ps), energy at ff_125C (3.320 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_4_long_footer_0p76_input_0p63_by_0p225 | fast_buffer_1_long_reset_0p42 | 19.12 | ss_n40C | 26.62 | sf_n40C | -615.26 | ff_125C | 3.906 | not measured | race at sf_n40C (-615.26 ps, margin at least 0 ps), energy at ff_125C (3.906 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long_footer_0p76_by_0p30 | fast_buffer_1_long_reset_0p42_by_0p35 | 10.75 | sf_n40C | 1.78 | sf_n40C | -400.99 | ff_125C | 3.435 | not measured | lsb at sf_n40C (1.8 ps, 6 to 30 ps), race at sf_n40C (-400.99 ps, margin at least 0 ps), energy at ff_125C (3.435 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long_footer_0p50 | fast_buffer_1_long_reset_0p42_by_0p35 | 10.63 | sf_125C | 0.07 | sf_n40C | -399.79 | ff_125C | 3.206 | not measured | lsb at sf_125C (0.1 ps, 6 to 30 ps), race at sf_n40C (-399.79 ps, margin at least 0 ps), energy at ff_125C (3.206 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long | fast_buffer_1_long_reset_0p42_by_0p25 | 19.81 | ss_125C | 37.99 | sf_n40C | -426.86 | ff_125C | 3.140 | not measured | lsb at ss_125C (38.0 ps, 6 to 30 ps), race at sf_n40C (-426.86 ps, margin at least 0 ps), energy at ff_125C (3.140 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_shared_footer_0p76_input_0p63_by_0p20_pullup_1p26 | fast_buffer_1_long | 9.97 | ff_125C | 5.83 | sf_n40C | -87.47 | ff_125C | 3.376 | not measured | lsb at ff_125C (5.8 ps, 6 to 30 ps), lsb_typ at tt_27C (10.0 ps, 10 to 20 ps), race at sf_n40C (-87.47 ps, margin at least 0 ps), energy at ff_125C (3.376 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p76_by_0p30 | fast_buffer_1_long_reset_0p42_by_0p30 | 9.91 | ff_125C | 0.68 | sf_n40C | -478.95 | ff_125C | 3.767 | not measured | lsb at ff_125C (0.7 ps, 6 to 30 ps), lsb_typ at tt_27C (9.9 ps, 10 to 20 ps), race at sf_n40C (-478.95 ps, margin at least 0 ps), energy at ff_125C (3.767 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p76 | fast_buffer_1 | 20.13 | ss_n40C | 13.87 | sf_n40C | -599.50 | ff_125C | 3.275 | not measured | lsb_typ at tt_27C (20.1 ps, 10 to 20 ps), race at sf_n40C (-599.50 ps, margin at least 0 ps), energy at ff_125C (3.275 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long_footer_0p50 | fast_buffer_1_long_reset_0p42 | 20.29 | ss_125C | 35.95 | sf_n40C | -450.76 | ff_125C | 3.122 | not measured | lsb at ss_125C (35.9 ps, 6 to 30 ps), lsb_typ at tt_27C (20.3 ps, 10 to 20 ps), race at sf_n40C (-450.76 ps, margin at least 0 ps), energy at ff_125C (3.122 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long_footer_0p76_by_0p30 | fast_buffer_1_long_reset_0p42 | 20.40 | ss_125C | 35.92 | sf_n40C | -451.97 | ff_125C | 3.351 | not measured | lsb at ss_125C (35.9 ps, 6 to 30 ps), lsb_typ at tt_27C (20.4 ps, 10 to 20 ps), race at sf_n40C (-451.97 ps, margin at least 0 ps), energy at ff_125C (3.351 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_4_long_footer_0p76_input_0p63_by_0p225 | fast_buffer_1_long_reset_0p42_by_0p35 | 9.47 | ff_125C | 2.46 | sf_n40C | -564.29 | ff_125C | 3.990 | not measured | lsb at ff_125C (2.5 ps, 6 to 30 ps), lsb_typ at tt_27C (9.5 ps, 10 to 20 ps), race at sf_n40C (-564.29 ps, margin at least 0 ps), energy at ff_125C (3.990 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long | fast_buffer_1_long_reset_0p42_by_0p35 | 9.42 | sf_125C | -3.01 | sf_n40C | -457.90 | ff_125C | 3.404 | not measured | lsb at sf_125C (-3.0 ps, 6 to 30 ps), lsb_typ at tt_27C (9.4 ps, 10 to 20 ps), race at sf_n40C (-457.90 ps, margin at least 0 ps), energy at ff_125C (3.404 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p76_input_0p63_by_0p225 | fast_buffer_1_long_reset_0p42_by_0p35 | 9.34 | ff_125C | 3.95 | sf_n40C | -518.07 | ff_125C | 3.694 | not measured | lsb at ff_125C (4.0 ps, 6 to 30 ps), lsb_typ at tt_27C (9.3 ps, 10 to 20 ps), race at sf_n40C (-518.07 ps, margin at least 0 ps), energy at ff_125C (3.694 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p76_by_0p30 | fast_buffer_1_long | 9.03 | ff_125C | -0.56 | sf_n40C | -597.58 | ff_125C | 3.802 | not measured | lsb at ff_125C (-0.6 ps, 6 to 30 ps), lsb_typ at tt_27C (9.0 ps, 10 to 20 ps), race at sf_n40C (-597.58 ps, margin at least 0 ps), energy at ff_125C (3.802 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p76_input_0p63_by_0p20 | fast_buffer_1_long_reset_0p42_by_0p25 | 8.91 | ff_125C | 2.92 | sf_n40C | -544.14 | ff_125C | 3.624 | not measured | lsb at ff_125C (2.9 ps, 6 to 30 ps), lsb_typ at tt_27C (8.9 ps, 10 to 20 ps), race at sf_n40C (-544.14 ps, margin at least 0 ps), energy at ff_125C (3.624 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p76 | fast_buffer_1_long_reset_0p42 | 8.91 | ff_125C | -1.58 | sf_n40C | -515.46 | ff_125C | 3.439 | not measured | lsb at ff_125C (-1.6 ps, 6 to 30 ps), lsb_typ at tt_27C (8.9 ps, 10 to 20 ps), race at sf_n40C (-515.46 ps, margin at least 0 ps), energy at ff_125C (3.439 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long_footer_0p60 | fast_buffer_1_long_reset_0p42_by_0p30 | 8.87 | sf_125C | -0.90 | sf_n40C | -418.26 | ff_125C | 3.206 | not measured | lsb at sf_125C (-0.9 ps, 6 to 30 ps), lsb_typ at tt_27C (8.9 ps, 10 to 20 ps), race at sf_n40C (-418.26 ps, margin at least 0 ps), energy at ff_125C (3.206 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p60_input_0p63_by_0p20_pullup_1p26 | fast_buffer_1_long | 21.30 | ss_n40C | 28.57 | ss_n40C | -107.30 | ff_125C | 3.722 | not measured | lsb_typ at tt_27C (21.3 ps, 10 to 20 ps), race at ss_n40C (-107.30 ps, margin at least 0 ps), energy at ff_125C (3.722 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long_footer_0p68 | fast_buffer_1_long_reset_0p42_by_0p25 | 8.52 | sf_125C | -0.79 | sf_n40C | -434.72 | ff_125C | 3.200 | not measured | lsb at sf_125C (-0.8 ps, 6 to 30 ps), lsb_typ at tt_27C (8.5 ps, 10 to 20 ps), race at sf_n40C (-434.72 ps, margin at least 0 ps), energy at ff_125C (3.200 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p76_by_0p225 | fast_buffer_1_long_reset_0p42_by_0p25 | 8.41 | ff_125C | -1.55 | sf_n40C | -494.10 | ff_125C | 3.611 | not measured | lsb at ff_125C (-1.6 ps, 6 to 30 ps), lsb_typ at tt_27C (8.4 ps, 10 to 20 ps), race at sf_n40C (-494.10 ps, margin at least 0 ps), energy at ff_125C (3.611 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long_footer_0p60 | fast_buffer_1_long | 7.99 | sf_125C | -1.84 | sf_n40C | -536.88 | ff_125C | 3.242 | not measured | lsb at sf_125C (-1.8 ps, 6 to 30 ps), lsb_typ at tt_27C (8.0 ps, 10 to 20 ps), race at sf_n40C (-536.88 ps, margin at least 0 ps), energy at ff_125C (3.242 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p76_input_0p50_by_0p18 | fast_buffer_1_long_reset_0p42_by_0p25 | 7.82 | ff_125C | -0.59 | sf_n40C | -514.11 | ff_125C | 3.539 | not measured | lsb at ff_125C (-0.6 ps, 6 to 30 ps), lsb_typ at tt_27C (7.8 ps, 10 to 20 ps), race at sf_n40C (-514.11 ps, margin at least 0 ps), energy at ff_125C (3.539 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_footer_0p50 | fast_buffer_1 | 7.61 | sf_n40C | 4.75 | sf_n40C | -503.64 | ff_125C | 2.873 | not measured | lsb at sf_n40C (4.8 ps, 6 to 30 ps), lsb_typ at tt_27C (7.6 ps, 10 to 20 ps), race at sf_n40C (-503.64 ps, margin at least 0 ps), energy at ff_125C (2.873 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long_footer_0p76 | fast_buffer_1 | 22.41 | ss_125C | 23.64 | sf_n40C | -540.45 | ff_125C | 3.013 | not measured | lsb_typ at tt_27C (22.4 ps, 10 to 20 ps), race at sf_n40C (-540.45 ps, margin at least 0 ps), energy at ff_125C (3.013 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3 | fast_buffer_1 | 7.53 | ff_125C | 3.84 | sf_n40C | -560.59 | ff_125C | 3.071 | not measured | lsb at ff_125C (3.8 ps, 6 to 30 ps), lsb_typ at tt_27C (7.5 ps, 10 to 20 ps), race at sf_n40C (-560.59 ps, margin at least 0 ps), energy at ff_125C (3.071 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p76_by_0p30 | fast_buffer_1_long_reset_0p42_by_0p35 | 7.40 | sf_125C | -2.16 | sf_n40C | -463.19 | ff_125C | 3.789 | not measured | lsb at sf_125C (-2.2 ps, 6 to 30 ps), lsb_typ at tt_27C (7.4 ps, 10 to 20 ps), race at sf_n40C (-463.19 ps, margin at least 0 ps), energy at ff_125C (3.789 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long_footer_0p60_pullup_1p26 | fast_buffer_1_long | 22.70 | ss_125C | 37.93 | sf_n40C | -59.28 | ff_125C | 3.331 | not measured | lsb at ss_125C (37.9 ps, 6 to 30 ps), lsb_typ at tt_27C (22.7 ps, 10 to 20 ps), race at sf_n40C (-59.28 ps, margin at least 0 ps), energy at ff_125C (3.331 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long_footer_0p60_pullup_0p84 | fast_buffer_1_long_reset_0p42 | 23.45 | ss_125C | 39.36 | ff_n40C | -47.16 | ff_125C | 3.192 | not measured | lsb at ss_125C (39.4 ps, 6 to 30 ps), lsb_typ at tt_27C (23.4 ps, 10 to 20 ps), race at ff_n40C (-47.16 ps, margin at least 0 ps), energy at ff_125C (3.192 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long_footer_0p76 | fast_buffer_1_long_reset_0p42_by_0p25 | 6.53 | sf_125C | -2.76 | sf_n40C | -435.93 | ff_125C | 3.216 | not measured | lsb at sf_125C (-2.8 ps, 6 to 30 ps), lsb_typ at tt_27C (6.5 ps, 10 to 20 ps), race at sf_n40C (-435.93 ps, margin at least 0 ps), energy at ff_125C (3.216 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p76_input_0p63_by_0p20 | fast_buffer_1_long_reset_0p42_by_0p30 | 6.43 | ff_125C | 0.62 | sf_n40C | -529.41 | ff_125C | 3.646 | not measured | lsb at ff_125C (0.6 ps, 6 to 30 ps), lsb_typ at tt_27C (6.4 ps, 10 to 20 ps), race at sf_n40C (-529.41 ps, margin at least 0 ps), energy at ff_125C (3.646 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long_footer_0p60 | fast_buffer_1_long_reset_0p42_by_0p35 | 6.36 | sf_125C | -3.75 | sf_n40C | -402.50 | ff_125C | 3.228 | not measured | lsb at sf_125C (-3.8 ps, 6 to 30 ps), lsb_typ at tt_27C (6.4 ps, 10 to 20 ps), race at sf_n40C (-402.50 ps, margin at least 0 ps), energy at ff_125C (3.228 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p76_input_0p50_by_0p18 | fast_buffer_1 | 23.70 | sf_125C | 27.80 | sf_n40C | -618.63 | ff_125C | 3.335 | not measured | lsb_typ at tt_27C (23.7 ps, 10 to 20 ps), race at sf_n40C (-618.63 ps, margin at least 0 ps), energy at ff_125C (3.335 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long_footer_0p68 | fast_buffer_1_long_reset_0p42_by_0p30 | 6.03 | sf_125C | -3.66 | sf_n40C | -419.99 | ff_125C | 3.222 | not measured | lsb at sf_125C (-3.7 ps, 6 to 30 ps), lsb_typ at tt_27C (6.0 ps, 10 to 20 ps), race at sf_n40C (-419.99 ps, margin at least 0 ps), energy at ff_125C (3.222 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p76_by_0p225 | fast_buffer_1_long_reset_0p42_by_0p30 | 5.92 | sf_125C | -4.29 | sf_n40C | -479.37 | ff_125C | 3.634 | not measured | lsb at sf_125C (-4.3 ps, 6 to 30 ps), lsb_typ at tt_27C (5.9 ps, 10 to 20 ps), race at sf_n40C (-479.37 ps, margin at least 0 ps), energy at ff_125C (3.634 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p76_by_0p225 | fast_buffer_1 | 24.29 | tt_27C | 24.29 | sf_n40C | -598.62 | ff_125C | 3.408 | not measured | lsb_typ at tt_27C (24.3 ps, 10 to 20 ps), race at sf_n40C (-598.62 ps, margin at least 0 ps), energy at ff_125C (3.408 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long_footer_0p68 | fast_buffer_1 | 24.40 | ss_125C | 26.54 | sf_n40C | -539.24 | ff_125C | 2.996 | not measured | lsb_typ at tt_27C (24.4 ps, 10 to 20 ps), race at sf_n40C (-539.24 ps, margin at least 0 ps), energy at ff_125C (2.996 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p76_input_0p63_by_0p20 | fast_buffer_1_long | 5.55 | ff_125C | -0.63 | sf_n40C | -648.04 | ff_125C | 3.682 | not measured | lsb at ff_125C (-0.6 ps, 6 to 30 ps), lsb_typ at tt_27C (5.5 ps, 10 to 20 ps), race at sf_n40C (-648.04 ps, margin at least 0 ps), energy at ff_125C (3.682 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_1 | fast_buffer_1_matched | 5.55 | sf_n40C | -9.00 | sf_n40C | -448.24 | ff_125C | 3.171 | not measured | lsb at sf_n40C (-9.0 ps, 6 to 30 ps), lsb_typ at tt_27C (5.5 ps, 10 to 20 ps), race at sf_n40C (-448.24 ps, margin at least 0 ps), energy at ff_125C (3.171 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long | fast_buffer_1_long_reset_0p42 | 24.47 | ss_125C | 43.60 | sf_n40C | -447.34 | ff_125C | 3.101 | not measured | lsb at ss_125C (43.6 ps, 6 to 30 ps), lsb_typ at tt_27C (24.5 ps, 10 to 20 ps), race at sf_n40C (-447.34 ps, margin at least 0 ps), energy at ff_125C (3.101 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_footer_0p76 | fast_buffer_2_long | 24.58 | ss_n40C | 50.94 | sf_n40C | -493.30 | ff_125C | 4.016 | not measured | lsb at ss_n40C (50.9 ps, 6 to 30 ps), lsb_typ at tt_27C (24.6 ps, 10 to 20 ps), race at sf_n40C (-493.30 ps, margin at least 0 ps), energy at ff_125C (4.016 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p76_input_0p50_by_0p18 | fast_buffer_1_long_reset_0p42_by_0p30 | 5.34 | ff_125C | -2.89 | sf_n40C | -499.38 | ff_125C | 3.561 | not measured | lsb at ff_125C (-2.9 ps, 6 to 30 ps), lsb_typ at tt_27C (5.3 ps, 10 to 20 ps), race at sf_n40C (-499.38 ps, margin at least 0 ps), energy at ff_125C (3.561 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_footer_0p42_input_0p63_by_0p20_pullup_1p26 | fast_buffer_1_long | 5.21 | sf_125C | -1.04 | sf_n40C | -97.07 | ff_125C | 3.576 | not measured | lsb at sf_125C (-1.0 ps, 6 to 30 ps), lsb_typ at tt_27C (5.2 ps, 10 to 20 ps), race at sf_n40C (-97.07 ps, margin at least 0 ps), energy at ff_125C (3.576 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p76_input_0p63_by_0p20 | fast_buffer_1 | 24.79 | sf_125C | 30.63 | sf_n40C | -648.66 | ff_125C | 3.421 | not measured | lsb at sf_125C (30.6 ps, 6 to 30 ps), lsb_typ at tt_27C (24.8 ps, 10 to 20 ps), race at sf_n40C (-648.66 ps, margin at least 0 ps), energy at ff_125C (3.421 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long_footer_0p68 | fast_buffer_1_long | 5.15 | sf_125C | -4.59 | sf_n40C | -538.61 | ff_125C | 3.258 | not measured | lsb at sf_125C (-4.6 ps, 6 to 30 ps), lsb_typ at tt_27C (5.1 ps, 10 to 20 ps), race at sf_n40C (-538.61 ps, margin at least 0 ps), energy at ff_125C (3.258 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p76_by_0p225 | fast_buffer_1_long | 5.04 | sf_125C | -5.22 | sf_n40C | -598.00 | ff_125C | 3.669 | not measured | lsb at sf_125C (-5.2 ps, 6 to 30 ps), lsb_typ at tt_27C (5.0 ps, 10 to 20 ps), race at sf_n40C (-598.00 ps, margin at least 0 ps), energy at ff_125C (3.669 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p42_input_0p63_by_0p20_pullup_1p26 | fast_buffer_1_matched | 4.81 | sf_125C | -1.38 | ss_n40C | -132.69 | ff_125C | 3.923 | not measured | lsb at sf_125C (-1.4 ps, 6 to 30 ps), lsb_typ at tt_27C (4.8 ps, 10 to 20 ps), race at ss_n40C (-132.69 ps, margin at least 0 ps), energy at ff_125C (3.923 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p50_input_0p63_by_0p20_pullup_1p26 | fast_buffer_1_long | 25.44 | ss_n40C | 33.06 | ss_n40C | -102.76 | ff_125C | 3.690 | not measured | lsb at ss_n40C (33.1 ps, 6 to 30 ps), lsb_typ at tt_27C (25.4 ps, 10 to 20 ps), race at ss_n40C (-102.76 ps, margin at least 0 ps), energy at ff_125C (3.690 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p76_input_0p50_by_0p18 | fast_buffer_1_long | 4.46 | ff_125C | -4.13 | sf_n40C | -618.01 | ff_125C | 3.597 | not measured | lsb at ff_125C (-4.1 ps, 6 to 30 ps), lsb_typ at tt_27C (4.5 ps, 10 to 20 ps), race at sf_n40C (-618.01 ps, margin at least 0 ps), energy at ff_125C (3.597 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p76 | fast_buffer_1_long_reset_0p42_by_0p25 | 4.25 | sf_125C | -6.46 | sf_n40C | -494.98 | ff_125C | 3.479 | not measured | lsb at sf_125C (-6.5 ps, 6 to 30 ps), lsb_typ at tt_27C (4.3 ps, 10 to 20 ps), race at sf_n40C (-494.98 ps, margin at least 0 ps), energy at ff_125C (3.479 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_footer_0p60 | fast_buffer_1 | 4.09 | ff_n40C | 2.00 | sf_n40C | -505.82 | ff_125C | 2.896 | not measured | lsb at ff_n40C (2.0 ps, 6 to 30 ps), lsb_typ at tt_27C (4.1 ps, 10 to 20 ps), race at sf_n40C (-505.82 ps, margin at least 0 ps), energy at ff_125C (2.896 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long_footer_0p76 | fast_buffer_1_long_reset_0p42_by_0p30 | 4.05 | sf_125C | -5.63 | sf_n40C | -421.20 | ff_125C | 3.238 | not measured | lsb at sf_125C (-5.6 ps, 6 to 30 ps), lsb_typ at tt_27C (4.0 ps, 10 to 20 ps), race at sf_n40C (-421.20 ps, margin at least 0 ps), energy at ff_125C (3.238 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p76_input_0p63_by_0p20 | fast_buffer_1_long_reset_0p42_by_0p35 | 3.92 | ff_125C | -1.72 | sf_n40C | -513.65 | ff_125C | 3.669 | not measured | lsb at ff_125C (-1.7 ps, 6 to 30 ps), lsb_typ at tt_27C (3.9 ps, 10 to 20 ps), race at sf_n40C (-513.65 ps, margin at least 0 ps), energy at ff_125C (3.669 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_footer_0p68 | fast_buffer_2_long | 26.20 | ss_n40C | 52.77 | sf_n40C | -492.36 | ff_125C | 4.000 | not measured | lsb at ss_n40C (52.8 ps, 6 to 30 ps), lsb_typ at tt_27C (26.2 ps, 10 to 20 ps), race at sf_n40C (-492.36 ps, margin at least 0 ps), energy at ff_125C (4.000 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long_footer_0p68 | fast_buffer_1_long_reset_0p42_by_0p35 | 3.52 | sf_125C | -6.51 | sf_n40C | -404.23 | ff_125C | 3.245 | not measured | lsb at sf_125C (-6.5 ps, 6 to 30 ps), lsb_typ at tt_27C (3.5 ps, 10 to 20 ps), race at sf_n40C (-404.23 ps, margin at least 0 ps), energy at ff_125C (3.245 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p76_by_0p225 | fast_buffer_1_long_reset_0p42_by_0p35 | 3.41 | sf_125C | -7.14 | sf_n40C | -463.61 | ff_125C | 3.656 | not measured | lsb at sf_125C (-7.1 ps, 6 to 30 ps), lsb_typ at tt_27C (3.4 ps, 10 to 20 ps), race at sf_n40C (-463.61 ps, margin at least 0 ps), energy at ff_125C (3.656 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long_footer_0p76 | fast_buffer_1_long | 3.16 | sf_125C | -6.56 | sf_n40C | -539.83 | ff_125C | 3.274 | not measured | lsb at sf_125C (-6.6 ps, 6 to 30 ps), lsb_typ at tt_27C (3.2 ps, 10 to 20 ps), race at sf_n40C (-539.83 ps, margin at least 0 ps), energy at ff_125C (3.274 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p76_input_0p50_by_0p18 | fast_buffer_1_long_reset_0p42_by_0p35 | 2.83 | ff_125C | -5.23 | sf_n40C | -483.62 | ff_125C | 3.584 | not measured | lsb at ff_125C (-5.2 ps, 6 to 30 ps), lsb_typ at tt_27C (2.8 ps, 10 to 20 ps), race at sf_n40C (-483.62 ps, margin at least 0 ps), energy at ff_125C (3.584 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long_footer_0p60 | fast_buffer_1 | 27.24 | ss_125C | 30.76 | sf_n40C | -537.51 | ff_125C | 2.980 | not measured | lsb at ss_125C (30.8 ps, 6 to 30 ps), lsb_typ at tt_27C (27.2 ps, 10 to 20 ps), race at sf_n40C (-537.51 ps, margin at least 0 ps), energy at ff_125C (2.980 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long_footer_0p50_pullup_1p26 | fast_buffer_1_long | 27.30 | ss_125C | 44.31 | sf_n40C | -55.82 | ff_125C | 3.309 | not measured | lsb at ss_125C (44.3 ps, 6 to 30 ps), lsb_typ at tt_27C (27.3 ps, 10 to 20 ps), race at sf_n40C (-55.82 ps, margin at least 0 ps), energy at ff_125C (3.309 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long_footer_0p50_pullup_1p26 | fast_buffer_1_matched | 2.56 | sf_125C | -8.57 | ss_n40C | -73.52 | ff_125C | 3.571 | not measured | lsb at sf_125C (-8.6 ps, 6 to 30 ps), lsb_typ at tt_27C (2.6 ps, 10 to 20 ps), race at ss_n40C (-73.52 ps, margin at least 0 ps), energy at ff_125C (3.571 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p76 | fast_buffer_1_long_reset_0p42_by_0p30 | 1.77 | sf_125C | -9.33 | sf_n40C | -480.25 | ff_125C | 3.501 | not measured | lsb at sf_125C (-9.3 ps, 6 to 30 ps), lsb_typ at tt_27C (1.8 ps, 10 to 20 ps), race at sf_n40C (-480.25 ps, margin at least 0 ps), energy at ff_125C (3.501 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_footer_0p68 | fast_buffer_1 | 1.76 | sf_n40C | 0.28 | sf_n40C | -507.12 | ff_125C | 2.912 | not measured | lsb at sf_n40C (0.3 ps, 6 to 30 ps), lsb_typ at tt_27C (1.8 ps, 10 to 20 ps), race at sf_n40C (-507.12 ps, margin at least 0 ps), energy at ff_125C (2.912 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p76_by_0p30 | fast_buffer_1 | 28.28 | sf_125C | 29.23 | sf_n40C | -598.20 | ff_125C | 3.541 | not measured | lsb_typ at tt_27C (28.3 ps, 10 to 20 ps), race at sf_n40C (-598.20 ps, margin at least 0 ps), energy at ff_125C (3.541 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long_footer_0p76 | fast_buffer_1_long_reset_0p42_by_0p35 | 1.53 | sf_125C | -8.48 | sf_n40C | -405.44 | ff_125C | 3.261 | not measured | lsb at sf_125C (-8.5 ps, 6 to 30 ps), lsb_typ at tt_27C (1.5 ps, 10 to 20 ps), race at sf_n40C (-405.44 ps, margin at least 0 ps), energy at ff_125C (3.261 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_footer_0p60 | fast_buffer_2_long | 28.53 | ss_n40C | 55.50 | sf_n40C | -491.06 | ff_125C | 3.984 | not measured | lsb at ss_n40C (55.5 ps, 6 to 30 ps), lsb_typ at tt_27C (28.5 ps, 10 to 20 ps), race at sf_n40C (-491.06 ps, margin at least 0 ps), energy at ff_125C (3.984 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p76 | fast_buffer_1_long | 0.89 | sf_125C | -10.26 | sf_n40C | -598.88 | ff_125C | 3.537 | not measured | lsb at sf_125C (-10.3 ps, 6 to 30 ps), lsb_typ at tt_27C (0.9 ps, 10 to 20 ps), race at sf_n40C (-598.88 ps, margin at least 0 ps), energy at ff_125C (3.537 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p50_input_0p63_by_0p20_pullup_1p26 | fast_buffer_1_matched | 0.70 | sf_125C | -4.71 | ss_n40C | -138.73 | ff_125C | 3.953 | not measured | lsb at sf_125C (-4.7 ps, 6 to 30 ps), lsb_typ at tt_27C (0.7 ps, 10 to 20 ps), race at ss_n40C (-138.73 ps, margin at least 0 ps), energy at ff_125C (3.953 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p42_input_0p63_by_0p20_pullup_1p26 | fast_buffer_1_long | 29.56 | ss_n40C | 39.04 | ss_n40C | -96.72 | ff_125C | 3.660 | not measured | lsb at ss_n40C (39.0 ps, 6 to 30 ps), lsb_typ at tt_27C (29.6 ps, 10 to 20 ps), race at ss_n40C (-96.72 ps, margin at least 0 ps), energy at ff_125C (3.660 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_footer_0p76 | fast_buffer_1 | 0.14 | sf_n40C | -0.97 | sf_n40C | -508.06 | ff_125C | 2.928 | not measured | lsb at sf_n40C (-1.0 ps, 6 to 30 ps), lsb_typ at tt_27C (0.1 ps, 10 to 20 ps), race at sf_n40C (-508.06 ps, margin at least 0 ps), energy at ff_125C (2.928 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2 | fast_buffer_1_long_reset_0p42 | -0.21 | sf_125C | -10.79 | sf_n40C | -416.74 | ff_125C | 3.016 | not measured | lsb at sf_125C (-10.8 ps, 6 to 30 ps), lsb_typ at tt_27C (-0.2 ps, 10 to 20 ps), race at sf_n40C (-416.74 ps, margin at least 0 ps), energy at ff_125C (3.016 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p76_input_0p63_by_0p225 | fast_buffer_1 | 30.22 | sf_125C | 37.37 | sf_n40C | -653.08 | ff_125C | 3.446 | not measured | lsb at sf_125C (37.4 ps, 6 to 30 ps), lsb_typ at tt_27C (30.2 ps, 10 to 20 ps), race at sf_n40C (-653.08 ps, margin at least 0 ps), energy at ff_125C (3.446 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_1 | fast_buffer_1_long | 30.29 | ss_125C | 64.41 | sf_n40C | -437.45 | ff_125C | 2.909 | not measured | lsb at ss_125C (64.4 ps, 6 to 30 ps), lsb_typ at tt_27C (30.3 ps, 10 to 20 ps), race at sf_n40C (-437.45 ps, margin at least 0 ps), energy at ff_125C (2.909 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long | fast_buffer_1 | 30.30 | ss_125C | 33.74 | sf_n40C | -592.91 | ff_125C | 3.156 | not measured | lsb at ss_125C (33.7 ps, 6 to 30 ps), lsb_typ at tt_27C (30.3 ps, 10 to 20 ps), race at sf_n40C (-592.91 ps, margin at least 0 ps), energy at ff_125C (3.156 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_4_long_footer_0p76_input_0p63_by_0p225 | fast_buffer_1 | 30.35 | sf_n40C | 38.91 | sf_n40C | -699.30 | ff_125C | 3.742 | not measured | lsb at sf_n40C (38.9 ps, 6 to 30 ps), lsb_typ at tt_27C (30.3 ps, 10 to 20 ps), race at sf_n40C (-699.30 ps, margin at least 0 ps), energy at ff_125C (3.742 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p76 | fast_buffer_1_long_reset_0p42_by_0p35 | -0.74 | sf_125C | -12.18 | sf_n40C | -464.49 | ff_125C | 3.523 | not measured | lsb at sf_125C (-12.2 ps, 6 to 30 ps), lsb_typ at tt_27C (-0.7 ps, 10 to 20 ps), race at sf_n40C (-464.49 ps, margin at least 0 ps), energy at ff_125C (3.523 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_footer_0p76 | fast_buffer_3_long | 31.38 | ss_n40C | 58.97 | sf_n40C | -488.43 | ff_125C | 5.094 | not measured | lsb at ss_n40C (59.0 ps, 6 to 30 ps), lsb_typ at tt_27C (31.4 ps, 10 to 20 ps), race at sf_n40C (-488.43 ps, margin at least 0 ps), energy at ff_125C (5.094 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long_footer_0p50 | fast_buffer_1 | 31.51 | ss_125C | 36.65 | sf_n40C | -534.80 | ff_125C | 2.958 | not measured | lsb at ss_125C (36.6 ps, 6 to 30 ps), lsb_typ at tt_27C (31.5 ps, 10 to 20 ps), race at sf_n40C (-534.80 ps, margin at least 0 ps), energy at ff_125C (2.958 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long_footer_0p76_by_0p30 | fast_buffer_1 | 31.63 | ss_125C | 36.62 | sf_n40C | -536.00 | ff_125C | 3.186 | not measured | lsb at ss_125C (36.6 ps, 6 to 30 ps), lsb_typ at tt_27C (31.6 ps, 10 to 20 ps), race at sf_n40C (-536.00 ps, margin at least 0 ps), energy at ff_125C (3.186 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3 | fast_buffer_2_long | 31.97 | ss_n40C | 62.61 | sf_n40C | -545.83 | ff_125C | 4.159 | not measured | lsb at ss_n40C (62.6 ps, 6 to 30 ps), lsb_typ at tt_27C (32.0 ps, 10 to 20 ps), race at sf_n40C (-545.83 ps, margin at least 0 ps), energy at ff_125C (4.159 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long_footer_0p60_pullup_1p26 | fast_buffer_1_matched | -2.04 | sf_125C | -12.74 | ss_n40C | -78.56 | ff_125C | 3.593 | not measured | lsb at sf_125C (-12.7 ps, 6 to 30 ps), lsb_typ at tt_27C (-2.0 ps, 10 to 20 ps), race at ss_n40C (-78.56 ps, margin at least 0 ps), energy at ff_125C (3.593 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_footer_0p50 | fast_buffer_2_long | 32.05 | ss_n40C | 59.43 | sf_n40C | -488.88 | ff_125C | 3.962 | not measured | lsb at ss_n40C (59.4 ps, 6 to 30 ps), lsb_typ at tt_27C (32.0 ps, 10 to 20 ps), race at sf_n40C (-488.88 ps, margin at least 0 ps), energy at ff_125C (3.962 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_footer_0p68 | fast_buffer_3_long | 33.00 | ss_n40C | 60.80 | sf_n40C | -487.48 | ff_125C | 5.078 | not measured | lsb at ss_n40C (60.8 ps, 6 to 30 ps), lsb_typ at tt_27C (33.0 ps, 10 to 20 ps), race at sf_n40C (-487.48 ps, margin at least 0 ps), energy at ff_125C (5.078 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p60_input_0p63_by_0p20_pullup_1p26 | fast_buffer_1_matched | -3.44 | sf_125C | -8.49 | ss_n40C | -143.27 | ff_125C | 3.984 | not measured | lsb at sf_125C (-8.5 ps, 6 to 30 ps), lsb_typ at tt_27C (-3.4 ps, 10 to 20 ps), race at ss_n40C (-143.27 ps, margin at least 0 ps), energy at ff_125C (3.984 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_footer_0p50 | fast_buffer_1_long_reset_0p42 | -3.62 | sf_125C | -13.54 | sf_n40C | -419.60 | ff_125C | 3.037 | not measured | lsb at sf_125C (-13.5 ps, 6 to 30 ps), lsb_typ at tt_27C (-3.6 ps, 10 to 20 ps), race at sf_n40C (-419.60 ps, margin at least 0 ps), energy at ff_125C (3.037 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3 | fast_buffer_1_long_reset_0p42 | -3.70 | sf_125C | -15.37 | sf_n40C | -476.56 | ff_125C | 3.235 | not measured | lsb at sf_125C (-15.4 ps, 6 to 30 ps), lsb_typ at tt_27C (-3.7 ps, 10 to 20 ps), race at sf_n40C (-476.56 ps, margin at least 0 ps), energy at ff_125C (3.235 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long_footer_0p60_pullup_0p84 | fast_buffer_1 | 34.67 | ss_125C | 40.06 | ss_n40C | -132.72 | ff_125C | 3.028 | not measured | lsb at ss_125C (40.1 ps, 6 to 30 ps), lsb_typ at tt_27C (34.7 ps, 10 to 20 ps), race at ss_n40C (-132.72 ps, margin at least 0 ps), energy at ff_125C (3.028 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2 | fast_buffer_1_long_reset_0p42_by_0p25 | -4.87 | sf_125C | -16.32 | sf_n40C | -396.26 | ff_125C | 3.056 | not measured | lsb at sf_125C (-16.3 ps, 6 to 30 ps), lsb_typ at tt_27C (-4.9 ps, 10 to 20 ps), race at sf_n40C (-396.26 ps, margin at least 0 ps), energy at ff_125C (3.056 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_footer_0p60 | fast_buffer_3_long | 35.33 | ss_n40C | 63.53 | sf_n40C | -486.18 | ff_125C | 5.062 | not measured | lsb at ss_n40C (63.5 ps, 6 to 30 ps), lsb_typ at tt_27C (35.3 ps, 10 to 20 ps), race at sf_n40C (-486.18 ps, margin at least 0 ps), energy at ff_125C (5.062 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2 | fast_buffer_2_long | 35.45 | ss_n40C | 64.66 | sf_n40C | -486.02 | ff_125C | 3.940 | not measured | lsb at ss_n40C (64.7 ps, 6 to 30 ps), lsb_typ at tt_27C (35.5 ps, 10 to 20 ps), race at sf_n40C (-486.02 ps, margin at least 0 ps), energy at ff_125C (3.940 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long | fast_buffer_1 | 35.69 | ss_125C | 44.30 | sf_n40C | -531.38 | ff_125C | 2.937 | not measured | lsb at ss_125C (44.3 ps, 6 to 30 ps), lsb_typ at tt_27C (35.7 ps, 10 to 20 ps), race at sf_n40C (-531.38 ps, margin at least 0 ps), energy at ff_125C (2.937 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_shared_footer_0p76_input_0p63_by_0p20_pullup_1p26 | fast_buffer_1_long | 35.80 | ss_125C | 45.54 | ss_n40C | -84.38 | ff_125C | 3.461 | not measured | lsb at ss_125C (45.5 ps, 6 to 30 ps), lsb_typ at tt_27C (35.8 ps, 10 to 20 ps), race at ss_n40C (-84.38 ps, margin at least 0 ps), energy at ff_125C (3.461 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p68_input_0p63_by_0p20_pullup_1p26 | fast_buffer_1_matched | -6.21 | sf_125C | -11.21 | ss_n40C | -146.40 | ff_125C | 4.009 | not measured | lsb at sf_125C (-11.2 ps, 6 to 30 ps), lsb_typ at tt_27C (-6.2 ps, 10 to 20 ps), race at ss_n40C (-146.40 ps, margin at least 0 ps), energy at ff_125C (4.009 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_footer_0p60 | fast_buffer_1_long_reset_0p42 | -7.13 | sf_125C | -16.71 | sf_n40C | -421.78 | ff_125C | 3.060 | not measured | lsb at sf_125C (-16.7 ps, 6 to 30 ps), lsb_typ at tt_27C (-7.1 ps, 10 to 20 ps), race at sf_n40C (-421.78 ps, margin at least 0 ps), energy at ff_125C (3.060 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long_footer_0p76_pullup_1p26 | fast_buffer_1_matched | -7.28 | sf_125C | -17.93 | ss_n40C | -84.53 | ff_125C | 3.625 | not measured | lsb at sf_125C (-17.9 ps, 6 to 30 ps), lsb_typ at tt_27C (-7.3 ps, 10 to 20 ps), race at ss_n40C (-84.53 ps, margin at least 0 ps), energy at ff_125C (3.625 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2 | fast_buffer_1_long_reset_0p42_by_0p30 | -7.36 | sf_125C | -19.19 | sf_n40C | -381.53 | ff_125C | 3.078 | not measured | lsb at sf_125C (-19.2 ps, 6 to 30 ps), lsb_typ at tt_27C (-7.4 ps, 10 to 20 ps), race at sf_n40C (-381.53 ps, margin at least 0 ps), energy at ff_125C (3.078 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p76_input_0p63_by_0p20_pullup_1p26 | fast_buffer_1_matched | -8.20 | sf_125C | -13.22 | ss_n40C | -148.53 | ff_125C | 4.035 | not measured | lsb at sf_125C (-13.2 ps, 6 to 30 ps), lsb_typ at tt_27C (-8.2 ps, 10 to 20 ps), race at ss_n40C (-148.53 ps, margin at least 0 ps), energy at ff_125C (4.035 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2 | fast_buffer_1_long | -8.24 | sf_125C | -20.12 | sf_n40C | -500.15 | ff_125C | 3.114 | not measured | lsb at sf_125C (-20.1 ps, 6 to 30 ps), lsb_typ at tt_27C (-8.2 ps, 10 to 20 ps), race at sf_n40C (-500.15 ps, margin at least 0 ps), energy at ff_125C (3.114 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_footer_0p50 | fast_buffer_1_long_reset_0p42_by_0p25 | -8.28 | sf_125C | -19.08 | sf_n40C | -399.12 | ff_125C | 3.077 | not measured | lsb at sf_125C (-19.1 ps, 6 to 30 ps), lsb_typ at tt_27C (-8.3 ps, 10 to 20 ps), race at sf_n40C (-399.12 ps, margin at least 0 ps), energy at ff_125C (3.077 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long | fast_buffer_1_matched | -8.29 | sf_125C | -21.08 | sf_n40C | -541.54 | ff_125C | 3.460 | not measured | lsb at sf_125C (-21.1 ps, 6 to 30 ps), lsb_typ at tt_27C (-8.3 ps, 10 to 20 ps), race at sf_n40C (-541.54 ps, margin at least 0 ps), energy at ff_125C (3.460 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3 | fast_buffer_1_long_reset_0p42_by_0p25 | -8.36 | sf_125C | -20.91 | sf_n40C | -456.08 | ff_125C | 3.275 | not measured | lsb at sf_125C (-20.9 ps, 6 to 30 ps), lsb_typ at tt_27C (-8.4 ps, 10 to 20 ps), race at sf_n40C (-456.08 ps, margin at least 0 ps), energy at ff_125C (3.275 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_1_long | fast_buffer_1_matched | 38.43 | ss_125C | 72.95 | sf_n40C | -472.68 | ff_125C | 3.256 | not measured | lsb at ss_125C (72.9 ps, 6 to 30 ps), lsb_typ at tt_27C (38.4 ps, 10 to 20 ps), race at sf_n40C (-472.68 ps, margin at least 0 ps), energy at ff_125C (3.256 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3 | fast_buffer_3_long | 38.77 | ss_n40C | 70.64 | sf_n40C | -540.96 | ff_125C | 5.237 | not measured | lsb at ss_n40C (70.6 ps, 6 to 30 ps), lsb_typ at tt_27C (38.8 ps, 10 to 20 ps), race at sf_n40C (-540.96 ps, margin at least 0 ps), energy at ff_125C (5.237 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_footer_0p50 | fast_buffer_3_long | 38.85 | ss_n40C | 67.46 | sf_n40C | -484.00 | ff_125C | 5.039 | not measured | lsb at ss_n40C (67.5 ps, 6 to 30 ps), lsb_typ at tt_27C (38.8 ps, 10 to 20 ps), race at sf_n40C (-484.00 ps, margin at least 0 ps), energy at ff_125C (5.039 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long_footer_0p60_pullup_0p84 | fast_buffer_1_matched | -9.32 | sf_125C | -20.01 | ss_n40C | -141.76 | ff_125C | 3.551 | not measured | lsb at sf_125C (-20.0 ps, 6 to 30 ps), lsb_typ at tt_27C (-9.3 ps, 10 to 20 ps), race at ss_n40C (-141.76 ps, margin at least 0 ps), energy at ff_125C (3.551 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_footer_0p68 | fast_buffer_1_long_reset_0p42 | -9.46 | sf_125C | -18.97 | sf_n40C | -423.08 | ff_125C | 3.076 | not measured | lsb at sf_125C (-19.0 ps, 6 to 30 ps), lsb_typ at tt_27C (-9.5 ps, 10 to 20 ps), race at sf_n40C (-423.08 ps, margin at least 0 ps), energy at ff_125C (3.076 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2 | fast_buffer_1_long_reset_0p42_by_0p35 | -9.87 | sf_125C | -22.04 | sf_n40C | -365.77 | ff_125C | 3.100 | not measured | lsb at sf_125C (-22.0 ps, 6 to 30 ps), lsb_typ at tt_27C (-9.9 ps, 10 to 20 ps), race at sf_n40C (-365.77 ps, margin at least 0 ps), energy at ff_125C (3.100 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_footer_0p50 | fast_buffer_1_long_reset_0p42_by_0p30 | -10.76 | sf_125C | -21.95 | sf_n40C | -384.39 | ff_125C | 3.099 | not measured | lsb at sf_125C (-22.0 ps, 6 to 30 ps), lsb_typ at tt_27C (-10.8 ps, 10 to 20 ps), race at sf_n40C (-384.39 ps, margin at least 0 ps), energy at ff_125C (3.099 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3 | fast_buffer_1_long_reset_0p42_by_0p30 | -10.84 | sf_125C | -23.78 | sf_n40C | -441.34 | ff_125C | 3.297 | not measured | lsb at sf_125C (-23.8 ps, 6 to 30 ps), lsb_typ at tt_27C (-10.8 ps, 10 to 20 ps), race at sf_n40C (-441.34 ps, margin at least 0 ps), energy at ff_125C (3.297 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_footer_0p76 | fast_buffer_1_long_reset_0p42 | -11.08 | sf_125C | -20.57 | sf_n40C | -424.03 | ff_125C | 3.092 | not measured | lsb at sf_125C (-20.6 ps, 6 to 30 ps), lsb_typ at tt_27C (-11.1 ps, 10 to 20 ps), race at sf_n40C (-424.03 ps, margin at least 0 ps), energy at ff_125C (3.092 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_footer_0p50 | fast_buffer_1_long | -11.64 | sf_125C | -22.88 | sf_n40C | -503.01 | ff_125C | 3.135 | not measured | lsb at sf_125C (-22.9 ps, 6 to 30 ps), lsb_typ at tt_27C (-11.6 ps, 10 to 20 ps), race at sf_n40C (-503.01 ps, margin at least 0 ps), energy at ff_125C (3.135 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3 | fast_buffer_1_long | -11.72 | sf_125C | -24.71 | sf_n40C | -559.97 | ff_125C | 3.333 | not measured | lsb at sf_125C (-24.7 ps, 6 to 30 ps), lsb_typ at tt_27C (-11.7 ps, 10 to 20 ps), race at sf_n40C (-559.97 ps, margin at least 0 ps), energy at ff_125C (3.333 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_footer_0p60 | fast_buffer_1_long_reset_0p42_by_0p25 | -11.79 | sf_125C | -22.25 | sf_n40C | -401.30 | ff_125C | 3.099 | not measured | lsb at sf_125C (-22.3 ps, 6 to 30 ps), lsb_typ at tt_27C (-11.8 ps, 10 to 20 ps), race at sf_n40C (-401.30 ps, margin at least 0 ps), energy at ff_125C (3.099 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2 | fast_buffer_3_long | 42.25 | ss_n40C | 72.69 | sf_n40C | -481.14 | ff_125C | 5.018 | not measured | lsb at ss_n40C (72.7 ps, 6 to 30 ps), lsb_typ at tt_27C (42.3 ps, 10 to 20 ps), race at sf_n40C (-481.14 ps, margin at least 0 ps), energy at ff_125C (5.018 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long_footer_0p76_by_0p30 | fast_buffer_1_matched | -12.36 | sf_n40C | -22.15 | sf_n40C | -546.17 | ff_125C | 3.710 | not measured | lsb at sf_n40C (-22.1 ps, 6 to 30 ps), lsb_typ at tt_27C (-12.4 ps, 10 to 20 ps), race at sf_n40C (-546.17 ps, margin at least 0 ps), energy at ff_125C (3.710 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long_footer_0p50 | fast_buffer_1_matched | -12.48 | sf_125C | -24.43 | sf_n40C | -544.96 | ff_125C | 3.482 | not measured | lsb at sf_125C (-24.4 ps, 6 to 30 ps), lsb_typ at tt_27C (-12.5 ps, 10 to 20 ps), race at sf_n40C (-544.96 ps, margin at least 0 ps), energy at ff_125C (3.482 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_footer_0p76 | fast_buffer_2 | 42.67 | ss_n40C | 57.15 | sf_n40C | -495.89 | ff_125C | 3.508 | not measured | lsb at ss_n40C (57.1 ps, 6 to 30 ps), lsb_typ at tt_27C (42.7 ps, 10 to 20 ps), race at sf_n40C (-495.89 ps, margin at least 0 ps), energy at ff_125C (3.508 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_footer_0p50 | fast_buffer_1_long_reset_0p42_by_0p35 | -13.27 | sf_125C | -24.80 | sf_n40C | -368.63 | ff_125C | 3.122 | not measured | lsb at sf_125C (-24.8 ps, 6 to 30 ps), lsb_typ at tt_27C (-13.3 ps, 10 to 20 ps), race at sf_n40C (-368.63 ps, margin at least 0 ps), energy at ff_125C (3.122 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3 | fast_buffer_1_long_reset_0p42_by_0p35 | -13.35 | sf_125C | -26.63 | sf_n40C | -425.58 | ff_125C | 3.319 | not measured | lsb at sf_125C (-26.6 ps, 6 to 30 ps), lsb_typ at tt_27C (-13.4 ps, 10 to 20 ps), race at sf_n40C (-425.58 ps, margin at least 0 ps), energy at ff_125C (3.319 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_4_long_footer_0p76_input_0p63_by_0p225 | fast_buffer_1_matched | -13.64 | ss_125C | -20.58 | sf_n40C | -709.46 | ff_125C | 4.265 | not measured | lsb at ss_125C (-20.6 ps, 6 to 30 ps), lsb_typ at tt_27C (-13.6 ps, 10 to 20 ps), race at sf_n40C (-709.46 ps, margin at least 0 ps), energy at ff_125C (4.265 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long | fast_buffer_1_matched | -13.69 | sf_125C | -27.51 | sf_n40C | -603.07 | ff_125C | 3.679 | not measured | lsb at sf_125C (-27.5 ps, 6 to 30 ps), lsb_typ at tt_27C (-13.7 ps, 10 to 20 ps), race at sf_n40C (-603.07 ps, margin at least 0 ps), energy at ff_125C (3.679 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p76_input_0p63_by_0p225 | fast_buffer_1_matched | -13.77 | sf_125C | -18.52 | sf_n40C | -663.25 | ff_125C | 3.970 | not measured | lsb at sf_125C (-18.5 ps, 6 to 30 ps), lsb_typ at tt_27C (-13.8 ps, 10 to 20 ps), race at sf_n40C (-663.25 ps, margin at least 0 ps), energy at ff_125C (3.970 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_footer_0p68 | fast_buffer_1_long_reset_0p42_by_0p25 | -14.12 | sf_125C | -24.50 | sf_n40C | -402.60 | ff_125C | 3.116 | not measured | lsb at sf_125C (-24.5 ps, 6 to 30 ps), lsb_typ at tt_27C (-14.1 ps, 10 to 20 ps), race at sf_n40C (-402.60 ps, margin at least 0 ps), energy at ff_125C (3.116 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_footer_0p60 | fast_buffer_1_long_reset_0p42_by_0p30 | -14.28 | sf_125C | -25.12 | sf_n40C | -386.57 | ff_125C | 3.121 | not measured | lsb at sf_125C (-25.1 ps, 6 to 30 ps), lsb_typ at tt_27C (-14.3 ps, 10 to 20 ps), race at sf_n40C (-386.57 ps, margin at least 0 ps), energy at ff_125C (3.121 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_footer_0p68 | fast_buffer_2 | 44.29 | ss_n40C | 58.98 | sf_n40C | -494.94 | ff_125C | 3.491 | not measured | lsb at ss_n40C (59.0 ps, 6 to 30 ps), lsb_typ at tt_27C (44.3 ps, 10 to 20 ps), race at sf_n40C (-494.94 ps, margin at least 0 ps), energy at ff_125C (3.491 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p76 | fast_buffer_2_long | 44.58 | ss_n40C | 64.77 | sf_n40C | -584.74 | ff_125C | 4.363 | not measured | lsb at ss_n40C (64.8 ps, 6 to 30 ps), lsb_typ at tt_27C (44.6 ps, 10 to 20 ps), race at sf_n40C (-584.74 ps, margin at least 0 ps), energy at ff_125C (4.363 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_shared_footer_0p76_input_0p63_by_0p20_pullup_1p26 | fast_buffer_1_matched | -14.77 | sf_125C | -19.81 | ss_n40C | -119.76 | ff_125C | 3.638 | not measured | lsb at sf_125C (-19.8 ps, 6 to 30 ps), lsb_typ at tt_27C (-14.8 ps, 10 to 20 ps), race at ss_n40C (-119.76 ps, margin at least 0 ps), energy at ff_125C (3.638 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_footer_0p60 | fast_buffer_1_long | -15.16 | sf_125C | -26.05 | sf_n40C | -505.19 | ff_125C | 3.157 | not measured | lsb at sf_125C (-26.1 ps, 6 to 30 ps), lsb_typ at tt_27C (-15.2 ps, 10 to 20 ps), race at sf_n40C (-505.19 ps, margin at least 0 ps), energy at ff_125C (3.157 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p76_by_0p30 | fast_buffer_1_matched | -15.71 | sf_125C | -26.66 | sf_n40C | -608.36 | ff_125C | 4.065 | not measured | lsb at sf_125C (-26.7 ps, 6 to 30 ps), lsb_typ at tt_27C (-15.7 ps, 10 to 20 ps), race at sf_n40C (-608.36 ps, margin at least 0 ps), energy at ff_125C (4.065 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_footer_0p76 | fast_buffer_1_long_reset_0p42_by_0p25 | -15.74 | sf_125C | -26.11 | sf_n40C | -403.55 | ff_125C | 3.132 | not measured | lsb at sf_125C (-26.1 ps, 6 to 30 ps), lsb_typ at tt_27C (-15.7 ps, 10 to 20 ps), race at sf_n40C (-403.55 ps, margin at least 0 ps), energy at ff_125C (3.132 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_footer_0p68 | fast_buffer_1_long_reset_0p42_by_0p30 | -16.61 | sf_125C | -27.37 | sf_n40C | -387.87 | ff_125C | 3.138 | not measured | lsb at sf_125C (-27.4 ps, 6 to 30 ps), lsb_typ at tt_27C (-16.6 ps, 10 to 20 ps), race at sf_n40C (-387.87 ps, margin at least 0 ps), energy at ff_125C (3.138 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_footer_0p60 | fast_buffer_2 | 46.62 | ss_n40C | 61.71 | sf_n40C | -493.64 | ff_125C | 3.475 | not measured | lsb at ss_n40C (61.7 ps, 6 to 30 ps), lsb_typ at tt_27C (46.6 ps, 10 to 20 ps), race at sf_n40C (-493.64 ps, margin at least 0 ps), energy at ff_125C (3.475 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long_footer_0p60 | fast_buffer_1_matched | -16.75 | sf_125C | -28.25 | sf_n40C | -547.67 | ff_125C | 3.504 | not measured | lsb at sf_125C (-28.3 ps, 6 to 30 ps), lsb_typ at tt_27C (-16.8 ps, 10 to 20 ps), race at sf_n40C (-547.67 ps, margin at least 0 ps), energy at ff_125C (3.504 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_footer_0p60 | fast_buffer_1_long_reset_0p42_by_0p35 | -16.79 | sf_125C | -27.97 | sf_n40C | -370.81 | ff_125C | 3.144 | not measured | lsb at sf_125C (-28.0 ps, 6 to 30 ps), lsb_typ at tt_27C (-16.8 ps, 10 to 20 ps), race at sf_n40C (-370.81 ps, margin at least 0 ps), energy at ff_125C (3.144 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long_footer_0p76 | fast_buffer_2_long | 46.85 | ss_n40C | 65.41 | sf_n40C | -525.69 | ff_125C | 4.101 | not measured | lsb at ss_n40C (65.4 ps, 6 to 30 ps), lsb_typ at tt_27C (46.9 ps, 10 to 20 ps), race at sf_n40C (-525.69 ps, margin at least 0 ps), energy at ff_125C (4.101 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_footer_0p68 | fast_buffer_1_long | -17.49 | sf_125C | -28.31 | sf_n40C | -506.49 | ff_125C | 3.174 | not measured | lsb at sf_125C (-28.3 ps, 6 to 30 ps), lsb_typ at tt_27C (-17.5 ps, 10 to 20 ps), race at sf_n40C (-506.49 ps, margin at least 0 ps), energy at ff_125C (3.174 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p76_input_0p50_by_0p18 | fast_buffer_2_long | 48.15 | ss_n40C | 65.88 | sf_n40C | -603.87 | ff_125C | 4.423 | not measured | lsb at ss_n40C (65.9 ps, 6 to 30 ps), lsb_typ at tt_27C (48.1 ps, 10 to 20 ps), race at sf_n40C (-603.87 ps, margin at least 0 ps), energy at ff_125C (4.423 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_footer_0p76 | fast_buffer_1_long_reset_0p42_by_0p30 | -18.23 | sf_125C | -28.98 | sf_n40C | -388.81 | ff_125C | 3.154 | not measured | lsb at sf_125C (-29.0 ps, 6 to 30 ps), lsb_typ at tt_27C (-18.2 ps, 10 to 20 ps), race at sf_n40C (-388.81 ps, margin at least 0 ps), energy at ff_125C (3.154 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p76_by_0p225 | fast_buffer_2_long | 48.73 | ss_n40C | 68.52 | sf_n40C | -583.86 | ff_125C | 4.496 | not measured | lsb at ss_n40C (68.5 ps, 6 to 30 ps), lsb_typ at tt_27C (48.7 ps, 10 to 20 ps), race at sf_n40C (-583.86 ps, margin at least 0 ps), energy at ff_125C (4.496 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long_footer_0p68 | fast_buffer_2_long | 48.84 | ss_n40C | 67.60 | sf_n40C | -524.48 | ff_125C | 4.084 | not measured | lsb at ss_n40C (67.6 ps, 6 to 30 ps), lsb_typ at tt_27C (48.8 ps, 10 to 20 ps), race at sf_n40C (-524.48 ps, margin at least 0 ps), energy at ff_125C (4.084 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_footer_0p42_input_0p63_by_0p20_pullup_1p26 | fast_buffer_2_long | 48.90 | ss_n40C | 75.58 | ss_125C | -96.68 | ff_125C | 4.402 | not measured | lsb at ss_n40C (75.6 ps, 6 to 30 ps), lsb_typ at tt_27C (48.9 ps, 10 to 20 ps), race at ss_125C (-96.68 ps, margin at least 0 ps), energy at ff_125C (4.402 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_footer_0p76 | fast_buffer_1_long | -19.11 | sf_125C | -29.91 | sf_n40C | -507.44 | ff_125C | 3.190 | not measured | lsb at sf_125C (-29.9 ps, 6 to 30 ps), lsb_typ at tt_27C (-19.1 ps, 10 to 20 ps), race at sf_n40C (-507.44 ps, margin at least 0 ps), energy at ff_125C (3.190 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_footer_0p68 | fast_buffer_1_long_reset_0p42_by_0p35 | -19.12 | sf_125C | -30.22 | sf_n40C | -372.11 | ff_125C | 3.160 | not measured | lsb at sf_125C (-30.2 ps, 6 to 30 ps), lsb_typ at tt_27C (-19.1 ps, 10 to 20 ps), race at sf_n40C (-372.11 ps, margin at least 0 ps), energy at ff_125C (3.160 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p76_input_0p63_by_0p20 | fast_buffer_1_matched | -19.19 | sf_125C | -25.26 | sf_n40C | -658.83 | ff_125C | 3.944 | not measured | lsb at sf_125C (-25.3 ps, 6 to 30 ps), lsb_typ at tt_27C (-19.2 ps, 10 to 20 ps), race at sf_n40C (-658.83 ps, margin at least 0 ps), energy at ff_125C (3.944 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p76_input_0p63_by_0p20 | fast_buffer_2_long | 49.24 | ss_n40C | 62.32 | sf_n40C | -633.90 | ff_125C | 4.509 | not measured | lsb at ss_n40C (62.3 ps, 6 to 30 ps), lsb_typ at tt_27C (49.2 ps, 10 to 20 ps), race at sf_n40C (-633.90 ps, margin at least 0 ps), energy at ff_125C (4.509 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_footer_0p42_input_0p63_by_0p20_pullup_1p26 | fast_buffer_1_matched | -19.53 | sf_125C | -27.46 | ss_n40C | -130.84 | ff_125C | 3.838 | not measured | lsb at sf_125C (-27.5 ps, 6 to 30 ps), lsb_typ at tt_27C (-19.5 ps, 10 to 20 ps), race at ss_n40C (-130.84 ps, margin at least 0 ps), energy at ff_125C (3.838 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long_footer_0p68 | fast_buffer_1_matched | -19.59 | sf_125C | -31.00 | sf_n40C | -549.40 | ff_125C | 3.520 | not measured | lsb at sf_125C (-31.0 ps, 6 to 30 ps), lsb_typ at tt_27C (-19.6 ps, 10 to 20 ps), race at sf_n40C (-549.40 ps, margin at least 0 ps), energy at ff_125C (3.520 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_footer_0p76 | fast_buffer_3 | 49.64 | ss_n40C | 66.52 | sf_n40C | -491.87 | ff_125C | 4.306 | not measured | lsb at ss_n40C (66.5 ps, 6 to 30 ps), lsb_typ at tt_27C (49.6 ps, 10 to 20 ps), race at sf_n40C (-491.87 ps, margin at least 0 ps), energy at ff_125C (4.306 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p76_by_0p225 | fast_buffer_1_matched | -19.70 | sf_125C | -31.64 | sf_n40C | -608.79 | ff_125C | 3.932 | not measured | lsb at sf_125C (-31.6 ps, 6 to 30 ps), lsb_typ at tt_27C (-19.7 ps, 10 to 20 ps), race at sf_n40C (-608.79 ps, margin at least 0 ps), energy at ff_125C (3.932 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3 | fast_buffer_2 | 50.06 | ss_n40C | 68.82 | sf_n40C | -548.42 | ff_125C | 3.650 | not measured | lsb at ss_n40C (68.8 ps, 6 to 30 ps), lsb_typ at tt_27C (50.1 ps, 10 to 20 ps), race at sf_n40C (-548.42 ps, margin at least 0 ps), energy at ff_125C (3.650 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_footer_0p50 | fast_buffer_2 | 50.14 | ss_n40C | 65.64 | sf_n40C | -491.46 | ff_125C | 3.453 | not measured | lsb at ss_n40C (65.6 ps, 6 to 30 ps), lsb_typ at tt_27C (50.1 ps, 10 to 20 ps), race at sf_n40C (-491.46 ps, margin at least 0 ps), energy at ff_125C (3.453 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p76_input_0p50_by_0p18 | fast_buffer_1_matched | -20.28 | sf_125C | -28.08 | sf_n40C | -628.80 | ff_125C | 3.859 | not measured | lsb at sf_125C (-28.1 ps, 6 to 30 ps), lsb_typ at tt_27C (-20.3 ps, 10 to 20 ps), race at sf_n40C (-628.80 ps, margin at least 0 ps), energy at ff_125C (3.859 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_footer_0p76 | fast_buffer_1_long_reset_0p42_by_0p35 | -20.74 | sf_125C | -31.83 | sf_n40C | -373.05 | ff_125C | 3.177 | not measured | lsb at sf_125C (-31.8 ps, 6 to 30 ps), lsb_typ at tt_27C (-20.7 ps, 10 to 20 ps), race at sf_n40C (-373.05 ps, margin at least 0 ps), energy at ff_125C (3.177 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_footer_0p68 | fast_buffer_3 | 51.26 | ss_n40C | 68.35 | sf_n40C | -490.92 | ff_125C | 4.290 | not measured | lsb at ss_n40C (68.3 ps, 6 to 30 ps), lsb_typ at tt_27C (51.3 ps, 10 to 20 ps), race at sf_n40C (-490.92 ps, margin at least 0 ps), energy at ff_125C (4.290 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p76 | fast_buffer_3_long | 51.38 | ss_n40C | 72.80 | sf_n40C | -579.86 | ff_125C | 5.441 | not measured | lsb at ss_n40C (72.8 ps, 6 to 30 ps), lsb_typ at tt_27C (51.4 ps, 10 to 20 ps), race at sf_n40C (-579.86 ps, margin at least 0 ps), energy at ff_125C (5.441 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long_footer_0p76 | fast_buffer_1_matched | -21.58 | sf_125C | -32.97 | sf_n40C | -550.62 | ff_125C | 3.536 | not measured | lsb at sf_125C (-33.0 ps, 6 to 30 ps), lsb_typ at tt_27C (-21.6 ps, 10 to 20 ps), race at sf_n40C (-550.62 ps, margin at least 0 ps), energy at ff_125C (3.536 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long_footer_0p60 | fast_buffer_2_long | 51.68 | ss_n40C | 70.83 | sf_n40C | -522.75 | ff_125C | 4.068 | not measured | lsb at ss_n40C (70.8 ps, 6 to 30 ps), lsb_typ at tt_27C (51.7 ps, 10 to 20 ps), race at sf_n40C (-522.75 ps, margin at least 0 ps), energy at ff_125C (4.068 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p76_by_0p30 | fast_buffer_2_long | 52.72 | ss_n40C | 72.13 | sf_n40C | -583.44 | ff_125C | 4.629 | not measured | lsb at ss_n40C (72.1 ps, 6 to 30 ps), lsb_typ at tt_27C (52.7 ps, 10 to 20 ps), race at sf_n40C (-583.44 ps, margin at least 0 ps), energy at ff_125C (4.629 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2 | fast_buffer_2 | 53.54 | ss_n40C | 70.87 | sf_n40C | -488.60 | ff_125C | 3.431 | not measured | lsb at ss_n40C (70.9 ps, 6 to 30 ps), lsb_typ at tt_27C (53.5 ps, 10 to 20 ps), race at sf_n40C (-488.60 ps, margin at least 0 ps), energy at ff_125C (3.431 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_footer_0p60 | fast_buffer_3 | 53.59 | ss_n40C | 71.08 | sf_n40C | -489.62 | ff_125C | 4.273 | not measured | lsb at ss_n40C (71.1 ps, 6 to 30 ps), lsb_typ at tt_27C (53.6 ps, 10 to 20 ps), race at sf_n40C (-489.62 ps, margin at least 0 ps), energy at ff_125C (4.273 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long_footer_0p76 | fast_buffer_3_long | 53.65 | ss_n40C | 73.44 | sf_n40C | -520.82 | ff_125C | 5.179 | not measured | lsb at ss_n40C (73.4 ps, 6 to 30 ps), lsb_typ at tt_27C (53.7 ps, 10 to 20 ps), race at sf_n40C (-520.82 ps, margin at least 0 ps), energy at ff_125C (5.179 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_shared_footer_0p76_input_0p63_by_0p20_pullup_1p26 | fast_buffer_2_long | 53.66 | ss_n40C | 77.57 | ss_n40C | -80.26 | ff_125C | 4.203 | not measured | lsb at ss_n40C (77.6 ps, 6 to 30 ps), lsb_typ at tt_27C (53.7 ps, 10 to 20 ps), race at ss_n40C (-80.26 ps, margin at least 0 ps), energy at ff_125C (4.203 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p76 | fast_buffer_1_matched | -23.85 | sf_125C | -36.68 | sf_n40C | -609.66 | ff_125C | 3.799 | not measured | lsb at sf_125C (-36.7 ps, 6 to 30 ps), lsb_typ at tt_27C (-23.9 ps, 10 to 20 ps), race at sf_n40C (-609.66 ps, margin at least 0 ps), energy at ff_125C (3.799 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p76_input_0p63_by_0p225 | fast_buffer_2_long | 54.66 | ss_n40C | 67.48 | sf_n40C | -638.32 | ff_125C | 4.534 | not measured | lsb at ss_n40C (67.5 ps, 6 to 30 ps), lsb_typ at tt_27C (54.7 ps, 10 to 20 ps), race at sf_n40C (-638.32 ps, margin at least 0 ps), energy at ff_125C (4.534 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long | fast_buffer_2_long | 54.74 | ss_n40C | 77.15 | sf_n40C | -578.15 | ff_125C | 4.244 | not measured | lsb at ss_n40C (77.2 ps, 6 to 30 ps), lsb_typ at tt_27C (54.7 ps, 10 to 20 ps), race at sf_n40C (-578.15 ps, margin at least 0 ps), energy at ff_125C (4.244 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_4_long_footer_0p76_input_0p63_by_0p225 | fast_buffer_2_long | 54.79 | ss_n40C | 69.30 | sf_n40C | -684.54 | ff_125C | 4.830 | not measured | lsb at ss_n40C (69.3 ps, 6 to 30 ps), lsb_typ at tt_27C (54.8 ps, 10 to 20 ps), race at sf_n40C (-684.54 ps, margin at least 0 ps), energy at ff_125C (4.830 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p76_input_0p50_by_0p18 | fast_buffer_3_long | 54.95 | ss_n40C | 73.91 | sf_n40C | -599.00 | ff_125C | 5.501 | not measured | lsb at ss_n40C (73.9 ps, 6 to 30 ps), lsb_typ at tt_27C (54.9 ps, 10 to 20 ps), race at sf_n40C (-599.00 ps, margin at least 0 ps), energy at ff_125C (5.501 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p76_by_0p225 | fast_buffer_3_long | 55.53 | ss_n40C | 76.55 | sf_n40C | -578.99 | ff_125C | 5.574 | not measured | lsb at ss_n40C (76.5 ps, 6 to 30 ps), lsb_typ at tt_27C (55.5 ps, 10 to 20 ps), race at sf_n40C (-578.99 ps, margin at least 0 ps), energy at ff_125C (5.574 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long_footer_0p68 | fast_buffer_3_long | 55.64 | ss_n40C | 75.63 | sf_n40C | -519.60 | ff_125C | 5.162 | not measured | lsb at ss_n40C (75.6 ps, 6 to 30 ps), lsb_typ at tt_27C (55.6 ps, 10 to 20 ps), race at sf_n40C (-519.60 ps, margin at least 0 ps), energy at ff_125C (5.162 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_footer_0p42_input_0p63_by_0p20_pullup_1p26 | fast_buffer_3_long | 55.70 | ss_n40C | 83.61 | ss_125C | -96.74 | ff_125C | 5.480 | not measured | lsb at ss_n40C (83.6 ps, 6 to 30 ps), lsb_typ at tt_27C (55.7 ps, 10 to 20 ps), race at ss_125C (-96.74 ps, margin at least 0 ps), energy at ff_125C (5.480 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long_footer_0p50 | fast_buffer_2_long | 55.95 | ss_n40C | 75.51 | sf_n40C | -520.04 | ff_125C | 4.046 | not measured | lsb at ss_n40C (75.5 ps, 6 to 30 ps), lsb_typ at tt_27C (56.0 ps, 10 to 20 ps), race at sf_n40C (-520.04 ps, margin at least 0 ps), energy at ff_125C (4.046 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p76_input_0p63_by_0p20 | fast_buffer_3_long | 56.04 | ss_n40C | 70.35 | sf_n40C | -629.03 | ff_125C | 5.586 | not measured | lsb at ss_n40C (70.3 ps, 6 to 30 ps), lsb_typ at tt_27C (56.0 ps, 10 to 20 ps), race at sf_n40C (-629.03 ps, margin at least 0 ps), energy at ff_125C (5.586 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long_footer_0p76_by_0p30 | fast_buffer_2_long | 56.07 | ss_125C | 74.25 | sf_n40C | -521.24 | ff_125C | 4.275 | not measured | lsb at ss_125C (74.3 ps, 6 to 30 ps), lsb_typ at tt_27C (56.1 ps, 10 to 20 ps), race at sf_n40C (-521.24 ps, margin at least 0 ps), energy at ff_125C (4.275 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3 | fast_buffer_3 | 57.03 | ss_n40C | 78.19 | sf_n40C | -544.40 | ff_125C | 4.449 | not measured | lsb at ss_n40C (78.2 ps, 6 to 30 ps), lsb_typ at tt_27C (57.0 ps, 10 to 20 ps), race at sf_n40C (-544.40 ps, margin at least 0 ps), energy at ff_125C (4.449 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_footer_0p50 | fast_buffer_3 | 57.11 | ss_n40C | 75.01 | sf_n40C | -487.44 | ff_125C | 4.251 | not measured | lsb at ss_n40C (75.0 ps, 6 to 30 ps), lsb_typ at tt_27C (57.1 ps, 10 to 20 ps), race at sf_n40C (-487.44 ps, margin at least 0 ps), energy at ff_125C (4.251 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long_footer_0p60 | fast_buffer_3_long | 58.48 | ss_n40C | 78.86 | sf_n40C | -517.87 | ff_125C | 5.146 | not measured | lsb at ss_n40C (78.9 ps, 6 to 30 ps), lsb_typ at tt_27C (58.5 ps, 10 to 20 ps), race at sf_n40C (-517.87 ps, margin at least 0 ps), energy at ff_125C (5.146 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long_footer_0p60_pullup_0p84 | fast_buffer_2_long | 59.11 | ss_n40C | 79.33 | sf_n40C | -114.23 | ff_125C | 4.116 | not measured | lsb at ss_n40C (79.3 ps, 6 to 30 ps), lsb_typ at tt_27C (59.1 ps, 10 to 20 ps), race at sf_n40C (-114.23 ps, margin at least 0 ps), energy at ff_125C (4.116 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p76_by_0p30 | fast_buffer_3_long | 59.52 | ss_n40C | 80.16 | sf_n40C | -578.56 | ff_125C | 5.707 | not measured | lsb at ss_n40C (80.2 ps, 6 to 30 ps), lsb_typ at tt_27C (59.5 ps, 10 to 20 ps), race at sf_n40C (-578.56 ps, margin at least 0 ps), energy at ff_125C (5.707 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long | fast_buffer_2_long | 60.14 | ss_125C | 81.93 | sf_n40C | -516.62 | ff_125C | 4.025 | not measured | lsb at ss_125C (81.9 ps, 6 to 30 ps), lsb_typ at tt_27C (60.1 ps, 10 to 20 ps), race at sf_n40C (-516.62 ps, margin at least 0 ps), energy at ff_125C (4.025 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p76_input_0p63_by_0p20_pullup_1p26 | fast_buffer_2_long | 60.23 | ss_n40C | 74.66 | ss_125C | -111.78 | ff_125C | 4.599 | not measured | lsb at ss_n40C (74.7 ps, 6 to 30 ps), lsb_typ at tt_27C (60.2 ps, 10 to 20 ps), race at ss_125C (-111.78 ps, margin at least 0 ps), energy at ff_125C (4.599 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_shared_footer_0p76_input_0p63_by_0p20_pullup_1p26 | fast_buffer_3_long | 60.46 | ss_n40C | 85.60 | ss_125C | -79.65 | ff_125C | 5.281 | not measured | lsb at ss_n40C (85.6 ps, 6 to 30 ps), lsb_typ at tt_27C (60.5 ps, 10 to 20 ps), race at ss_125C (-79.65 ps, margin at least 0 ps), energy at ff_125C (5.281 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2 | fast_buffer_3 | 60.51 | ss_n40C | 80.24 | sf_n40C | -484.58 | ff_125C | 4.230 | not measured | lsb at ss_n40C (80.2 ps, 6 to 30 ps), lsb_typ at tt_27C (60.5 ps, 10 to 20 ps), race at sf_n40C (-484.58 ps, margin at least 0 ps), energy at ff_125C (4.230 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long_footer_0p76_pullup_1p26 | fast_buffer_2_long | 61.15 | ss_n40C | 81.83 | sf_n40C | -49.11 | ff_125C | 4.189 | not measured | lsb at ss_n40C (81.8 ps, 6 to 30 ps), lsb_typ at tt_27C (61.1 ps, 10 to 20 ps), race at sf_n40C (-49.11 ps, margin at least 0 ps), energy at ff_125C (4.189 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p76_input_0p63_by_0p225 | fast_buffer_3_long | 61.46 | ss_n40C | 75.51 | sf_n40C | -633.45 | ff_125C | 5.612 | not measured | lsb at ss_n40C (75.5 ps, 6 to 30 ps), lsb_typ at tt_27C (61.5 ps, 10 to 20 ps), race at sf_n40C (-633.45 ps, margin at least 0 ps), energy at ff_125C (5.612 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_1_long | fast_buffer_1_long_reset_0p42_by_0p35 | 61.54 | ss_125C | 99.79 | sf_n40C | -327.50 | ff_125C | 2.980 | not measured | lsb at ss_125C (99.8 ps, 6 to 30 ps), lsb_typ at tt_27C (61.5 ps, 10 to 20 ps), race at sf_n40C (-327.50 ps, margin at least 0 ps), energy at ff_125C (2.980 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long | fast_buffer_3_long | 61.54 | ss_n40C | 85.18 | sf_n40C | -573.27 | ff_125C | 5.321 | not measured | lsb at ss_n40C (85.2 ps, 6 to 30 ps), lsb_typ at tt_27C (61.5 ps, 10 to 20 ps), race at sf_n40C (-573.27 ps, margin at least 0 ps), energy at ff_125C (5.321 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_4_long_footer_0p76_input_0p63_by_0p225 | fast_buffer_3_long | 61.59 | ss_n40C | 77.33 | sf_n40C | -679.66 | ff_125C | 5.908 | not measured | lsb at ss_n40C (77.3 ps, 6 to 30 ps), lsb_typ at tt_27C (61.6 ps, 10 to 20 ps), race at sf_n40C (-679.66 ps, margin at least 0 ps), energy at ff_125C (5.908 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p68_input_0p63_by_0p20_pullup_1p26 | fast_buffer_2_long | 62.22 | ss_n40C | 76.83 | ss_125C | -108.61 | ff_125C | 4.574 | not measured | lsb at ss_n40C (76.8 ps, 6 to 30 ps), lsb_typ at tt_27C (62.2 ps, 10 to 20 ps), race at ss_125C (-108.61 ps, margin at least 0 ps), energy at ff_125C (4.574 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p76 | fast_buffer_2 | 62.67 | ss_n40C | 70.97 | sf_n40C | -587.32 | ff_125C | 3.854 | not measured | lsb at ss_n40C (71.0 ps, 6 to 30 ps), lsb_typ at tt_27C (62.7 ps, 10 to 20 ps), race at sf_n40C (-587.32 ps, margin at least 0 ps), energy at ff_125C (3.854 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long_footer_0p50 | fast_buffer_3_long | 62.75 | ss_n40C | 83.54 | sf_n40C | -515.16 | ff_125C | 5.124 | not measured | lsb at ss_n40C (83.5 ps, 6 to 30 ps), lsb_typ at tt_27C (62.8 ps, 10 to 20 ps), race at sf_n40C (-515.16 ps, margin at least 0 ps), energy at ff_125C (5.124 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long_footer_0p76_by_0p30 | fast_buffer_3_long | 62.87 | ss_n40C | 81.48 | sf_n40C | -516.37 | ff_125C | 5.352 | not measured | lsb at ss_n40C (81.5 ps, 6 to 30 ps), lsb_typ at tt_27C (62.9 ps, 10 to 20 ps), race at sf_n40C (-516.37 ps, margin at least 0 ps), energy at ff_125C (5.352 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2 | fast_buffer_1_matched | -32.98 | sf_125C | -46.54 | sf_n40C | -510.94 | ff_125C | 3.376 | not measured | lsb at sf_125C (-46.5 ps, 6 to 30 ps), lsb_typ at tt_27C (-33.0 ps, 10 to 20 ps), race at sf_n40C (-510.94 ps, margin at least 0 ps), energy at ff_125C (3.376 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_1_long | fast_buffer_1_long | 63.17 | ss_125C | 101.72 | sf_n40C | -461.89 | ff_125C | 2.993 | not measured | lsb at ss_125C (101.7 ps, 6 to 30 ps), lsb_typ at tt_27C (63.2 ps, 10 to 20 ps), race at sf_n40C (-461.89 ps, margin at least 0 ps), energy at ff_125C (2.993 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_1_long | fast_buffer_1_long_reset_0p42_by_0p30 | 64.05 | ss_125C | 102.83 | sf_n40C | -343.27 | ff_125C | 2.958 | not measured | lsb at ss_125C (102.8 ps, 6 to 30 ps), lsb_typ at tt_27C (64.0 ps, 10 to 20 ps), race at sf_n40C (-343.27 ps, margin at least 0 ps), energy at ff_125C (2.958 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long_footer_0p76 | fast_buffer_2 | 64.95 | ss_125C | 74.15 | sf_n40C | -528.28 | ff_125C | 3.592 | not measured | lsb at ss_125C (74.2 ps, 6 to 30 ps), lsb_typ at tt_27C (64.9 ps, 10 to 20 ps), race at sf_n40C (-528.28 ps, margin at least 0 ps), energy at ff_125C (3.592 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p60_input_0p63_by_0p20_pullup_1p26 | fast_buffer_2_long | 64.99 | ss_n40C | 79.99 | ss_125C | -104.25 | ff_125C | 4.548 | not measured | lsb at ss_n40C (80.0 ps, 6 to 30 ps), lsb_typ at tt_27C (65.0 ps, 10 to 20 ps), race at ss_125C (-104.25 ps, margin at least 0 ps), energy at ff_125C (4.548 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long_footer_0p60_pullup_0p84 | fast_buffer_3_long | 65.92 | ss_n40C | 87.36 | sf_n40C | -109.35 | ff_125C | 5.194 | not measured | lsb at ss_n40C (87.4 ps, 6 to 30 ps), lsb_typ at tt_27C (65.9 ps, 10 to 20 ps), race at sf_n40C (-109.35 ps, margin at least 0 ps), energy at ff_125C (5.194 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p76_input_0p50_by_0p18 | fast_buffer_2 | 66.24 | sf_n40C | 73.39 | sf_n40C | -606.46 | ff_125C | 3.915 | not measured | lsb at sf_n40C (73.4 ps, 6 to 30 ps), lsb_typ at tt_27C (66.2 ps, 10 to 20 ps), race at sf_n40C (-606.46 ps, margin at least 0 ps), energy at ff_125C (3.915 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_footer_0p50 | fast_buffer_1_matched | -36.38 | sf_125C | -49.30 | sf_n40C | -513.80 | ff_125C | 3.397 | not measured | lsb at sf_125C (-49.3 ps, 6 to 30 ps), lsb_typ at tt_27C (-36.4 ps, 10 to 20 ps), race at sf_n40C (-513.80 ps, margin at least 0 ps), energy at ff_125C (3.397 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long_footer_0p60_pullup_1p26 | fast_buffer_2_long | 66.39 | ss_n40C | 87.73 | sf_n40C | -45.14 | ff_125C | 4.158 | not measured | lsb at ss_n40C (87.7 ps, 6 to 30 ps), lsb_typ at tt_27C (66.4 ps, 10 to 20 ps), race at sf_n40C (-45.14 ps, margin at least 0 ps), energy at ff_125C (4.158 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3 | fast_buffer_1_matched | -36.46 | sf_125C | -51.13 | sf_n40C | -570.76 | ff_125C | 3.595 | not measured | lsb at sf_125C (-51.1 ps, 6 to 30 ps), lsb_typ at tt_27C (-36.5 ps, 10 to 20 ps), race at sf_n40C (-570.76 ps, margin at least 0 ps), energy at ff_125C (3.595 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_1_long | fast_buffer_1_long_reset_0p42_by_0p25 | 66.53 | ss_125C | 105.82 | sf_n40C | -358.00 | ff_125C | 2.935 | not measured | lsb at ss_125C (105.8 ps, 6 to 30 ps), lsb_typ at tt_27C (66.5 ps, 10 to 20 ps), race at sf_n40C (-358.00 ps, margin at least 0 ps), energy at ff_125C (2.935 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p76_by_0p225 | fast_buffer_2 | 66.82 | ss_n40C | 74.73 | sf_n40C | -586.45 | ff_125C | 3.987 | not measured | lsb at ss_n40C (74.7 ps, 6 to 30 ps), lsb_typ at tt_27C (66.8 ps, 10 to 20 ps), race at sf_n40C (-586.45 ps, margin at least 0 ps), energy at ff_125C (3.987 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long_footer_0p68 | fast_buffer_2 | 66.93 | ss_125C | 77.05 | sf_n40C | -527.06 | ff_125C | 3.576 | not measured | lsb at ss_125C (77.1 ps, 6 to 30 ps), lsb_typ at tt_27C (66.9 ps, 10 to 20 ps), race at sf_n40C (-527.06 ps, margin at least 0 ps), energy at ff_125C (3.576 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long | fast_buffer_3_long | 66.94 | ss_n40C | 89.74 | sf_n40C | -511.74 | ff_125C | 5.103 | not measured | lsb at ss_n40C (89.7 ps, 6 to 30 ps), lsb_typ at tt_27C (66.9 ps, 10 to 20 ps), race at sf_n40C (-511.74 ps, margin at least 0 ps), energy at ff_125C (5.103 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_footer_0p42_input_0p63_by_0p20_pullup_1p26 | fast_buffer_2 | 67.00 | ss_n40C | 81.79 | ss_125C | -113.79 | ff_125C | 3.894 | not measured | lsb at ss_n40C (81.8 ps, 6 to 30 ps), lsb_typ at tt_27C (67.0 ps, 10 to 20 ps), race at ss_125C (-113.79 ps, margin at least 0 ps), energy at ff_125C (3.894 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p76_input_0p63_by_0p20_pullup_1p26 | fast_buffer_3_long | 67.03 | ss_n40C | 82.69 | ss_125C | -111.84 | ff_125C | 5.677 | not measured | lsb at ss_n40C (82.7 ps, 6 to 30 ps), lsb_typ at tt_27C (67.0 ps, 10 to 20 ps), race at ss_125C (-111.84 ps, margin at least 0 ps), energy at ff_125C (5.677 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p76_input_0p63_by_0p20 | fast_buffer_2 | 67.33 | sf_n40C | 77.58 | sf_n40C | -636.49 | ff_125C | 4.000 | not measured | lsb at sf_n40C (77.6 ps, 6 to 30 ps), lsb_typ at tt_27C (67.3 ps, 10 to 20 ps), race at sf_n40C (-636.49 ps, margin at least 0 ps), energy at ff_125C (4.000 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long_footer_0p76_pullup_1p26 | fast_buffer_3_long | 67.95 | ss_n40C | 89.87 | sf_n40C | -44.23 | ff_125C | 5.267 | not measured | lsb at ss_n40C (89.9 ps, 6 to 30 ps), lsb_typ at tt_27C (68.0 ps, 10 to 20 ps), race at sf_n40C (-44.23 ps, margin at least 0 ps), energy at ff_125C (5.267 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p68_input_0p63_by_0p20_pullup_1p26 | fast_buffer_3_long | 69.02 | ss_n40C | 84.86 | ss_125C | -108.67 | ff_125C | 5.652 | not measured | lsb at ss_n40C (84.9 ps, 6 to 30 ps), lsb_typ at tt_27C (69.0 ps, 10 to 20 ps), race at ss_125C (-108.67 ps, margin at least 0 ps), energy at ff_125C (5.652 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p50_input_0p63_by_0p20_pullup_1p26 | fast_buffer_2_long | 69.13 | ss_n40C | 84.48 | ss_n40C | -99.22 | ff_125C | 4.517 | not measured | lsb at ss_n40C (84.5 ps, 6 to 30 ps), lsb_typ at tt_27C (69.1 ps, 10 to 20 ps), race at ss_n40C (-99.22 ps, margin at least 0 ps), energy at ff_125C (4.517 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p76 | fast_buffer_3 | 69.64 | ss_n40C | 80.34 | sf_n40C | -583.30 | ff_125C | 4.653 | not measured | lsb at ss_n40C (80.3 ps, 6 to 30 ps), lsb_typ at tt_27C (69.6 ps, 10 to 20 ps), race at sf_n40C (-583.30 ps, margin at least 0 ps), energy at ff_125C (4.653 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long_footer_0p60 | fast_buffer_2 | 69.77 | ss_125C | 81.27 | sf_n40C | -525.33 | ff_125C | 3.559 | not measured | lsb at ss_125C (81.3 ps, 6 to 30 ps), lsb_typ at tt_27C (69.8 ps, 10 to 20 ps), race at sf_n40C (-525.33 ps, margin at least 0 ps), energy at ff_125C (3.559 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_footer_0p60 | fast_buffer_1_matched | -39.90 | sf_125C | -52.47 | sf_n40C | -515.98 | ff_125C | 3.419 | not measured | lsb at sf_125C (-52.5 ps, 6 to 30 ps), lsb_typ at tt_27C (-39.9 ps, 10 to 20 ps), race at sf_n40C (-515.98 ps, margin at least 0 ps), energy at ff_125C (3.419 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p76_by_0p30 | fast_buffer_2 | 70.81 | ss_125C | 79.46 | sf_n40C | -586.02 | ff_125C | 4.120 | not measured | lsb at ss_125C (79.5 ps, 6 to 30 ps), lsb_typ at tt_27C (70.8 ps, 10 to 20 ps), race at sf_n40C (-586.02 ps, margin at least 0 ps), energy at ff_125C (4.120 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long_footer_0p50_pullup_1p26 | fast_buffer_2_long | 70.99 | ss_n40C | 92.75 | sf_n40C | -41.68 | ff_125C | 4.136 | not measured | lsb at ss_n40C (92.8 ps, 6 to 30 ps), lsb_typ at tt_27C (71.0 ps, 10 to 20 ps), race at sf_n40C (-41.68 ps, margin at least 0 ps), energy at ff_125C (4.136 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_1_long | fast_buffer_1_long_reset_0p42 | 71.19 | ss_125C | 111.43 | sf_n40C | -378.48 | ff_125C | 2.896 | not measured | lsb at ss_125C (111.4 ps, 6 to 30 ps), lsb_typ at tt_27C (71.2 ps, 10 to 20 ps), race at sf_n40C (-378.48 ps, margin at least 0 ps), energy at ff_125C (2.896 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_shared_footer_0p76_input_0p63_by_0p20_pullup_1p26 | fast_buffer_2 | 71.76 | ss_n40C | 83.78 | ss_n40C | -100.97 | ff_125C | 3.694 | not measured | lsb at ss_n40C (83.8 ps, 6 to 30 ps), lsb_typ at tt_27C (71.8 ps, 10 to 20 ps), race at ss_n40C (-100.97 ps, margin at least 0 ps), energy at ff_125C (3.694 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p60_input_0p63_by_0p20_pullup_1p26 | fast_buffer_3_long | 71.79 | ss_n40C | 88.02 | ss_125C | -104.32 | ff_125C | 5.626 | not measured | lsb at ss_n40C (88.0 ps, 6 to 30 ps), lsb_typ at tt_27C (71.8 ps, 10 to 20 ps), race at ss_125C (-104.32 ps, margin at least 0 ps), energy at ff_125C (5.626 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long_footer_0p76 | fast_buffer_3 | 71.91 | ss_125C | 81.45 | sf_n40C | -524.25 | ff_125C | 4.390 | not measured | lsb at ss_125C (81.5 ps, 6 to 30 ps), lsb_typ at tt_27C (71.9 ps, 10 to 20 ps), race at sf_n40C (-524.25 ps, margin at least 0 ps), energy at ff_125C (4.390 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_footer_0p68 | fast_buffer_1_matched | -42.23 | sf_125C | -54.72 | sf_n40C | -517.28 | ff_125C | 3.436 | not measured | lsb at sf_125C (-54.7 ps, 6 to 30 ps), lsb_typ at tt_27C (-42.2 ps, 10 to 20 ps), race at sf_n40C (-517.28 ps, margin at least 0 ps), energy at ff_125C (3.436 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p76_input_0p63_by_0p225 | fast_buffer_2 | 72.75 | sf_n40C | 83.55 | sf_n40C | -640.91 | ff_125C | 4.025 | not measured | lsb at sf_n40C (83.5 ps, 6 to 30 ps), lsb_typ at tt_27C (72.8 ps, 10 to 20 ps), race at sf_n40C (-640.91 ps, margin at least 0 ps), energy at ff_125C (4.025 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long | fast_buffer_2 | 72.83 | ss_125C | 84.26 | sf_n40C | -580.73 | ff_125C | 3.735 | not measured | lsb at ss_125C (84.3 ps, 6 to 30 ps), lsb_typ at tt_27C (72.8 ps, 10 to 20 ps), race at sf_n40C (-580.73 ps, margin at least 0 ps), energy at ff_125C (3.735 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_4_long_footer_0p76_input_0p63_by_0p225 | fast_buffer_2 | 72.88 | sf_n40C | 86.25 | sf_n40C | -687.12 | ff_125C | 4.321 | not measured | lsb at sf_n40C (86.2 ps, 6 to 30 ps), lsb_typ at tt_27C (72.9 ps, 10 to 20 ps), race at sf_n40C (-687.12 ps, margin at least 0 ps), energy at ff_125C (4.321 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long_footer_0p60_pullup_1p26 | fast_buffer_3_long | 73.19 | ss_n40C | 95.77 | sf_n40C | -40.26 | ff_125C | 5.235 | not measured | lsb at ss_n40C (95.8 ps, 6 to 30 ps), lsb_typ at tt_27C (73.2 ps, 10 to 20 ps), race at sf_n40C (-40.26 ps, margin at least 0 ps), energy at ff_125C (5.235 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p76_input_0p50_by_0p18 | fast_buffer_3 | 73.20 | sf_n40C | 81.82 | sf_n40C | -602.43 | ff_125C | 4.713 | not measured | lsb at sf_n40C (81.8 ps, 6 to 30 ps), lsb_typ at tt_27C (73.2 ps, 10 to 20 ps), race at sf_n40C (-602.43 ps, margin at least 0 ps), energy at ff_125C (4.713 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p42_input_0p63_by_0p20_pullup_1p26 | fast_buffer_2_long | 73.24 | ss_n40C | 90.46 | ss_n40C | -93.18 | ff_125C | 4.487 | not measured | lsb at ss_n40C (90.5 ps, 6 to 30 ps), lsb_typ at tt_27C (73.2 ps, 10 to 20 ps), race at ss_n40C (-93.18 ps, margin at least 0 ps), energy at ff_125C (4.487 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p76_by_0p225 | fast_buffer_3 | 73.79 | ss_n40C | 84.10 | sf_n40C | -582.42 | ff_125C | 4.786 | not measured | lsb at ss_n40C (84.1 ps, 6 to 30 ps), lsb_typ at tt_27C (73.8 ps, 10 to 20 ps), race at sf_n40C (-582.42 ps, margin at least 0 ps), energy at ff_125C (4.786 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_footer_0p76 | fast_buffer_1_matched | -43.85 | sf_125C | -56.32 | sf_n40C | -518.23 | ff_125C | 3.452 | not measured | lsb at sf_125C (-56.3 ps, 6 to 30 ps), lsb_typ at tt_27C (-43.9 ps, 10 to 20 ps), race at sf_n40C (-518.23 ps, margin at least 0 ps), energy at ff_125C (3.452 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long_footer_0p68 | fast_buffer_3 | 73.90 | ss_125C | 84.35 | sf_n40C | -523.04 | ff_125C | 4.374 | not measured | lsb at ss_125C (84.4 ps, 6 to 30 ps), lsb_typ at tt_27C (73.9 ps, 10 to 20 ps), race at sf_n40C (-523.04 ps, margin at least 0 ps), energy at ff_125C (4.374 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_footer_0p42_input_0p63_by_0p20_pullup_1p26 | fast_buffer_3 | 73.96 | ss_n40C | 91.16 | ss_125C | -113.82 | ff_125C | 4.692 | not measured | lsb at ss_n40C (91.2 ps, 6 to 30 ps), lsb_typ at tt_27C (74.0 ps, 10 to 20 ps), race at ss_125C (-113.82 ps, margin at least 0 ps), energy at ff_125C (4.692 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_1 | fast_buffer_2_long | 73.98 | ss_125C | 112.46 | sf_n40C | -423.32 | ff_125C | 3.735 | not measured | lsb at ss_125C (112.5 ps, 6 to 30 ps), lsb_typ at tt_27C (74.0 ps, 10 to 20 ps), race at sf_n40C (-423.32 ps, margin at least 0 ps), energy at ff_125C (3.735 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long_footer_0p50 | fast_buffer_2 | 74.05 | ss_125C | 87.16 | sf_n40C | -522.62 | ff_125C | 3.537 | not measured | lsb at ss_125C (87.2 ps, 6 to 30 ps), lsb_typ at tt_27C (74.0 ps, 10 to 20 ps), race at sf_n40C (-522.62 ps, margin at least 0 ps), energy at ff_125C (3.537 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long_footer_0p76_by_0p30 | fast_buffer_2 | 74.16 | ss_125C | 87.13 | sf_n40C | -523.83 | ff_125C | 3.766 | not measured | lsb at ss_125C (87.1 ps, 6 to 30 ps), lsb_typ at tt_27C (74.2 ps, 10 to 20 ps), race at sf_n40C (-523.83 ps, margin at least 0 ps), energy at ff_125C (3.766 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p76_input_0p63_by_0p20 | fast_buffer_3 | 74.30 | sf_n40C | 86.01 | sf_n40C | -632.46 | ff_125C | 4.798 | not measured | lsb at sf_n40C (86.0 ps, 6 to 30 ps), lsb_typ at tt_27C (74.3 ps, 10 to 20 ps), race at sf_n40C (-632.46 ps, margin at least 0 ps), energy at ff_125C (4.798 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p50_input_0p63_by_0p20_pullup_1p26 | fast_buffer_3_long | 75.93 | ss_n40C | 92.51 | ss_125C | -98.03 | ff_125C | 5.595 | not measured | lsb at ss_n40C (92.5 ps, 6 to 30 ps), lsb_typ at tt_27C (75.9 ps, 10 to 20 ps), race at ss_125C (-98.03 ps, margin at least 0 ps), energy at ff_125C (5.595 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long_footer_0p60 | fast_buffer_3 | 76.74 | ss_125C | 88.57 | sf_n40C | -521.31 | ff_125C | 4.358 | not measured | lsb at ss_125C (88.6 ps, 6 to 30 ps), lsb_typ at tt_27C (76.7 ps, 10 to 20 ps), race at sf_n40C (-521.31 ps, margin at least 0 ps), energy at ff_125C (4.358 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long_footer_0p60_pullup_0p84 | fast_buffer_2 | 77.21 | ss_125C | 90.57 | ss_n40C | -122.97 | ff_125C | 3.607 | not measured | lsb at ss_125C (90.6 ps, 6 to 30 ps), lsb_typ at tt_27C (77.2 ps, 10 to 20 ps), race at ss_n40C (-122.97 ps, margin at least 0 ps), energy at ff_125C (3.607 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p76_by_0p30 | fast_buffer_3 | 77.78 | ss_n40C | 87.71 | sf_n40C | -582.00 | ff_125C | 4.919 | not measured | lsb at ss_n40C (87.7 ps, 6 to 30 ps), lsb_typ at tt_27C (77.8 ps, 10 to 20 ps), race at sf_n40C (-582.00 ps, margin at least 0 ps), energy at ff_125C (4.919 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long_footer_0p50_pullup_1p26 | fast_buffer_3_long | 77.79 | ss_n40C | 100.78 | sf_n40C | -36.80 | ff_125C | 5.214 | not measured | lsb at ss_n40C (100.8 ps, 6 to 30 ps), lsb_typ at tt_27C (77.8 ps, 10 to 20 ps), race at sf_n40C (-36.80 ps, margin at least 0 ps), energy at ff_125C (5.214 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long | fast_buffer_2 | 78.23 | ss_125C | 94.81 | sf_n40C | -519.20 | ff_125C | 3.516 | not measured | lsb at ss_125C (94.8 ps, 6 to 30 ps), lsb_typ at tt_27C (78.2 ps, 10 to 20 ps), race at sf_n40C (-519.20 ps, margin at least 0 ps), energy at ff_125C (3.516 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p76_input_0p63_by_0p20_pullup_1p26 | fast_buffer_2 | 78.32 | sf_n40C | 89.46 | ss_n40C | -129.73 | ff_125C | 4.090 | not measured | lsb at sf_n40C (89.5 ps, 6 to 30 ps), lsb_typ at tt_27C (78.3 ps, 10 to 20 ps), race at ss_n40C (-129.73 ps, margin at least 0 ps), energy at ff_125C (4.090 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_shared_footer_0p76_input_0p63_by_0p20_pullup_1p26 | fast_buffer_3 | 78.72 | ss_n40C | 93.15 | ss_n40C | -97.94 | ff_125C | 4.492 | not measured | lsb at ss_n40C (93.2 ps, 6 to 30 ps), lsb_typ at tt_27C (78.7 ps, 10 to 20 ps), race at ss_n40C (-97.94 ps, margin at least 0 ps), energy at ff_125C (4.492 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long_footer_0p76_pullup_1p26 | fast_buffer_2 | 79.24 | ss_125C | 91.14 | ss_n40C | -65.74 | ff_125C | 3.681 | not measured | lsb at ss_125C (91.1 ps, 6 to 30 ps), lsb_typ at tt_27C (79.2 ps, 10 to 20 ps), race at ss_n40C (-65.74 ps, margin at least 0 ps), energy at ff_125C (3.681 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_shared_footer_0p76_input_0p63_by_0p20_pullup_1p26 | fast_buffer_2_long | 79.49 | ss_n40C | 93.71 | ss_n40C | -80.84 | ff_125C | 4.287 | not measured | lsb at ss_n40C (93.7 ps, 6 to 30 ps), lsb_typ at tt_27C (79.5 ps, 10 to 20 ps), race at ss_n40C (-80.84 ps, margin at least 0 ps), energy at ff_125C (4.287 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p76_input_0p63_by_0p225 | fast_buffer_3 | 79.72 | sf_n40C | 91.97 | sf_n40C | -636.88 | ff_125C | 4.824 | not measured | lsb at sf_n40C (92.0 ps, 6 to 30 ps), lsb_typ at tt_27C (79.7 ps, 10 to 20 ps), race at sf_n40C (-636.88 ps, margin at least 0 ps), energy at ff_125C (4.824 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long | fast_buffer_3 | 79.80 | ss_n40C | 92.73 | sf_n40C | -576.71 | ff_125C | 4.533 | not measured | lsb at ss_n40C (92.7 ps, 6 to 30 ps), lsb_typ at tt_27C (79.8 ps, 10 to 20 ps), race at sf_n40C (-576.71 ps, margin at least 0 ps), energy at ff_125C (4.533 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_4_long_footer_0p76_input_0p63_by_0p225 | fast_buffer_3 | 79.85 | sf_n40C | 94.67 | sf_n40C | -683.10 | ff_125C | 5.119 | not measured | lsb at sf_n40C (94.7 ps, 6 to 30 ps), lsb_typ at tt_27C (79.8 ps, 10 to 20 ps), race at sf_n40C (-683.10 ps, margin at least 0 ps), energy at ff_125C (5.119 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p42_input_0p63_by_0p20_pullup_1p26 | fast_buffer_3_long | 80.05 | ss_n40C | 98.49 | ss_n40C | -90.48 | ff_125C | 5.565 | not measured | lsb at ss_n40C (98.5 ps, 6 to 30 ps), lsb_typ at tt_27C (80.0 ps, 10 to 20 ps), race at ss_n40C (-90.48 ps, margin at least 0 ps), energy at ff_125C (5.565 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p68_input_0p63_by_0p20_pullup_1p26 | fast_buffer_2 | 80.31 | sf_n40C | 91.05 | ss_n40C | -127.61 | ff_125C | 4.065 | not measured | lsb at sf_n40C (91.0 ps, 6 to 30 ps), lsb_typ at tt_27C (80.3 ps, 10 to 20 ps), race at ss_n40C (-127.61 ps, margin at least 0 ps), energy at ff_125C (4.065 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_1 | fast_buffer_3_long | 80.78 | ss_125C | 119.03 | sf_n40C | -418.44 | ff_125C | 4.813 | not measured | lsb at ss_125C (119.0 ps, 6 to 30 ps), lsb_typ at tt_27C (80.8 ps, 10 to 20 ps), race at sf_n40C (-418.44 ps, margin at least 0 ps), energy at ff_125C (4.813 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long_footer_0p50 | fast_buffer_3 | 81.01 | ss_125C | 94.46 | sf_n40C | -518.60 | ff_125C | 4.335 | not measured | lsb at ss_125C (94.5 ps, 6 to 30 ps), lsb_typ at tt_27C (81.0 ps, 10 to 20 ps), race at sf_n40C (-518.60 ps, margin at least 0 ps), energy at ff_125C (4.335 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long_footer_0p76_by_0p30 | fast_buffer_3 | 81.13 | ss_125C | 94.43 | sf_n40C | -519.81 | ff_125C | 4.564 | not measured | lsb at ss_125C (94.4 ps, 6 to 30 ps), lsb_typ at tt_27C (81.1 ps, 10 to 20 ps), race at sf_n40C (-519.81 ps, margin at least 0 ps), energy at ff_125C (4.564 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_1_long | fast_buffer_1 | 82.42 | ss_125C | 112.13 | sf_n40C | -462.51 | ff_125C | 2.732 | not measured | lsb at ss_125C (112.1 ps, 6 to 30 ps), lsb_typ at tt_27C (82.4 ps, 10 to 20 ps), race at sf_n40C (-462.51 ps, margin at least 0 ps), energy at ff_125C (2.732 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p60_input_0p63_by_0p20_pullup_1p26 | fast_buffer_2 | 83.08 | sf_n40C | 93.27 | ss_n40C | -124.48 | ff_125C | 4.039 | not measured | lsb at sf_n40C (93.3 ps, 6 to 30 ps), lsb_typ at tt_27C (83.1 ps, 10 to 20 ps), race at ss_n40C (-124.48 ps, margin at least 0 ps), energy at ff_125C (4.039 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long_footer_0p60_pullup_0p84 | fast_buffer_3 | 84.17 | ss_125C | 97.87 | ss_n40C | -119.94 | ff_125C | 4.405 | not measured | lsb at ss_125C (97.9 ps, 6 to 30 ps), lsb_typ at tt_27C (84.2 ps, 10 to 20 ps), race at ss_n40C (-119.94 ps, margin at least 0 ps), energy at ff_125C (4.405 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long_footer_0p60_pullup_1p26 | fast_buffer_2 | 84.48 | ss_125C | 98.85 | ss_n40C | -59.77 | ff_125C | 3.649 | not measured | lsb at ss_125C (98.9 ps, 6 to 30 ps), lsb_typ at tt_27C (84.5 ps, 10 to 20 ps), race at ss_n40C (-59.77 ps, margin at least 0 ps), energy at ff_125C (3.649 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long | fast_buffer_3 | 85.20 | ss_125C | 102.11 | sf_n40C | -515.18 | ff_125C | 4.314 | not measured | lsb at ss_125C (102.1 ps, 6 to 30 ps), lsb_typ at tt_27C (85.2 ps, 10 to 20 ps), race at sf_n40C (-515.18 ps, margin at least 0 ps), energy at ff_125C (4.314 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p76_input_0p63_by_0p20_pullup_1p26 | fast_buffer_3 | 85.29 | sf_n40C | 97.89 | ss_125C | -128.91 | ff_125C | 4.889 | not measured | lsb at sf_n40C (97.9 ps, 6 to 30 ps), lsb_typ at tt_27C (85.3 ps, 10 to 20 ps), race at ss_125C (-128.91 ps, margin at least 0 ps), energy at ff_125C (4.889 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long_footer_0p76_pullup_1p26 | fast_buffer_3 | 86.21 | ss_125C | 98.44 | ss_n40C | -62.71 | ff_125C | 4.479 | not measured | lsb at ss_125C (98.4 ps, 6 to 30 ps), lsb_typ at tt_27C (86.2 ps, 10 to 20 ps), race at ss_n40C (-62.71 ps, margin at least 0 ps), energy at ff_125C (4.479 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_shared_footer_0p76_input_0p63_by_0p20_pullup_1p26 | fast_buffer_3_long | 86.29 | ss_n40C | 101.74 | ss_n40C | -78.14 | ff_125C | 5.365 | not measured | lsb at ss_n40C (101.7 ps, 6 to 30 ps), lsb_typ at tt_27C (86.3 ps, 10 to 20 ps), race at ss_n40C (-78.14 ps, margin at least 0 ps), energy at ff_125C (5.365 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p50_input_0p63_by_0p20_pullup_1p26 | fast_buffer_2 | 87.23 | sf_n40C | 96.55 | ss_n40C | -119.93 | ff_125C | 4.008 | not measured | lsb at sf_n40C (96.5 ps, 6 to 30 ps), lsb_typ at tt_27C (87.2 ps, 10 to 20 ps), race at ss_n40C (-119.93 ps, margin at least 0 ps), energy at ff_125C (4.008 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p68_input_0p63_by_0p20_pullup_1p26 | fast_buffer_3 | 87.28 | sf_n40C | 99.48 | ss_125C | -125.75 | ff_125C | 4.863 | not measured | lsb at sf_n40C (99.5 ps, 6 to 30 ps), lsb_typ at tt_27C (87.3 ps, 10 to 20 ps), race at ss_125C (-125.75 ps, margin at least 0 ps), energy at ff_125C (4.863 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long_footer_0p50_pullup_1p26 | fast_buffer_2 | 89.09 | ss_125C | 105.23 | ss_n40C | -54.72 | ff_125C | 3.627 | not measured | lsb at ss_125C (105.2 ps, 6 to 30 ps), lsb_typ at tt_27C (89.1 ps, 10 to 20 ps), race at ss_n40C (-54.72 ps, margin at least 0 ps), energy at ff_125C (3.627 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p60_input_0p63_by_0p20_pullup_1p26 | fast_buffer_3 | 90.05 | sf_n40C | 101.69 | ss_n40C | -121.45 | ff_125C | 4.838 | not measured | lsb at sf_n40C (101.7 ps, 6 to 30 ps), lsb_typ at tt_27C (90.0 ps, 10 to 20 ps), race at ss_n40C (-121.45 ps, margin at least 0 ps), energy at ff_125C (4.838 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p42_input_0p63_by_0p20_pullup_1p26 | fast_buffer_2 | 91.34 | sf_n40C | 99.78 | ss_n40C | -113.89 | ff_125C | 3.978 | not measured | lsb at sf_n40C (99.8 ps, 6 to 30 ps), lsb_typ at tt_27C (91.3 ps, 10 to 20 ps), race at ss_n40C (-113.89 ps, margin at least 0 ps), energy at ff_125C (3.978 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long_footer_0p60_pullup_1p26 | fast_buffer_3 | 91.45 | ss_125C | 106.15 | ss_n40C | -56.74 | ff_125C | 4.447 | not measured | lsb at ss_125C (106.2 ps, 6 to 30 ps), lsb_typ at tt_27C (91.5 ps, 10 to 20 ps), race at ss_n40C (-56.74 ps, margin at least 0 ps), energy at ff_125C (4.447 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_1 | fast_buffer_2 | 92.07 | ss_125C | 125.34 | sf_n40C | -425.90 | ff_125C | 3.227 | not measured | lsb at ss_125C (125.3 ps, 6 to 30 ps), lsb_typ at tt_27C (92.1 ps, 10 to 20 ps), race at sf_n40C (-425.90 ps, margin at least 0 ps), energy at ff_125C (3.227 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p50_input_0p63_by_0p20_pullup_1p26 | fast_buffer_3 | 94.19 | sf_n40C | 104.98 | ss_n40C | -116.91 | ff_125C | 4.807 | not measured | lsb at sf_n40C (105.0 ps, 6 to 30 ps), lsb_typ at tt_27C (94.2 ps, 10 to 20 ps), race at ss_n40C (-116.91 ps, margin at least 0 ps), energy at ff_125C (4.807 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_2_long_footer_0p50_pullup_1p26 | fast_buffer_3 | 96.05 | ss_125C | 112.53 | ss_n40C | -51.70 | ff_125C | 4.425 | not measured | lsb at ss_125C (112.5 ps, 6 to 30 ps), lsb_typ at tt_27C (96.1 ps, 10 to 20 ps), race at ss_n40C (-51.70 ps, margin at least 0 ps), energy at ff_125C (4.425 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_shared_footer_0p76_input_0p63_by_0p20_pullup_1p26 | fast_buffer_2 | 97.58 | ss_125C | 106.46 | ss_n40C | -101.55 | ff_125C | 3.778 | not measured | lsb at ss_125C (106.5 ps, 6 to 30 ps), lsb_typ at tt_27C (97.6 ps, 10 to 20 ps), race at ss_n40C (-101.55 ps, margin at least 0 ps), energy at ff_125C (3.778 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_footer_0p42_input_0p63_by_0p20_pullup_1p26 | fast_buffer_3 | 98.30 | sf_n40C | 108.20 | ss_n40C | -110.87 | ff_125C | 4.776 | not measured | lsb at sf_n40C (108.2 ps, 6 to 30 ps), lsb_typ at tt_27C (98.3 ps, 10 to 20 ps), race at ss_n40C (-110.87 ps, margin at least 0 ps), energy at ff_125C (4.776 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_1 | fast_buffer_3 | 99.03 | ss_125C | 132.63 | sf_n40C | -421.88 | ff_125C | 4.025 | not measured | lsb at ss_125C (132.6 ps, 6 to 30 ps), lsb_typ at tt_27C (99.0 ps, 10 to 20 ps), race at sf_n40C (-421.88 ps, margin at least 0 ps), energy at ff_125C (4.025 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_3_long_shared_footer_0p76_input_0p63_by_0p20_pullup_1p26 | fast_buffer_3 | 104.55 | ss_125C | 113.76 | ss_n40C | -98.52 | ff_125C | 4.577 | not measured | lsb at ss_125C (113.8 ps, 6 to 30 ps), lsb_typ at tt_27C (104.5 ps, 10 to 20 ps), race at ss_n40C (-98.52 ps, margin at least 0 ps), energy at ff_125C (4.577 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_1_long | fast_buffer_2_long | 106.86 | ss_125C | 149.76 | sf_n40C | -447.76 | ff_125C | 3.820 | not measured | lsb at ss_125C (149.8 ps, 6 to 30 ps), lsb_typ at tt_27C (106.9 ps, 10 to 20 ps), race at sf_n40C (-447.76 ps, margin at least 0 ps), energy at ff_125C (3.820 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_1_long | fast_buffer_3_long | 113.66 | ss_125C | 156.33 | sf_n40C | -442.88 | ff_125C | 4.898 | not measured | lsb at ss_125C (156.3 ps, 6 to 30 ps), lsb_typ at tt_27C (113.7 ps, 10 to 20 ps), race at sf_n40C (-442.88 ps, margin at least 0 ps), energy at ff_125C (4.898 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_1_long | fast_buffer_2 | 124.95 | ss_125C | 162.64 | sf_n40C | -450.34 | ff_125C | 3.311 | not measured | lsb at ss_125C (162.6 ps, 6 to 30 ps), lsb_typ at tt_27C (125.0 ps, 10 to 20 ps), race at sf_n40C (-450.34 ps, margin at least 0 ps), energy at ff_125C (3.311 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
| freeze_buffer_1_long | fast_buffer_3 | 131.92 | ss_125C | 169.94 | sf_n40C | -446.32 | ff_125C | 4.110 | not measured | lsb at ss_125C (169.9 ps, 6 to 30 ps), lsb_typ at tt_27C (131.9 ps, 10 to 20 ps), race at sf_n40C (-446.32 ps, margin at least 0 ps), energy at ff_125C (4.110 pJ, at most 2.55 pJ for the lines), sigma at tt_27C (not measured, a mismatch run of both variants) |
