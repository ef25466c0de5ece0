# Encoder codes and energy

We run the encoder `tdc_encoder` behind the 32 boundary gates of the line through all 33 codes at each corner and check each code as read, the edges of every code bit and the boundary lines, and the encoder's share of a conversion against 0.30 pJ. This note was written by `bin/apart-time-sizer encoder --workers 8`.

## Method

- The encoder comes from `build/extracted/tdc_encoder.spice` and the boundary gates from `build/extracted/nand3.spice`, on one supply source. The line's nodes s, fb and f are ideal sources with 50p edges, so the charge of the gates' inputs is the line's.
- A conversion of code k fills s1 to sk at the solved pair's slow stage delay at the corner, each fb falling 0.34 of a slow stage after the s that follows it. The stop passes f1 to f33 at the fast stage delay and reaches fk 2.0 LSB after the start reached sk. f33 is `done`. The code is read 1.5 ns after `done` at the largest input delay, start falls 0.3 ns later, and the line resets from s1 upward at the slow stage delay.
- The energy of a code is the supply charge of the whole cycle, less that of an equal window with no edge, times the supply. The cell's figure is its mean over the 33 codes.
- The valid time runs from `done` rising to the last crossing of half the supply by a code bit, and is 0 where the code had settled before `done`.
- A boundary glitch is a fall of an hb line beyond the one of the code.
- Each ngspice run takes one corner with a print step of 20p.
- The line loads are what the gate inputs and their wires add to the line. We take the middle stage's s2, xlatch1_fb and f2 of the extracted pair tile and of its twin drawn without boundary gates, and count C V² for 33 stop-line nodes and 16 start-line s and fb nodes a conversion over uniform inputs.

## Results

| corner | worst code (fJ) | cell (pJ) | line loads (pJ) | share (pJ) | against 0.30 pJ | valid after done (ps) | boundary glitches | most edges of a bit | glitch at codes | CPU (s) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_27C | 380.9 at code 31 | 0.237 | 0.511 | 0.748 | **over** | 543.1 | 0 | 1 up, 1 down | none | 220.9 |
| tt_n40C | 369.0 at code 31 | 0.229 | 0.512 | 0.741 | **over** | 533.4 | 0 | 1 up, 1 down | none | 222.6 |
| tt_125C | 401.5 at code 31 | 0.249 | 0.512 | 0.761 | **over** | 549.9 | 0 | 1 up, 1 down | none | 224.3 |
| ss_n40C | 361.5 at code 31 | 0.228 | 0.511 | 0.740 | **over** | 726.6 | 0 | 1 up, 1 down | none | 235.7 |
| ss_125C | 389.5 at code 31 | 0.247 | 0.509 | 0.757 | **over** | 769.4 | 0 | 1 up, 1 down | none | 234.3 |
| ff_n40C | 374.2 at code 31 | 0.230 | 0.514 | 0.743 | **over** | 397.8 | 0 | 1 up, 1 down | none | 234.2 |
| ff_125C | 412.5 at code 31 | 0.251 | 0.516 | 0.767 | **over** | 410.6 | 0 | 1 up, 1 down | none | 236.0 |
| sf_n40C | 353.1 at code 31 | 0.225 | 0.512 | 0.737 | **over** | 553.7 | 1 | 1 up, 1 down | none | 244.1 |
| sf_125C | 392.7 at code 31 | 0.246 | 0.510 | 0.756 | **over** | 526.1 | 1 | 1 up, 1 down | none | 230.5 |
| fs_n40C | 377.8 at code 31 | 0.230 | 0.513 | 0.743 | **over** | 560.2 | 0 | 1 up, 1 down | none | 221.4 |
| fs_125C | 409.5 at code 31 | 0.252 | 0.517 | 0.769 | **over** | 604.1 | 0 | 1 up, 1 down | none | 235.9 |

| corner | added on s (fF) | added on fb (fF) | added on f (fF) |
| --- | --- | --- | --- |
| tt_27C | 2.707 | 2.356 | 2.324 |
| tt_n40C | 2.714 | 2.361 | 2.331 |
| tt_125C | 2.711 | 2.363 | 2.331 |
| ss_n40C | 2.706 | 2.361 | 2.326 |
| ss_125C | 2.693 | 2.356 | 2.317 |
| ff_n40C | 2.724 | 2.360 | 2.338 |
| ff_125C | 2.731 | 2.372 | 2.349 |
| sf_n40C | 2.718 | 2.350 | 2.331 |
| sf_125C | 2.705 | 2.343 | 2.322 |
| fs_n40C | 2.713 | 2.369 | 2.333 |
| fs_125C | 2.729 | 2.392 | 2.352 |

The valid time is the longest over the codes. A glitch at a code is a code bit that reads 0 but crossed half the supply up and back in the cycle. The command counts it among the edges and does not fail on it.

**Over its share.** At fs_125C, the corner of the highest share, the encoder takes 0.769 pJ a conversion against its share of 0.30 pJ.

Every code was read as expected, and no code bit rose or fell more than once in a cycle.

## C V² at tt_27C

A separate run of code 21 at tt_27C probes every net of the encoder and the boundary gates that the testbench's sources do not drive. In each of two states, at rest and evaluated, every probe holds its net at its operating voltage and one at a time carries the AC, so each net gives its own capacitance to all others. We sum the mean of the two states over the nets that cross half the supply once up and once down in the conversion, and compare C V² with the energy of code 21 in the code run.

57 nets toggle once each way. `xboundary22.stack_a`, `xboundary22.stack_b`, `xboundary23.stack_a`, `xboundary23.stack_b`, `xboundary24.stack_a`, `xboundary24.stack_b`, `xboundary25.stack_a`, `xboundary25.stack_b`, `xboundary26.stack_a`, `xboundary26.stack_b`, `xboundary27.stack_a`, `xboundary27.stack_b`, `xboundary28.stack_a`, `xboundary28.stack_b`, `xboundary29.stack_a`, `xboundary29.stack_b`, `xboundary30.stack_a`, `xboundary30.stack_b`, `xboundary31.stack_a` and `xboundary31.stack_b` cross half the supply but not once each way and are left out.

| toggled nets (fF) | C V² (fJ) | measured (fJ) | measured / C V² | within 20 % |
| --- | --- | --- | --- | --- |
| 85.00 | 275.4 | 260.8 | 0.947 | yes |

The probed run measured 247.8 fJ for the same code, so the probes leave the conversion's energy alone to 5.0 %.
