# Encoder codes and energy

We run the encoder `tdc_encoder` with its 32 tap gates through all 33 codes at each corner and check each code as read, the edges of every code bit and the energy of the conversion against the encoder's share of 0.30 pJ. This note was written by `bin/apart-time-sizer encoder --workers 2`.

## Method

- The encoder comes from `build/extracted/tdc_encoder.spice` and the tap gates from `build/extracted/tap_gate.spice`. The encoder and the tap gates share one supply source. The line's stages, start and done are ideal sources with 80 ps edges, so the charge of the tap gates' stage inputs is the line's.
- A conversion of code k fills stages 1 to k at 150 ps a stage, raises done after the longest fill and reads the code 3 ns later, while en is high. start then falls, and the stages reset from stage 1 upward at 200 ps a stage before done falls.
- The energy is the supply charge of the whole cycle, less that of an equal window with no edge, times the supply. The mean over the 33 codes is the encoder's energy a conversion over uniform inputs.
- The en delays run from done rising and from start falling to en at the far tap gate. The encoder delay runs from en rising to the last crossing of half the supply by a code bit while en is high.
- Each ngspice run takes one corner with a print step of 20p.

## Results

| corner | worst code (fJ) | mean (pJ) | share | en rise (ps) | en fall (ps) | encoder (ps) | most edges of a bit | glitch at codes | en net (fF) | CPU (s) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_27C | 1580.0 at code 32 | 0.900 | **over** | 317.6 | 336.1 | 993.2 | 1 up, 1 down | 32 | 62.81 | 197.0 |
| tt_n40C | 1551.0 at code 32 | 0.883 | **over** | 325.0 | 327.0 | 1003.1 | 1 up, 1 down | 32 | 62.99 | 204.0 |
| tt_125C | 1661.7 at code 32 | 0.946 | **over** | 309.5 | 351.2 | 964.8 | 1 up, 1 down | 32 | 62.97 | 174.7 |
| ss_n40C | 1556.3 at code 32 | 0.886 | **over** | 390.3 | 404.2 | 1337.9 | 1 up, 1 down | 32 | 62.89 | 181.7 |
| ss_125C | 1626.6 at code 32 | 0.929 | **over** | 372.6 | 442.6 | 1311.0 | 1 up, 1 down | 32 | 62.61 | 178.7 |
| ff_n40C | 1552.2 at code 32 | 0.883 | **over** | 287.0 | 265.2 | 767.9 | 1 up, 1 down | 32 | 63.13 | 191.2 |
| ff_125C | 1727.4 at code 32 | 0.976 | **over** | 270.2 | 286.4 | 744.5 | 1 up, 1 down | 32 | 63.44 | 172.9 |
| sf_n40C | 1528.9 at code 32 | 0.867 | **over** | 369.4 | 345.4 | 1048.5 | 1 up, 1 down | 32 | 63.00 | 184.7 |
| sf_125C | 1627.6 at code 32 | 0.923 | **over** | 328.6 | 339.2 | 964.1 | 1 up, 1 down | 32 | 62.66 | 188.7 |
| fs_n40C | 1573.9 at code 32 | 0.898 | **over** | 303.2 | 335.2 | 1018.0 | 1 up, 1 down | 32 | 63.04 | 198.7 |
| fs_125C | 1708.5 at code 32 | 0.974 | **over** | 305.0 | 381.9 | 1000.6 | 1 up, 1 down | 32 | 63.58 | 184.7 |

The en delays and the encoder delay are the longest over the codes. A glitch is a code bit that reads 0 but crossed half the supply up and back in the cycle. The command counts it among the edges and does not fail on it. The en net's capacitance is the mean of the net at rest and in the evaluated state of code 21.

**Over its share.** At ff_125C, the corner of the highest mean, the encoder takes 0.976 pJ a conversion against its share of 0.30 pJ.

Every code was read as expected, and no code bit rose or fell more than once in a cycle.

## C V² at tt_27C

A separate run of code 21 at tt_27C probes every net of the encoder and the tap gates that the testbench's sources do not drive. In each of two states, at rest and evaluated, every probe holds its net at its operating voltage and one at a time carries the AC, so each net gives its own capacitance to all others. We sum the mean of the two states over the nets that cross half the supply once up and once down in the conversion, and compare C V² with the energy of code 21 in the code run.

69 nets toggle once each way. No other net crosses half the supply.

|  | C (fF) | C V² (fJ) |
| --- | --- | --- |
| toggled nets | 409.75 | 1327.6 |
| en | 63.25 | 204.9 |

| measured (fJ) | measured / C V² | within 20 % | en share of C V² |
| --- | --- | --- | --- |
| 1093.2 | 0.823 | yes | 15.4 % |

The probed run measured 1089.3 fJ for the same code, so the probes leave the conversion's energy alone to 0.4 %.
