# Stage cells

One stage of the freeze Vernier line is five leaf cells abutted in a row. From left to right they are the fast buffer, the isolation inverter, the regeneration latch, the freeze buffer and the tap inverter. The stop line enters at the left and feeds the isolation inverter, whose output `fz` reaches both the latch and the footer of the freeze buffer. The tap inverter sits at the right edge, where the encoder will be placed.

## Leaves

Each leaf has a schematic in `cells/` and a Magic Tcl drawing script in `layout/leaf/`. All devices are `sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8`.

| leaf | devices (W/L in um) |
| --- | --- |
| `freeze_buffer_1` | freeze PMOS 0.42/0.15, input NMOS 0.42/0.15 over a footer NMOS 0.42/0.15 gated by `fz`, forward inverter 0.84/0.15 and 0.42/0.15 |
| `isolation_inverter_1` | 0.42/0.15 and 0.42/0.15 |
| `regeneration_latch_1` | keeper PMOS 0.42/0.15, keeper NMOS 0.42/0.15 over an always-on NMOS 0.42/2 tied to `vdd`, TG NMOS and PMOS 0.42/0.15 |
| `fast_buffer_1` | two inverters of one finger, 0.84/0.15 and 0.42/0.15 each |
| `fast_buffer_3` | two inverters of three such fingers |
| `tap_inverter` | 0.42/0.15 and 0.42/0.15 |

The keeper is weak by its long pull-down, not by gate area on `s_out`, so the start line carries only minimum gates. The reset fight that sets its length is in the reset-fight note.

## Ports

| leaf | ports, in schematic order |
| --- | --- |
| `freeze_buffer_1` | `s_in fz sm s_out vdd vss` |
| `isolation_inverter_1` | `f_in fz vdd vss` |
| `regeneration_latch_1` | `s_out f_in fz sm vdd vss` |
| `fast_buffer_1`, `fast_buffer_3` | `f_in f_out vdd vss` |
| `tap_inverter` | `s_out qb vdd vss` |
| `tdc_stage` | `s0 f0 s1 f1 qb0 vdd vss` |
| `tdc_stage3` | `s0 f0 s1 f1 s2 f2 s3 f3 qb0 qb1 qb2 vdd vss` |

## Row plan

Every leaf is 4.0 um tall, with `vss` at the bottom and `vdd` at the top on metal 1. The rails stop 70 nm short of the row edge, so rows stack unflipped with metal 1 spacing between the `vdd` rail of one row and the `vss` rail of the next. Each leaf carries its own substrate and well taps under the rails, and its n-well reaches 0.19 um past both side edges so that a leaf is clean on its own.

Signals between leaves run on four horizontal metal 2 tracks, which each leaf draws across its width where the net passes.

| track | centre (um) | nets |
| --- | --- | --- |
| t1 | 2.90 | `s_out` from the latch to the tap, `f_out` inside the fast buffer |
| t3 | 2.05 | `fz` from the isolation inverter to the freeze buffer |
| t2 | 1.50 | `sm` between the latch and the freeze buffer, `qb` out of the tap |
| t4 | 1.00 | `f_in` from the fast buffer to the latch, `s_in` inside the freeze buffer |

The fast buffer and the freeze buffer bring their line input up from the bottom edge and their line output to the top edge on a metal 2 strap 0.30 um inside their left edge. A stage output therefore meets the input of the row above when the rows are stacked without flipping.

## Tiles

`layout/tile.tcl` runs in Magic. It abuts the five leaves into `tdc_stage` and places three such rows into `tdc_stage3`, labels `s<i>`, `f<i>` and `qb<i>` in the top cell, and writes `.mag` and GDS into `build/layout/`. In `tdc_stage3` each row keeps its own rails, and two metal 3 straps over the latch's long device join all `vdd` rails and all `vss` rails through via1 and via2. The same script writes the tile schematics into `build/netlist/` from the leaf order it places, naming the inner nets of stage i `sm<i>` and `fz<i>`.

## Results

The figures below come from `make signoff`, which ran `signoff run signoff/tdc.toml` on the leaves and tiles of this release. DRC, LVS and extraction pass on every cell, and the run ends in SIGNOFF OPEN with only the specification rows of `signoff/pending` open.

| cell | area (um²) |
| --- | --- |
| `freeze_buffer_1` | 10.88 |
| `isolation_inverter_1` | 7.32 |
| `regeneration_latch_1` | 18.28 |
| `fast_buffer_1` | 9.06 |
| `fast_buffer_3` | 16.10 |
| `tap_inverter` | 7.32 |
| `tdc_stage` | 46.78 |
| `tdc_stage3` | 140.34 |

Signoff measures the area over all drawn layers, so the n-well overhang at the ends is included. A stage with the one-finger fast buffer is 11.315 um wide between its side edges.
