# Regeneration of a frozen stage

Written by `bin/apart-time-sizer regeneration --workers 3` on the extracted tile `tdc_stage3_pair_2_long_footer_0p60_fast_1_long`, with the LSB of `build/sizes.tcl` at each corner.

The start and the stop enter `s0` and `f0` with the characterisation's 20 ps edges, the stop a delay T after the start, and `en` is tied low. One ngspice run a corner bisects T from -500 to 1000 ps, at most 20 steps, until the bracket between a T that leaves `s2` low and one that leaves it high is no wider than the LSB over 64. It then runs each side of the bracket once more. A side's regeneration time runs from `f1` rising through half the supply until `s2` is within 10 % of the supply of the rail it ends at and stays there, and every run goes 5 ns past the later edge.

The print step is 0.1 ps, finer than the characterisation's 5 ps. The print step caps ngspice's time step, and `s2` dwells near the latch's trip point long enough for a coarser step to move its regeneration time by tens of picoseconds.

| corner | LSB (ps) | bracket (ps) | low side (ps) | high side (ps) | worst (ps) | CPU (s) |
| --- | --- | --- | --- | --- | --- | --- |
| tt_27C | 18.19 | 71.8384 to 72.0215 | 905.8 | 923.0 | 923.0 | 274.6 |
| tt_n40C | 18.75 | 71.6553 to 71.8384 | 1375.2 | 1041.8 | 1375.2 | 281.0 |
| tt_125C | 16.42 | 68.9087 to 69.0918 | 814.0 | 746.2 | 814.0 | 277.1 |
| ss_n40C | 30.59 | 85.9375 to 86.3037 | 2122.1 | 1619.3 | 2122.1 | 247.1 |
| ss_125C | 30.75 | 83.7402 to 84.1064 | 881.1 | 1310.8 | 1310.8 | 246.0 |
| ff_n40C | 10.59 | 61.1267 to 61.2183 | 783.6 | 896.6 | 896.6 | 276.0 |
| ff_125C | 7.57 | 57.9224 to 58.0139 | 662.3 | 653.3 | 662.3 | 288.7 |
| sf_n40C | 11.82 | 66.8945 to 67.0776 | 900.2 | 1805.6 | 1805.6 | 273.2 |
| sf_125C | 8.90 | 65.8875 to 65.9790 | 817.8 | 777.1 | 817.8 | 289.7 |
| fs_n40C | 26.48 | 74.9512 to 75.3174 | 960.1 | 1082.8 | 1082.8 | 246.0 |
| fs_125C | 25.09 | 72.7539 to 73.1201 | 745.4 | 703.2 | 745.4 | 251.4 |

The longest regeneration is 2122.1 ps, at ss_n40C on the low side. Every side settled at least 2771 ps before the end of its run.

Each side's time grows as its T nears the decision point, and the bisection leaves that point anywhere inside the bracket. The larger of the two sides is therefore the figure to take for a stop within the LSB over 64 of the decision.

## Checks

We added this section by hand after the run.

We ran both sides at tt_27C once more as plain transients, each with the stop at its side's T written into the source, a print step of 0.05 ps and no bisection, on the same header, netlist and start edge. The figures below are read from the printed `meas` lines of `freeze_s` and `settle_s`.

| side | T (ps) | this run (ps) | plain transient at 0.05 ps (ps) |
| --- | --- | --- | --- |
| low | 71.838379 | 905.8 | 907.3 |
| high | 72.021484 | 923.0 | 921.9 |

The two agree within 1.5 ps.

The print step came from `bin/apart-time-sizer regeneration --corners tt_27C --step S --output build/step_S/regeneration.md`, one run for each step S. All six found the bracket above.

| print step (ps) | low side (ps) | high side (ps) | CPU (s) |
| --- | --- | --- | --- |
| 5 | 866.8 | 981.4 | 7.0 |
| 1 | 886.8 | 946.4 | 29.1 |
| 0.5 | 886.9 | 946.4 | 55.5 |
| 0.25 | 890.1 | 941.9 | 106.4 |
| 0.1 | 905.8 | 923.0 | 249.8 |
| 0.05 | 907.3 | 921.9 | 505.5 |

The 1 ps and 0.5 ps runs agree with each other but lie 20 to 25 ps from the 0.05 ps run, so a pair of steps that agree is not enough here. We keep 0.1 ps, within 1.5 ps of 0.05 ps at half the CPU time.
