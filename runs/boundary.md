# written by bin/apart-time-sizer boundary --workers 6 --step 10p --offset 2.0

Corner tt_27C. The bare line of extracted pair tiles has an LSB of 18.56 ps and missed codes 0, 8, 17, 28 over the 33 input delays.

| candidate | LSB (ps) | codes missed | share (pJ) | encoder cell (pJ) | added line loads (pJ) | code valid after done (ps) | boundary glitches | extra code-bit rises | wrong codes | CPU (s) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| a0 | 32.74 | 0, 20 | 0.640 | 0.155 | 0.485 | 746 | 0 | 0 | 0 | 720 |
| a1 | 32.84 | 0, 17 | 1.039 | 0.160 | 0.879 | 750 | 0 | 0 | 0 | 791 |
| b0 | 19.80 | 0, 15, 28 | 0.563 | 0.212 | 0.352 | 586 | 0 | 0 | 0 | 710 |
| b1 | 19.79 | 0, 17 | 0.560 | 0.203 | 0.357 | 706 | 0 | 0 | 0 | 728 |
| tree | 18.56 | 0, 8, 17, 28 | 0.650 | 0.283 | 0.368 | 809 | 0 | 12 | 0 | 496 |
