# Prediction of the solved pair

The solver's two line variants share one extracted three-stage tile of `layout/pairs`, whose middle stage `bin/apart-time-sizer characterise --mismatch no --workers 6 --output runs/stage; bin/apart-time-sizer characterise --tiles tdc_stage3_freeze_buffer_2_long_footer_0p50_pullup_1p26,tdc_stage3_freeze_buffer_2_long_footer_0p60_pullup_1p26,tdc_stage3_freeze_buffer_2_long_footer_0p76_pullup_1p26,tdc_stage3_fast_buffer_1_long_reset_0p42,tdc_stage3_fast_buffer_1_long_reset_0p42_by_0p25,tdc_stage3_fast_buffer_1_long_reset_0p42_by_0p35,tdc_stage3_pair_2_long_footer_0p60_pullup_1p26_fast_1_long_reset_0p42_by_0p25,tdc_stage3_freeze_buffer_3_long_footer_0p76_input_0p63_by_0p20_pullup_1p26 --workers 6 --output runs/stage; bin/apart-time-sizer characterise --tiles tdc_stage3_freeze_buffer_3_long_footer_0p68_input_0p63_by_0p20_pullup_1p26,tdc_stage3_freeze_buffer_3_long_footer_0p60_input_0p63_by_0p20_pullup_1p26,tdc_stage3_freeze_buffer_3_long_footer_0p50_input_0p63_by_0p20_pullup_1p26,tdc_stage3_freeze_buffer_3_long_footer_0p42_input_0p63_by_0p20_pullup_1p26,tdc_stage3_freeze_buffer_3_long_shared_footer_0p76_input_0p63_by_0p20_pullup_1p26,tdc_stage3_fast_buffer_1_long_reset_0p42_by_0p30,tdc_stage3_freeze_buffer_3_footer_0p42_input_0p63_by_0p20_pullup_1p26,tdc_stage3_freeze_buffer_3_shared_footer_0p76_input_0p63_by_0p20_pullup_1p26 --workers 8 --output runs/stage; bin/apart-time-sizer characterise --tiles tdc_stage3_pair_3_shared_footer_0p76_input_0p63_by_0p20_pullup_1p26_fast_1_long_reset_0p42_by_0p25,tdc_stage3_pair_3_long_footer_0p60_input_0p63_by_0p20_pullup_1p26_fast_1_long_reset_0p42_by_0p35 --workers 8 --output runs/stage; bin/apart-time-sizer characterise --tiles tdc_stage3 --workers 8 --output runs/stage; bin/apart-time-sizer characterise --tiles tdc_stage3_pair_3_shared_footer_0p76_input_0p63_by_0p20_pullup_1p26_fast_1_long_reset_0p42 --workers 8 --output runs/stage` simulated at every corner. The solver predicts each line from that variant's own tile, where the other line is the default partner, and this note checks that both predictions hold when the two variants share a tile. Each rising delay must come within 10 % of its prediction and the LSB, the slow less the fast rising delay, within 1.5 ps. The start line's reset must win its race against the stop line's fall at every corner.

Written by `bin/apart-time-sizer predict` from `build/sizes.tcl` and the characterisation tables.

## Pair

| item | value |
| --- | --- |
| start line (slow) | `freeze_buffer_3_shared_footer_0p76_input_0p63_by_0p20_pullup_1p26` |
| stop line (fast) | `fast_buffer_1_long_reset_0p42` |
| tile | `tdc_stage3_pair_3_shared_footer_0p76_input_0p63_by_0p20_pullup_1p26_fast_1_long_reset_0p42` |
| inside the solver's limits | no |

## Delays

Middle-stage rising delays in ps with no extra load, from the characterisation deck at its print step. Each error is the simulated figure less the predicted one, in percent of the prediction for a delay and in ps for the LSB.

| corner | slow predicted | slow simulated | slow error (%) | fast predicted | fast simulated | fast error (%) | LSB predicted | LSB simulated | LSB error (ps) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_27C | 166.46 | 166.65 | 0.11 | 148.46 | 148.18 | -0.19 | 18.00 | 18.47 | 0.47 |
| tt_n40C | 168.72 | 168.93 | 0.12 | 148.82 | 148.54 | -0.19 | 19.89 | 20.39 | 0.50 |
| tt_125C | 165.37 | 165.54 | 0.10 | 146.33 | 146.07 | -0.18 | 19.04 | 19.47 | 0.43 |
| ss_n40C | 204.26 | 204.53 | 0.13 | 169.37 | 169.12 | -0.15 | 34.89 | 35.41 | 0.52 |
| ss_125C | 197.18 | 197.38 | 0.10 | 167.25 | 167.03 | -0.13 | 29.93 | 30.35 | 0.42 |
| ff_n40C | 144.51 | 144.68 | 0.12 | 130.39 | 130.09 | -0.23 | 14.12 | 14.59 | 0.47 |
| ff_125C | 141.92 | 142.07 | 0.11 | 127.97 | 127.70 | -0.21 | 13.95 | 14.37 | 0.42 |
| sf_n40C | 180.84 | 181.06 | 0.12 | 160.93 | 160.50 | -0.27 | 19.90 | 20.56 | 0.66 |
| sf_125C | 166.73 | 166.90 | 0.10 | 150.78 | 150.46 | -0.21 | 15.94 | 16.44 | 0.50 |
| fs_n40C | 162.19 | 162.39 | 0.12 | 140.68 | 140.48 | -0.14 | 21.51 | 21.91 | 0.40 |
| fs_125C | 166.93 | 167.10 | 0.10 | 143.93 | 143.74 | -0.13 | 23.00 | 23.36 | 0.36 |

## Reset race

Stage k gets its footer back when the stop line's fall reaches it, so the start line's reset must have passed it by then. We set the start line's falling middle stage, measured with the stop held high so that the keeper fights it through the closed TG, against the stop line's falling middle stage, both with no extra load. The margin is the stop line's fall plus the simulated LSB above, less the start line's reset, and the race holds where it is not negative.

| corner | start reset (ps) | stop fall (ps) | margin (ps) | margin predicted (ps) | holds |
| --- | --- | --- | --- | --- | --- |
| tt_27C | 230.79 | 200.91 | -11.41 |  | no |
| tt_n40C | 230.14 | 199.59 | -10.16 |  | no |
| tt_125C | 231.02 | 202.52 | -9.03 |  | no |
| ss_n40C | 295.48 | 255.42 | -4.65 |  | no |
| ss_125C | 294.20 | 263.41 | -0.44 |  | no |
| ff_n40C | 183.00 | 156.43 | -11.98 |  | no |
| ff_125C | 186.06 | 159.95 | -11.74 |  | no |
| sf_n40C | 243.67 | 219.41 | -3.70 |  | no |
| sf_125C | 226.66 | 204.88 | -5.34 |  | no |
| fs_n40C | 233.74 | 195.80 | -16.03 | -15.91 | no |
| fs_125C | 244.18 | 209.25 | -11.57 |  | no |

## Misses

- tt_27C: the start line's reset loses the race by 11.41 ps.
- tt_n40C: the start line's reset loses the race by 10.16 ps.
- tt_125C: the start line's reset loses the race by 9.03 ps.
- ss_n40C: the start line's reset loses the race by 4.65 ps.
- ss_125C: the start line's reset loses the race by 0.44 ps.
- ff_n40C: the start line's reset loses the race by 11.98 ps.
- ff_125C: the start line's reset loses the race by 11.74 ps.
- sf_n40C: the start line's reset loses the race by 3.70 ps.
- sf_125C: the start line's reset loses the race by 5.34 ps.
- fs_n40C: the start line's reset loses the race by 16.03 ps.
- fs_125C: the start line's reset loses the race by 11.57 ps.

## Mismatch at tt_27C

`bin/apart-time-sizer characterise --tiles tdc_stage3_pair_3_shared_footer_0p76_input_0p63_by_0p20_pullup_1p26_fast_1_long_reset_0p42 --workers 8 --output runs/stage` ran 24 seeds of a chain of eleven pair tiles and wrote the arrivals of both lines at every node in `runs/stage/arrivals/tdc_stage3_pair_3_shared_footer_0p76_input_0p63_by_0p20_pullup_1p26_fast_1_long_reset_0p42.csv`. We take the stage delays of stages 1 to 31 from them and pool each sigma over those stages. The start line's stage sigma is 2.727 ps and the stop line's 3.238 ps. The stage LSB is taken seed by seed and set beside the two line sigmas in quadrature, and a sigma in LSB is taken of the chain's mean stage LSB, 18.38 ps.

| figure | sigma (ps) | sigma (LSB) | against the prediction |
| --- | --- | --- | --- |
| predicted | 4.299 | 0.239 |  |
| simulated stage LSB | 4.234 | 0.230 | 0.985 |
| line sigmas in quadrature | 4.233 | 0.230 | 0.985 |

Each seed's INL walk is the running sum of its stage LSBs over its own mean stage LSB, less one, at the transitions before stage 1 and after each stage. That mean is the slope of the straight line through the seed's first and last transition, so the walk is endpoint-fitted. The inl_mc row admits a sample whose largest absolute INL is at most 3 LSB.

| figure | value |
| --- | --- |
| worst seed | 7 |
| its largest absolute INL (LSB) | 2.012 |
| seeds within 3 LSB | 24 of 24 |
