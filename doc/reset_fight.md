# Reset fight

A passed stage must reset when start falls while the stop is still high. The TG is then closed, so the freeze PMOS has to pull `sm` above the forward inverter's trip point against the keeper. We hold `s_out` at vdd, the keeper's old state, and read the settled `sm` from an operating point. The trip point comes from a second `freeze_buffer_1` with both freeze devices off, whose `sm` is swept until `s_out` equals `sm`. The margin is `sm` minus the trip, and each corner must reach 0.25 V so that mismatch and extraction leave `sm` clear of the trip.

## How it runs

The check writes this note. The figures below come from `python3 checks/reset_fight.py --workers 2`. It runs `benches/reset_fight.sp` once at each corner of `signoff/tdc.limits.toml` in ngspice with one thread, and each run keeps its deck and log in `build/reset_fight/<corner>/`.

## Results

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

The least margin is 0.567 V, at sf_n40C. Every corner passes.
