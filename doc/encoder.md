# Encoder

The encoder `tdc_encoder` turns the one-hot boundary lines of the 32-stage line into `code[5:0]`, 0 to 32. Every stage i carries a boundary gate `hb<i> = NAND(s<i>, fb<i>, f<i+1>)` in its own row, so `hb<k>` falls only when the thermometer ends at stage k and the stop has passed it. Code 32 has no stage gate, and the encoder's end gate makes `hb32 = NAND(s32, done)` from the start line's last output and `done`, the stop line's node after the line. `hb0` stands for code 0 and the encoder does not take it.

At most one line falls in a conversion, so each code bit is a static OR of the lines whose code has that bit set, and only the paths of the set bits switch. No enable net spans the column.

## Structure

- Each of bits 0 to 4 takes the 16 codes from 1 to 31 that have the bit set, four at a time in code order. Each group of four is a NAND4 of its lines, high when one of them falls, and stands in the row nearest the mean of its four codes.
- Each bit's four group nets meet in a NOR4, and an inverter drives the code bit.
- `code5` is the inverter of `hb32`.

| bit | group rows | NOR4 row |
| --- | --- | --- |
| 0 | 4, 12, 20, 28 | 16 |
| 1 | 5, 13, 21, 29 | 19 |
| 2 | 6, 14, 22, 30 | 15 |
| 3 | 10, 14, 26, 30 | 24 |
| 4 | 18, 22, 26, 30 | 25 |

Rows 14, 22, 26 and 30 hold two or three groups of the same four lines, which abut and share each pad's track. Each NOR4 stands between its second and third group, which gives the shortest group nets a bit can have. `cells/encoder.tcl` holds the groups and the order in which each gate takes its inputs, `cells/write_cells.tcl` writes the schematic from it, and `layout/encoder.tcl` places and wires the leaves from the same procedures. The cell has 216 devices, all minimum.

## Leaves

Every gate is a leaf of its own, clean in DRC, LVS and extraction on its own. All devices are NMOS 0.42/0.15 and PMOS 0.42/0.15.

| leaf | function | script | width (um) | area (um²) |
| --- | --- | --- | --- | --- |
| `nand4` | a group, `y = NAND(a, b, c, d)` | `layout/leaf/logic_gate.tcl` | 2.57 | 11.80 |
| `nor4` | a bit, `y = NOR(a, b, c, d)` | `layout/leaf/logic_gate.tcl` | 2.57 | 11.80 |
| `code_inverter` | `y = NOT a`, a code bit | `layout/leaf/inverter.tcl` | 1.45 | 7.32 |
| `end_gate` | `hb = NAND(s_out, done)` | `layout/leaf/nand.tcl` | 2.18 | 10.24 |
| `nand3` | the boundary gate of a stage, drawn for the stage tile | `layout/leaf/logic_gate.tcl` | 1.965 | 9.38 |

The code inverter takes `a` on t1 at its left edge, where a gate's output leaves, and gives `y` on t2 at its right edge. The end gate has `done` next to its output, so `s32` sees the load of an inverter, and `hb` leaves on t2.

The logic gates stand left to right in input order from the rail contact, so `a` drives the series device at the rail and the last input the one at the output. The series strip has contacts at its two ends only. The parallel strip has one in every gap, alternately rail and output, and its outputs meet on metal 1 along the strip. That line turns beyond the last contact to the series output and to the output via. `nor3` is drawn from the same script and is not used.

Every input lands on a metal 2 pad, and each pad of a gate has a row of its own. The pads stand in columns 0.64 um apart, the outer ones 0.325 um inside the edges. The output leaves on t1 at the right edge. Each pin's centre is kept as a cell property `port_a`, `port_b` and so on, in um from the cell's lower left corner. Magic reads a property named `c` as one of its own options, which is why the names carry the prefix.

| pin | `nand3` | `nand4` | `nor4` |
| --- | --- | --- | --- |
| `a` | 0.345, 1.000 | 0.325, 1.000 | 0.325, 2.900 |
| `b` | 0.985, 2.050 | 0.965, 2.050 | 0.965, 2.050 |
| `c` | 1.625, 1.500 | 1.605, 1.500 | 1.605, 1.500 |
| `d` | | 2.245, 2.475 | 2.245, 2.475 |
| `y` | 1.815, 2.900 | 2.420, 2.900 | 2.420, 2.900 |

## Floorplan

The cell is a column of 32 rows of 4.0 um that stands against the line's column, row k beside stage k. It is 9.00 um wide and 128 um tall, 1152 um² by signoff's measure.

- `hb<k>` enters at the left edge in row k on metal 2 track t1, where the stage's boundary gate leaves it. It runs on t1 to its own metal 3 column, and that column runs to the rows of its groups. In each such row a via and a metal 2 jog along the pad's own row reach the pad.
- A group net leaves its gate on t1 to its column and runs on metal 3, or on metal 4 where the metal 3 column is taken, to its NOR's row, where a jog reaches the pad.
- Columns stand 0.64 um apart from x = 1.50 um, clear of the two metal 3 power straps at the left edge. Each row's gates sit right of the column of the row's own line and left of the columns of their outputs.

Every line and group net is paid for whenever its code occurs. We searched the row positions of the gates, the order of their pads and the columns of every net for the narrowest cell first and then for the least wire, each group net weighted four times a line since it switches at four codes. The result stands as tables in `layout/encoder.tcl` and `cells/encoder.tcl`, and DRC and LVS check what they give.

## Ports

| port | direction | place |
| --- | --- | --- |
| `hb1` to `hb31` | in | metal 2 at the left edge, row k, track t1 (y = 4.0k + 2.90 um) |
| `s32`, `done` | in | metal 3 at the top edge, x = 5.34 and 6.62 um |
| `code0` to `code5` | out | metal 2 at the right edge on t2 of rows 16, 19, 15, 24, 25 and 31 |
| `vdd`, `vss` | supply | metal 3 straps at the left edge, x = 0.22 and 0.86 um |

## Wiring

`signoff run signoff/tdc.toml --only drc,lvs,pex` passes on the cell and on every leaf. The table sums every capacitor of `signoff extract signoff/tdc.toml tdc_encoder` that touches the net, as `checks/stage_budget.py` does for the stage's nodes. It is wiring only, without the gate inputs.

| net | what it spans | wiring (fF) |
| --- | --- | --- |
| `hb16` | least of the lines, one group two rows up | 2.39 |
| `hb1` | one group three rows up | 3.08 |
| `hb31` | three rows down to five groups | 7.86 |
| `hb23` | most of the lines, a column at x = 6.62 um | 8.07 |
| `group2_1` | least of the group nets, row 14 to row 15 | 3.06 |
| `group0_0` | row 4 to row 16 | 9.28 |
| `group3_0` | most of the group nets, row 10 to row 24 | 13.44 |
| `code0_low` | NOR4 to its inverter | 1.83 |

The 31 lines carry 153.4 fF of wiring in all and the 20 group nets 151.1 fF. Averaged over the 33 codes, a conversion moves 23.0 fF of line and group wiring, about 74 fJ at 1.8 V. The whole cell carries 275 fF of wiring by signoff's `tdc_encoder.wiring_fF`.

## Switch-level check

`python3 checks/encoder_logic.py` evaluates the committed schematics of 32 boundary gates (`nand3`, instance `xboundary<i>` with `a = s<i>`, `b = fb<i>`, `c = f<i+1>`, `y = hb<i>`) and `tdc_encoder` on every thermometer code from 0 to 32, with every `f` and `done` high, and reads the code. It then reads every code again with every `f` and `done` low, the stop not arrived, and each must give 0. A clean run prints `33 of 33 codes right`. The check runs in `make test`, and the sign-off fault `encoder_swapped_bits` plants a swap of `code2` and `code3` in a copy of the schematic, which the check catches as code 4 read as 8 and code 8 read as 4.

## Open items

- The code and energy bench. `make encoder` and its committed results in `runs/encoder.md` and `runs/encoder.csv` are those of the gated-tap mux tree that this cell replaces (0.87 to 0.98 pJ a conversion against a 0.30 pJ share), and its input record no longer matches. The bench on the new cell behind 32 extracted boundary gates comes next.
- The boundary gate in the stage tile. The stage tiles still hold the tap gate, whose `qb` the encoder no longer takes.
- Identical groups. Rows 14, 22, 26 and 30 hold groups of the same four lines, so one gate per row with its output taken to two or three NORs would save five NAND4s and one or two gate inputs on each of those lines. We kept one gate per group, as the structure was simulated.
