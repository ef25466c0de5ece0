# Energy of a conversion

We run whole conversions of codes 10 and 22 on a chain of eleven extracted three-stage tiles of the pair of `/tmp/sizes_B.tcl`, `freeze_buffer_3_long_footer_0p60_input_0p63_by_0p20_pullup_1p26` on the start line and `fast_buffer_1_long_reset_0p42_by_0p35` on the stop line, and compare their energy with C V² of the tile's nodes at each corner. The chain of the tile drawn without its boundary gates gives the lines' own figure, and the chain of the tile with them runs beside it. This note and `runs/energy_long_input_ratio.csv` were written by `bin/apart-time-sizer energy --sizes /tmp/sizes_B.tcl --chains bare --workers 8 --output runs/energy_long_input.md --ratios runs/energy_long_input_ratio.csv`.

## Method

- The start rises at 0.1 ns and the stop at the centre of the code's window of input delay. Both are pulses of 7.5 ns, so the start falls first. The width must let the stop pass all 33 stages and the frozen stage settle before the start falls, at the slowest corner. In this run the stop reached f33 at most 5.52 ns after the start, on the bare chain at ss_n40C, 1.98 ns before the start falls.
- Each run lasts 19.5 ns, long enough for a start line that ran on to s33 to reset from there at the slowest corner. The latest reset ended at 18.09 ns, on the bare chain at ss_125C.
- A first run lets both edges run free, the stop 2 ns behind the start. Stage i passes when the stop reaches f<i> after the start is halfway from s<i> to s<i+1>, and the middle of two such delays guesses the centre of a code. In a conversion the two edges meet in the stages around the code, and there a code's window of input delay differs from the free-running LSB, so the guess can miss the code. The conversion run therefore bisects both ends of each code's window to 0.5 ps, from 100 ps either side of the guess, or from no delay to 2 ns where that bracket misses the code, and places the stop at the middle.
- Just before the start falls, s1 to s32 must hold the code, every s node must sit within a tenth of the supply of a rail and the stop must have passed f33. Otherwise the conversion fails.
- A stage ran on when an s node that was low at the code rises above half the supply after the falling edges, or when any s node is still high at the end of the run.
- The energy is the supply's charge from the start's rising edge until the last s or f node is back below a tenth of the supply, less the leakage at rest over the same time, times the supply. The print step is 20 ps.
- The two codes share the stop line's pass and differ by 12 start-line stages. Their difference gives the start line's energy a stage, and the rest of code 10 is the stop line's pass through 33 stages. A 32-stage conversion keeps the code's start-line stages and 32/33 of the stop line's pass, as each line's chain energy was scaled per stage before.
- The prediction is C V² of 32 stop-line stages and k start-line stages at the corner, with each line's nodes as the sizing note counts them.

## Bare chain

The chain of `tdc_stage3_pair_3_long_footer_0p60_input_0p63_by_0p20_pullup_1p26_fast_1_long_reset_0p42_by_0p35_bare`. Energies are of a 32-stage conversion, a code that the line did not hold shows the code it held instead, and the last column gives the first stage that ran on at each code.

| corner | code 10 (pJ) | code 22 (pJ) | mean (pJ) | predicted (pJ) | measured / predicted | first stage that ran on |
| --- | --- | --- | --- | --- | --- | --- |
| tt_27C | 3.008 | 4.051 | 3.530 | 3.202 | 1.102 | no |
| tt_n40C | 2.960 | 3.987 | 3.474 | 3.192 | 1.088 | no |
| tt_125C | 3.105 | 4.184 | 3.644 | 3.227 | 1.129 | no |
| ss_n40C | 2.951 | 3.961 | 3.456 | 3.224 | 1.072 | no |
| ss_125C | 3.065 | 4.123 | 3.594 | 3.252 | 1.105 | no |
| ff_n40C | 2.971 | 4.013 | 3.492 | 3.158 | 1.106 | no |
| ff_125C | 3.175 | 4.283 | 3.729 | 3.201 | 1.165 | no |
| sf_n40C | 2.945 | 3.982 | 3.464 | 3.173 | 1.091 | no |
| sf_125C | 3.082 | 4.156 | 3.619 | 3.201 | 1.131 | no |
| fs_n40C | 2.983 | 4.001 | 3.492 | 3.210 | 1.088 | no |
| fs_125C | 3.158 | 4.251 | 3.704 | 3.257 | 1.137 | no |

The node capacitances come from `build/energy/nodes.csv`. Of the corners that converted both codes, the worst is ff_125C at 3.729 pJ.

The free-running LSB over stages 3 to 29, each code's guess and its window of input delay in the conversion run, and that run's CPU time. A window marked none is narrower than the 0.5 ps bracket.

| corner | free-running LSB (ps) | code 10 guess (ps) | code 10 window (ps) | code 22 guess (ps) | code 22 window (ps) | CPU (s) |
| --- | --- | --- | --- | --- | --- | --- |
| tt_27C | 19.21 | 258.2 | 229.8 to 247.8 | 488.3 | 454.5 to 474.4 | 118 |
| tt_n40C | 21.21 | 276.4 | 245.8 to 265.3 | 531.2 | 493.9 to 516.6 | 114 |
| tt_125C | 16.48 | 232.1 | 206.1 to 222.1 | 429.7 | 397.9 to 414.3 | 119 |
| ss_n40C | 26.30 | 334.5 | 290.2 to 317.2 | 649.4 | 602.3 to 627.3 | 124 |
| ss_125C | 21.12 | 287.1 | 244.7 to 265.0 | 540.7 | 491.3 to 512.7 | 110 |
| ff_n40C | 16.88 | 224.9 | 203.3 to 222.4 | 427.2 | 400.0 to 416.8 | 119 |
| ff_125C | 12.91 | 188.6 | 174.7 to 187.2 | 343.6 | 323.9 to 336.8 | 111 |
| sf_n40C | 21.69 | 289.4 | 259.1 to 277.8 | 549.1 | 511.0 to 531.3 | 118 |
| sf_125C | 15.39 | 225.9 | 208.5 to 222.9 | 411.3 | 385.3 to 399.8 | 119 |
| fs_n40C | 21.03 | 268.1 | 234.3 to 255.0 | 521.3 | 481.7 to 503.2 | 123 |
| fs_125C | 17.81 | 241.9 | 207.0 to 224.2 | 455.5 | 415.1 to 432.7 | 128 |

## Share of the energy row

The two lines may take 2.55 pJ of the 3 pJ energy row at their worst corner. The bare chain's worst corner, ff_125C, takes 3.729 pJ, over that share.
