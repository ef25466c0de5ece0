# Energy of a conversion

We compare the energy that the node capacitances of the tile `tdc_stage3_pair_2_long_footer_0p60_fast_1_long` predict with a whole cycle simulated on a chain of eleven of these tiles at tt_27C. The tile holds the pair of `build/sizes.tcl`, `freeze_buffer_2_long_footer_0p60` on the start line and `fast_buffer_1_long` on the stop line. This note was written by `bin/apart-time-sizer energy --workers 4`.

## Method

- The prediction is C V² at 1.8 V, summed over the nodes of the middle stage that a line charges once a cycle. Each capacitance is the mean of the node at rest and with its line passed, from `runs/stage/nodes.csv`, which `bin/apart-time-sizer capacitance --workers 6` wrote.
- The simulation launches one line alone through all 33 stages of the chain and then resets it. The supply charge of that cycle, less the leakage of the same window with no edge, times the supply and divided by 33 stages, gives the energy a stage.
- A conversion over uniform inputs passes the stop line through all 32 stages and the start line through half of them on average, each with its reset.

## Results

| line | nodes | predicted (fJ a stage) | simulated (fJ a stage) | simulated / predicted |
| --- | --- | --- | --- | --- |
| start | `sm1`, `s2`, `xlatch1_fb` | 64.60 | 59.52 | 0.921 |
| stop | `xfast1_fm`, `f2`, `fz1` | 58.83 | 64.50 | 1.096 |

|  | predicted (pJ) | simulated (pJ) | simulated / predicted | within 15 % |
| --- | --- | --- | --- | --- |
| conversion | 2.916 | 3.016 | 1.034 | yes |

The simulated conversion lies within 15 % of the prediction.

The solver predicted 2.916 pJ for this pair, taking each node from the tile of the variant that sets it. The simulated conversion is 1.034 of that figure.
