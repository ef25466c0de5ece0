# Stage characterisation

Written by `bin/apart-time-sizer report`, which `characterise` also runs at its end, from the tables in this folder. The delay tables were written by `bin/apart-time-sizer characterise --tiles tdc_stage3_pair_2_long_footer_0p60_fast_1_long --workers 5 --output runs/pair`.

## Middle stage at tt_27C

Delays with no extra load, the delay added by each femtofarad on the line's node, the node's own capacitance and the drive currents at half the supply.

| tile | line | variant | rise (ps) | fall (ps) | rise per fF (ps) | node | node (fF) | rise current (uA) | fall current (uA) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tdc_stage3_pair_2_long_footer_0p60_fast_1_long | fast | fast_buffer_1_long | 168.08 | 160.44 | 7.25 | f2 | 11.399 | 118.189 | 164.113 |
| tdc_stage3_pair_2_long_footer_0p60_fast_1_long | slow | freeze_buffer_2_long_footer_0p60 | 166.77 | 256.15 | 8.36 | sm1 | 7.003 | 227.952 | 61.165 |

## Rising delay at every corner

Middle-stage rising delay in ps with no extra load.

| tile | line | tt_27C | tt_n40C | tt_125C | ss_n40C | ss_125C | ff_n40C | ff_125C | sf_n40C | sf_125C | fs_n40C | fs_125C |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tdc_stage3_pair_2_long_footer_0p60_fast_1_long | fast | 168.08 | 168.83 | 165.83 | 192.50 | 189.37 | 147.61 | 145.46 | 182.83 | 171.33 | 159.18 | 162.68 |
| tdc_stage3_pair_2_long_footer_0p60_fast_1_long | slow | 166.77 | 167.02 | 164.04 | 200.24 | 200.30 | 139.87 | 136.36 | 171.56 | 160.56 | 167.22 | 170.86 |

## Mismatch at tt_27C

Stage sigmas in ps from `bin/apart-time-sizer characterise --tiles tdc_stage3_pair_2_long_footer_0p60_fast_1_long --workers 5 --output runs/pair`, pooled over stages 1 to 31 of a chain of eleven tiles. The last two columns are the stage LSB of the tile's own pair, measured sample by sample and from the two line sigmas added in quadrature.

| tile | samples | slow sigma | fast sigma | LSB mean | LSB sigma | quadrature |
| --- | --- | --- | --- | --- | --- | --- |
| tdc_stage3_pair_2_long_footer_0p60_fast_1_long | 24 | 5.604 | 3.380 | -1.10 | 6.372 | 6.544 |
