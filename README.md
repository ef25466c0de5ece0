# apart-time-sizer

apart-time-sizer sizes timing and supply blocks on SKY130. We prove it on a 32-stage freeze Vernier time-to-digital converter built from buffer stages, and on the brown-out monitor of the 3.3 V rail that feeds it. The method follows "A CMOS 0.23pJ Freeze Vernier Time-to-Digital Converter", sections II and III.

This release holds the leaf families of the converter's stage and its encoder. Each leaf comes in the variants that the sizing grid needs, drawn in Magic from one parametrised script a family. The default leaves are abutted into a one-stage tile and a three-stage tile, and every other variant gets a three-stage tile of its own. Every stage ends in the boundary gate of the encoder, and the pair tiles are also drawn without it, to measure the loads it adds and the lines' own energy. All are taken through DRC, LVS and extraction. The encoder `tdc_encoder` is a column of its own static gates beside the line, which turns the one-hot boundary lines of the stages into the code (doc/encoder.md).

The sizing tool, `bin/apart-time-sizer`, now runs its first three steps. `characterise` extracts every variant's three-stage tile, measures the middle stage's delays at the eleven locked corners and each line's mismatch at tt, and writes the tables in `runs/stage/`. `fit` fits the delay model of every variant at every corner into `runs/stage/model.json`. `solve` predicts the LSB, reset race, energy at every corner and mismatch of every pair of a slow and a fast variant, picks the pair, and writes `build/sizes.tcl` and the report `runs/solve.md`. `energy` runs whole conversions on chains of the chosen pair's tile at every corner, and `attribute` splits the stage's switched capacitance and mismatch by device (doc/sizing.md).

## Main job

`make`, from the project's root, is the main job. It runs the characterisation again only when one of its inputs has changed (their checksums are in `runs/stage/inputs.sha256`), then fits and solves, and prints the chosen pair with its predicted LSB, race margin and energy at every corner and its sigma. While no pair lies inside every limit, it prints the three nearest pairs with the rows that block each, counts the rest, and fails.

## Commands

On a fresh machine, from the project's root:

| command | what it does |
| --- | --- |
| `make` | the main job above |
| `make signoff` | draws every leaf, tiles the stages, writes their schematics and runs `signoff run signoff/tdc.toml` whole |
| `make test` | the same build, then the Python tests, the tool's Tcl tests, the reset-fight DC check of both keeper sizes against both forward units at the eleven corners, and the whole sign-off run |
| `make budget` | extracts `tdc_stage3` and rewrites the budget note from its node capacitances and one transient at ss and 125 °C |
| `make cells` | rewrites the leaf schematics in `cells/` from the variant table `cells/variants.tcl` |
| `make pairs` | draws the three-stage tile of every variant listed in `layout/pairs` (`make layout` includes them) |
| `make characterise` | runs `bin/apart-time-sizer characterise` and `capacitance` on every tile with `WORKERS` ngspice runs side by side (default 2) and rewrites `runs/stage/` |
| `make encoder` | runs `bin/apart-time-sizer encoder` on the extracted encoder behind 32 extracted boundary gates at the eleven corners, with the loads the gates add to the nearest pair's tile, rewrites `runs/encoder.md`, `runs/encoder.csv` and `runs/encoder_share.csv` with every code, its edges, energy and valid time and the share at each corner, and records the inputs in `runs/encoder.inputs.sha256` |
| `make regeneration` | extracts the tile of the pair in `build/sizes.tcl`, freezes its middle stage at the decision point at the eleven corners and rewrites `runs/regeneration.md` and `runs/regeneration.csv` with the time `s2` takes to regenerate to a rail |
| `make stage-grid` | extracts every three-stage tile and rewrites the stage-grid note from their free-running stage delays and node wiring at `STAGE_CORNERS` (default `tt_27C`) |

`.ci/run` installs the Debian and Python packages first and then calls `make test`. It prints `signoff/pending` at the end.

## What the project needs

- `signoff`, the project's sign-off command. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failed only on rows that stand in `signoff/pending`.
- Magic 8.3, Netgen, KLayout and ngspice 45, with the sky130A PDK under `PDK_ROOT` (default `/opt/pdk`).
- Python 3.11 with pytest and numpy.
- Tcl 8.6 with tcllib and tcltest, and GNU time, which times each ngspice run of the tool.

Every package the specification names is served on this machine, so nothing stands in for one.

## Layout of the repository

| path | contents |
| --- | --- |
| `cells/` | the variant table, the schematic writer and the leaf schematics it writes, apart from the layout |
| `layout/leaf/` | one Magic Tcl drawing script per leaf family, with the shared helpers in `draw.tcl` |
| `cells/encoder.tcl`, `layout/encoder.tcl` | the encoder's OR trees and its floorplan, from which the schematic writer and the Magic Tcl assembly of `tdc_encoder` both work |
| `layout/tile.tcl`, `layout/pairs` | the Magic Tcl tiler for `tdc_stage`, `tdc_stage3` and the tiles that `layout/pairs` lists, which also writes their schematics |
| `bin/apart-time-sizer`, `tcl/` | the sizing tool's command line and its Tcl package `apart` |
| `benches/` | ngspice decks |
| `checks/` | our own checks and measurements |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests, the tool's tcltest tests in `tests/tcl/`, and our own inputs in `tests/cases/` |
| `runs/stage/` | the characterisation tables and the delay model, each headed by the command that wrote it |
| `runs/` | the solver's report, the re-simulation of the chosen pair, the energy check, the encoder run and the regeneration time of the frozen stage |
| `doc/` | design notes, the review table and the budget |

Build products go under `build/`. The leaf `.mag` files are drawn there by `make layout`, so the drawing scripts are the sources.
