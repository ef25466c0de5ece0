# Stage characterisation

Written by `bin/apart-time-sizer report`, which `characterise` also runs at its end, from the tables in this folder. The delay tables were written by `bin/apart-time-sizer characterise --workers 6`.

## Middle stage at tt_27C

Delays with no extra load, the delay added by each femtofarad on the line's node, the node's own capacitance and the drive currents at half the supply.

| tile | line | variant | rise (ps) | fall (ps) | rise per fF (ps) | node | node (fF) | rise current (uA) | fall current (uA) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tdc_stage3 | slow | freeze_buffer_1 | 176.56 | 203.62 | 14.34 | sm1 | 5.558 | 98.199 | 61.165 |
| tdc_stage3 | fast | fast_buffer_1 | 118.28 | 111.44 | 6.64 | f2 | 7.075 | 122.461 | 164.113 |
| tdc_stage3_freeze_buffer_2 | slow | freeze_buffer_2 | 138.85 | 216.75 | 8.56 | sm1 | 6.089 | 196.397 | 61.165 |
| tdc_stage3_freeze_buffer_3 | slow | freeze_buffer_3 | 135.79 | 247.36 | 6.37 | sm1 | 7.113 | 294.596 | 61.165 |
| tdc_stage3_freeze_buffer_1_long | slow | freeze_buffer_1_long | 208.21 | 228.00 | 15.74 | sm1 | 6.395 | 98.199 | 61.165 |
| tdc_stage3_freeze_buffer_2_long | slow | freeze_buffer_2_long | 162.38 | 241.24 | 9.16 | sm1 | 6.927 | 196.397 | 61.165 |
| tdc_stage3_freeze_buffer_3_long | slow | freeze_buffer_3_long | 157.45 | 271.96 | 6.73 | sm1 | 7.951 | 294.596 | 61.165 |
| tdc_stage3_freeze_buffer_2_footer_0p50 | slow | freeze_buffer_2_footer_0p50 | 135.45 | 216.72 | 8.11 | sm1 | 6.076 | 211.092 | 61.165 |
| tdc_stage3_freeze_buffer_2_long_footer_0p50 | slow | freeze_buffer_2_long_footer_0p50 | 158.23 | 241.18 | 8.66 | sm1 | 6.915 | 211.092 | 61.165 |
| tdc_stage3_freeze_buffer_2_footer_0p60 | slow | freeze_buffer_2_footer_0p60 | 132.03 | 216.47 | 7.69 | sm1 | 6.019 | 227.952 | 61.165 |
| tdc_stage3_freeze_buffer_2_long_footer_0p60 | slow | freeze_buffer_2_long_footer_0p60 | 154.03 | 240.88 | 8.16 | sm1 | 6.858 | 227.952 | 61.165 |
| tdc_stage3_freeze_buffer_2_footer_0p68 | slow | freeze_buffer_2_footer_0p68 | 129.74 | 216.20 | 7.39 | sm1 | 5.966 | 240.381 | 61.165 |
| tdc_stage3_freeze_buffer_2_long_footer_0p68 | slow | freeze_buffer_2_long_footer_0p68 | 151.24 | 240.59 | 7.83 | sm1 | 6.805 | 240.381 | 61.165 |
| tdc_stage3_freeze_buffer_2_footer_0p76 | slow | freeze_buffer_2_footer_0p76 | 128.17 | 216.01 | 7.19 | sm1 | 5.918 | 250.126 | 61.165 |
| tdc_stage3_freeze_buffer_2_long_footer_0p76 | slow | freeze_buffer_2_long_footer_0p76 | 149.26 | 240.38 | 7.60 | sm1 | 6.757 | 250.126 | 61.165 |
| tdc_stage3_freeze_buffer_3_long_footer_0p76 | slow | freeze_buffer_3_long_footer_0p76 | 147.34 | 271.19 | 5.66 | sm1 | 7.705 | 375.189 | 61.165 |
| tdc_stage3_freeze_buffer_3_long_footer_0p76_by_0p225 | slow | freeze_buffer_3_long_footer_0p76_by_0p225 | 151.41 | 272.57 | 6.03 | sm1 | 7.929 | 345.390 | 61.165 |
| tdc_stage3_freeze_buffer_3_long_footer_0p76_by_0p30 | slow | freeze_buffer_3_long_footer_0p76_by_0p30 | 155.31 | 273.94 | 6.36 | sm1 | 8.166 | 320.621 | 61.165 |
| tdc_stage3_freeze_buffer_2_long_footer_0p76_by_0p30 | slow | freeze_buffer_2_long_footer_0p76_by_0p30 | 158.31 | 241.98 | 8.59 | sm1 | 7.055 | 213.747 | 61.165 |
| tdc_stage3_freeze_buffer_3_long_footer_0p76_input_0p63_by_0p225 | slow | freeze_buffer_3_long_footer_0p76_input_0p63_by_0p225 | 157.87 | 306.51 | 5.25 | sm1 | 8.936 | 458.183 | 61.165 |
| tdc_stage3_freeze_buffer_4_long_footer_0p76_input_0p63_by_0p225 | slow | freeze_buffer_4_long_footer_0p76_input_0p63_by_0p225 | 158.30 | 328.99 | 4.54 | sm1 | 9.727 | 610.910 | 61.165 |
| tdc_stage3_freeze_buffer_3_long_footer_0p76_input_0p50_by_0p18 | slow | freeze_buffer_3_long_footer_0p76_input_0p50_by_0p18 | 151.04 | 284.10 | 5.51 | sm1 | 8.139 | 410.766 | 61.165 |
| tdc_stage3_freeze_buffer_3_long_footer_0p76_input_0p63_by_0p20 | slow | freeze_buffer_3_long_footer_0p76_input_0p63_by_0p20 | 152.46 | 301.16 | 5.05 | sm1 | 8.828 | 477.049 | 61.165 |
| tdc_stage3_fast_buffer_2 | fast | fast_buffer_2 | 84.23 | 80.89 | 3.36 | f2 | 9.414 | 244.922 | 328.227 |
| tdc_stage3_fast_buffer_3 | fast | fast_buffer_3 | 80.72 | 78.31 | 2.27 | f2 | 12.847 | 367.383 | 492.340 |
| tdc_stage3_fast_buffer_1_long | fast | fast_buffer_1_long | 135.88 | 134.36 | 7.38 | f2 | 8.146 | 118.189 | 164.113 |
| tdc_stage3_fast_buffer_2_long | fast | fast_buffer_2_long | 101.28 | 103.35 | 3.77 | f2 | 11.444 | 236.379 | 328.227 |
| tdc_stage3_fast_buffer_3_long | fast | fast_buffer_3_long | 98.36 | 101.67 | 2.52 | f2 | 16.022 | 354.568 | 492.340 |
| tdc_stage3_fast_buffer_1_matched | fast | fast_buffer_1_matched | 160.07 | 147.67 | 7.51 | f2 | 9.306 | 118.189 | 218.582 |
| tdc_stage3_isolation_inverter_2 | fast | fast_buffer_1 | 132.64 | 122.37 | 6.68 | f2 | 8.271 | 122.461 | 164.113 |
| tdc_stage3_keeper_pulldown_2 | slow | freeze_buffer_1 | 176.56 | 203.65 | 14.37 | sm1 | 5.558 | 98.199 | 61.165 |
| tdc_stage3_pair_input_0p50_by_0p18_fast_1_long | fast | fast_buffer_1_long | 135.00 | 133.92 | 7.34 | f2 | 8.146 | 118.189 | 164.113 |
| tdc_stage3_pair_input_0p50_by_0p18_fast_1_long | slow | freeze_buffer_3_long_footer_0p76_input_0p50_by_0p18 | 151.03 | 284.07 | 5.50 | sm1 | 8.138 | 410.766 | 61.165 |
| tdc_stage3_pair_input_0p63_by_0p20_fast_1_long | fast | fast_buffer_1_long | 135.00 | 133.93 | 7.34 | f2 | 8.146 | 118.189 | 164.113 |
| tdc_stage3_pair_input_0p63_by_0p20_fast_1_long | slow | freeze_buffer_3_long_footer_0p76_input_0p63_by_0p20 | 152.45 | 301.15 | 5.05 | sm1 | 8.829 | 477.049 | 61.165 |
| tdc_stage3_pair_2_long_footer_0p60_fast_1_long | fast | fast_buffer_1_long | 135.34 | 134.11 | 7.35 | f2 | 8.145 | 118.189 | 164.113 |
| tdc_stage3_pair_2_long_footer_0p60_fast_1_long | slow | freeze_buffer_2_long_footer_0p60 | 154.03 | 240.88 | 8.16 | sm1 | 6.858 | 227.952 | 61.165 |

## Rising delay at every corner

Middle-stage rising delay in ps with no extra load.

| tile | line | tt_27C | tt_n40C | tt_125C | ss_n40C | ss_125C | ff_n40C | ff_125C | sf_n40C | sf_125C | fs_n40C | fs_125C |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tdc_stage3 | slow | 176.56 | 174.71 | 178.08 | 222.64 | 229.58 | 142.72 | 144.38 | 174.04 | 168.62 | 182.76 | 192.98 |
| tdc_stage3 | fast | 118.28 | 120.89 | 115.66 | 151.94 | 145.15 | 100.34 | 95.93 | 125.56 | 113.23 | 120.78 | 120.89 |
| tdc_stage3_freeze_buffer_2 | slow | 138.85 | 140.72 | 136.59 | 178.24 | 174.03 | 116.07 | 111.93 | 143.66 | 131.54 | 143.15 | 145.29 |
| tdc_stage3_freeze_buffer_3 | slow | 135.79 | 139.44 | 131.58 | 176.64 | 167.16 | 115.25 | 108.13 | 143.66 | 127.46 | 140.34 | 139.00 |
| tdc_stage3_freeze_buffer_1_long | slow | 208.21 | 202.56 | 211.49 | 247.72 | 265.82 | 168.17 | 173.59 | 199.87 | 200.60 | 212.66 | 228.38 |
| tdc_stage3_freeze_buffer_2_long | slow | 162.38 | 161.41 | 160.96 | 194.94 | 199.30 | 134.96 | 133.22 | 163.72 | 155.75 | 164.30 | 170.06 |
| tdc_stage3_freeze_buffer_3_long | slow | 157.45 | 158.51 | 153.65 | 190.77 | 189.29 | 132.66 | 127.39 | 162.60 | 149.90 | 159.25 | 160.82 |
| tdc_stage3_freeze_buffer_2_footer_0p50 | slow | 135.45 | 137.44 | 133.10 | 173.01 | 167.65 | 113.98 | 110.02 | 141.06 | 128.83 | 138.88 | 140.69 |
| tdc_stage3_freeze_buffer_2_long_footer_0p50 | slow | 158.23 | 157.47 | 156.72 | 188.73 | 191.71 | 132.33 | 130.89 | 160.56 | 152.47 | 159.09 | 164.46 |
| tdc_stage3_freeze_buffer_2_footer_0p60 | slow | 132.03 | 134.37 | 129.42 | 169.17 | 162.81 | 111.16 | 106.52 | 138.43 | 125.74 | 135.00 | 136.12 |
| tdc_stage3_freeze_buffer_2_long_footer_0p60 | slow | 154.03 | 153.62 | 152.21 | 184.12 | 185.88 | 128.78 | 126.55 | 157.40 | 148.69 | 154.33 | 158.87 |
| tdc_stage3_freeze_buffer_2_footer_0p68 | slow | 129.74 | 132.33 | 126.84 | 166.48 | 159.40 | 109.63 | 104.59 | 136.71 | 123.53 | 132.60 | 133.08 |
| tdc_stage3_freeze_buffer_2_long_footer_0p68 | slow | 151.24 | 151.17 | 149.06 | 180.88 | 181.76 | 126.79 | 124.10 | 155.26 | 145.99 | 151.38 | 155.16 |
| tdc_stage3_freeze_buffer_2_footer_0p76 | slow | 128.17 | 130.98 | 125.03 | 164.66 | 156.98 | 108.53 | 103.19 | 135.49 | 121.91 | 130.95 | 130.95 |
| tdc_stage3_freeze_buffer_2_long_footer_0p76 | slow | 149.26 | 149.46 | 146.82 | 178.68 | 178.86 | 125.45 | 122.31 | 153.76 | 144.03 | 149.34 | 152.55 |
| tdc_stage3_freeze_buffer_3_long_footer_0p76 | slow | 147.34 | 149.39 | 142.57 | 178.38 | 173.27 | 125.42 | 118.87 | 155.07 | 140.81 | 147.77 | 146.98 |
| tdc_stage3_freeze_buffer_3_long_footer_0p76_by_0p225 | slow | 151.41 | 152.75 | 147.57 | 182.06 | 178.82 | 128.48 | 123.41 | 158.44 | 145.75 | 151.14 | 152.08 |
| tdc_stage3_freeze_buffer_3_long_footer_0p76_by_0p30 | slow | 155.31 | 155.89 | 152.50 | 185.62 | 184.39 | 131.30 | 127.83 | 161.58 | 150.62 | 154.35 | 157.14 |
| tdc_stage3_freeze_buffer_2_long_footer_0p76_by_0p30 | slow | 158.31 | 156.63 | 158.32 | 186.65 | 191.64 | 131.96 | 132.72 | 160.88 | 155.37 | 156.71 | 164.24 |
| tdc_stage3_freeze_buffer_3_long_footer_0p76_input_0p63_by_0p225 | slow | 157.87 | 159.15 | 154.19 | 182.11 | 177.59 | 138.48 | 133.68 | 172.19 | 158.96 | 150.22 | 151.60 |
| tdc_stage3_freeze_buffer_4_long_footer_0p76_input_0p63_by_0p225 | slow | 158.30 | 161.21 | 152.66 | 184.32 | 175.51 | 140.31 | 132.54 | 175.35 | 158.27 | 151.11 | 149.18 |
| tdc_stage3_freeze_buffer_3_long_footer_0p76_input_0p50_by_0p18 | slow | 151.04 | 152.28 | 147.43 | 179.84 | 177.10 | 129.59 | 124.48 | 161.90 | 149.29 | 146.58 | 147.90 |
| tdc_stage3_freeze_buffer_3_long_footer_0p76_input_0p63_by_0p20 | slow | 152.46 | 154.19 | 148.27 | 176.95 | 171.27 | 133.72 | 128.09 | 166.31 | 152.33 | 146.04 | 146.32 |
| tdc_stage3_fast_buffer_2 | fast | 84.23 | 85.17 | 83.43 | 106.35 | 104.17 | 71.06 | 69.40 | 87.87 | 81.26 | 85.68 | 87.54 |
| tdc_stage3_fast_buffer_3 | fast | 80.72 | 81.23 | 80.35 | 101.70 | 100.74 | 67.44 | 66.50 | 83.43 | 77.97 | 82.14 | 84.70 |
| tdc_stage3_fast_buffer_1_long | fast | 135.88 | 134.91 | 135.83 | 153.57 | 155.18 | 118.22 | 119.00 | 145.62 | 139.83 | 127.91 | 133.83 |
| tdc_stage3_fast_buffer_2_long | fast | 101.28 | 99.64 | 102.47 | 113.05 | 116.72 | 87.62 | 89.98 | 106.69 | 104.81 | 95.24 | 101.47 |
| tdc_stage3_fast_buffer_3_long | fast | 98.36 | 96.37 | 99.93 | 109.63 | 114.22 | 84.54 | 87.47 | 102.77 | 101.91 | 92.52 | 99.30 |
| tdc_stage3_fast_buffer_1_matched | fast | 160.07 | 158.07 | 160.90 | 179.44 | 183.51 | 138.79 | 140.86 | 170.51 | 165.86 | 149.94 | 158.27 |
| tdc_stage3_isolation_inverter_2 | fast | 132.64 | 136.35 | 128.97 | 170.95 | 161.24 | 113.47 | 107.50 | 142.37 | 126.74 | 135.50 | 134.24 |
| tdc_stage3_keeper_pulldown_2 | slow | 176.56 | 174.75 | 178.06 | 222.69 | 229.55 | 142.75 | 144.36 | 174.07 | 168.59 | 182.81 | 192.97 |
| tdc_stage3_pair_input_0p50_by_0p18_fast_1_long | fast | 135.00 | 134.00 | 134.99 | 152.75 | 154.38 | 117.25 | 118.13 | 144.33 | 138.79 | 127.20 | 133.10 |
| tdc_stage3_pair_input_0p50_by_0p18_fast_1_long | slow | 151.03 | 152.27 | 147.42 | 179.82 | 177.09 | 129.58 | 124.47 | 161.88 | 149.27 | 146.57 | 147.88 |
| tdc_stage3_pair_input_0p63_by_0p20_fast_1_long | fast | 135.00 | 134.00 | 134.99 | 152.76 | 154.38 | 117.26 | 118.13 | 144.34 | 138.79 | 127.20 | 133.11 |
| tdc_stage3_pair_input_0p63_by_0p20_fast_1_long | slow | 152.45 | 154.17 | 148.26 | 176.93 | 171.25 | 133.71 | 128.08 | 166.30 | 152.32 | 146.03 | 146.31 |
| tdc_stage3_pair_2_long_footer_0p60_fast_1_long | fast | 135.34 | 134.33 | 135.32 | 153.06 | 154.70 | 117.62 | 118.47 | 144.82 | 139.20 | 127.48 | 133.40 |
| tdc_stage3_pair_2_long_footer_0p60_fast_1_long | slow | 154.03 | 153.62 | 152.21 | 184.12 | 185.88 | 128.78 | 126.55 | 157.40 | 148.69 | 154.33 | 158.87 |

## Mismatch at tt_27C

Stage sigmas in ps from `bin/apart-time-sizer characterise --workers 6`, pooled over stages 1 to 31 of a chain of eleven tiles. The last two columns are the stage LSB of the tile's own pair, measured sample by sample and from the two line sigmas added in quadrature.

| tile | samples | slow sigma | fast sigma | LSB mean | LSB sigma | quadrature |
| --- | --- | --- | --- | --- | --- | --- |
| tdc_stage3 | 24 | 8.701 | 6.627 | 58.43 | 10.853 | 10.937 |
| tdc_stage3_freeze_buffer_2 | 24 | 4.986 | 6.254 | 20.62 | 8.041 | 7.999 |
| tdc_stage3_freeze_buffer_3 | 24 | 4.050 | 6.315 | 17.72 | 7.443 | 7.502 |
| tdc_stage3_freeze_buffer_1_long | 24 | 9.974 | 6.612 | 90.42 | 11.989 | 11.966 |
| tdc_stage3_freeze_buffer_2_long | 24 | 5.341 | 6.370 | 44.14 | 8.185 | 8.313 |
| tdc_stage3_freeze_buffer_3_long | 24 | 4.371 | 6.326 | 39.28 | 7.706 | 7.690 |
| tdc_stage3_freeze_buffer_2_footer_0p50 | 24 | 4.903 | 6.309 | 17.63 | 7.804 | 7.990 |
| tdc_stage3_freeze_buffer_2_long_footer_0p50 | 24 | 5.225 | 6.077 | 40.40 | 7.873 | 8.014 |
| tdc_stage3_freeze_buffer_2_footer_0p60 | 24 | 4.853 | 6.292 | 14.24 | 7.759 | 7.946 |
| tdc_stage3_freeze_buffer_2_long_footer_0p60 | 24 | 5.139 | 6.060 | 36.24 | 7.797 | 7.946 |
| tdc_stage3_freeze_buffer_2_footer_0p68 | 24 | 4.827 | 6.278 | 11.99 | 7.733 | 7.919 |
| tdc_stage3_freeze_buffer_2_long_footer_0p68 | 24 | 5.096 | 6.046 | 33.48 | 7.755 | 7.907 |
| tdc_stage3_freeze_buffer_2_footer_0p76 | 24 | 4.814 | 6.265 | 10.43 | 7.715 | 7.901 |
| tdc_stage3_freeze_buffer_2_long_footer_0p76 | 24 | 5.079 | 6.035 | 31.60 | 7.685 | 7.887 |
| tdc_stage3_freeze_buffer_3_long_footer_0p76 | 24 | 4.475 | 5.971 | 29.69 | 7.535 | 7.462 |
| tdc_stage3_freeze_buffer_3_long_footer_0p76_by_0p225 | 24 | 4.526 | 6.224 | 33.74 | 7.458 | 7.696 |
| tdc_stage3_freeze_buffer_3_long_footer_0p76_by_0p30 | 24 | 4.438 | 6.325 | 37.57 | 7.935 | 7.727 |
| tdc_stage3_freeze_buffer_2_long_footer_0p76_by_0p30 | 24 | 5.228 | 5.847 | 40.71 | 7.836 | 7.844 |
| tdc_stage3_freeze_buffer_3_long_footer_0p76_input_0p63_by_0p225 | 24 | 2.644 | 5.926 | 40.22 | 6.505 | 6.489 |
| tdc_stage3_freeze_buffer_4_long_footer_0p76_input_0p63_by_0p225 | 24 | 2.520 | 6.493 | 40.49 | 7.044 | 6.965 |
| tdc_stage3_freeze_buffer_3_long_footer_0p76_input_0p50_by_0p18 | 24 | 3.104 | 5.863 | 33.33 | 6.504 | 6.634 |
| tdc_stage3_freeze_buffer_3_long_footer_0p76_input_0p63_by_0p20 | 24 | 2.671 | 6.154 | 34.67 | 6.697 | 6.709 |
| tdc_stage3_fast_buffer_2 | 24 | 8.732 | 3.232 | 92.40 | 9.306 | 9.311 |
| tdc_stage3_fast_buffer_3 | 24 | 8.645 | 2.369 | 97.27 | 8.931 | 8.964 |
| tdc_stage3_fast_buffer_1_long | 24 | 8.250 | 2.898 | 40.36 | 8.884 | 8.744 |
| tdc_stage3_fast_buffer_2_long | 24 | 8.037 | 1.508 | 76.19 | 8.115 | 8.177 |
| tdc_stage3_fast_buffer_3_long | 24 | 8.791 | 1.154 | 78.43 | 8.879 | 8.866 |
| tdc_stage3_fast_buffer_1_matched | 24 | 8.860 | 3.478 | 17.24 | 9.388 | 9.518 |
| tdc_stage3_isolation_inverter_2 | 24 | 8.697 | 7.725 | 43.81 | 11.925 | 11.633 |
| tdc_stage3_keeper_pulldown_2 | 24 | 8.795 | 6.364 | 58.50 | 10.641 | 10.856 |
| tdc_stage3_pair_input_0p50_by_0p18_fast_1_long | 24 | 3.157 | 2.744 | 15.88 | 4.218 | 4.182 |
| tdc_stage3_pair_input_0p63_by_0p20_fast_1_long | 24 | 2.591 | 2.853 | 17.32 | 3.892 | 3.855 |
| tdc_stage3_pair_2_long_footer_0p60_fast_1_long | 24 | 5.017 | 2.882 | 18.72 | 5.652 | 5.786 |
