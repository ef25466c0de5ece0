# Reset fight

A passed stage must reset when start falls while the stop is still high. The TG is then closed, so the freeze PMOS has to pull `sm` above the forward inverter's trip point against the keeper. We hold `s_out` at vdd, the keeper's old state, and read the settled `sm` from an operating point. The trip point comes from a second copy of the same freeze buffer with both freeze devices off, whose `sm` is swept until `s_out` equals `sm`. The margin is `sm` minus the trip, and it must reach 0.25 V at each corner so that mismatch and extraction leave `sm` clear of the trip.

Two leaf variants move the fight. The keeper is weak by a long always-on NMOS in series with its pull-down, so the length of that NMOS sets how hard the keeper holds `sm` down. That NMOS is a leaf of its own, and each run ties one keeper pull-down leaf to the `weak` node of `regeneration_latch`, which holds the keeper and the TG. The forward PMOS sets the trip. The freeze PMOS is the same in every freeze buffer and the starved path is off, so the finger count does not enter. The table below gives the two sizes of each, and we run every keeper pull-down against every freeze buffer.

| cell | device | W/L (um) | role |
| --- | --- | --- | --- |
| `keeper_pulldown_1` | XKW | 0.42/2 | keeper's always-on pull-down |
| `keeper_pulldown_2` | XKW | 0.42/1.5 | keeper's always-on pull-down |
| `freeze_buffer_1` | XPO | 0.84/0.15 | forward PMOS, sets the trip |
| `freeze_buffer_1_long` | XPO | 1.26/0.225 | forward PMOS, sets the trip |

## How it runs

The check writes this note. The figures below come from `python3 checks/reset_fight.py --workers 2`. It runs `benches/reset_fight.sp` once for each combination at each corner of `signoff/tdc.limits.toml`, 44 ngspice runs with one thread each. Each run keeps its deck and log in `build/reset_fight/<keeper pull-down>/<freeze buffer>/<corner>/`.

## Results

| keeper pull-down | freeze buffer | least margin (V) | at corner | pass |
| --- | --- | --- | --- | --- |
| `keeper_pulldown_1` | `freeze_buffer_1` | 0.567 | sf_n40C | yes |
| `keeper_pulldown_1` | `freeze_buffer_1_long` | 0.625 | sf_n40C | yes |
| `keeper_pulldown_2` | `freeze_buffer_1` | 0.327 | sf_n40C | yes |
| `keeper_pulldown_2` | `freeze_buffer_1_long` | 0.386 | sf_n40C | yes |

The least margin of all runs is that of `keeper_pulldown_2` with `freeze_buffer_1` at sf_n40C. Every combination passes at every corner.

### `keeper_pulldown_1` with `freeze_buffer_1`

| corner | sm (V) | trip (V) | margin (V) | pass |
| --- | --- | --- | --- | --- |
| tt_27C | 1.570 | 0.883 | 0.687 | yes |
| tt_n40C | 1.491 | 0.855 | 0.636 | yes |
| tt_125C | 1.636 | 0.927 | 0.709 | yes |
| ss_n40C | 1.508 | 0.864 | 0.644 | yes |
| ss_125C | 1.643 | 0.945 | 0.699 | yes |
| ff_n40C | 1.485 | 0.848 | 0.637 | yes |
| ff_125C | 1.631 | 0.912 | 0.719 | yes |
| sf_n40C | 1.317 | 0.751 | 0.567 | yes |
| sf_125C | 1.585 | 0.826 | 0.758 | yes |
| fs_n40C | 1.574 | 0.959 | 0.615 | yes |
| fs_125C | 1.671 | 1.027 | 0.644 | yes |

### `keeper_pulldown_1` with `freeze_buffer_1_long`

| corner | sm (V) | trip (V) | margin (V) | pass |
| --- | --- | --- | --- | --- |
| tt_27C | 1.570 | 0.815 | 0.755 | yes |
| tt_n40C | 1.491 | 0.787 | 0.704 | yes |
| tt_125C | 1.636 | 0.859 | 0.777 | yes |
| ss_n40C | 1.508 | 0.812 | 0.696 | yes |
| ss_125C | 1.643 | 0.887 | 0.757 | yes |
| ff_n40C | 1.485 | 0.767 | 0.718 | yes |
| ff_125C | 1.631 | 0.836 | 0.795 | yes |
| sf_n40C | 1.317 | 0.692 | 0.625 | yes |
| sf_125C | 1.585 | 0.763 | 0.822 | yes |
| fs_n40C | 1.574 | 0.881 | 0.692 | yes |
| fs_125C | 1.671 | 0.955 | 0.716 | yes |

### `keeper_pulldown_2` with `freeze_buffer_1`

| corner | sm (V) | trip (V) | margin (V) | pass |
| --- | --- | --- | --- | --- |
| tt_27C | 1.500 | 0.883 | 0.617 | yes |
| tt_n40C | 1.403 | 0.855 | 0.549 | yes |
| tt_125C | 1.582 | 0.927 | 0.655 | yes |
| ss_n40C | 1.426 | 0.864 | 0.562 | yes |
| ss_125C | 1.593 | 0.945 | 0.648 | yes |
| ff_n40C | 1.397 | 0.848 | 0.549 | yes |
| ff_125C | 1.577 | 0.912 | 0.665 | yes |
| sf_n40C | 1.078 | 0.751 | 0.327 | yes |
| sf_125C | 1.511 | 0.826 | 0.685 | yes |
| fs_n40C | 1.512 | 0.959 | 0.554 | yes |
| fs_125C | 1.631 | 1.027 | 0.604 | yes |

### `keeper_pulldown_2` with `freeze_buffer_1_long`

| corner | sm (V) | trip (V) | margin (V) | pass |
| --- | --- | --- | --- | --- |
| tt_27C | 1.500 | 0.815 | 0.685 | yes |
| tt_n40C | 1.403 | 0.787 | 0.617 | yes |
| tt_125C | 1.582 | 0.859 | 0.723 | yes |
| ss_n40C | 1.426 | 0.812 | 0.614 | yes |
| ss_125C | 1.593 | 0.887 | 0.706 | yes |
| ff_n40C | 1.397 | 0.767 | 0.630 | yes |
| ff_125C | 1.577 | 0.836 | 0.741 | yes |
| sf_n40C | 1.078 | 0.692 | 0.386 | yes |
| sf_125C | 1.511 | 0.763 | 0.748 | yes |
| fs_n40C | 1.512 | 0.881 | 0.631 | yes |
| fs_125C | 1.631 | 0.955 | 0.676 | yes |
