# Energy of a conversion

We run whole conversions of codes 10 and 22 on a chain of eleven extracted three-stage tiles of the pair of `build/sizes.tcl`, `freeze_buffer_2_long_footer_0p60` on the start line and `fast_buffer_1_long` on the stop line, and compare their energy with C V² of the tile's nodes at each corner. The chain of the tile drawn without its boundary gates gives the lines' own figure, and the chain of the tile with them runs beside it. This note and `runs/energy_ratio.csv` were written by `bin/apart-time-sizer energy --nodes runs/pair/nodes.csv --workers 3`.

## Method

- The start rises at 0.1 ns and the stop at the centre of the code's window of input delay. Both are pulses of 7.5 ns, so the start falls first. The width must let the stop pass all 33 stages and the frozen stage settle before the start falls, at the slowest corner. In this run the stop reached f33 at most 6.68 ns after the start, on the gated chain at ss_n40C, 0.82 ns before the start falls.
- Each run lasts 19.5 ns, long enough for a start line that ran on to s33 to reset from there at the slowest corner. The latest reset ended at 18.64 ns, on the gated chain at ss_n40C.
- A first run lets both edges run free, the stop 2 ns behind the start. Stage i passes when the stop reaches f<i> after the start is halfway from s<i> to s<i+1>, and the middle of two such delays guesses the centre of a code. In a conversion the two edges meet in the stages around the code, and there a code's window of input delay differs from the free-running LSB, so the guess can miss the code. The conversion run therefore bisects both ends of each code's window to 0.5 ps, from 100 ps either side of the guess, or from no delay to 2 ns where that bracket misses the code, and places the stop at the middle.
- Just before the start falls, s1 to s32 must hold the code, every s node must sit within a tenth of the supply of a rail and the stop must have passed f33. Otherwise the conversion fails.
- A stage ran on when an s node that was low at the code rises above half the supply after the falling edges, or when any s node is still high at the end of the run.
- The energy is the supply's charge from the start's rising edge until the last s or f node is back below a tenth of the supply, less the leakage at rest over the same time, times the supply. The print step is 20 ps.
- The two codes share the stop line's pass and differ by 12 start-line stages. Their difference gives the start line's energy a stage, and the rest of code 10 is the stop line's pass through 33 stages. A 32-stage conversion keeps the code's start-line stages and 32/33 of the stop line's pass, as each line's chain energy was scaled per stage before.
- The prediction is C V² of 32 stop-line stages and k start-line stages at the corner, with each line's nodes as the sizing note counts them.

## Bare chain

The chain of `tdc_stage3_pair_2_long_footer_0p60_fast_1_long_bare`. Energies are of a 32-stage conversion, a code that the line did not hold shows the code it held instead, and the last column gives the first stage that ran on at each code.

| corner | code 10 (pJ) | code 22 (pJ) | mean (pJ) | predicted (pJ) | measured / predicted | first stage that ran on |
| --- | --- | --- | --- | --- | --- | --- |
| tt_27C | 3.843 | 3.840 | 3.841 | 2.841 | 1.352 | stages 10 and 22 |
| tt_n40C | 3.777 | 3.783 | 3.780 | 2.830 | 1.335 | stages 10 and 22 |
| tt_125C | 3.972 | 3.970 | 3.971 | 2.866 | 1.386 | stages 10 and 22 |
| ss_n40C | 3.779 | 3.773 | 3.776 | 2.859 | 1.320 | stages 10 and 22 |
| ss_125C | 3.930 | 3.923 | 3.927 | 2.888 | 1.360 | stages 10 and 22 |
| ff_n40C |  | gives 23 |  |  |  | stages 10 and 23 |
| ff_125C |  | gives 21 |  |  |  | stages 10 and 21 |
| sf_n40C |  | gives 24 |  |  |  | stages 10 and 24 |
| sf_125C |  | gives 20 |  |  |  | stages 10 and 20 |
| fs_n40C | 3.823 | 3.816 | 3.820 | 2.840 | 1.345 | stages 10 and 22 |
| fs_125C | 4.050 | 4.053 | 4.051 | 2.888 | 1.403 | stages 10 and 22 |

The node capacitances come from `build/energy/nodes.csv`. Of the corners that converted both codes, the worst is fs_125C at 4.051 pJ.

The free-running LSB over stages 3 to 29, each code's guess and its window of input delay in the conversion run, and that run's CPU time. A window marked none is narrower than the 0.5 ps bracket.

| corner | free-running LSB (ps) | code 10 guess (ps) | code 10 window (ps) | code 22 guess (ps) | code 22 window (ps) | CPU (s) |
| --- | --- | --- | --- | --- | --- | --- |
| tt_27C | -0.39 | 68.9 | 119.6 to 122.5 | 64.4 | 141.7 to 142.7 | 71 |
| tt_n40C | -0.49 | 65.5 | 120.1 to 122.4 | 58.5 | none at 137.0 | 69 |
| tt_125C | -1.06 | 62.7 | 109.8 to 112.7 | 50.2 | 129.8 to 130.7 | 74 |
| ss_n40C | 8.11 | 159.8 | 178.8 to 186.6 | 256.6 | 269.7 to 277.9 | 87 |
| ss_125C | 10.23 | 182.5 | 184.6 to 194.8 | 304.8 | 298.8 to 308.2 | 92 |
| ff_n40C | -6.17 | 5.6 | 83.1 to 84.4 | -68.2 | none at 89.6 | 74 |
| ff_125C | -7.35 | -7.5 | 72.1 to 72.8 | -95.4 | none at 75.4 | 69 |
| sf_n40C | -8.75 | -6.2 | 95.5 to 96.4 | -111.7 | none at 101.8 | 88 |
| sf_125C | -9.01 | -12.0 | 86.1 to 87.1 | -120.2 | none at 90.1 | 71 |
| fs_n40C | 8.10 | 147.9 | 156.7 to 163.4 | 245.0 | 244.8 to 253.0 | 88 |
| fs_125C | 7.74 | 147.1 | 150.4 to 158.6 | 240.1 | 235.2 to 242.3 | 89 |

Failed conversions:

- ff_n40C, code 22: 23 of s1 to s32 are high before the start falls, not 22
- ff_125C, code 22: 21 of s1 to s32 are high before the start falls, not 22
- sf_n40C, code 22: 24 of s1 to s32 are high before the start falls, not 22
- sf_125C, code 22: 20 of s1 to s32 are high before the start falls, not 22

## Gated chain

The chain of `tdc_stage3_pair_2_long_footer_0p60_fast_1_long`. Energies are of a 32-stage conversion, a code that the line did not hold shows the code it held instead, and the last column gives the first stage that ran on at each code.

| corner | code 10 (pJ) | code 22 (pJ) | mean (pJ) | predicted (pJ) | measured / predicted | first stage that ran on |
| --- | --- | --- | --- | --- | --- | --- |
| tt_27C | 4.870 | 4.860 | 4.865 | 3.482 | 1.397 | stages 10 and 22 |
| tt_n40C |  | gives 24 |  |  |  | stages 10 and 24 |
| tt_125C | 5.040 | 5.048 | 5.044 | 3.508 | 1.438 | stages 10 and 22 |
| ss_n40C | 4.789 | 4.783 | 4.786 | 3.500 | 1.367 | stages 10 and 22 |
| ss_125C | 4.988 | 4.976 | 4.982 | 3.527 | 1.413 | stages 10 and 22 |
| ff_n40C |  | gives 19 |  |  |  | stages 10 and 19 |
| ff_125C |  | gives 16 |  |  |  | stages 10 and 16 |
| sf_n40C |  | gives 16 |  |  |  | stages 10 and 16 |
| sf_125C |  | gives 14 |  |  |  | stages 10 and 14 |
| fs_n40C | 4.855 | 4.852 | 4.853 | 3.482 | 1.394 | stages 10 and 22 |
| fs_125C | 5.131 | 5.136 | 5.133 | 3.535 | 1.452 | stages 10 and 22 |

The node capacitances come from `runs/pair/nodes.csv`. Of the corners that converted both codes, the worst is fs_125C at 5.133 pJ.

The free-running LSB over stages 3 to 29, each code's guess and its window of input delay in the conversion run, and that run's CPU time. A window marked none is narrower than the 0.5 ps bracket.

| corner | free-running LSB (ps) | code 10 guess (ps) | code 10 window (ps) | code 22 guess (ps) | code 22 window (ps) | CPU (s) |
| --- | --- | --- | --- | --- | --- | --- |
| tt_27C | -2.58 | 61.9 | 138.0 to 139.3 | 30.9 | none at 143.8 | 119 |
| tt_n40C | -3.04 | 57.2 | 141.4 to 142.3 | 20.6 | none at 145.3 | 119 |
| tt_125C | -3.12 | 56.7 | 126.6 to 128.1 | 18.6 | none at 135.0 | 139 |
| ss_n40C | 6.43 | 159.5 | 192.5 to 196.0 | 236.6 | 218.5 to 219.6 | 134 |
| ss_125C | 9.44 | 189.5 | 196.3 to 203.3 | 302.6 | 263.8 to 268.4 | 145 |
| ff_n40C | -8.74 | -11.4 | none at 109.1 | -116.0 | none at 110.1 | 164 |
| ff_125C | -10.22 | -21.9 | none at 91.1 | -144.6 | none at 92.0 | 140 |
| sf_n40C | -12.77 | -29.4 | none at 137.9 | -182.0 | none at 138.4 | 149 |
| sf_125C | -12.33 | -29.1 | none at 113.5 | -177.1 | none at 114.5 | 124 |
| fs_n40C | 7.16 | 151.4 | 163.7 to 167.6 | 237.1 | 200.2 to 202.9 | 128 |
| fs_125C | 7.02 | 153.1 | 159.1 to 165.0 | 236.8 | 210.5 to 214.0 | 130 |

Failed conversions:

- tt_n40C, code 22: 24 of s1 to s32 are high before the start falls, not 22
- ff_n40C, code 22: 19 of s1 to s32 are high before the start falls, not 22
- ff_125C, code 22: 16 of s1 to s32 are high before the start falls, not 22
- sf_n40C, code 22: 16 of s1 to s32 are high before the start falls, not 22
- sf_125C, code 22: 14 of s1 to s32 are high before the start falls, not 22

## Share of the energy row

The two lines may take 2.55 pJ of the 3 pJ energy row at their worst corner. The bare chain's worst corner, fs_125C, takes 4.051 pJ, over that share, with stages that ran on.

The gated chain's mean less the bare chain's is the part of the encoder's share that the boundary gates' loads on the lines take.

| corner | bare (pJ) | gated (pJ) | gates (pJ) |
| --- | --- | --- | --- |
| tt_27C | 3.841 | 4.865 | 1.024 |
| tt_125C | 3.971 | 5.044 | 1.073 |
| ss_n40C | 3.776 | 4.786 | 1.010 |
| ss_125C | 3.927 | 4.982 | 1.055 |
| fs_n40C | 3.820 | 4.853 | 1.034 |
| fs_125C | 4.051 | 5.133 | 1.082 |
