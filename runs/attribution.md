# Attribution of the stage's capacitance and mismatch

Written by `bin/apart-time-sizer attribute --workers 3` on the tile `tdc_stage3_pair_2_long_footer_0p60_fast_1_long`, which holds the pair of `build/sizes.tcl` ("pair" below), and on its twin without boundary gates, `tdc_stage3_pair_2_long_footer_0p60_fast_1_long_bare` ("bare"). The figures are also in `runs/attribution_split.csv`, `runs/attribution_terminals.csv`, `runs/attribution_mismatch.csv`.

## Capacitance of the middle stage's nodes at tt_27C

Each part is in fF, the mean of the node at rest and with its line passed. A gate, drain or source terminal on the node is measured by the AC current of a 0 V source in series with it, at 100 MHz as the node table is. The junction is the drain or source diode of the BSIM4 operating point (capbd, capbs), and the rest of that terminal's current is its channel and gate overlap. The wiring is the sum of the extracted capacitors on the node. The difference is the sum against the node table, and a node more than 10 % off is a miss.

| tile | node | line | rising-edge gate | other gate | junction | channel and overlap | wiring | sum | node table | difference |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| pair | `sm1` | slow | 1.71 | 0.50 | 0.99 | 0.99 | 2.81 | 7.01 | 7.00 | +0.1% |
| pair | `s2` | slow | 1.00 | 2.24 | 0.85 | 0.86 | 5.04 | 10.00 | 10.00 | +0.0% |
| pair | `fb1` | slow | 0.00 | 0.80 | 0.56 | 2.96 | 2.70 | 7.02 | 6.97 | +0.7% |
| pair | `xfast1_fm` | fast | 1.71 | 0.50 | 0.79 | 0.70 | 1.02 | 4.71 | 4.71 | -0.0% |
| pair | `f2` | fast | 0.99 | 2.85 | 0.85 | 0.86 | 5.85 | 11.40 | 11.40 | +0.0% |
| pair | `fz1` | fast | 1.41 | 0.41 | 0.47 | 0.33 | 2.86 | 5.48 | 5.48 | +0.0% |
| bare | `sm1` | slow | 1.71 | 0.50 | 0.99 | 0.99 | 2.67 | 6.86 | 6.86 | +0.1% |
| bare | `s2` | slow | 1.00 | 1.33 | 0.85 | 0.86 | 3.26 | 7.31 | 7.31 | -0.0% |
| bare | `fb1` | slow | 0.00 | 0.00 | 0.56 | 2.94 | 0.83 | 4.33 | 4.29 | +0.9% |
| bare | `xfast1_fm` | fast | 1.71 | 0.50 | 0.79 | 0.70 | 1.01 | 4.71 | 4.71 | -0.0% |
| bare | `f2` | fast | 0.99 | 2.11 | 0.85 | 0.86 | 3.33 | 8.15 | 8.15 | +0.0% |
| bare | `fz1` | fast | 1.41 | 0.41 | 0.47 | 0.33 | 2.70 | 5.32 | 5.32 | -0.0% |

Every node's sum lies within 10 % of the node table.

The node table figures come from `runs/attribution_node_table.csv`, written by `bin/apart-time-sizer attribute --workers 3` and from `runs/pair/nodes.csv`, written by `bin/apart-time-sizer capacitance --tiles tdc_stage3_pair_2_long_footer_0p60_fast_1_long --corners tt_27C,tt_n40C,tt_125C,ss_n40C,ss_125C,ff_n40C,ff_125C,sf_n40C,sf_125C,fs_n40C,fs_125C --workers 5 --output runs/pair`.

### Per line over a conversion

Energy in fJ at 1.8 V, C V² of the stop line's nodes times 32 and the start line's times 16.

| tile | line | rising-edge gate | other gate | junction | channel and overlap | wiring | total |
| --- | --- | --- | --- | --- | --- | --- | --- |
| pair | start | 141 | 184 | 125 | 249 | 547 | 1246 |
| pair | stop | 426 | 391 | 219 | 196 | 1008 | 2239 |
| pair | conversion |  |  |  |  |  | 3485 |
| bare | start | 141 | 95 | 125 | 248 | 350 | 959 |
| bare | stop | 426 | 314 | 219 | 196 | 730 | 1885 |
| bare | conversion |  |  |  |  |  | 2844 |

### Boundary gate's share

The pair's tile less its bare twin, in fF a node.

| node | rising-edge gate | other gate | junction | channel and overlap | wiring | sum | share of the pair's sum |
| --- | --- | --- | --- | --- | --- | --- | --- |
| `sm1` | 0.00 | 0.00 | 0.00 | 0.00 | 0.15 | 0.15 | 2% |
| `s2` | 0.00 | 0.91 | 0.00 | 0.00 | 1.78 | 2.69 | 27% |
| `fb1` | 0.00 | 0.80 | 0.00 | 0.02 | 1.87 | 2.69 | 38% |
| `xfast1_fm` | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0% |
| `f2` | 0.00 | 0.74 | 0.00 | 0.00 | 2.52 | 3.25 | 29% |
| `fz1` | 0.00 | 0.00 | 0.00 | 0.00 | 0.16 | 0.16 | 3% |

### Device terminals of the pair

Each device's terminals on a node of the pair's tile, by the device's role and stage in the tile, in fF. A device of two fingers, or with drain and source on the node, counts two terminals. Shares under 0.005 fF are left out.

| node | device | stage | part | terminals | fF |
| --- | --- | --- | --- | --- | --- |
| `sm1` | `forward_pmos` | 1 | rising-edge gate | 1 | 1.71 |
| `sm1` | `input_nmos` | 1 | channel and overlap | 2 | 0.70 |
| `sm1` | `forward_nmos` | 1 | other gate | 1 | 0.50 |
| `sm1` | `input_nmos` | 1 | junction | 2 | 0.29 |
| `sm1` | `tg_nmos` | 1 | junction | 1 | 0.24 |
| `sm1` | `freeze_pmos` | 1 | junction | 1 | 0.23 |
| `sm1` | `tg_pmos` | 1 | junction | 1 | 0.23 |
| `sm1` | `freeze_pmos` | 1 | channel and overlap | 1 | 0.14 |
| `sm1` | `tg_nmos` | 1 | channel and overlap | 1 | 0.10 |
| `sm1` | `tg_pmos` | 1 | channel and overlap | 1 | 0.04 |
| `s2` | `input_nmos` | 2 | rising-edge gate | 2 | 1.00 |
| `s2` | `forward_pmos` | 1 | channel and overlap | 1 | 0.67 |
| `s2` | `forward_pmos` | 1 | junction | 1 | 0.59 |
| `s2` | `keeper_nmos` | 1 | other gate | 1 | 0.50 |
| `s2` | `boundary_nmos_s` | 2 | other gate | 1 | 0.50 |
| `s2` | `boundary_pmos_s` | 2 | other gate | 1 | 0.41 |
| `s2` | `freeze_pmos` | 2 | other gate | 1 | 0.41 |
| `s2` | `keeper_pmos` | 1 | other gate | 1 | 0.41 |
| `s2` | `forward_nmos` | 1 | junction | 1 | 0.26 |
| `s2` | `forward_nmos` | 1 | channel and overlap | 1 | 0.19 |
| `fb1` | `keeper_nmos` | 1 | channel and overlap | 1 | 2.67 |
| `fb1` | `boundary_pmos_fb` | 1 | other gate | 1 | 0.41 |
| `fb1` | `boundary_nmos_fb` | 1 | other gate | 1 | 0.39 |
| `fb1` | `keeper_pmos` | 1 | channel and overlap | 1 | 0.15 |
| `fb1` | `keeper_nmos` | 1 | junction | 1 | 0.15 |
| `fb1` | `tg_nmos` | 1 | junction | 1 | 0.15 |
| `fb1` | `keeper_pmos` | 1 | junction | 1 | 0.14 |
| `fb1` | `tg_pmos` | 1 | junction | 1 | 0.14 |
| `fb1` | `tg_nmos` | 1 | channel and overlap | 1 | 0.11 |
| `fb1` | `tg_pmos` | 1 | channel and overlap | 1 | 0.03 |
| `xfast1_fm` | `fast_second_pmos` | 1 | rising-edge gate | 1 | 1.71 |
| `xfast1_fm` | `fast_second_nmos` | 1 | other gate | 1 | 0.50 |
| `xfast1_fm` | `fast_first_pmos` | 1 | junction | 1 | 0.44 |
| `xfast1_fm` | `fast_first_nmos` | 1 | channel and overlap | 1 | 0.40 |
| `xfast1_fm` | `fast_first_nmos` | 1 | junction | 1 | 0.35 |
| `xfast1_fm` | `fast_first_pmos` | 1 | channel and overlap | 1 | 0.29 |
| `f2` | `fast_first_nmos` | 2 | rising-edge gate | 1 | 0.99 |
| `f2` | `fast_first_pmos` | 2 | other gate | 1 | 0.86 |
| `f2` | `fast_second_pmos` | 1 | channel and overlap | 1 | 0.67 |
| `f2` | `fast_second_pmos` | 1 | junction | 1 | 0.59 |
| `f2` | `isolation_nmos` | 2 | other gate | 1 | 0.50 |
| `f2` | `boundary_pmos_f` | 1 | other gate | 1 | 0.41 |
| `f2` | `isolation_pmos` | 2 | other gate | 1 | 0.41 |
| `f2` | `tg_nmos` | 2 | other gate | 1 | 0.34 |
| `f2` | `boundary_nmos_f` | 1 | other gate | 1 | 0.32 |
| `f2` | `fast_second_nmos` | 1 | junction | 1 | 0.26 |
| `f2` | `fast_second_nmos` | 1 | channel and overlap | 1 | 0.19 |
| `fz1` | `footer` | 1 | rising-edge gate | 2 | 1.41 |
| `fz1` | `tg_pmos` | 1 | other gate | 1 | 0.41 |
| `fz1` | `isolation_nmos` | 1 | junction | 1 | 0.24 |
| `fz1` | `isolation_pmos` | 1 | junction | 1 | 0.23 |
| `fz1` | `isolation_nmos` | 1 | channel and overlap | 1 | 0.19 |
| `fz1` | `isolation_pmos` | 1 | channel and overlap | 1 | 0.14 |

## Mismatch with one device doubled

Each copy of the tile has one device's W and L doubled in all three stages, every finger of it, which quarters its Vt variance at the same W/L. Each copy runs the characterisation's chain of eleven tiles at tt_27C with seeds 1 to 24 of the kit's mismatch section, launching each line alone, and the sigma pools stages 1 to 31. Every change is against the unmodified tile on the same seeds, in ps and as a share of its sigma. Doubling a device also slows or speeds the line, so the last two columns give the sigma as a share of the mean stage delay and the change of that share.

### Start line

| doubled | mean (ps) | sigma (ps) | change (ps) | change | sigma / mean | change of sigma / mean |
| --- | --- | --- | --- | --- | --- | --- |
| none | 166.37 | 5.604 | 0.000 | 0.0% | 3.37% | 0.0% |
| `freeze_pmos` | 181.59 | 6.092 | +0.488 | +8.7% | 3.35% | -0.4% |
| `input_nmos` | 185.84 | 2.448 | -3.156 | -56.3% | 1.32% | -60.9% |
| `footer` | 161.13 | 5.518 | -0.086 | -1.5% | 3.42% | +1.7% |
| `forward_pmos` | 220.05 | 6.791 | +1.187 | +21.2% | 3.09% | -8.4% |
| `forward_nmos` | 184.26 | 6.022 | +0.418 | +7.5% | 3.27% | -3.0% |
| `keeper_pmos` | 178.02 | 5.916 | +0.312 | +5.6% | 3.32% | -1.3% |
| `keeper_nmos` | 174.33 | 5.879 | +0.275 | +4.9% | 3.37% | +0.1% |
| `tg_nmos` | 167.65 | 5.642 | +0.038 | +0.7% | 3.37% | -0.1% |
| `tg_pmos` | 166.90 | 5.618 | +0.014 | +0.2% | 3.37% | -0.1% |
| (`fast_first_pmos`) | 166.37 | 5.603 | -0.001 | 0.0% | 3.37% | 0.0% |
| (`fast_first_nmos`) | 166.37 | 5.604 | 0.000 | 0.0% | 3.37% | 0.0% |
| (`fast_second_pmos`) | 166.37 | 5.604 | 0.000 | 0.0% | 3.37% | 0.0% |
| (`fast_second_nmos`) | 166.37 | 5.603 | -0.001 | 0.0% | 3.37% | 0.0% |
| (`isolation_pmos`) | 166.33 | 5.604 | 0.000 | 0.0% | 3.37% | 0.0% |
| (`isolation_nmos`) | 166.36 | 5.604 | 0.000 | 0.0% | 3.37% | 0.0% |

A device in brackets belongs to the other line.

Of the start line's own devices, doubling `input_nmos` lowers its sigma most, by 3.156 ps. Against the mean delay, doubling `input_nmos` lowers the sigma's share most, by 60.9 %.

### Stop line

| doubled | mean (ps) | sigma (ps) | change (ps) | change | sigma / mean | change of sigma / mean |
| --- | --- | --- | --- | --- | --- | --- |
| none | 167.48 | 3.380 | 0.000 | 0.0% | 2.02% | 0.0% |
| `fast_first_pmos` | 195.71 | 3.985 | +0.605 | +17.9% | 2.04% | +0.9% |
| `fast_first_nmos` | 189.91 | 2.438 | -0.942 | -27.9% | 1.28% | -36.4% |
| `fast_second_pmos` | 225.41 | 3.860 | +0.480 | +14.2% | 1.71% | -15.2% |
| `fast_second_nmos` | 188.44 | 3.693 | +0.314 | +9.3% | 1.96% | -2.9% |
| `isolation_pmos` | 178.88 | 3.610 | +0.231 | +6.8% | 2.02% | 0.0% |
| `isolation_nmos` | 177.64 | 3.707 | +0.328 | +9.7% | 2.09% | +3.4% |
| (`freeze_pmos`) | 167.47 | 3.380 | +0.001 | 0.0% | 2.02% | 0.0% |
| (`input_nmos`) | 167.48 | 3.379 | 0.000 | 0.0% | 2.02% | 0.0% |
| (`footer`) | 167.06 | 3.357 | -0.023 | -0.7% | 2.01% | -0.4% |
| (`forward_pmos`) | 167.48 | 3.380 | +0.001 | 0.0% | 2.02% | 0.0% |
| (`forward_nmos`) | 167.48 | 3.380 | +0.001 | 0.0% | 2.02% | 0.0% |
| (`keeper_pmos`) | 167.49 | 3.381 | +0.002 | +0.1% | 2.02% | 0.0% |
| (`keeper_nmos`) | 167.48 | 3.380 | 0.000 | 0.0% | 2.02% | 0.0% |
| (`tg_nmos`) | 172.78 | 3.502 | +0.122 | +3.6% | 2.03% | +0.4% |
| (`tg_pmos`) | 167.54 | 3.360 | -0.019 | -0.6% | 2.01% | -0.6% |

A device in brackets belongs to the other line.

Of the stop line's own devices, doubling `fast_first_nmos` lowers its sigma most, by 0.942 ps. Against the mean delay, doubling `fast_first_nmos` lowers the sigma's share most, by 36.4 %.
