# Stage characterisation

Written by `bin/apart-time-sizer report`, which `characterise` also runs at its end, from the tables in this folder. The delay tables were written by `bin/apart-time-sizer characterise --mismatch no --workers 6 --output runs/stage; bin/apart-time-sizer characterise --tiles tdc_stage3_freeze_buffer_2_long_footer_0p50_pullup_1p26,tdc_stage3_freeze_buffer_2_long_footer_0p60_pullup_1p26,tdc_stage3_freeze_buffer_2_long_footer_0p76_pullup_1p26,tdc_stage3_fast_buffer_1_long_reset_0p42,tdc_stage3_fast_buffer_1_long_reset_0p42_by_0p25,tdc_stage3_fast_buffer_1_long_reset_0p42_by_0p35,tdc_stage3_pair_2_long_footer_0p60_pullup_1p26_fast_1_long_reset_0p42_by_0p25,tdc_stage3_freeze_buffer_3_long_footer_0p76_input_0p63_by_0p20_pullup_1p26 --workers 6 --output runs/stage; bin/apart-time-sizer characterise --tiles tdc_stage3_freeze_buffer_3_long_footer_0p68_input_0p63_by_0p20_pullup_1p26,tdc_stage3_freeze_buffer_3_long_footer_0p60_input_0p63_by_0p20_pullup_1p26,tdc_stage3_freeze_buffer_3_long_footer_0p50_input_0p63_by_0p20_pullup_1p26,tdc_stage3_freeze_buffer_3_long_footer_0p42_input_0p63_by_0p20_pullup_1p26,tdc_stage3_freeze_buffer_3_long_shared_footer_0p76_input_0p63_by_0p20_pullup_1p26,tdc_stage3_fast_buffer_1_long_reset_0p42_by_0p30,tdc_stage3_freeze_buffer_3_footer_0p42_input_0p63_by_0p20_pullup_1p26,tdc_stage3_freeze_buffer_3_shared_footer_0p76_input_0p63_by_0p20_pullup_1p26 --workers 8 --output runs/stage; bin/apart-time-sizer characterise --tiles tdc_stage3_pair_3_shared_footer_0p76_input_0p63_by_0p20_pullup_1p26_fast_1_long_reset_0p42_by_0p25,tdc_stage3_pair_3_long_footer_0p60_input_0p63_by_0p20_pullup_1p26_fast_1_long_reset_0p42_by_0p35 --workers 8 --output runs/stage; bin/apart-time-sizer characterise --tiles tdc_stage3 --workers 8 --output runs/stage; bin/apart-time-sizer characterise --tiles tdc_stage3_pair_3_shared_footer_0p76_input_0p63_by_0p20_pullup_1p26_fast_1_long_reset_0p42 --workers 8 --output runs/stage`.

## Middle stage at tt_27C

Delays with no extra load, the delay added by each femtofarad on the line's node, the node's own capacitance and the drive currents at half the supply. The reset is the start line's falling edge with the stop held high, so each stage's keeper fights it. The stop line has none.

| tile | line | variant | rise (ps) | fall (ps) | reset (ps) | rise per fF (ps) | node | node (fF) | rise current (uA) | fall current (uA) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tdc_stage3 | slow | freeze_buffer_1 | 186.68 | 213.39 | 368.29 | 14.77 | sm1 | 5.547 | 98.199 | 61.165 |
| tdc_stage3 | fast | fast_buffer_1 | 137.24 | 127.01 |  | 6.61 | f2 | 9.083 | 122.461 | 164.113 |
| tdc_stage3_freeze_buffer_2 | slow | freeze_buffer_2 | 148.18 | 226.53 | 391.53 | 8.81 | sm1 | 6.076 | 196.397 | 61.165 |
| tdc_stage3_freeze_buffer_3 | slow | freeze_buffer_3 | 144.72 | 257.46 | 433.69 | 6.57 | sm1 | 7.115 | 294.596 | 61.165 |
| tdc_stage3_freeze_buffer_1_long | slow | freeze_buffer_1_long | 219.59 | 238.44 | 398.61 | 16.14 | sm1 | 6.387 | 98.199 | 61.165 |
| tdc_stage3_freeze_buffer_2_long | slow | freeze_buffer_2_long | 172.88 | 251.64 | 422.16 | 9.39 | sm1 | 6.918 | 196.397 | 61.165 |
| tdc_stage3_freeze_buffer_3_long | slow | freeze_buffer_3_long | 167.49 | 282.65 | 464.66 | 6.91 | sm1 | 7.955 | 294.596 | 61.165 |
| tdc_stage3_freeze_buffer_2_footer_0p50 | slow | freeze_buffer_2_footer_0p50 | 144.76 | 226.52 | 391.69 | 8.36 | sm1 | 6.064 | 211.092 | 61.165 |
| tdc_stage3_freeze_buffer_2_long_footer_0p50 | slow | freeze_buffer_2_long_footer_0p50 | 168.70 | 251.59 | 422.35 | 8.88 | sm1 | 6.905 | 211.092 | 61.165 |
| tdc_stage3_freeze_buffer_2_footer_0p60 | slow | freeze_buffer_2_footer_0p60 | 141.26 | 226.21 | 391.57 | 7.91 | sm1 | 6.008 | 227.952 | 61.165 |
| tdc_stage3_freeze_buffer_2_long_footer_0p60 | slow | freeze_buffer_2_long_footer_0p60 | 164.41 | 251.25 | 422.25 | 8.38 | sm1 | 6.849 | 227.952 | 61.165 |
| tdc_stage3_freeze_buffer_2_footer_0p68 | slow | freeze_buffer_2_footer_0p68 | 138.94 | 225.93 | 391.46 | 7.62 | sm1 | 5.954 | 240.381 | 61.165 |
| tdc_stage3_freeze_buffer_2_long_footer_0p68 | slow | freeze_buffer_2_long_footer_0p68 | 161.57 | 250.95 | 422.15 | 8.05 | sm1 | 6.795 | 240.381 | 61.165 |
| tdc_stage3_freeze_buffer_2_footer_0p76 | slow | freeze_buffer_2_footer_0p76 | 137.31 | 225.76 | 391.48 | 7.41 | sm1 | 5.907 | 250.126 | 61.165 |
| tdc_stage3_freeze_buffer_2_long_footer_0p76 | slow | freeze_buffer_2_long_footer_0p76 | 159.60 | 250.76 | 422.18 | 7.81 | sm1 | 6.748 | 250.126 | 61.165 |
| tdc_stage3_freeze_buffer_3_long_footer_0p76 | slow | freeze_buffer_3_long_footer_0p76 | 157.33 | 282.04 | 464.94 | 5.84 | sm1 | 7.711 | 375.189 | 61.165 |
| tdc_stage3_freeze_buffer_3_long_footer_0p76_by_0p225 | slow | freeze_buffer_3_long_footer_0p76_by_0p225 | 161.49 | 283.43 | 467.16 | 6.19 | sm1 | 7.936 | 345.390 | 61.165 |
| tdc_stage3_freeze_buffer_3_long_footer_0p76_by_0p30 | slow | freeze_buffer_3_long_footer_0p76_by_0p30 | 165.47 | 284.85 | 469.56 | 6.53 | sm1 | 8.175 | 320.621 | 61.165 |
| tdc_stage3_freeze_buffer_2_long_footer_0p76_by_0p30 | slow | freeze_buffer_2_long_footer_0p76_by_0p30 | 168.81 | 252.40 | 424.67 | 8.80 | sm1 | 7.047 | 213.747 | 61.165 |
| tdc_stage3_freeze_buffer_3_long_footer_0p76_input_0p63_by_0p225 | slow | freeze_buffer_3_long_footer_0p76_input_0p63_by_0p225 | 167.41 | 317.23 | 520.91 | 5.41 | sm1 | 8.944 | 458.183 | 61.165 |
| tdc_stage3_freeze_buffer_4_long_footer_0p76_input_0p63_by_0p225 | slow | freeze_buffer_4_long_footer_0p76_input_0p63_by_0p225 | 167.54 | 339.71 | 558.30 | 4.67 | sm1 | 9.733 | 610.910 | 61.165 |
| tdc_stage3_freeze_buffer_3_long_footer_0p76_input_0p50_by_0p18 | slow | freeze_buffer_3_long_footer_0p76_input_0p50_by_0p18 | 160.90 | 294.89 | 485.51 | 5.66 | sm1 | 8.145 | 410.766 | 61.165 |
| tdc_stage3_freeze_buffer_3_long_footer_0p76_input_0p63_by_0p20 | slow | freeze_buffer_3_long_footer_0p76_input_0p63_by_0p20 | 161.99 | 311.92 | 512.44 | 5.20 | sm1 | 8.835 | 477.049 | 61.165 |
| tdc_stage3_fast_buffer_2 | fast | fast_buffer_2 | 94.71 | 89.57 |  | 3.35 | f2 | 11.534 | 244.922 | 328.227 |
| tdc_stage3_fast_buffer_3 | fast | fast_buffer_3 | 87.72 | 84.16 |  | 2.26 | f2 | 14.918 | 367.383 | 492.340 |
| tdc_stage3_fast_buffer_1_long | fast | fast_buffer_1_long | 156.48 | 150.61 |  | 7.32 | f2 | 10.172 | 118.189 | 164.113 |
| tdc_stage3_fast_buffer_2_long | fast | fast_buffer_2_long | 112.79 | 112.50 |  | 3.71 | f2 | 13.598 | 236.379 | 328.227 |
| tdc_stage3_fast_buffer_3_long | fast | fast_buffer_3_long | 106.00 | 107.76 |  | 2.50 | f2 | 18.118 | 354.568 | 492.340 |
| tdc_stage3_fast_buffer_1_matched | fast | fast_buffer_1_matched | 181.22 | 162.05 |  | 7.43 | f2 | 11.333 | 118.189 | 218.582 |
| tdc_stage3_isolation_inverter_2 | fast | fast_buffer_1 | 151.23 | 137.54 |  | 6.64 | f2 | 10.292 | 122.461 | 164.113 |
| tdc_stage3_keeper_pulldown_2 | slow | freeze_buffer_1 | 186.96 | 213.66 | 374.75 | 14.78 | sm1 | 5.551 | 98.199 | 61.165 |
| tdc_stage3_pair_input_0p50_by_0p18_fast_1_long | fast | fast_buffer_1_long | 155.69 | 150.39 |  | 7.28 | f2 | 10.171 | 118.189 | 164.113 |
| tdc_stage3_pair_input_0p50_by_0p18_fast_1_long | slow | freeze_buffer_3_long_footer_0p76_input_0p50_by_0p18 | 161.17 | 295.19 | 486.14 | 5.66 | sm1 | 8.146 | 410.766 | 61.165 |
| tdc_stage3_pair_input_0p63_by_0p20_fast_1_long | fast | fast_buffer_1_long | 155.69 | 150.39 |  | 7.28 | f2 | 10.172 | 118.189 | 164.113 |
| tdc_stage3_pair_input_0p63_by_0p20_fast_1_long | slow | freeze_buffer_3_long_footer_0p76_input_0p63_by_0p20 | 162.25 | 312.21 | 513.08 | 5.21 | sm1 | 8.835 | 477.049 | 61.165 |
| tdc_stage3_pair_2_long_footer_0p60_fast_1_long | fast | fast_buffer_1_long | 155.97 | 150.47 |  | 7.30 | f2 | 10.172 | 118.189 | 164.113 |
| tdc_stage3_pair_2_long_footer_0p60_fast_1_long | slow | freeze_buffer_2_long_footer_0p60 | 164.71 | 251.54 | 422.82 | 8.38 | sm1 | 6.849 | 227.952 | 61.165 |
| tdc_stage3_freeze_buffer_2_long_footer_0p60_pullup_0p84 | slow | freeze_buffer_2_long_footer_0p60_pullup_0p84 | 171.86 | 178.51 | 253.10 | 8.44 | sm1 | 7.200 | 227.952 | 122.461 |
| tdc_stage3_freeze_buffer_2_long_footer_0p60_pullup_1p26 | slow | freeze_buffer_2_long_footer_0p60_pullup_1p26 | 179.14 | 156.11 | 205.98 | 8.55 | sm1 | 7.358 | 227.952 | 184.849 |
| tdc_stage3_freeze_buffer_2_long_footer_0p50_pullup_1p26 | slow | freeze_buffer_2_long_footer_0p50_pullup_1p26 | 183.74 | 156.20 | 205.91 | 9.06 | sm1 | 7.415 | 211.092 | 184.849 |
| tdc_stage3_freeze_buffer_2_long_footer_0p76_pullup_1p26 | slow | freeze_buffer_2_long_footer_0p76_pullup_1p26 | 173.90 | 155.97 | 206.11 | 7.97 | sm1 | 7.254 | 250.126 | 184.849 |
| tdc_stage3_freeze_buffer_3_long_footer_0p76_input_0p63_by_0p20_pullup_1p26 | slow | freeze_buffer_3_long_footer_0p76_input_0p63_by_0p20_pullup_1p26 | 172.98 | 191.41 | 251.26 | 5.36 | sm1 | 9.313 | 477.049 | 184.849 |
| tdc_stage3_fast_buffer_1_long_reset_0p42 | fast | fast_buffer_1_long_reset_0p42 | 148.45 | 201.07 |  | 7.32 | f2 | 9.763 | 118.189 | 164.113 |
| tdc_stage3_fast_buffer_1_long_reset_0p42_by_0p25 | fast | fast_buffer_1_long_reset_0p42_by_0p25 | 153.12 | 224.46 |  | 7.34 | f2 | 9.856 | 118.189 | 143.557 |
| tdc_stage3_fast_buffer_1_long_reset_0p42_by_0p35 | fast | fast_buffer_1_long_reset_0p42_by_0p35 | 158.11 | 263.42 |  | 7.34 | f2 | 9.996 | 118.189 | 113.786 |
| tdc_stage3_pair_2_long_footer_0p60_pullup_1p26_fast_1_long_reset_0p42_by_0p25 | fast | fast_buffer_1_long_reset_0p42_by_0p25 | 152.56 | 224.03 |  | 7.33 | f2 | 9.855 | 118.189 | 143.557 |
| tdc_stage3_pair_2_long_footer_0p60_pullup_1p26_fast_1_long_reset_0p42_by_0p25 | slow | freeze_buffer_2_long_footer_0p60_pullup_1p26 | 179.47 | 156.36 | 206.30 | 8.55 | sm1 | 7.358 | 227.952 | 184.849 |
| tdc_stage3_freeze_buffer_3_long_footer_0p68_input_0p63_by_0p20_pullup_1p26 | slow | freeze_buffer_3_long_footer_0p68_input_0p63_by_0p20_pullup_1p26 | 174.97 | 191.50 | 251.21 | 5.53 | sm1 | 9.399 | 452.602 | 184.849 |
| tdc_stage3_freeze_buffer_3_long_footer_0p60_input_0p63_by_0p20_pullup_1p26 | slow | freeze_buffer_3_long_footer_0p60_input_0p63_by_0p20_pullup_1p26 | 177.74 | 191.61 | 251.16 | 5.76 | sm1 | 9.490 | 422.283 | 184.849 |
| tdc_stage3_freeze_buffer_3_long_footer_0p50_input_0p63_by_0p20_pullup_1p26 | slow | freeze_buffer_3_long_footer_0p50_input_0p63_by_0p20_pullup_1p26 | 181.89 | 191.75 | 251.02 | 6.12 | sm1 | 9.609 | 382.626 | 184.849 |
| tdc_stage3_freeze_buffer_3_long_footer_0p42_input_0p63_by_0p20_pullup_1p26 | slow | freeze_buffer_3_long_footer_0p42_input_0p63_by_0p20_pullup_1p26 | 186.00 | 191.88 | 250.88 | 6.48 | sm1 | 9.680 | 349.263 | 184.849 |
| tdc_stage3_freeze_buffer_3_long_shared_footer_0p76_input_0p63_by_0p20_pullup_1p26 | slow | freeze_buffer_3_long_shared_footer_0p76_input_0p63_by_0p20_pullup_1p26 | 192.24 | 186.48 | 243.78 | 7.72 | sm1 | 9.504 | 264.830 | 184.849 |
| tdc_stage3_fast_buffer_1_long_reset_0p42_by_0p30 | fast | fast_buffer_1_long_reset_0p42_by_0p30 | 155.60 | 243.16 |  | 7.34 | f2 | 9.925 | 118.189 | 127.671 |
| tdc_stage3_freeze_buffer_3_footer_0p42_input_0p63_by_0p20_pullup_1p26 | slow | freeze_buffer_3_footer_0p42_input_0p63_by_0p20_pullup_1p26 | 161.65 | 179.36 | 237.57 | 6.22 | sm1 | 8.839 | 349.263 | 184.849 |
| tdc_stage3_freeze_buffer_3_shared_footer_0p76_input_0p63_by_0p20_pullup_1p26 | slow | freeze_buffer_3_shared_footer_0p76_input_0p63_by_0p20_pullup_1p26 | 166.40 | 173.86 | 230.51 | 7.34 | sm1 | 8.664 | 264.830 | 184.849 |
| tdc_stage3_pair_3_shared_footer_0p76_input_0p63_by_0p20_pullup_1p26_fast_1_long_reset_0p42_by_0p25 | fast | fast_buffer_1_long_reset_0p42_by_0p25 | 152.82 | 224.23 |  | 7.34 | f2 | 9.855 | 118.189 | 143.557 |
| tdc_stage3_pair_3_shared_footer_0p76_input_0p63_by_0p20_pullup_1p26_fast_1_long_reset_0p42_by_0p25 | slow | freeze_buffer_3_shared_footer_0p76_input_0p63_by_0p20_pullup_1p26 | 166.68 | 174.11 | 230.83 | 7.34 | sm1 | 8.663 | 264.830 | 184.849 |
| tdc_stage3_pair_3_long_footer_0p60_input_0p63_by_0p20_pullup_1p26_fast_1_long_reset_0p42_by_0p35 | fast | fast_buffer_1_long_reset_0p42_by_0p35 | 157.27 | 262.56 |  | 7.31 | f2 | 9.995 | 118.189 | 113.786 |
| tdc_stage3_pair_3_long_footer_0p60_input_0p63_by_0p20_pullup_1p26_fast_1_long_reset_0p42_by_0p35 | slow | freeze_buffer_3_long_footer_0p60_input_0p63_by_0p20_pullup_1p26 | 178.14 | 191.96 | 251.66 | 5.77 | sm1 | 9.490 | 422.283 | 184.849 |
| tdc_stage3_pair_3_shared_footer_0p76_input_0p63_by_0p20_pullup_1p26_fast_1_long_reset_0p42 | fast | fast_buffer_1_long_reset_0p42 | 148.18 | 200.91 |  | 7.32 | f2 | 9.762 | 118.189 | 164.113 |
| tdc_stage3_pair_3_shared_footer_0p76_input_0p63_by_0p20_pullup_1p26_fast_1_long_reset_0p42 | slow | freeze_buffer_3_shared_footer_0p76_input_0p63_by_0p20_pullup_1p26 | 166.65 | 174.09 | 230.79 | 7.34 | sm1 | 8.663 | 264.830 | 184.849 |

## Rising delay at every corner

Middle-stage rising delay in ps with no extra load.

| tile | line | tt_27C | tt_n40C | tt_125C | ss_n40C | ss_125C | ff_n40C | ff_125C | sf_n40C | sf_125C | fs_n40C | fs_125C |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tdc_stage3 | slow | 186.68 | 185.63 | 187.43 | 236.37 | 241.24 | 151.86 | 152.23 | 185.99 | 178.08 | 192.98 | 202.40 |
| tdc_stage3 | fast | 137.24 | 141.36 | 133.12 | 177.58 | 166.54 | 117.54 | 110.91 | 147.28 | 130.65 | 140.40 | 138.55 |
| tdc_stage3_freeze_buffer_2 | slow | 148.18 | 150.92 | 145.00 | 191.29 | 184.57 | 124.51 | 118.94 | 154.61 | 139.93 | 152.84 | 153.80 |
| tdc_stage3_freeze_buffer_3 | slow | 144.72 | 149.28 | 139.54 | 189.25 | 177.19 | 123.32 | 114.70 | 154.05 | 135.33 | 149.77 | 147.15 |
| tdc_stage3_freeze_buffer_1_long | slow | 219.59 | 214.52 | 222.13 | 261.86 | 278.59 | 178.27 | 182.57 | 212.94 | 211.49 | 223.78 | 238.96 |
| tdc_stage3_freeze_buffer_2_long | slow | 172.88 | 172.60 | 170.49 | 208.35 | 210.78 | 144.30 | 141.19 | 175.77 | 165.40 | 174.84 | 179.54 |
| tdc_stage3_freeze_buffer_3_long | slow | 167.49 | 169.31 | 162.65 | 203.80 | 200.24 | 141.65 | 134.94 | 174.07 | 158.98 | 169.52 | 169.87 |
| tdc_stage3_freeze_buffer_2_footer_0p50 | slow | 144.76 | 147.68 | 141.48 | 186.06 | 178.19 | 122.38 | 116.95 | 151.95 | 137.17 | 148.55 | 149.17 |
| tdc_stage3_freeze_buffer_2_long_footer_0p50 | slow | 168.70 | 168.66 | 166.22 | 202.16 | 203.12 | 141.66 | 138.79 | 172.57 | 162.05 | 169.63 | 173.90 |
| tdc_stage3_freeze_buffer_2_footer_0p60 | slow | 141.26 | 144.47 | 137.71 | 182.13 | 173.25 | 119.48 | 113.44 | 149.26 | 134.01 | 144.63 | 144.50 |
| tdc_stage3_freeze_buffer_2_long_footer_0p60 | slow | 164.41 | 164.78 | 161.60 | 197.48 | 197.22 | 137.98 | 134.38 | 169.33 | 158.23 | 164.82 | 168.19 |
| tdc_stage3_freeze_buffer_2_footer_0p68 | slow | 138.94 | 142.46 | 135.09 | 179.40 | 169.74 | 117.96 | 111.42 | 147.50 | 131.75 | 142.24 | 141.42 |
| tdc_stage3_freeze_buffer_2_long_footer_0p68 | slow | 161.57 | 162.28 | 158.41 | 194.24 | 193.03 | 136.06 | 131.93 | 167.17 | 155.48 | 161.84 | 164.45 |
| tdc_stage3_freeze_buffer_2_footer_0p76 | slow | 137.31 | 141.04 | 133.22 | 177.57 | 167.33 | 116.82 | 109.99 | 146.24 | 130.12 | 140.56 | 139.27 |
| tdc_stage3_freeze_buffer_2_long_footer_0p76 | slow | 159.60 | 160.59 | 156.16 | 192.06 | 190.13 | 134.67 | 130.11 | 165.68 | 153.51 | 159.83 | 161.82 |
| tdc_stage3_freeze_buffer_3_long_footer_0p76 | slow | 157.33 | 160.21 | 151.53 | 191.42 | 184.12 | 134.34 | 126.35 | 166.48 | 149.81 | 158.03 | 155.95 |
| tdc_stage3_freeze_buffer_3_long_footer_0p76_by_0p225 | slow | 161.49 | 163.60 | 156.63 | 195.17 | 189.77 | 137.45 | 130.95 | 169.92 | 154.85 | 161.47 | 161.14 |
| tdc_stage3_freeze_buffer_3_long_footer_0p76_by_0p30 | slow | 165.47 | 166.82 | 161.67 | 198.79 | 195.44 | 140.31 | 135.49 | 173.14 | 159.83 | 164.73 | 166.28 |
| tdc_stage3_freeze_buffer_2_long_footer_0p76_by_0p30 | slow | 168.81 | 167.83 | 167.81 | 200.09 | 203.10 | 141.32 | 140.71 | 172.88 | 165.02 | 167.25 | 173.69 |
| tdc_stage3_freeze_buffer_3_long_footer_0p76_input_0p63_by_0p225 | slow | 167.41 | 169.43 | 162.82 | 194.13 | 187.65 | 147.19 | 141.10 | 183.44 | 167.97 | 159.71 | 159.98 |
| tdc_stage3_freeze_buffer_4_long_footer_0p76_input_0p63_by_0p225 | slow | 167.54 | 171.15 | 160.89 | 195.95 | 185.11 | 148.74 | 139.61 | 186.13 | 166.85 | 160.32 | 157.16 |
| tdc_stage3_freeze_buffer_3_long_footer_0p76_input_0p50_by_0p18 | slow | 160.90 | 162.84 | 156.32 | 192.53 | 187.79 | 138.34 | 131.92 | 173.28 | 158.40 | 156.43 | 156.58 |
| tdc_stage3_freeze_buffer_3_long_footer_0p76_input_0p63_by_0p20 | slow | 161.99 | 164.46 | 156.81 | 188.97 | 181.25 | 142.44 | 135.43 | 177.47 | 161.23 | 155.51 | 154.61 |
| tdc_stage3_fast_buffer_2 | fast | 94.71 | 96.47 | 93.00 | 120.48 | 116.03 | 80.58 | 77.62 | 99.94 | 90.91 | 96.56 | 97.34 |
| tdc_stage3_fast_buffer_3 | fast | 87.72 | 88.78 | 86.81 | 111.11 | 108.75 | 73.88 | 72.05 | 91.52 | 84.53 | 89.36 | 91.32 |
| tdc_stage3_fast_buffer_1_long | fast | 156.48 | 156.53 | 155.08 | 178.11 | 176.95 | 137.14 | 136.09 | 169.46 | 160.11 | 147.77 | 152.27 |
| tdc_stage3_fast_buffer_2_long | fast | 112.79 | 111.69 | 113.17 | 126.69 | 128.91 | 98.23 | 99.49 | 119.99 | 116.16 | 106.26 | 111.86 |
| tdc_stage3_fast_buffer_3_long | fast | 106.00 | 104.34 | 107.06 | 118.66 | 122.35 | 91.55 | 93.81 | 111.54 | 109.44 | 99.79 | 106.20 |
| tdc_stage3_fast_buffer_1_matched | fast | 181.22 | 180.26 | 180.40 | 204.63 | 205.73 | 158.30 | 157.93 | 195.08 | 186.53 | 170.31 | 176.80 |
| tdc_stage3_isolation_inverter_2 | fast | 151.23 | 156.49 | 146.06 | 196.26 | 182.23 | 130.36 | 122.18 | 163.72 | 143.92 | 154.82 | 151.59 |
| tdc_stage3_keeper_pulldown_2 | slow | 186.96 | 185.95 | 187.66 | 236.76 | 241.54 | 152.12 | 152.44 | 186.31 | 178.31 | 193.29 | 202.67 |
| tdc_stage3_pair_input_0p50_by_0p18_fast_1_long | fast | 155.69 | 155.69 | 154.33 | 177.42 | 176.33 | 136.22 | 135.26 | 168.17 | 159.11 | 147.22 | 151.71 |
| tdc_stage3_pair_input_0p50_by_0p18_fast_1_long | slow | 161.17 | 163.12 | 156.56 | 192.88 | 188.09 | 138.60 | 132.13 | 173.59 | 158.65 | 156.70 | 156.82 |
| tdc_stage3_pair_input_0p63_by_0p20_fast_1_long | fast | 155.69 | 155.69 | 154.33 | 177.42 | 176.33 | 136.22 | 135.26 | 168.17 | 159.11 | 147.22 | 151.71 |
| tdc_stage3_pair_input_0p63_by_0p20_fast_1_long | slow | 162.25 | 164.74 | 157.03 | 189.28 | 181.53 | 142.69 | 135.63 | 177.77 | 161.47 | 155.77 | 154.84 |
| tdc_stage3_pair_2_long_footer_0p60_fast_1_long | fast | 155.97 | 155.99 | 154.60 | 177.65 | 176.54 | 136.56 | 135.58 | 168.65 | 159.49 | 147.41 | 151.91 |
| tdc_stage3_pair_2_long_footer_0p60_fast_1_long | slow | 164.71 | 165.10 | 161.87 | 197.86 | 197.54 | 138.26 | 134.61 | 169.67 | 158.51 | 165.13 | 168.47 |
| tdc_stage3_freeze_buffer_2_long_footer_0p60_pullup_0p84 | slow | 171.86 | 171.97 | 169.57 | 205.98 | 206.54 | 144.10 | 141.46 | 177.00 | 166.48 | 171.76 | 176.09 |
| tdc_stage3_freeze_buffer_2_long_footer_0p60_pullup_1p26 | slow | 179.14 | 179.28 | 176.95 | 214.38 | 214.83 | 150.53 | 148.28 | 184.60 | 173.75 | 178.93 | 183.79 |
| tdc_stage3_freeze_buffer_2_long_footer_0p50_pullup_1p26 | slow | 183.74 | 183.44 | 181.96 | 219.40 | 221.21 | 154.44 | 153.07 | 188.11 | 177.92 | 184.08 | 189.92 |
| tdc_stage3_freeze_buffer_2_long_footer_0p76_pullup_1p26 | slow | 173.90 | 174.71 | 171.02 | 208.48 | 207.12 | 146.89 | 143.61 | 180.57 | 168.56 | 173.53 | 176.81 |
| tdc_stage3_freeze_buffer_3_long_footer_0p76_input_0p63_by_0p20_pullup_1p26 | slow | 172.98 | 175.41 | 168.44 | 201.31 | 193.87 | 152.08 | 146.54 | 189.35 | 173.27 | 165.76 | 166.06 |
| tdc_stage3_fast_buffer_1_long_reset_0p42 | fast | 148.45 | 148.82 | 146.32 | 169.37 | 167.25 | 130.39 | 127.96 | 160.93 | 150.78 | 140.68 | 143.92 |
| tdc_stage3_fast_buffer_1_long_reset_0p42_by_0p25 | fast | 153.12 | 153.12 | 151.35 | 174.04 | 172.86 | 134.31 | 132.54 | 165.84 | 156.32 | 144.61 | 148.69 |
| tdc_stage3_fast_buffer_1_long_reset_0p42_by_0p35 | fast | 158.11 | 157.80 | 156.63 | 179.35 | 178.89 | 138.51 | 137.18 | 171.15 | 162.04 | 148.91 | 153.68 |
| tdc_stage3_pair_2_long_footer_0p60_pullup_1p26_fast_1_long_reset_0p42_by_0p25 | fast | 152.56 | 152.54 | 150.85 | 173.56 | 172.43 | 133.69 | 132.02 | 164.97 | 155.66 | 144.22 | 148.32 |
| tdc_stage3_pair_2_long_footer_0p60_pullup_1p26_fast_1_long_reset_0p42_by_0p25 | slow | 179.47 | 179.64 | 177.25 | 214.80 | 215.18 | 150.82 | 148.54 | 184.97 | 174.05 | 179.27 | 184.08 |
| tdc_stage3_freeze_buffer_3_long_footer_0p68_input_0p63_by_0p20_pullup_1p26 | slow | 174.97 | 177.17 | 170.71 | 203.48 | 196.73 | 153.54 | 148.30 | 190.94 | 175.29 | 167.73 | 168.64 |
| tdc_stage3_freeze_buffer_3_long_footer_0p60_input_0p63_by_0p20_pullup_1p26 | slow | 177.74 | 179.61 | 173.80 | 206.64 | 200.77 | 155.48 | 150.73 | 193.16 | 178.00 | 170.58 | 172.26 |
| tdc_stage3_freeze_buffer_3_long_footer_0p50_input_0p63_by_0p20_pullup_1p26 | slow | 181.89 | 183.38 | 178.28 | 211.13 | 206.46 | 159.06 | 155.04 | 196.44 | 181.79 | 175.13 | 177.67 |
| tdc_stage3_freeze_buffer_3_long_footer_0p42_input_0p63_by_0p20_pullup_1p26 | slow | 186.00 | 187.30 | 182.49 | 217.11 | 213.88 | 161.68 | 157.42 | 199.67 | 185.12 | 180.11 | 183.11 |
| tdc_stage3_freeze_buffer_3_long_shared_footer_0p76_input_0p63_by_0p20_pullup_1p26 | slow | 192.24 | 191.22 | 192.01 | 220.36 | 222.45 | 165.28 | 165.90 | 203.61 | 194.72 | 183.69 | 192.18 |
| tdc_stage3_fast_buffer_1_long_reset_0p42_by_0p30 | fast | 155.60 | 155.46 | 153.98 | 176.70 | 175.85 | 136.39 | 134.84 | 168.48 | 159.19 | 146.75 | 151.16 |
| tdc_stage3_freeze_buffer_3_footer_0p42_input_0p63_by_0p20_pullup_1p26 | slow | 161.65 | 165.91 | 157.80 | 202.22 | 190.40 | 142.12 | 135.37 | 178.07 | 159.03 | 159.66 | 159.82 |
| tdc_stage3_freeze_buffer_3_shared_footer_0p76_input_0p63_by_0p20_pullup_1p26 | slow | 166.40 | 168.67 | 165.32 | 204.21 | 197.12 | 144.46 | 141.89 | 180.78 | 166.68 | 162.15 | 166.88 |
| tdc_stage3_pair_3_shared_footer_0p76_input_0p63_by_0p20_pullup_1p26_fast_1_long_reset_0p42_by_0p25 | fast | 152.82 | 152.81 | 151.08 | 173.78 | 172.62 | 133.99 | 132.27 | 165.39 | 155.98 | 144.40 | 148.48 |
| tdc_stage3_pair_3_shared_footer_0p76_input_0p63_by_0p20_pullup_1p26_fast_1_long_reset_0p42_by_0p25 | slow | 166.68 | 168.96 | 165.56 | 204.57 | 197.41 | 144.71 | 142.09 | 181.10 | 166.93 | 162.42 | 167.12 |
| tdc_stage3_pair_3_long_footer_0p60_input_0p63_by_0p20_pullup_1p26_fast_1_long_reset_0p42_by_0p35 | fast | 157.27 | 156.96 | 155.89 | 178.62 | 178.26 | 137.57 | 136.38 | 169.86 | 161.04 | 148.32 | 153.12 |
| tdc_stage3_pair_3_long_footer_0p60_input_0p63_by_0p20_pullup_1p26_fast_1_long_reset_0p42_by_0p35 | slow | 178.14 | 180.03 | 174.16 | 207.13 | 201.17 | 155.84 | 151.05 | 193.62 | 178.37 | 170.98 | 172.60 |
| tdc_stage3_pair_3_shared_footer_0p76_input_0p63_by_0p20_pullup_1p26_fast_1_long_reset_0p42 | fast | 148.18 | 148.54 | 146.07 | 169.12 | 167.03 | 130.09 | 127.70 | 160.50 | 150.46 | 140.48 | 143.74 |
| tdc_stage3_pair_3_shared_footer_0p76_input_0p63_by_0p20_pullup_1p26_fast_1_long_reset_0p42 | slow | 166.65 | 168.93 | 165.54 | 204.53 | 197.38 | 144.68 | 142.07 | 181.06 | 166.90 | 162.39 | 167.10 |

## Mismatch at tt_27C

Stage sigmas in ps from `bin/apart-time-sizer characterise --tiles tdc_stage3_freeze_buffer_2_long_footer_0p50_pullup_1p26,tdc_stage3_freeze_buffer_2_long_footer_0p60_pullup_1p26,tdc_stage3_freeze_buffer_2_long_footer_0p76_pullup_1p26,tdc_stage3_fast_buffer_1_long_reset_0p42,tdc_stage3_fast_buffer_1_long_reset_0p42_by_0p25,tdc_stage3_fast_buffer_1_long_reset_0p42_by_0p35,tdc_stage3_pair_2_long_footer_0p60_pullup_1p26_fast_1_long_reset_0p42_by_0p25,tdc_stage3_freeze_buffer_3_long_footer_0p76_input_0p63_by_0p20_pullup_1p26 --workers 6 --output runs/stage; bin/apart-time-sizer characterise --tiles tdc_stage3_freeze_buffer_3_long_footer_0p68_input_0p63_by_0p20_pullup_1p26,tdc_stage3_freeze_buffer_3_long_footer_0p60_input_0p63_by_0p20_pullup_1p26,tdc_stage3_freeze_buffer_3_long_footer_0p50_input_0p63_by_0p20_pullup_1p26,tdc_stage3_freeze_buffer_3_long_footer_0p42_input_0p63_by_0p20_pullup_1p26,tdc_stage3_freeze_buffer_3_long_shared_footer_0p76_input_0p63_by_0p20_pullup_1p26,tdc_stage3_fast_buffer_1_long_reset_0p42_by_0p30,tdc_stage3_freeze_buffer_3_footer_0p42_input_0p63_by_0p20_pullup_1p26,tdc_stage3_freeze_buffer_3_shared_footer_0p76_input_0p63_by_0p20_pullup_1p26 --workers 8 --output runs/stage; bin/apart-time-sizer characterise --tiles tdc_stage3_pair_3_shared_footer_0p76_input_0p63_by_0p20_pullup_1p26_fast_1_long_reset_0p42_by_0p25,tdc_stage3_pair_3_long_footer_0p60_input_0p63_by_0p20_pullup_1p26_fast_1_long_reset_0p42_by_0p35 --workers 8 --output runs/stage; bin/apart-time-sizer characterise --tiles tdc_stage3 --workers 8 --output runs/stage; bin/apart-time-sizer characterise --tiles tdc_stage3_pair_3_shared_footer_0p76_input_0p63_by_0p20_pullup_1p26_fast_1_long_reset_0p42 --workers 8 --output runs/stage`, pooled over stages 1 to 31 of a chain of eleven tiles. The last two columns are the stage LSB of the tile's own pair, measured sample by sample and from the two line sigmas added in quadrature.

| tile | samples | slow sigma | fast sigma | LSB mean | LSB sigma | quadrature |
| --- | --- | --- | --- | --- | --- | --- |
| tdc_stage3_freeze_buffer_2_long_footer_0p50_pullup_1p26 | 24 | 5.660 | 7.569 | 46.46 | 9.118 | 9.451 |
| tdc_stage3_freeze_buffer_2_long_footer_0p60_pullup_1p26 | 24 | 5.596 | 7.547 | 41.88 | 9.051 | 9.395 |
| tdc_stage3_freeze_buffer_2_long_footer_0p76_pullup_1p26 | 24 | 5.552 | 7.515 | 36.71 | 8.990 | 9.344 |
| tdc_stage3_fast_buffer_1_long_reset_0p42 | 24 | 9.272 | 3.181 | 39.13 | 9.750 | 9.802 |
| tdc_stage3_fast_buffer_1_long_reset_0p42_by_0p25 | 24 | 9.241 | 3.432 | 34.47 | 9.764 | 9.858 |
| tdc_stage3_fast_buffer_1_long_reset_0p42_by_0p35 | 24 | 9.318 | 3.347 | 29.19 | 9.630 | 9.901 |
| tdc_stage3_pair_2_long_footer_0p60_pullup_1p26_fast_1_long_reset_0p42_by_0p25 | 24 | 5.973 | 3.127 | 26.93 | 6.777 | 6.741 |
| tdc_stage3_freeze_buffer_3_long_footer_0p76_input_0p63_by_0p20_pullup_1p26 | 24 | 2.919 | 7.304 | 35.64 | 7.831 | 7.866 |
| tdc_stage3_freeze_buffer_3_long_footer_0p68_input_0p63_by_0p20_pullup_1p26 | 24 | 2.925 | 7.315 | 37.60 | 7.841 | 7.878 |
| tdc_stage3_freeze_buffer_3_long_footer_0p60_input_0p63_by_0p20_pullup_1p26 | 24 | 2.941 | 7.329 | 40.34 | 7.856 | 7.897 |
| tdc_stage3_freeze_buffer_3_long_footer_0p50_input_0p63_by_0p20_pullup_1p26 | 24 | 2.987 | 7.349 | 44.45 | 7.888 | 7.933 |
| tdc_stage3_freeze_buffer_3_long_footer_0p42_input_0p63_by_0p20_pullup_1p26 | 24 | 3.087 | 7.368 | 48.53 | 7.936 | 7.989 |
| tdc_stage3_freeze_buffer_3_long_shared_footer_0p76_input_0p63_by_0p20_pullup_1p26 | 24 | 3.094 | 7.190 | 55.00 | 7.862 | 7.827 |
| tdc_stage3_fast_buffer_1_long_reset_0p42_by_0p30 | 24 | 9.060 | 3.159 | 31.67 | 9.487 | 9.595 |
| tdc_stage3_freeze_buffer_3_footer_0p42_input_0p63_by_0p20_pullup_1p26 | 24 | 2.971 | 7.312 | 24.64 | 7.941 | 7.892 |
| tdc_stage3_freeze_buffer_3_shared_footer_0p76_input_0p63_by_0p20_pullup_1p26 | 24 | 2.892 | 7.463 | 29.27 | 7.949 | 8.004 |
| tdc_stage3_pair_3_shared_footer_0p76_input_0p63_by_0p20_pullup_1p26_fast_1_long_reset_0p42_by_0p25 | 24 | 2.932 | 3.204 | 13.60 | 4.472 | 4.343 |
| tdc_stage3_pair_3_long_footer_0p60_input_0p63_by_0p20_pullup_1p26_fast_1_long_reset_0p42_by_0p35 | 24 | 3.147 | 3.344 | 20.39 | 4.575 | 4.592 |
| tdc_stage3 | 24 | 9.137 | 7.383 | 48.63 | 12.043 | 11.747 |
| tdc_stage3_pair_3_shared_footer_0p76_input_0p63_by_0p20_pullup_1p26_fast_1_long_reset_0p42 | 24 | 2.727 | 3.238 | 18.38 | 4.234 | 4.233 |
