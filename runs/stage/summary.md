# Stage characterisation

Written by `bin/apart-time-sizer report`, which `characterise` also runs at its end, from the tables in this folder. The delay tables were written by `bin/apart-time-sizer characterise --workers 7`.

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
| tdc_stage3_freeze_buffer_3_long_footer_0p76 | slow | freeze_buffer_3_long_footer_0p76 | 148.78 | 272.16 | 5.76 | sm1 | 7.697 | 375.189 | 61.165 |
| tdc_stage3_freeze_buffer_3_long_footer_0p76_by_0p225 | slow | freeze_buffer_3_long_footer_0p76_by_0p225 | 152.90 | 273.54 | 6.10 | sm1 | 7.921 | 345.390 | 61.165 |
| tdc_stage3_freeze_buffer_3_long_footer_0p76_by_0p30 | slow | freeze_buffer_3_long_footer_0p76_by_0p30 | 156.81 | 274.93 | 6.44 | sm1 | 8.158 | 320.621 | 61.165 |
| tdc_stage3_freeze_buffer_2_long_footer_0p76_by_0p30 | slow | freeze_buffer_2_long_footer_0p76_by_0p30 | 159.90 | 242.90 | 8.65 | sm1 | 7.047 | 213.747 | 61.165 |
| tdc_stage3_freeze_buffer_3_long_footer_0p76_input_0p63_by_0p225 | slow | freeze_buffer_3_long_footer_0p76_input_0p63_by_0p225 | 159.18 | 307.51 | 5.34 | sm1 | 8.929 | 458.183 | 61.165 |
| tdc_stage3_freeze_buffer_4_long_footer_0p76_input_0p63_by_0p225 | slow | freeze_buffer_4_long_footer_0p76_input_0p63_by_0p225 | 159.38 | 330.01 | 4.66 | sm1 | 9.720 | 610.910 | 61.165 |
| tdc_stage3_freeze_buffer_3_long_footer_0p76_input_0p50_by_0p18 | slow | freeze_buffer_3_long_footer_0p76_input_0p50_by_0p18 | 152.45 | 285.08 | 5.60 | sm1 | 8.131 | 410.766 | 61.165 |
| tdc_stage3_freeze_buffer_3_long_footer_0p76_input_0p63_by_0p20 | slow | freeze_buffer_3_long_footer_0p76_input_0p63_by_0p20 | 153.71 | 302.16 | 5.15 | sm1 | 8.821 | 477.049 | 61.165 |
| tdc_stage3_fast_buffer_2 | fast | fast_buffer_2 | 84.23 | 80.88 | 3.36 | f2 | 9.413 | 244.922 | 328.227 |
| tdc_stage3_fast_buffer_3 | fast | fast_buffer_3 | 80.72 | 78.31 | 2.27 | f2 | 12.846 | 367.383 | 492.340 |
| tdc_stage3_fast_buffer_1_long | fast | fast_buffer_1_long | 135.88 | 134.35 | 7.37 | f2 | 8.145 | 118.189 | 164.113 |
| tdc_stage3_fast_buffer_2_long | fast | fast_buffer_2_long | 101.28 | 103.35 | 3.77 | f2 | 11.443 | 236.379 | 328.227 |
| tdc_stage3_fast_buffer_3_long | fast | fast_buffer_3_long | 98.36 | 101.67 | 2.52 | f2 | 16.021 | 354.568 | 492.340 |
| tdc_stage3_fast_buffer_1_matched | fast | fast_buffer_1_matched | 160.07 | 147.66 | 7.50 | f2 | 9.305 | 118.189 | 218.582 |
| tdc_stage3_isolation_inverter_2 | fast | fast_buffer_1 | 132.63 | 122.36 | 6.67 | f2 | 8.270 | 122.461 | 164.113 |
| tdc_stage3_keeper_pulldown_2 | slow | freeze_buffer_1 | 178.38 | 204.51 | 14.41 | sm1 | 5.551 | 98.199 | 61.165 |
| tdc_stage3_pair_input_0p50_by_0p18_fast_1_long | fast | fast_buffer_1_long | 135.00 | 133.92 | 7.34 | f2 | 8.146 | 118.189 | 164.113 |
| tdc_stage3_pair_input_0p50_by_0p18_fast_1_long | slow | freeze_buffer_3_long_footer_0p76_input_0p50_by_0p18 | 152.43 | 285.05 | 5.60 | sm1 | 8.131 | 410.766 | 61.165 |
| tdc_stage3_pair_input_0p63_by_0p20_fast_1_long | fast | fast_buffer_1_long | 135.00 | 133.93 | 7.34 | f2 | 8.146 | 118.189 | 164.113 |
| tdc_stage3_pair_input_0p63_by_0p20_fast_1_long | slow | freeze_buffer_3_long_footer_0p76_input_0p63_by_0p20 | 153.69 | 302.15 | 5.16 | sm1 | 8.821 | 477.049 | 61.165 |
| tdc_stage3_pair_2_long_footer_0p60_fast_1_long | fast | fast_buffer_1_long | 135.34 | 134.11 | 7.35 | f2 | 8.145 | 118.189 | 164.113 |
| tdc_stage3_pair_2_long_footer_0p60_fast_1_long | slow | freeze_buffer_2_long_footer_0p60 | 155.57 | 241.79 | 8.23 | sm1 | 6.850 | 227.952 | 61.165 |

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
| tdc_stage3_freeze_buffer_3_long_footer_0p76 | slow | 148.78 | 151.04 | 143.81 | 180.09 | 174.64 | 126.97 | 120.00 | 157.14 | 142.21 | 149.18 | 148.18 |
| tdc_stage3_freeze_buffer_3_long_footer_0p76_by_0p225 | slow | 152.90 | 154.39 | 148.85 | 183.79 | 180.22 | 130.04 | 124.61 | 160.55 | 147.22 | 152.58 | 153.33 |
| tdc_stage3_freeze_buffer_3_long_footer_0p76_by_0p30 | slow | 156.81 | 157.56 | 153.83 | 187.38 | 185.83 | 132.88 | 129.06 | 163.72 | 152.13 | 155.82 | 158.43 |
| tdc_stage3_freeze_buffer_2_long_footer_0p76_by_0p30 | slow | 159.90 | 158.32 | 159.73 | 188.44 | 193.22 | 133.58 | 134.03 | 163.01 | 156.94 | 158.24 | 165.64 |
| tdc_stage3_freeze_buffer_3_long_footer_0p76_input_0p63_by_0p225 | slow | 159.18 | 160.55 | 155.34 | 183.18 | 178.55 | 140.07 | 134.91 | 174.41 | 160.55 | 151.09 | 152.47 |
| tdc_stage3_freeze_buffer_4_long_footer_0p76_input_0p63_by_0p225 | slow | 159.38 | 162.35 | 153.59 | 185.04 | 176.20 | 141.71 | 133.59 | 177.36 | 159.68 | 151.69 | 149.80 |
| tdc_stage3_freeze_buffer_3_long_footer_0p76_input_0p50_by_0p18 | slow | 152.45 | 153.80 | 148.67 | 181.35 | 178.39 | 131.09 | 125.64 | 164.06 | 150.84 | 147.71 | 148.94 |
| tdc_stage3_freeze_buffer_3_long_footer_0p76_input_0p63_by_0p20 | slow | 153.71 | 155.58 | 149.35 | 177.99 | 172.16 | 135.29 | 129.24 | 168.46 | 153.85 | 146.89 | 147.13 |
| tdc_stage3_fast_buffer_2 | fast | 84.23 | 85.17 | 83.42 | 106.34 | 104.17 | 71.05 | 69.40 | 87.87 | 81.25 | 85.68 | 87.54 |
| tdc_stage3_fast_buffer_3 | fast | 80.72 | 81.23 | 80.34 | 101.69 | 100.74 | 67.44 | 66.50 | 83.43 | 77.96 | 82.13 | 84.70 |
| tdc_stage3_fast_buffer_1_long | fast | 135.88 | 134.90 | 135.82 | 153.56 | 155.17 | 118.22 | 118.99 | 145.61 | 139.82 | 127.90 | 133.82 |
| tdc_stage3_fast_buffer_2_long | fast | 101.28 | 99.64 | 102.46 | 113.05 | 116.72 | 87.61 | 89.98 | 106.68 | 104.80 | 95.23 | 101.47 |
| tdc_stage3_fast_buffer_3_long | fast | 98.36 | 96.37 | 99.93 | 109.62 | 114.21 | 84.53 | 87.47 | 102.77 | 101.90 | 92.52 | 99.30 |
| tdc_stage3_fast_buffer_1_matched | fast | 160.07 | 158.06 | 160.89 | 179.43 | 183.50 | 138.78 | 140.85 | 170.50 | 165.85 | 149.93 | 158.26 |
| tdc_stage3_isolation_inverter_2 | fast | 132.63 | 136.34 | 128.96 | 170.93 | 161.22 | 113.46 | 107.49 | 142.36 | 126.73 | 135.49 | 134.23 |
| tdc_stage3_keeper_pulldown_2 | slow | 178.38 | 176.75 | 179.69 | 224.96 | 231.44 | 144.60 | 145.85 | 176.56 | 170.37 | 184.61 | 194.61 |
| tdc_stage3_pair_input_0p50_by_0p18_fast_1_long | fast | 135.00 | 134.00 | 134.99 | 152.75 | 154.38 | 117.26 | 118.13 | 144.33 | 138.79 | 127.20 | 133.11 |
| tdc_stage3_pair_input_0p50_by_0p18_fast_1_long | slow | 152.43 | 153.79 | 148.65 | 181.33 | 178.38 | 131.08 | 125.63 | 164.04 | 150.82 | 147.70 | 148.92 |
| tdc_stage3_pair_input_0p63_by_0p20_fast_1_long | fast | 135.00 | 134.00 | 134.99 | 152.76 | 154.38 | 117.26 | 118.13 | 144.34 | 138.79 | 127.20 | 133.11 |
| tdc_stage3_pair_input_0p63_by_0p20_fast_1_long | slow | 153.69 | 155.56 | 149.34 | 177.98 | 172.15 | 135.28 | 129.24 | 168.44 | 153.84 | 146.88 | 147.12 |
| tdc_stage3_pair_2_long_footer_0p60_fast_1_long | fast | 135.34 | 134.33 | 135.32 | 153.06 | 154.70 | 117.62 | 118.48 | 144.82 | 139.20 | 127.48 | 133.40 |
| tdc_stage3_pair_2_long_footer_0p60_fast_1_long | slow | 155.57 | 155.31 | 153.61 | 185.90 | 187.41 | 130.34 | 127.83 | 159.51 | 150.24 | 155.83 | 160.26 |

## Mismatch at tt_27C

Stage sigmas in ps from `bin/apart-time-sizer characterise --workers 7`, pooled over stages 1 to 31 of a chain of eleven tiles. The last two columns are the stage LSB of the tile's own pair, measured sample by sample and from the two line sigmas added in quadrature.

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
| tdc_stage3_freeze_buffer_3_long_footer_0p76 | 24 | 4.430 | 6.164 | 30.95 | 7.532 | 7.591 |
| tdc_stage3_freeze_buffer_3_long_footer_0p76_by_0p225 | 24 | 4.428 | 6.032 | 35.30 | 7.445 | 7.483 |
| tdc_stage3_freeze_buffer_3_long_footer_0p76_by_0p30 | 24 | 4.533 | 6.202 | 39.39 | 7.741 | 7.683 |
| tdc_stage3_freeze_buffer_2_long_footer_0p76_by_0p30 | 24 | 5.090 | 6.189 | 42.43 | 7.946 | 8.013 |
| tdc_stage3_freeze_buffer_3_long_footer_0p76_input_0p63_by_0p225 | 24 | 2.587 | 6.368 | 41.61 | 6.873 | 6.874 |
| tdc_stage3_freeze_buffer_4_long_footer_0p76_input_0p63_by_0p225 | 24 | 2.576 | 6.402 | 41.81 | 6.982 | 6.900 |
| tdc_stage3_freeze_buffer_3_long_footer_0p76_input_0p50_by_0p18 | 24 | 3.145 | 6.367 | 34.52 | 7.109 | 7.101 |
| tdc_stage3_freeze_buffer_3_long_footer_0p76_input_0p63_by_0p20 | 24 | 2.632 | 6.179 | 36.04 | 6.661 | 6.716 |
| tdc_stage3_fast_buffer_2 | 24 | 8.735 | 3.131 | 94.57 | 9.238 | 9.279 |
| tdc_stage3_fast_buffer_3 | 24 | 8.816 | 2.384 | 98.24 | 9.185 | 9.132 |
| tdc_stage3_fast_buffer_1_long | 24 | 8.649 | 2.885 | 42.79 | 9.196 | 9.117 |
| tdc_stage3_fast_buffer_2_long | 24 | 9.151 | 1.490 | 77.19 | 9.275 | 9.271 |
| tdc_stage3_fast_buffer_3_long | 24 | 9.163 | 1.151 | 80.13 | 9.207 | 9.235 |
| tdc_stage3_fast_buffer_1_matched | 24 | 8.549 | 3.542 | 18.71 | 9.475 | 9.253 |
| tdc_stage3_isolation_inverter_2 | 24 | 8.679 | 7.459 | 44.82 | 11.181 | 11.444 |
| tdc_stage3_keeper_pulldown_2 | 24 | 8.956 | 6.295 | 60.31 | 11.159 | 10.947 |
| tdc_stage3_pair_input_0p50_by_0p18_fast_1_long | 24 | 3.136 | 2.839 | 17.41 | 4.164 | 4.230 |
| tdc_stage3_pair_input_0p63_by_0p20_fast_1_long | 24 | 2.487 | 2.840 | 18.65 | 3.824 | 3.775 |
| tdc_stage3_pair_2_long_footer_0p60_fast_1_long | 24 | 5.435 | 2.771 | 20.12 | 6.082 | 6.101 |
