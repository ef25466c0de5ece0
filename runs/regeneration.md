# Regeneration of a frozen stage

Written by `bin/apart-time-sizer regeneration --workers 3` on the extracted tile `tdc_stage3_pair_2_long_footer_0p60_fast_1_long`, with the LSB of `build/sizes.tcl` at each corner.

The start and the stop enter `s0` and `f0` with the characterisation's 20 ps edges, the stop a delay T after the start. One ngspice run a corner bisects T from -500 to 1000 ps, at most 20 steps, until the bracket between a T that leaves `s2` low and one that leaves it high is no wider than the LSB over 64. It then runs each side of the bracket once more. A side's regeneration time runs from `f1` rising through half the supply until `s2` is within 10 % of the supply of the rail it ends at and stays there, and every run goes 5 ns past the later edge.

The print step is 0.1 ps, finer than the characterisation's 5 ps. The print step caps ngspice's time step, and `s2` dwells near the latch's trip point long enough for a coarser step to move its regeneration time by tens of picoseconds.

| corner | LSB (ps) | bracket (ps) | low side (ps) | high side (ps) | worst (ps) | CPU (s) |
| --- | --- | --- | --- | --- | --- | --- |
| tt_27C | 18.19 | 89.9658 to 90.1489 | 1373.7 | 1106.8 | 1373.7 | 289.7 |
| tt_n40C | 18.75 | 95.2759 to 95.4590 | 1646.1 | 1555.9 | 1646.1 | 299.2 |
| tt_125C | 16.42 | 81.7261 to 81.9092 | 1247.1 | 908.8 | 1247.1 | 294.9 |
| ss_n40C | 30.59 | 112.6709 to 113.0371 | 2954.8 | 3601.3 | 3601.3 | 279.5 |
| ss_125C | 30.75 | 97.2900 to 97.6562 | 1394.0 | 1201.8 | 1394.0 | 278.6 |
| ff_n40C | 10.59 | 81.1768 to 81.2683 | 1285.5 | 1011.1 | 1285.5 | 317.8 |
| ff_125C | 7.57 | 69.7327 to 69.8242 | 853.3 | 863.6 | 863.6 | 326.8 |
| sf_n40C | 11.82 | 102.2339 to 102.4170 | 1470.9 | 1439.1 | 1470.9 | 294.9 |
| sf_125C | 8.90 | 84.7473 to 84.8389 | 939.5 | 1282.8 | 1282.8 | 313.4 |
| fs_n40C | 26.48 | 90.3320 to 90.6982 | 1834.7 | 1214.3 | 1834.7 | 289.9 |
| fs_125C | 25.09 | 79.7119 to 80.0781 | 1243.7 | 811.5 | 1243.7 | 290.2 |

The longest regeneration is 3601.3 ps, at ss_n40C on the high side. Every side settled at least 1256 ps before the end of its run.
