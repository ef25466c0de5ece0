#!/usr/bin/env python3
import argparse
import os
import resource
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from ngspice_runs import (CheckError, check_processes, corner_header, find_ngspice, load_corners, model_sections,
                          parse_results, read_template, render_deck, run_deck, run_jobs)
from stage_budget import capacitors, corner_named, wiring_capacitance

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "tdc.limits.toml"
PAIRS = ROOT / "layout" / "pairs"
DECK = ROOT / "benches" / "stage3_chain.sp"
EXTRACTED = ROOT / "build" / "extracted"
BUILD = ROOT / "build" / "stage_grid"
NOTE = ROOT / "doc" / "stage_grid.md"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"

TYPICAL = "tt_27C"

# TILES
REFERENCE = "tdc_stage3"
LEAVES = ("slow", "fast", "isolation", "pulldown")
DEFAULTS = {"slow": "freeze_buffer_1", "fast": "fast_buffer_1", "isolation": "isolation_inverter_1",
            "pulldown": "keeper_pulldown_1"}

# The isolation inverter is the freeze footer's only load on the stop line.
# The keeper pull-down sits in the start line's latch.
LINE_OF_LEAF = {"slow": "start", "fast": "stop", "isolation": "stop", "pulldown": "start"}

# MIDDLE STAGE
NODES = (
    ("s2", "start line output"),
    ("sm1", "start line mid node"),
    ("f2", "stop line output"),
    ("xfast1_fm", "stop line mid node"),
    ("fz1", "freeze control"),
    ("hb1", "boundary output"),
)

# CHAIN
# Each line with the prefix of its stage outputs in the deck.
LINES = {"slow": "s", "fast": "f"}
RESULT = "delay_ps"

INDEPENDENCE_LIMIT = 0.01


@dataclass(frozen=True)
class Tile:
    name: str
    slow: str
    fast: str
    isolation: str
    pulldown: str

    def leaf(self, kind):
        return getattr(self, kind)


@dataclass(frozen=True)
class Deviation:
    tile: str
    line: str
    value: float


REFERENCE_TILE = Tile(REFERENCE, **DEFAULTS)


# PAIRS FILE

def parse_pairs(text, source="layout/pairs"):
    tiles = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 1 + len(LEAVES):
            raise CheckError(f"{source} line {number}: {len(fields)} fields where a row has tile, slow, fast, "
                             f"isolation and pull-down")
        tiles.append(Tile(*fields))

    if not tiles:
        raise CheckError(f"{source} lists no tile")
    names = [tile.name for tile in tiles]
    for name in names:
        if name == REFERENCE:
            raise CheckError(f"{source} lists {REFERENCE}, which the check always runs")
        if names.count(name) > 1:
            raise CheckError(f"{source} lists {name} twice")
    return tiles


def read_pairs(path):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise CheckError(f"pairs file {path} is missing")
    return parse_pairs(text, str(path))


def changed_leaves(tile):
    return [kind for kind in LEAVES if tile.leaf(kind) != DEFAULTS[kind]]


# A pair tile holds a slow and a fast variant together, for the
# re-simulation of a chosen pair, and measures both lines.
def characterised(tile):
    if tile == REFERENCE_TILE:
        return [(DEFAULTS["slow"], "start"), (DEFAULTS["fast"], "stop")]
    changed = changed_leaves(tile)
    if changed == ["slow", "fast"]:
        return [(tile.leaf("slow"), "start"), (tile.leaf("fast"), "stop")]
    if len(changed) != 1:
        leaves = ", ".join(tile.leaf(kind) for kind in changed) or "none"
        raise CheckError(f"tile {tile.name}: changes {len(changed)} leaves of {REFERENCE} ({leaves}), "
                         "so it characterises no single variant")
    kind = changed[0]
    return [(tile.leaf(kind), LINE_OF_LEAF[kind])]


def line_variants(tiles, kind):
    return [(tile.leaf(kind), tile.name) for tile in tiles if tile == REFERENCE_TILE or changed_leaves(tile) == [kind]]


# WIRING

def netlist_path(tile, folder):
    return Path(folder) / f"{tile}.spice"


def read_netlist(tile, folder):
    path = netlist_path(tile, folder)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CheckError(f"tile {tile}: extracted netlist {path} is missing")
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == tile:
            return text
    raise CheckError(f"tile {tile}: {path} has no .subckt {tile}")


def stage_wiring(tile, text, source):
    try:
        found = capacitors(text)
    except CheckError as error:
        raise CheckError(f"tile {tile}: {source}: {error}")

    wiring = {}
    for node, _ in NODES:
        if not any(node in (first, second) and first != second for first, second, _ in found):
            raise CheckError(f"tile {tile}: node {node} is missing from {source}, no extracted capacitor touches it")
        wiring[node] = wiring_capacitance(text, node)
    return wiring


# DECK

def chain_deck(template, corner, models, netlist, tile, line):
    return render_deck(template, {
        "@HEADER@": corner_header(corner, models),
        "@NETLIST@": str(netlist),
        "@CELL@": tile,
        "@START_HIGH@": "{vdd}" if line == "slow" else "0",
        "@STOP_HIGH@": "{vdd}" if line == "fast" else "0",
        "@LINE@": LINES[line],
        "@THRESHOLD@": f"{corner['vdd'] / 2:g}",
    })


# RESULTS

def run_name(tile, line, corner):
    return f"{tile} {line} line at {corner}"


def chain_delay(run, text):
    delay = parse_results(run, text, (RESULT,))[RESULT]
    if delay <= 0:
        raise CheckError(f"{run}: {RESULT} is {delay:g}, not a delay")
    return delay


def lsb_table(delays, tiles):
    return {(slow, fast): delays[slow_tile]["slow"] - delays[fast_tile]["fast"]
            for slow, slow_tile in line_variants(tiles, "slow")
            for fast, fast_tile in line_variants(tiles, "fast")}


# INDEPENDENCE
# A tile that keeps a line's own leaves must leave that line's delay where
# tdc_stage3 has it. The isolation inverter loads the stop line, so a tile that
# changes it is held only on the start line.

def deviations(delays, tiles):
    reference = delays[REFERENCE]
    found = []
    for tile in tiles:
        if tile == REFERENCE_TILE:
            continue
        own = delays[tile.name]
        if tile.fast == DEFAULTS["fast"] and tile.isolation == DEFAULTS["isolation"]:
            found.append(Deviation(tile.name, "fast", own["fast"] / reference["fast"] - 1))
        if tile.slow == DEFAULTS["slow"]:
            found.append(Deviation(tile.name, "slow", own["slow"] / reference["slow"] - 1))
    return found


def breaches(found):
    return [deviation for deviation in found if abs(deviation.value) > INDEPENDENCE_LIMIT]


def largest(found, line):
    held = [deviation for deviation in found if deviation.line == line]
    if not held:
        return None
    return max(held, key=lambda deviation: abs(deviation.value))


# RUN

def run_all(tiles, corners, workers, template, models, build, extracted, lines=tuple(LINES)):
    ngspice = find_ngspice(f"no chain ran ({', '.join(corner['name'] for corner in corners)})")
    jobs = [(tile.name, line, corner) for corner in corners for tile in tiles for line in lines]

    def attempt(job):
        tile, line, corner = job
        run = run_name(tile, line, corner["name"])
        deck = chain_deck(template, corner, models, netlist_path(tile, extracted), tile, line)
        output = run_deck(run, Path(build) / corner["name"] / tile / line, DECK.name, deck, ngspice)
        return chain_delay(run, output)

    delays = {}
    for (tile, line, corner), delay in zip(jobs, run_jobs(jobs, attempt, workers)):
        delays.setdefault(corner["name"], {}).setdefault(tile, {})[line] = delay
    return delays


# NOTE

def command_text(corners, workers):
    return f"python3 checks/stage_grid.py --corners {' '.join(corners)} --workers {workers}"


def variant_text(tile):
    return ", ".join(f"`{variant}`" for variant, _ in characterised(tile))


def line_text(tile):
    lines = [line for _, line in characterised(tile)]
    return "both" if len(lines) > 1 else lines[0]


def delay_section(corner, tiles, delays, wiring):
    rows = [f"| `{tile.name}` | {variant_text(tile)} | {line_text(tile)} | {delays[tile.name]['slow']:.1f} "
            f"| {delays[tile.name]['fast']:.1f} | "
            + " | ".join(f"{wiring[tile.name][node] * 1e15:.2f}" for node, _ in NODES) + " |"
            for tile in tiles]
    return (
        f"## Delays at {corner}",
        "",
        "| tile | characterises | line | slow (ps) | fast (ps) | " + " | ".join(f"`{node}` (fF)" for node, _ in NODES) + " |",
        "| --- | --- | --- | --- | --- | " + " | ".join("---" for _ in NODES) + " |",
        *rows,
        "",
    )


def lsb_section(corner, tiles, delays):
    table = lsb_table(delays, tiles)
    fast = [variant for variant, _ in line_variants(tiles, "fast")]
    rows = [f"| `{slow}` | " + " | ".join(f"{table[(slow, variant)]:.1f}" for variant in fast) + " |"
            for slow, _ in line_variants(tiles, "slow")]
    return (
        f"## Predicted LSB at {corner}",
        "",
        "Each entry is the slow delay of the row's start-line variant minus the fast delay of the column's stop-line variant, in ps.",
        "",
        "| start line \\ stop line | " + " | ".join(f"`{variant}`" for variant in fast) + " |",
        "| --- | " + " | ".join("---" for _ in fast) + " |",
        *rows,
        "",
    )


def deviation_text(deviation):
    if deviation is None:
        return "| none | |"
    return f"| {deviation.value:+.2%} | `{deviation.tile}` |"


def independence_section(corners, tiles, delays):
    rows = []
    failing = []
    for corner in corners:
        found = deviations(delays[corner], tiles)
        for line, label in (("slow", "slow, tiles with `freeze_buffer_1`"),
                            ("fast", "fast, tiles with `fast_buffer_1` and `isolation_inverter_1`")):
            count = sum(1 for deviation in found if deviation.line == line)
            rows.append(f"| {corner} | {label} | {count} {deviation_text(largest(found, line))}")
        failing += [(corner, deviation) for deviation in breaches(found)]

    if failing:
        outcome = ("The check fails. These tiles move a delay that their leaves should leave alone: "
                   + "; ".join(f"`{deviation.tile}` {deviation.line} delay {deviation.value:+.2%} at {corner}"
                               for corner, deviation in failing)
                   + ". A pair predicted from such tiles is not to be trusted.")
    else:
        outcome = (f"Every held delay is within {INDEPENDENCE_LIMIT:.0%} of that of `{REFERENCE}`, "
                   "so each pair's LSB can be predicted from the two tiles.")
    return (
        "## Independence of the two lines",
        "",
        f"A tile that keeps `freeze_buffer_1` must give a slow delay within {INDEPENDENCE_LIMIT:.0%} of that of `{REFERENCE}`, "
        f"and a tile that keeps `fast_buffer_1` and `isolation_inverter_1` a fast delay within {INDEPENDENCE_LIMIT:.0%}. "
        "The isolation inverter loads the stop line, so its tile is held on the slow delay only. "
        "We apply both limits at every corner of the run.",
        "",
        "| corner | delay held | tiles | largest deviation | tile |",
        "| --- | --- | --- | --- | --- |",
        *rows,
        "",
        outcome,
        "",
    )


def note_text(corners, tiles, delays, wiring, workers, cost):
    runs = len(corners) * len(tiles) * len(LINES)
    node_rows = [f"| `{node}` | {meaning} |" for node, meaning in NODES]
    sections = []
    for corner in corners:
        sections += [*delay_section(corner, tiles, delays[corner], wiring), *lsb_section(corner, tiles, delays[corner])]
    return "\n".join((
        "# Stage delays of the leaf variants",
        "",
        f"Each row of `layout/pairs` is a three-stage tile that changes one leaf of `{REFERENCE}` and keeps the others. "
        "The start line's delay depends on its own leaf and not on the fast buffer, and the other way round, "
        "so we characterise each line variant once and predict the LSB of every pair from two tiles. "
        f"`{REFERENCE}` itself stands for `freeze_buffer_1` and `fast_buffer_1`. "
        "The isolation inverter and keeper pull-down tiles are characterised on the stop line and the start line, "
        "and we give both delays for every tile.",
        "",
        f"This note is generated. `{command_text(corners, workers)}` wrote it.",
        "",
        "## Method",
        "",
        "- The deck `benches/stage3_chain.sp` chains 11 copies of the extracted tile `build/extracted/<tile>.spice` into 33 stages. "
        "Tile k takes `s(3k)` and `f(3k)` and drives `s(3k+3)` and `f(3k+3)`.",
        "- For the slow delay a start pulse drives `s0` and `f0` stays low, so every footer stays on. "
        "For the fast delay a stop pulse drives `f0` and `s0` stays low.",
        "- The stage delay is (t(`s30`) - t(`s3`)) / 27 at half the supply on the rising edge, or the same from `f3` to `f30`. "
        "The print step is 5 ps, and each run stops once the edge has crossed at `s30` or `f30`.",
        f"- We made {runs} ngspice runs with one thread each, {workers} side by side. "
        "Each keeps its deck and log in `build/stage_grid/<corner>/<tile>/<slow or fast>/`. "
        f"They took {cost['wall_s']:.0f} s of wall time and {cost['cpu_s']:.0f} s of CPU time on the machine that ran them.",
        "- The wiring of a node is the sum of every extracted capacitor that touches it, whatever is on its other side. "
        "A capacitor from a node to itself does not count. The wiring does not depend on the corner.",
        "",
        "The nodes are those of the middle stage, stage 1.",
        "",
        "| node | meaning |",
        "| --- | --- |",
        *node_rows,
        "",
        *sections,
        *independence_section(corners, tiles, delays),
    ))


# MAIN

def chosen_corners(names, limits, models):
    corners = load_corners(limits)
    chosen = [corner_named(corners, name) for name in names]
    check_processes(chosen, model_sections(models))
    return chosen


def main(argv=None):
    parser = argparse.ArgumentParser(description="free-running stage delays and node wiring of every three-stage tile")
    parser.add_argument("--corners", nargs="+", default=[TYPICAL], metavar="CORNER",
                        help=f"corners of signoff/tdc.limits.toml (default {TYPICAL})")
    parser.add_argument("--workers", type=int, default=2, help="ngspice runs at once (default 2)")
    arguments = parser.parse_args(argv)
    if arguments.workers < 1:
        parser.error("--workers must be at least 1")
    if len(set(arguments.corners)) != len(arguments.corners):
        parser.error("--corners names a corner twice")

    started = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        corners = chosen_corners(arguments.corners, LIMITS, MODELS)
        tiles = [REFERENCE_TILE, *read_pairs(PAIRS)]
        for tile in tiles:
            characterised(tile)
        wiring = {tile.name: stage_wiring(tile.name, read_netlist(tile.name, EXTRACTED), netlist_path(tile.name, EXTRACTED))
                  for tile in tiles}
        template = read_template(DECK)
        delays = run_all(tiles, corners, arguments.workers, template, MODELS, BUILD, EXTRACTED)
    except CheckError as error:
        print(f"stage_grid: {error}", file=sys.stderr)
        return 2
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cost = {"wall_s": time.monotonic() - started,
            "cpu_s": after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime}

    names = [corner["name"] for corner in corners]
    NOTE.parent.mkdir(parents=True, exist_ok=True)
    NOTE.write_text(note_text(names, tiles, delays, wiring, arguments.workers, cost))

    for corner in names:
        for tile in tiles:
            values = delays[corner][tile.name]
            print(f"{corner} {tile.name}: slow {values['slow']:.1f} ps, fast {values['fast']:.1f} ps")
    print(f"{len(names) * len(tiles) * len(LINES)} runs, {cost['wall_s']:.0f} s wall, {cost['cpu_s']:.0f} s CPU")

    failing = [(corner, deviation) for corner in names for deviation in breaches(deviations(delays[corner], tiles))]
    if failing:
        for corner, deviation in failing:
            print(f"stage_grid: {deviation.tile} moves the {deviation.line} delay by {deviation.value:+.2%} at {corner}, "
                  f"over the {INDEPENDENCE_LIMIT:.0%} of {REFERENCE}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
