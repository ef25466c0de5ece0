# Stage characterisation

Written by `bin/apart-time-sizer report`, which `characterise` also runs at its end, from the tables in this folder. The delay tables were written by `bin/apart-time-sizer characterise --workers 6`.

## Middle stage at tt_27C

Delays with no extra load, the delay added by each femtofarad on the line's node, the node's own capacitance and the drive currents at half the supply.

| tile | line | variant | rise (ps) | fall (ps) | rise per fF (ps) | node | node (fF) | rise current (uA) | fall current (uA) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tdc_stage3 | slow | freeze_buffer_1 | 178.37 | 204.49 | 14.39 | sm1 | 5.551 | 98.199 | 61.165 |
| tdc_stage3 | fast | fast_buffer_1 | 118.27 | 111.43 | 6.65 | f2 | 7.074 | 122.461 | 164.113 |
| tdc_stage3_freeze_buffer_2 | slow | freeze_buffer_2 | 140.41 | 217.64 | 8.65 | sm1 | 6.082 | 196.397 | 61.165 |
| tdc_stage3_freeze_buffer_3 | slow | freeze_buffer_3 | 137.22 | 248.34 | 6.48 | sm1 | 7.107 | 294.596 | 61.165 |
| tdc_stage3_freeze_buffer_1_long | slow | freeze_buffer_1_long | 209.94 | 228.89 | 15.78 | sm1 | 6.387 | 98.199 | 61.165 |
| tdc_stage3_freeze_buffer_2_long | slow | freeze_buffer_2_long | 163.93 | 242.14 | 9.22 | sm1 | 6.919 | 196.397 | 61.165 |
| tdc_stage3_freeze_buffer_3_long | slow | freeze_buffer_3_long | 158.96 | 272.94 | 6.81 | sm1 | 7.943 | 294.596 | 61.165 |
| tdc_stage3_freeze_buffer_2_footer_0p50 | slow | freeze_buffer_2_footer_0p50 | 136.96 | 217.61 | 8.20 | sm1 | 6.069 | 211.092 | 61.165 |
| tdc_stage3_freeze_buffer_2_long_footer_0p50 | slow | freeze_buffer_2_long_footer_0p50 | 159.79 | 242.08 | 8.71 | sm1 | 6.907 | 211.092 | 61.165 |
| tdc_stage3_freeze_buffer_2_footer_0p60 | slow | freeze_buffer_2_footer_0p60 | 133.54 | 217.37 | 7.79 | sm1 | 6.013 | 227.952 | 61.165 |
| tdc_stage3_freeze_buffer_2_long_footer_0p60 | slow | freeze_buffer_2_long_footer_0p60 | 155.57 | 241.79 | 8.23 | sm1 | 6.850 | 227.952 | 61.165 |
| tdc_stage3_freeze_buffer_2_footer_0p68 | slow | freeze_buffer_2_footer_0p68 | 131.24 | 217.10 | 7.50 | sm1 | 5.959 | 240.381 | 61.165 |
| tdc_stage3_freeze_buffer_2_long_footer_0p68 | slow | freeze_buffer_2_long_footer_0p68 | 152.80 | 241.50 | 7.91 | sm1 | 6.796 | 240.381 | 61.165 |
| tdc_stage3_freeze_buffer_2_footer_0p76 | slow | freeze_buffer_2_footer_0p76 | 129.62 | 216.90 | 7.31 | sm1 | 5.912 | 250.126 | 61.165 |
| tdc_stage3_freeze_buffer_2_long_footer_0p76 | slow | freeze_buffer_2_long_footer_0p76 | 150.78 | 241.28 | 7.67 | sm1 | 6.749 | 250.126 | 61.165 |
| tdc_stage3_fast_buffer_2 | fast | fast_buffer_2 | 84.23 | 80.88 | 3.36 | f2 | 9.413 | 244.922 | 328.227 |
| tdc_stage3_fast_buffer_3 | fast | fast_buffer_3 | 80.72 | 78.31 | 2.27 | f2 | 12.846 | 367.383 | 492.340 |
| tdc_stage3_fast_buffer_1_long | fast | fast_buffer_1_long | 135.88 | 134.35 | 7.37 | f2 | 8.145 | 118.189 | 164.113 |
| tdc_stage3_fast_buffer_2_long | fast | fast_buffer_2_long | 101.28 | 103.35 | 3.77 | f2 | 11.443 | 236.379 | 328.227 |
| tdc_stage3_fast_buffer_3_long | fast | fast_buffer_3_long | 98.36 | 101.67 | 2.52 | f2 | 16.021 | 354.568 | 492.340 |
| tdc_stage3_isolation_inverter_2 | fast | fast_buffer_1 | 132.63 | 122.36 | 6.67 | f2 | 8.270 | 122.461 | 164.113 |
| tdc_stage3_keeper_pulldown_2 | slow | freeze_buffer_1 | 178.38 | 204.51 | 14.41 | sm1 | 5.551 | 98.199 | 61.165 |

## Rising delay at every corner

Middle-stage rising delay in ps with no extra load.

| tile | line | tt_27C | tt_n40C | tt_125C | ss_n40C | ss_125C | ff_n40C | ff_125C | sf_n40C | sf_125C | fs_n40C | fs_125C |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tdc_stage3 | slow | 178.37 | 176.71 | 179.71 | 224.90 | 231.46 | 144.57 | 145.87 | 176.52 | 170.40 | 184.55 | 194.62 |
| tdc_stage3 | fast | 118.27 | 120.88 | 115.65 | 151.92 | 145.15 | 100.33 | 95.92 | 125.55 | 113.22 | 120.77 | 120.88 |
| tdc_stage3_freeze_buffer_2 | slow | 140.41 | 142.48 | 137.92 | 180.27 | 175.58 | 117.69 | 113.14 | 145.85 | 132.98 | 144.72 | 146.64 |
| tdc_stage3_freeze_buffer_3 | slow | 137.22 | 141.09 | 132.78 | 178.57 | 168.58 | 116.72 | 109.17 | 145.76 | 128.78 | 141.83 | 140.20 |
| tdc_stage3_freeze_buffer_1_long | slow | 209.94 | 204.38 | 213.14 | 249.61 | 267.60 | 169.91 | 175.11 | 202.17 | 202.43 | 214.26 | 229.99 |
| tdc_stage3_freeze_buffer_2_long | slow | 163.93 | 163.08 | 162.36 | 196.69 | 200.86 | 136.58 | 134.54 | 165.85 | 157.31 | 165.78 | 171.46 |
| tdc_stage3_freeze_buffer_3_long | slow | 158.96 | 160.15 | 154.95 | 192.54 | 190.76 | 134.27 | 128.60 | 164.73 | 151.38 | 160.73 | 162.12 |
| tdc_stage3_freeze_buffer_2_footer_0p50 | slow | 136.96 | 139.17 | 134.43 | 175.02 | 169.21 | 115.57 | 111.20 | 143.24 | 130.25 | 140.43 | 142.03 |
| tdc_stage3_freeze_buffer_2_long_footer_0p50 | slow | 159.79 | 159.14 | 158.13 | 190.50 | 193.26 | 133.93 | 132.21 | 162.67 | 154.02 | 160.59 | 165.87 |
| tdc_stage3_freeze_buffer_2_footer_0p60 | slow | 133.54 | 136.05 | 130.69 | 171.18 | 164.34 | 112.74 | 107.70 | 140.58 | 127.16 | 136.58 | 137.43 |
| tdc_stage3_freeze_buffer_2_long_footer_0p60 | slow | 155.57 | 155.31 | 153.61 | 185.90 | 187.42 | 130.34 | 127.83 | 159.51 | 150.24 | 155.83 | 160.26 |
| tdc_stage3_freeze_buffer_2_footer_0p68 | slow | 131.24 | 134.03 | 128.10 | 168.47 | 160.88 | 111.15 | 105.73 | 138.81 | 124.92 | 134.15 | 134.36 |
| tdc_stage3_freeze_buffer_2_long_footer_0p68 | slow | 152.80 | 152.84 | 150.47 | 182.65 | 183.30 | 128.39 | 125.36 | 157.36 | 147.53 | 152.90 | 156.54 |
| tdc_stage3_freeze_buffer_2_footer_0p76 | slow | 129.62 | 132.68 | 126.30 | 166.62 | 158.45 | 110.07 | 104.28 | 137.62 | 123.28 | 132.47 | 132.22 |
| tdc_stage3_freeze_buffer_2_long_footer_0p76 | slow | 150.78 | 151.12 | 148.19 | 180.47 | 180.40 | 127.03 | 123.54 | 155.88 | 145.56 | 150.83 | 153.90 |
| tdc_stage3_fast_buffer_2 | fast | 84.23 | 85.17 | 83.42 | 106.34 | 104.17 | 71.05 | 69.40 | 87.87 | 81.25 | 85.68 | 87.54 |
| tdc_stage3_fast_buffer_3 | fast | 80.72 | 81.23 | 80.34 | 101.69 | 100.74 | 67.44 | 66.50 | 83.43 | 77.96 | 82.13 | 84.70 |
| tdc_stage3_fast_buffer_1_long | fast | 135.88 | 134.90 | 135.82 | 153.56 | 155.17 | 118.22 | 118.99 | 145.61 | 139.82 | 127.90 | 133.82 |
| tdc_stage3_fast_buffer_2_long | fast | 101.28 | 99.64 | 102.46 | 113.05 | 116.72 | 87.61 | 89.98 | 106.68 | 104.80 | 95.23 | 101.47 |
| tdc_stage3_fast_buffer_3_long | fast | 98.36 | 96.37 | 99.93 | 109.62 | 114.21 | 84.53 | 87.47 | 102.77 | 101.90 | 92.52 | 99.30 |
| tdc_stage3_isolation_inverter_2 | fast | 132.63 | 136.34 | 128.96 | 170.93 | 161.22 | 113.46 | 107.49 | 142.36 | 126.73 | 135.49 | 134.23 |
| tdc_stage3_keeper_pulldown_2 | slow | 178.38 | 176.75 | 179.69 | 224.96 | 231.44 | 144.60 | 145.85 | 176.56 | 170.37 | 184.61 | 194.61 |

## Mismatch at tt_27C

Stage sigmas in ps from `bin/apart-time-sizer characterise --workers 6`, pooled over stages 1 to 31 of a chain of eleven tiles. The last two columns are the stage LSB of the tile's own pair, measured sample by sample and from the two line sigmas added in quadrature.

| tile | samples | slow sigma | fast sigma | LSB mean | LSB sigma | quadrature |
| --- | --- | --- | --- | --- | --- | --- |
| tdc_stage3 | 24 | 8.877 | 6.557 | 59.64 | 10.819 | 11.036 |
| tdc_stage3_freeze_buffer_2 | 24 | 5.195 | 6.764 | 22.21 | 8.464 | 8.528 |
| tdc_stage3_freeze_buffer_3 | 24 | 4.341 | 6.528 | 19.04 | 7.972 | 7.840 |
| tdc_stage3_freeze_buffer_1_long | 24 | 9.872 | 6.797 | 91.69 | 11.930 | 11.985 |
| tdc_stage3_freeze_buffer_2_long | 24 | 5.706 | 6.470 | 45.39 | 8.486 | 8.627 |
| tdc_stage3_freeze_buffer_3_long | 24 | 4.568 | 6.260 | 40.96 | 7.742 | 7.749 |
| tdc_stage3_freeze_buffer_2_footer_0p50 | 24 | 4.794 | 6.196 | 19.11 | 8.078 | 7.834 |
| tdc_stage3_freeze_buffer_2_long_footer_0p50 | 24 | 5.501 | 6.332 | 41.54 | 8.544 | 8.388 |
| tdc_stage3_freeze_buffer_2_footer_0p60 | 24 | 4.750 | 6.178 | 15.69 | 8.051 | 7.793 |
| tdc_stage3_freeze_buffer_2_long_footer_0p60 | 24 | 5.433 | 6.314 | 37.36 | 8.493 | 8.329 |
| tdc_stage3_freeze_buffer_2_footer_0p68 | 24 | 4.728 | 6.165 | 13.42 | 8.033 | 7.769 |
| tdc_stage3_freeze_buffer_2_long_footer_0p68 | 24 | 5.397 | 6.302 | 34.59 | 8.464 | 8.297 |
| tdc_stage3_freeze_buffer_2_footer_0p76 | 24 | 4.716 | 6.153 | 11.83 | 8.021 | 7.753 |
| tdc_stage3_freeze_buffer_2_long_footer_0p76 | 24 | 5.321 | 6.291 | 32.66 | 8.357 | 8.240 |
| tdc_stage3_fast_buffer_2 | 24 | 8.735 | 3.131 | 94.57 | 9.238 | 9.279 |
| tdc_stage3_fast_buffer_3 | 24 | 8.816 | 2.384 | 98.24 | 9.185 | 9.132 |
| tdc_stage3_fast_buffer_1_long | 24 | 8.649 | 2.885 | 42.79 | 9.196 | 9.117 |
| tdc_stage3_fast_buffer_2_long | 24 | 9.151 | 1.490 | 77.19 | 9.275 | 9.271 |
| tdc_stage3_fast_buffer_3_long | 24 | 9.163 | 1.151 | 80.13 | 9.207 | 9.235 |
| tdc_stage3_isolation_inverter_2 | 24 | 8.679 | 7.459 | 44.82 | 11.181 | 11.444 |
| tdc_stage3_keeper_pulldown_2 | 24 | 8.956 | 6.295 | 60.31 | 11.159 | 10.947 |
