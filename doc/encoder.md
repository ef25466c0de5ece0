# Encoder

The encoder `tdc_encoder` turns the inverted thermometer `qb<0..31>` of the 32-stage line into `code[5:0]`, 0 to 32. It stands against the line's column, one row of 4.0 um for each stage, so that each `qb<i>` enters it in its own row. Every stage's tap gate gives `qb<i> = NAND(s<i+1>, en)`. While `en` is low every `qb` is high and the code is 0. Once the stop has left the line, `en` rises and the encoder evaluates the frozen thermometer once, and when `start` falls `en` falls with it and the code returns to 0.

## Structure

The encoder is a tree of 26 transmission-gate 2:1 muxes, each of whose selects is a thermometer bit taken straight from its tap. Bit 0 is a 16:1 tree over the even bits, bit 1 an 8:1 tree over bits 1, 5, ..., 29, bit 2 a 4:1 tree over bits 3, 11, 19 and 27, and bit 3 a 2:1 mux of bits 7 and 23. The selects are the odd bits between the data, bit 15 at the root of all four trees. Since the thermometer is monotone, each level picks the half that holds the boundary, and the leaf it reaches gives the bit. Bit 4 is bit 15 and bit 5 is bit 31, which forces the lower bits to 0 through five NOR gates.

Each mux stands in the row of its select, next to the select inverter of that row, so every data wire stays within the rows of its own group. The select rows hold one to four muxes, row 15 the most. `cells/encoder.tcl` holds the structure, `cells/write_cells.tcl` writes the schematic from it, and `layout/encoder.tcl` places and wires the leaves from the same procedures.

The architecture's first tree selected each lower bit by the code bits above it. We kept it as a second netlist (`tests/cases/encoder_logic/cascaded_tdc_encoder.spice`) and ran both schematics through the encoder testbench at tt (`bin/apart-time-sizer encoder --corners tt_27C --compare no --netlist` on a copy of `cells/` holding each `tdc_encoder.spice`).

| structure | energy at tt (pJ) | encoder delay at tt (ps) |
| --- | --- | --- |
| thermometer selects (this encoder) | 0.335 | 314 |
| code-bit selects (the architecture's first tree) | 0.316 | 955 |

In the schematic the code-bit tree is cheaper, because it has five select inverters against sixteen. Its selects, however, are code bits that each span the whole column to reach 4 to 8 muxes, in both polarities, and they switch on about half of all conversions. The thermometer selects stay in their own rows. The code-bit tree also has to settle bit by bit, which made it three times slower, and its lower bits rose and fell back at 9 of the 33 codes against 1 here. We therefore draw the thermometer-select tree.

## Leaves

Every gate is a leaf of its own, drawn by a Magic Tcl family script and clean in DRC, LVS and extraction on its own. All devices are minimum, NMOS 0.42/0.15 and PMOS 0.42/0.15, except in the `en` driver.

| leaf | function | script | width (um) |
| --- | --- | --- | --- |
| `tap_gate` | `qb = NAND(s_out, en)`, one in every stage tile | `layout/leaf/nand.tcl` | 2.18 |
| `select_inverter` | `q = NOT qb` for a select row, and `code5` | `layout/leaf/inverter.tcl` | 1.45 |
| `transmission_mux` | `out = sel ? upper : lower` | `layout/leaf/transmission_mux.tcl` | 1.92 |
| `code_nor` | `y = NOR(a, b)`, a tree output and `code5` | `layout/leaf/nor.tcl` | 1.92 |
| `enable_nand` | `enb = NAND(start, done)` | `layout/leaf/nand.tcl` | 2.18 |
| `enable_driver` | `en = NOT enb`, two fingers of PMOS 0.84/0.15 and NMOS 0.42/0.15 | `layout/leaf/inverter.tcl` | 1.89 |

In a select row `selb` runs on metal 2 track t2 and `sel` on t1 across every leaf, so the muxes of the row share them by abutment. A mux's `lower` and `upper` pads lie in one metal 3 column, lower below upper, since `lower` comes from below and `upper` from above. Every tree net drops straight down one metal 3 column to its parent.

## Ports

| port | direction | place |
| --- | --- | --- |
| `qb0` to `qb31` | in | metal 2 at the left edge, row i, track t2, where the stage tile's `qb` leaves |
| `start`, `done` | in | metal 3 at the top edge |
| `en` | out | metal 2 at the left edge in row 30 |
| `code0` to `code5` | out | metal 2 and metal 4 at the right edge, near rows 14 to 16 and at row 31 |
| `vdd`, `vss` | supply | metal 3 straps at the left edge |

The cell is 9.13 um wide and 128 um tall, 1217 um² by signoff's measure. With 32 stages of `tdc_stage` (58.34 um²) the core comes to about 3090 um² against its 4000 um².

## Gates for the one-hot encoder

The encoder is to become a one-hot boundary line. Each stage gets a three-input boundary gate, a NOR or a NAND, and each code bit is a static OR of 16 boundary lines in two levels of four-input gates. Both forms need `nand4` and `nor4`, and we drew `nand3` and `nor3` as well, so that the assembly can start with either boundary gate. All four come from `layout/leaf/logic_gate.tcl`, with minimum devices as above, and their schematics from `cells/write_cells.tcl`.

The gates stand left to right in input order from the rail contact, so `a` drives the series device at the rail and the last input the one at the output. The series strip has contacts at its two ends only. The parallel strip has one in every gap, alternately rail and output, and its outputs meet on metal 1 along the strip. That line turns beyond the last contact to the series output and to the output via.

| leaf | function | width (um) | area (um²) | wiring (fF) |
| --- | --- | --- | --- | --- |
| `nand3` | `y = NAND(a, b, c)` | 1.965 | 9.38 | 3.02 |
| `nor3` | `y = NOR(a, b, c)` | 1.965 | 9.38 | 3.09 |
| `nand4` | `y = NAND(a, b, c, d)` | 2.57 | 11.80 | 3.87 |
| `nor4` | `y = NOR(a, b, c, d)` | 2.57 | 11.80 | 3.92 |

Every input lands on a metal 2 pad that takes a via2 from metal 3. The pads stand in columns one mux pitch (0.64 um) apart, and the outer ones 0.325 um inside the edges. A metal 3 vertical can therefore drop onto any pad from above or from below without meeting another pad, and two abutted gates meet on neither metal 2 nor metal 3. Each pad also has a row of its own. The output leaves on t1 at the right edge. In the four-input gates the pad columns set the width, and in the three-input gates the devices and the output column do.

Each pin's centre is kept as a cell property `port_a`, `port_b` and so on, in um from the cell's lower left corner. Magic reads a property named `c` as one of its own options, which is why the names carry the prefix.

| pin | `nand3` | `nor3` | `nand4` | `nor4` |
| --- | --- | --- | --- | --- |
| `a` | 0.345, 1.000 | 0.345, 2.900 | 0.325, 1.000 | 0.325, 2.900 |
| `b` | 0.985, 2.050 | 0.985, 2.050 | 0.965, 2.050 | 0.965, 2.050 |
| `c` | 1.625, 1.500 | 1.625, 1.500 | 1.605, 1.500 | 1.605, 1.500 |
| `d` | | | 2.245, 2.475 | 2.245, 2.475 |
| `y` | 1.815, 2.900 | 1.815, 2.900 | 2.420, 2.900 | 2.420, 2.900 |

The areas and wiring come from `signoff run signoff/tdc.toml --only drc,lvs,pex`, which passes on all 79 cells with the four gates. The wiring is the extracted capacitance of the whole cell.

## Tap gate

The tap gate replaces the tap inverter in every stage tile. `s_out` drives the bottom NMOS and one PMOS, both minimum like the inverter's pair, so every `s<i+1>` keeps its gate load. `en` drives the NMOS next to the output and the other PMOS. The cell is 0.73 um wider than the inverter, and `en` runs on a metal 3 strap over it from row to row. While the line fills `en` is low, so `qb` stays high and its charge moves from the line to the encoder. The characterisation ties `en` low for that reason.

The characterisation ran again on every tile with the tap gate. The stage-cell note gives the middle stage of `tdc_stage3` before and after, 1.8 ps faster on the slow line's rising edge, and the nearest pair's LSB at tt fell from 19.75 to 18.19 ps in the solver.

## Timing of en

`en = AND(start, done)`. It rises after `done`, the stop line's last output, and falls with `start`. It is meant to fall before the start line's reset ripple reaches the taps. The code is valid from `done` plus the `en` and encoder delays until `start` falls.

The table gives both delays at every corner from the encoder run, with the falling stage delay of the nearest pair's start line from the characterisation (`runs/stage`, tile `tdc_stage3_pair_2_long_footer_0p60_fast_1_long`). The margin is the time from `en` falling at the far tap to the start line's first reset edge, `s1` falling.

| corner | `done` to `en` rising (ps) | encoder delay (ps) | code valid after `done` (ps) | `start` to `en` falling (ps) | first reset edge after `start` (ps) | margin (ps) |
| --- | --- | --- | --- | --- | --- | --- |
| tt_27C | 317.6 | 993.2 | 1311 | 336.1 | 240.9 | -95 |
| tt_n40C | 325.0 | 1003.1 | 1328 | 327.0 | 243.9 | -83 |
| tt_125C | 309.5 | 964.8 | 1274 | 351.2 | 237.6 | -114 |
| ss_n40C | 390.3 | 1337.9 | 1728 | 404.2 | 314.4 | -90 |
| ss_125C | 372.6 | 1311.0 | 1684 | 442.6 | 310.0 | -133 |
| ff_n40C | 287.0 | 767.9 | 1055 | 265.2 | 189.1 | -76 |
| ff_125C | 270.2 | 744.5 | 1015 | 286.4 | 186.6 | -100 |
| sf_n40C | 369.4 | 1048.5 | 1418 | 345.4 | 274.7 | -71 |
| sf_125C | 328.6 | 964.1 | 1293 | 339.2 | 244.5 | -95 |
| fs_n40C | 303.2 | 1018.0 | 1321 | 335.2 | 233.3 | -102 |
| fs_125C | 305.0 | 1000.6 | 1306 | 381.9 | 241.0 | -141 |

`en` falls after the start line's first reset edge at every corner, by 100 ps at ff_125C, the fastest start line. While `en` is still high, the first stages' `qb` rise as their `s` fall and the encoder sees a thermometer with a hole at the bottom. The code is read before `start` falls, so this costs toggles and never a wrong code. The testbench resets its stages from 200 ps after `start`, so its energy includes them.

## Codes and energy

`bin/apart-time-sizer encoder --workers 2` (`make encoder`) runs the extracted encoder behind 32 extracted tap gates at every locked corner. Each conversion fills the thermometer at 150 ps a stage, raises `done`, reads the code while `en` is high, drops `start` and resets the stages from stage 1 upward at 200 ps a stage. The energy is the supply charge of the whole cycle less the leakage of an equal window with no edge, and the table gives its mean over all 33 codes.

All 33 codes read right at all eleven corners, and no code bit rose or fell more than once in a cycle. The code bench fails on a wrong code, naming the corner, the code read and the bits that differ, on a bit more than a tenth of the supply from its rail at the read, and on a bit that rises or falls twice. Bits 1, 2 and 4 rise and fall back at code 32 before `code5` forces them low. That is one edge each way and is listed in the run's table.

| corner | mean energy (pJ) | worst code (fJ) | `en` rise (ps) | `en` fall (ps) | encoder delay (ps) |
| --- | --- | --- | --- | --- | --- |
| tt_27C | 0.900 | 1580 | 317.6 | 336.1 | 993.2 |
| tt_n40C | 0.883 | 1551 | 325.0 | 327.0 | 1003.1 |
| tt_125C | 0.946 | 1662 | 309.5 | 351.2 | 964.8 |
| ss_n40C | 0.886 | 1556 | 390.3 | 404.2 | 1337.9 |
| ss_125C | 0.929 | 1627 | 372.6 | 442.6 | 1311.0 |
| ff_n40C | 0.883 | 1552 | 287.0 | 265.2 | 767.9 |
| ff_125C | 0.976 | 1727 | 270.2 | 286.4 | 744.5 |
| sf_n40C | 0.867 | 1529 | 369.4 | 345.4 | 1048.5 |
| sf_125C | 0.923 | 1628 | 328.6 | 339.2 | 964.1 |
| fs_n40C | 0.898 | 1574 | 303.2 | 335.2 | 1018.0 |
| fs_125C | 0.974 | 1709 | 305.0 | 381.9 | 1000.6 |

The worst code is 32 at every corner, and the energy grows by about 42 fJ a code from 236 fJ at code 0 (tt). The encoder takes 0.87 to 0.98 pJ a conversion, the most at ff_125C, three times its 0.30 pJ share. It is a listed miss in `tests/test_encoder.py`.

The run took 18.4 minutes of wall time with two workers on this host, 173 to 204 CPU-seconds a corner at a 20 ps print step. Against 5 ps, 20 ps read the same codes and edges and moved the mean energy by 0.08 % on the extracted netlists at tt, for 35 % of the CPU time. The run stays out of `make test`, which reads its committed results in `runs/encoder.md` and `runs/encoder.csv` and checks by `runs/encoder.inputs.sha256` that they are of the present sources.

### Where the energy goes

The same command probes every net of the encoder and the tap gates at tt in the rest and evaluated states of code 21 and sums the capacitance of the 69 nets that toggle. C V² of those nets is 1328 fJ against 1093 fJ measured, a ratio of 0.823, inside the 20 % the check allows. The sum counts in both nets the 66 fF of wiring between nets that toggle together, which is why it lies above the measurement.

| nets toggled at code 21 | count | C (fF) |
| --- | --- | --- |
| `en` | 1 | 63.3 |
| `qb` | 21 | 154.2 |
| select outputs `q` | 10 | 53.2 |
| tree nodes, code bits and `enb` | 37 | 139.2 |

`en` alone is 15 % of the sum. Its 32 tap-gate inputs give about 28 fF, as the schematic shows, and the tap gates' own metal 3 straps about 33 fF more. Each `qb` carries about 7 fF, of which 0.6 fF is in the tap gate and the rest is the encoder's inputs and wiring.

A switch-level check, `python3 checks/encoder_logic.py`, evaluates the committed schematics of the encoder and the tap gate on all 33 codes in a second way. It also reads a full thermometer once with `start` low and once with `done` low, and each must give code 0. It runs in `make test`, and the sign-off fault `encoder_swapped_bits` plants a swap of `code2` and `code3` in a copy of the schematic, which the check must catch as code 4 read as 8 and code 8 read as 4.

## Open items

- The energy share. By C V² `en` and the `qb` nets alone come to about 0.6 pJ over uniform codes, twice the share, before any mux switches (review M9). No floorplan of the tree closes that, so the next step is the tap and the `en` net themselves, or a share that the lines make room for.
- The `en` wire along the line. The testbench drives the tap gates straight from the encoder's `en` net, so the `en` delays and the margin leave out the run along the column until the core is tiled. The tap gates' own straps, 128 um in all, are in the figures.
- The race with the reset ripple. `en` falls 71 to 141 ps after the start line's first reset edge. We widened the gates in a copy of the extracted netlist and ran the same command at tt_27C, ff_125C, ff_n40C and ss_125C. A driver three times as wide alone left `en` falling 325 ps after `start` at tt, since the NAND's rising `enb` then sets the edge. With the NAND's `start` PMOS doubled as well, `en` fell 207, 185, 185 and 239 ps after `start`, ahead of the first reset edge by 34, 2, 4 and 71 ps, for 3 % more energy. Both gates share their drawing scripts with the stage leaves, whose change would call for a new characterisation, so the resize waits for the next change of the stage, together with the `en` wire along the column.
- The encoder delay, up to 1.34 ns at ss on the extracted netlist against 0.41 ns on the schematic. It enters W min in the datasheet, which is not written yet.
- The encoder stands alone here. The `codes` and `density` benches on the core, and the code-density check of a falling code (review R13), wait for the tiled core.
