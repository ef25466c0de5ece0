# Energy of a conversion

We run whole conversions of codes 10 and 22 on a chain of eleven extracted three-stage tiles of the pair of `build/sizes.tcl`, `freeze_buffer_3_shared_footer_0p76_input_0p63_by_0p20_pullup_1p26` on the start line and `fast_buffer_1_long_reset_0p42_by_0p25` on the stop line, and compare their energy with C V² of the tile's nodes at each corner. The chain of the tile drawn without its boundary gates gives the lines' own figure, and the chain of the tile with them runs beside it. This note and `runs/energy_ratio.csv` were written by `bin/apart-time-sizer energy --workers 5`.

## Method

- The start rises at 0.1 ns and the stop at the centre of the code's window of input delay. Both are pulses of 7.5 ns, so the start falls first. The width must let the stop pass all 33 stages and the frozen stage settle before the start falls, at the slowest corner. In this run the stop reached f33 at most 6.44 ns after the start, on the gated chain at ss_n40C, 1.06 ns before the start falls.
- Each run lasts 19.5 ns, long enough for a start line that ran on to s33 to reset from there at the slowest corner. The latest reset ended at 17.66 ns, on the gated chain at ss_125C.
- A first run lets both edges run free, the stop 2 ns behind the start. Stage i passes when the stop reaches f<i> after the start is halfway from s<i> to s<i+1>, and the middle of two such delays guesses the centre of a code. In a conversion the two edges meet in the stages around the code, and there a code's window of input delay differs from the free-running LSB, so the guess can miss the code. The conversion run therefore bisects both ends of each code's window to 0.5 ps, from 100 ps either side of the guess, or from no delay to 2 ns where that bracket misses the code, and places the stop at the middle.
- Just before the start falls, s1 to s32 must hold the code, every s node must sit within a tenth of the supply of a rail and the stop must have passed f33. Otherwise the conversion fails.
- A stage ran on when an s node that was low at the code rises above half the supply after the falling edges, or when any s node is still high at the end of the run.
- The energy is the supply's charge from the start's rising edge until the last s or f node is back below a tenth of the supply, less the leakage at rest over the same time, times the supply. The print step is 20 ps.
- The two codes share the stop line's pass and differ by 12 start-line stages. Their difference gives the start line's energy a stage, and the rest of code 10 is the stop line's pass through 33 stages. A 32-stage conversion keeps the code's start-line stages and 32/33 of the stop line's pass, as each line's chain energy was scaled per stage before.
- The prediction is C V² of 32 stop-line stages and k start-line stages at the corner, with each line's nodes as the sizing note counts them.

## Bare chain

The chain of `tdc_stage3_pair_3_shared_footer_0p76_input_0p63_by_0p20_pullup_1p26_fast_1_long_reset_0p42_by_0p25_bare`. Energies are of a 32-stage conversion, a code that the line did not hold shows the code it held instead, and the last column gives the first stage that ran on at each code.

| corner | code 10 (pJ) | code 22 (pJ) | mean (pJ) | predicted (pJ) | measured / predicted | first stage that ran on |
| --- | --- | --- | --- | --- | --- | --- |
| tt_27C | 2.676 | 3.626 | 3.151 | 2.863 | 1.100 | no |
| tt_n40C | 2.632 | 3.568 | 3.100 | 2.851 | 1.087 | no |
| tt_125C | 2.759 | 3.738 | 3.248 | 2.890 | 1.124 | no |
| ss_n40C | 2.619 | 3.547 | 3.083 | 2.883 | 1.069 | no |
| ss_125C | 2.722 | 3.687 | 3.205 | 2.915 | 1.099 | no |
| ff_n40C | 2.648 | 3.589 | 3.119 | 2.816 | 1.108 | no |
| ff_125C | 2.809 | 3.800 | 3.305 | 2.863 | 1.154 | no |
| sf_n40C | 2.613 | 3.561 | 3.087 | 2.832 | 1.090 | no |
| sf_125C | 2.731 | 3.712 | 3.221 | 2.861 | 1.126 | no |
| fs_n40C | 2.657 | 3.584 | 3.120 | 2.870 | 1.087 | no |
| fs_125C | 2.804 | 3.783 | 3.294 | 2.922 | 1.127 | no |

The node capacitances come from `build/energy/nodes.csv`. Of the corners that converted both codes, the worst is ff_125C at 3.305 pJ.

The free-running LSB over stages 3 to 29, each code's guess and its window of input delay in the conversion run, and that run's CPU time. A window marked none is narrower than the 0.5 ps bracket.

| corner | free-running LSB (ps) | code 10 guess (ps) | code 10 window (ps) | code 22 guess (ps) | code 22 window (ps) | CPU (s) |
| --- | --- | --- | --- | --- | --- | --- |
| tt_27C | 13.76 | 207.7 | 199.3 to 212.6 | 373.1 | 356.9 to 370.5 | 83 |
| tt_n40C | 15.54 | 223.7 | 214.1 to 229.7 | 410.5 | 394.7 to 409.6 | 88 |
| tt_125C | 13.87 | 210.0 | 199.6 to 212.1 | 376.0 | 357.8 to 371.9 | 86 |
| ss_n40C | 28.32 | 357.6 | 326.2 to 353.5 | 697.4 | 662.9 to 690.6 | 86 |
| ss_125C | 23.37 | 314.0 | 281.4 to 304.1 | 594.6 | 558.5 to 581.5 | 85 |
| ff_n40C | 10.33 | 165.3 | 165.1 to 174.9 | 289.0 | 280.6 to 290.3 | 95 |
| ff_125C | 9.14 | 153.8 | 156.7 to 165.3 | 263.6 | 257.6 to 266.6 | 87 |
| sf_n40C | 14.60 | 220.2 | 225.4 to 238.3 | 392.5 | 391.5 to 405.6 | 89 |
| sf_125C | 10.55 | 180.4 | 184.5 to 194.3 | 306.8 | 300.7 to 310.9 | 91 |
| fs_n40C | 17.54 | 240.2 | 218.9 to 235.3 | 451.9 | 423.6 to 442.0 | 87 |
| fs_125C | 17.63 | 245.3 | 221.3 to 238.1 | 457.1 | 428.4 to 446.0 | 92 |

## Gated chain

The chain of `tdc_stage3_pair_3_shared_footer_0p76_input_0p63_by_0p20_pullup_1p26_fast_1_long_reset_0p42_by_0p25`. Energies are of a 32-stage conversion, a code that the line did not hold shows the code it held instead, and the last column gives the first stage that ran on at each code.

| corner | code 10 (pJ) | code 22 (pJ) | mean (pJ) | predicted (pJ) | measured / predicted | first stage that ran on |
| --- | --- | --- | --- | --- | --- | --- |
| tt_27C | 3.171 | 4.341 | 3.756 | 3.381 | 1.111 | no |
| tt_n40C | 3.116 | 4.271 | 3.694 | 3.371 | 1.096 | no |
| tt_125C | 3.275 | 4.469 | 3.872 | 3.409 | 1.136 | no |
| ss_n40C | 3.094 | 4.237 | 3.666 | 3.402 | 1.077 | no |
| ss_125C | 3.233 | 4.405 | 3.819 | 3.432 | 1.113 | no |
| ff_n40C | 3.141 | 4.306 | 3.724 | 3.337 | 1.116 | no |
| ff_125C | 3.336 | 4.554 | 3.945 | 3.386 | 1.165 | no |
| sf_n40C | 3.095 | 4.244 | 3.669 | 3.351 | 1.095 | no |
| sf_125C | 3.235 | 4.432 | 3.834 | 3.378 | 1.135 | no |
| fs_n40C | 3.129 | 4.268 | 3.699 | 3.390 | 1.091 | no |
| fs_125C | 3.329 | 4.538 | 3.933 | 3.447 | 1.141 | no |

The node capacitances come from `runs/stage/nodes.csv`. Of the corners that converted both codes, the worst is ff_125C at 3.945 pJ.

The free-running LSB over stages 3 to 29, each code's guess and its window of input delay in the conversion run, and that run's CPU time. A window marked none is narrower than the 0.5 ps bracket.

| corner | free-running LSB (ps) | code 10 guess (ps) | code 10 window (ps) | code 22 guess (ps) | code 22 window (ps) | CPU (s) |
| --- | --- | --- | --- | --- | --- | --- |
| tt_27C | 12.57 | 209.3 | 206.3 to 216.9 | 359.6 | 335.6 to 346.5 | 147 |
| tt_n40C | 14.81 | 229.7 | 224.4 to 238.5 | 407.0 | 381.0 to 393.1 | 183 |
| tt_125C | 13.14 | 215.2 | 208.7 to 220.1 | 372.9 | 346.9 to 358.6 | 170 |
| ss_n40C | 29.27 | 382.8 | 348.2 to 375.6 | 734.0 | 683.4 to 713.5 | 179 |
| ss_125C | 23.33 | 327.6 | 292.2 to 312.9 | 607.6 | 553.5 to 575.8 | 179 |
| ff_n40C | 9.48 | 168.8 | 176.0 to 185.0 | 282.2 | 273.4 to 281.2 | 152 |
| ff_125C | 8.63 | 160.4 | 170.3 to 177.8 | 263.7 | 258.0 to 265.4 | 149 |
| sf_n40C | 14.02 | 232.2 | 245.3 to 258.2 | 398.8 | 390.8 to 405.6 | 146 |
| sf_125C | 9.32 | 181.5 | 197.7 to 205.5 | 293.2 | 289.9 to 298.1 | 141 |
| fs_n40C | 16.94 | 245.3 | 222.8 to 237.7 | 448.0 | 404.8 to 421.6 | 130 |
| fs_125C | 17.53 | 255.8 | 230.2 to 245.9 | 466.4 | 422.4 to 439.2 | 125 |

## Share of the energy row

The two lines may take 2.55 pJ of the 3 pJ energy row at their worst corner. The bare chain's worst corner, ff_125C, takes 3.305 pJ, over that share.

The gated chain's mean less the bare chain's is the part of the encoder's share that the boundary gates' loads on the lines take.

| corner | bare (pJ) | gated (pJ) | gates (pJ) |
| --- | --- | --- | --- |
| tt_27C | 3.151 | 3.756 | 0.605 |
| tt_n40C | 3.100 | 3.694 | 0.594 |
| tt_125C | 3.248 | 3.872 | 0.624 |
| ss_n40C | 3.083 | 3.666 | 0.583 |
| ss_125C | 3.205 | 3.819 | 0.614 |
| ff_n40C | 3.119 | 3.724 | 0.605 |
| ff_125C | 3.305 | 3.945 | 0.640 |
| sf_n40C | 3.087 | 3.669 | 0.583 |
| sf_125C | 3.221 | 3.834 | 0.612 |
| fs_n40C | 3.120 | 3.699 | 0.578 |
| fs_125C | 3.294 | 3.933 | 0.640 |
