#!/usr/bin/env python3
import argparse
import csv
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ngspice_runs import CheckError, finite

ROOT = Path(__file__).resolve().parent.parent
STAGE_FOLDER = ROOT / "runs" / "stage"
TILE = "tdc_stage3"

# Stage k takes node k to node k + 1. Those of tcl/characterise.tcl: away
# from the ideal input edge before node 1 and the unloaded end at the last node.
FIRST_STAGE = 1
LAST_STAGE = 31

LINES = ("slow", "fast")
LSB = "lsb"

# Each recomputed value may differ from the tool's by this share of the tool's value.
TOLERANCE = 0.02

WRITTEN_BY = "# written by "
ARRIVAL_COLUMN = re.compile(r"^arrival_(\d+)_ps$")
WHOLE = re.compile(r"^[0-9]+$")
MISMATCH_HEADER = ("tile", "line", "variant", "samples", "stages", "mean_ps", "sigma_ps", "quadrature_ps")


@dataclass(frozen=True)
class Arrivals:
    command: str
    nodes: int
    seeds: tuple
    lines: dict  # line -> array of seeds by nodes, in ps; column j is node j + 1


@dataclass(frozen=True)
class Row:
    variant: str
    samples: int
    stages: int
    mean: float
    sigma: float
    quadrature: float | None
    # the tool's printed text of each value, whose last digit bounds its rounding
    texts: dict


@dataclass(frozen=True)
class Spread:
    samples: int
    stages: int
    mean: float
    sigma: float


@dataclass(frozen=True)
class Difference:
    tile: str
    line: str
    column: str
    tool: float
    recomputed: float

    def share(self):
        return (self.recomputed - self.tool) / abs(self.tool) if self.tool else math.inf


# READING

def read_lines(path, kind):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise CheckError(f"{kind} {path} is missing")
    except UnicodeDecodeError:
        raise CheckError(f"{kind} {path} is not text")
    lines = text.splitlines()
    if not lines:
        raise CheckError(f"{kind} {path} is empty")
    if not lines[0].startswith(WRITTEN_BY):
        raise CheckError(f"{kind} {path} line 1 is not '{WRITTEN_BY.strip()} ...' but '{lines[0]}'")
    if len(lines) < 2:
        raise CheckError(f"{kind} {path} has no header")
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            raise CheckError(f"{kind} {path} line {number} is blank")
    try:
        fields = list(csv.reader(lines[1:], strict=True))
    except csv.Error as error:
        raise CheckError(f"{kind} {path} does not parse as CSV: {error}")
    return lines[0][len(WRITTEN_BY):].strip(), fields


def whole(field, where):
    if not WHOLE.match(field) or int(field) < 1:
        raise CheckError(f"{where} '{field}' is not a whole number of at least 1")
    return int(field)


def arrival_nodes(header, path):
    if header[:2] != ["seed", "line"]:
        raise CheckError(f"arrivals file {path} header begins {','.join(header[:2])}, not seed,line")
    nodes = []
    for column in header[2:]:
        match = ARRIVAL_COLUMN.match(column)
        if not match:
            raise CheckError(f"arrivals file {path} header has column '{column}', not arrival_<node>_ps")
        nodes.append(int(match.group(1)))
    if nodes != list(range(1, len(nodes) + 1)):
        raise CheckError(f"arrivals file {path} header does not list the nodes 1 to {len(nodes)} in order")
    if len(nodes) < LAST_STAGE + 1:
        raise CheckError(f"arrivals file {path} header lists {len(nodes)} nodes, and stages {FIRST_STAGE} to "
                         f"{LAST_STAGE} need nodes 1 to {LAST_STAGE + 1}")
    return len(nodes)


def read_arrivals(path):
    command, rows = read_lines(path, "arrivals file")
    header = rows[0]
    nodes = arrival_nodes(header, path)

    found = {}
    for number, fields in enumerate(rows[1:], 3):
        where = f"arrivals file {path} line {number}"
        if len(fields) != len(header):
            raise CheckError(f"{where} has {len(fields)} fields where the header has {len(header)}")
        seed = whole(fields[0], f"{where}: seed")
        line = fields[1]
        if line not in LINES:
            raise CheckError(f"{where}: line '{line}' is neither slow nor fast")
        if (seed, line) in found:
            raise CheckError(f"arrivals file {path}: seed {seed} lists the {line} line twice")
        found[(seed, line)] = [finite(field, f"{where}: {column}") for column, field in zip(header[2:], fields[2:])]

    seeds = sorted({seed for seed, _ in found})
    for seed in seeds:
        for line, other in (LINES, LINES[::-1]):
            if (seed, line) in found and (seed, other) not in found:
                raise CheckError(f"arrivals file {path}: seed {seed} has a {line} line and no {other} line")
    if len(seeds) < 2:
        raise CheckError(f"arrivals file {path} holds {len(seeds)} seed{'s' if len(seeds) != 1 else ''}, "
                         "and a sigma needs at least 2")

    lines = {line: np.array([found[(seed, line)] for seed in seeds], dtype=float) for line in LINES}
    return Arrivals(command, nodes, tuple(seeds), lines)


def read_mismatch(path):
    command, rows = read_lines(path, "mismatch table")
    if tuple(rows[0]) != MISMATCH_HEADER:
        raise CheckError(f"mismatch table {path} header is {','.join(rows[0])}, not {','.join(MISMATCH_HEADER)}")

    table = {}
    for number, fields in enumerate(rows[1:], 3):
        where = f"mismatch table {path} line {number}"
        if len(fields) != len(MISMATCH_HEADER):
            raise CheckError(f"{where} has {len(fields)} fields where the header has {len(MISMATCH_HEADER)}")
        tile, line, variant, samples, stages, mean, sigma, quadrature = fields
        if not tile or not variant:
            raise CheckError(f"{where} has no tile or no variant")
        if line not in (*LINES, LSB):
            raise CheckError(f"{where}: line '{line}' is not slow, fast or lsb")
        if line in table.setdefault(tile, {}):
            raise CheckError(f"mismatch table {path} lists tile {tile}'s {line} row twice")
        if line == LSB:
            if not quadrature:
                raise CheckError(f"{where}: the lsb row of tile {tile} has no quadrature_ps")
            quadrature_value = finite(quadrature, f"{where}: quadrature_ps")
        elif quadrature:
            raise CheckError(f"{where}: the {line} row of tile {tile} has a quadrature_ps, which only the lsb row takes")
        else:
            quadrature_value = None
        row = Row(variant, whole(samples, f"{where}: samples"), whole(stages, f"{where}: stages"),
                  finite(mean, f"{where}: mean_ps"), finite(sigma, f"{where}: sigma_ps"), quadrature_value,
                  {"mean_ps": mean, "sigma_ps": sigma, "quadrature_ps": quadrature})
        # Every device of both lines has mismatch, so a sigma of 0 is a value the
        # run lost, not a measurement.
        for column, value in (("sigma_ps", row.sigma), ("quadrature_ps", quadrature_value)):
            if value is not None and value <= 0:
                raise CheckError(f"{where}: the {line} row of tile {tile} has {column} {row.texts[column]}, "
                                 "and a sigma must be above 0")
        table[tile][line] = row
    return command, table


def tile_rows(table, tile, path):
    if tile not in table:
        raise CheckError(f"tile {tile} is not in the mismatch table {path}")
    rows = table[tile]
    for line in (*LINES, LSB):
        if line not in rows:
            raise CheckError(f"tile {tile} has no {line} row in the mismatch table {path}")
    paired = f"{rows['slow'].variant}+{rows['fast'].variant}"
    if rows[LSB].variant != paired:
        raise CheckError(f"tile {tile}: the lsb row's variant is {rows[LSB].variant}, not {paired} of its slow and fast rows")
    return rows


# STATISTICS

def stage_delays(tile, line, arrivals, seeds):
    # Column j holds node j + 1, so stage k is column k minus column k - 1.
    stages = np.arange(FIRST_STAGE, LAST_STAGE + 1)
    delays = arrivals[:, stages] - arrivals[:, stages - 1]
    seed, stage = np.unravel_index(np.argmin(delays), delays.shape)
    if delays[seed, stage] <= 0:
        raise CheckError(f"tile {tile}, seed {seeds[seed]}, {line} line: stage {stages[stage]} takes "
                         f"{delays[seed, stage]:.3f} ps, not a delay")
    return delays


def spread(delays):
    samples, stages = delays.shape
    # Each stage's sample variance over the seeds, then their mean over the stages.
    variances = np.var(delays, axis=0, ddof=1)
    return Spread(samples, stages, float(delays.mean()), float(np.sqrt(variances.mean())))


def recompute(tile, arrivals):
    delays = {line: stage_delays(tile, line, arrivals.lines[line], arrivals.seeds) for line in LINES}
    # Sample by sample: both lines of one seed are rows of the same index.
    delays[LSB] = delays["slow"] - delays["fast"]
    return {line: spread(values) for line, values in delays.items()}


def quadrature(spreads):
    return float(np.linalg.norm([spreads["slow"].sigma, spreads["fast"].sigma]))


# COMPARISON

def rounding(text):
    # Half a unit in the last printed digit of the tool's value.
    decimals = len(text.split(".", 1)[1]) if "." in text else 0
    return 0.5 * 10.0 ** -decimals


def within(tool, recomputed, text):
    return abs(recomputed - tool) <= TOLERANCE * abs(tool) + rounding(text)


def compare(tile, rows, spreads, arrivals_path, table_path):
    for line in (*LINES, LSB):
        row, found = rows[line], spreads[line]
        if row.samples != found.samples:
            raise CheckError(f"tile {tile}, {line} line: the mismatch table {table_path} gives {row.samples} samples, "
                             f"the arrivals file {arrivals_path} holds {found.samples} seeds")
        if row.stages != found.stages:
            raise CheckError(f"tile {tile}, {line} line: the mismatch table {table_path} gives {row.stages} stages, "
                             f"the arrivals give {found.stages} (stages {FIRST_STAGE} to {LAST_STAGE})")

    differences = []
    for line in (*LINES, LSB):
        row, found = rows[line], spreads[line]
        pairs = [("mean_ps", row.mean, found.mean), ("sigma_ps", row.sigma, found.sigma)]
        if line == LSB:
            pairs.append(("quadrature_ps", row.quadrature, quadrature(spreads)))
        for column, tool, recomputed in pairs:
            if not within(tool, recomputed, row.texts[column]):
                differences.append(Difference(tile, line, column, tool, recomputed))
    return differences


def check_tile(folder, tile, table_command, table, table_path):
    arrivals_path = Path(folder) / "arrivals" / f"{tile}.csv"
    arrivals = read_arrivals(arrivals_path)
    rows = tile_rows(table, tile, table_path)
    # A table that partial runs merged names each of their commands.
    if arrivals.command not in table_command.split("; "):
        raise CheckError(f"tile {tile}: the arrivals file {arrivals_path} was written by '{arrivals.command}' and "
                         f"the mismatch table {table_path} by '{table_command}', so they are of different runs")
    spreads = recompute(tile, arrivals)
    return arrivals, rows, spreads, compare(tile, rows, spreads, arrivals_path, table_path)


# REPORT

def difference_text(difference):
    return (f"tile {difference.tile}, {difference.line} line: {difference.column} is {difference.tool:g} in the "
            f"mismatch table and {difference.recomputed:.4f} recomputed, {difference.share():+.2%} apart, "
            f"more than {TOLERANCE:.0%}")


def report(tile, arrivals, rows, spreads):
    lines = [f"tile {tile}: {len(arrivals.seeds)} seeds, {arrivals.nodes} nodes, stages {FIRST_STAGE} to {LAST_STAGE}"]
    for line in (*LINES, LSB):
        row, found = rows[line], spreads[line]
        lines.append(f"  {line:4} mean {found.mean:8.3f} ps (table {row.texts['mean_ps']}), "
                     f"sigma {found.sigma:7.4f} ps (table {row.texts['sigma_ps']})")
    direct, summed = spreads[LSB].sigma, quadrature(spreads)
    ratio = direct / summed if summed else math.inf
    lines.append(f"  lsb sigma direct {direct:.4f} ps, slow and fast in quadrature {summed:.4f} ps "
                 f"(table {rows[LSB].texts['quadrature_ps']}), direct / quadrature {ratio:.4f}")
    return "\n".join(lines)


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(description="recompute the mismatch rows of characterised tiles from their arrivals")
    parser.add_argument("--stage-folder", type=Path, default=STAGE_FOLDER,
                        help="output folder of the characterise command (default runs/stage)")
    parser.add_argument("--tile", nargs="+", default=[TILE], metavar="TILE", help=f"tiles to check (default {TILE})")
    arguments = parser.parse_args(argv)
    if len(set(arguments.tile)) != len(arguments.tile):
        parser.error("--tile names a tile twice")

    folder = arguments.stage_folder
    table_path = folder / "mismatch.csv"
    checked = []
    try:
        table_command, table = read_mismatch(table_path)
        for tile in arguments.tile:
            checked.append((tile, *check_tile(folder, tile, table_command, table, table_path)))
    except CheckError as error:
        print(f"mismatch_check: {error}", file=sys.stderr)
        return 2

    differences = []
    for tile, arrivals, rows, spreads, found in checked:
        print(report(tile, arrivals, rows, spreads))
        differences += found
    if differences:
        for difference in differences:
            print(f"mismatch_check: {difference_text(difference)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
