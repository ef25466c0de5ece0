#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

from ngspice_runs import (CheckError, check_processes, corner_header, find_ngspice, load_corners, model_sections,
                          parse_results, read_template, render_deck, run_deck, run_jobs)

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "tdc.limits.toml"
DECK = ROOT / "benches" / "reset_fight.sp"
CELLS = ROOT / "cells"
BUILD = ROOT / "build" / "reset_fight"
NOTE = ROOT / "doc" / "reset_fight.md"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"

# sm must clear the trip by a quarter volt so that mismatch and extraction
# cannot move the trip point past the settled sm
MARGIN_LIMIT_V = 0.25

# CELLS
# Only the keeper's always-on pull-down and the forward PMOS move the fight.
# The freeze PMOS is alike in every freeze buffer and the starved path is off,
# so one finger count stands for all.
LATCH = "regeneration_latch"
PULLDOWNS = ("keeper_pulldown_1", "keeper_pulldown_2")
FREEZES = ("freeze_buffer_1", "freeze_buffer_1_long")
KEEPER_DEVICE = "XKW"
FORWARD_DEVICE = "XPO"
COMBINATIONS = tuple((pulldown, freeze) for pulldown in PULLDOWNS for freeze in FREEZES)

# The deck connects every cell by position, so each port list must match in order.
LATCH_PORTS = ("s_out", "f_in", "fz", "sm", "weak", "fb", "vdd", "vss")
PULLDOWN_PORTS = ("weak", "vdd", "vss")
FREEZE_PORTS = ("s_in", "fz", "sm", "s_out", "vdd", "vss")

NAMES = ("sm_v", "trip_v", "margin_v")

# The deck prints seven significant digits, so its margin and sm - trip
# differ by rounding only.
ROUNDING_V = 1e-5


def cell_path(name, cells):
    return Path(cells) / f"{name}.spice"


def cell_body(name, ports, cells):
    path = cell_path(name, cells)
    try:
        lines = [line.split() for line in path.read_text().splitlines()]
    except FileNotFoundError:
        raise CheckError(f"cell {name}: {path} is missing")

    starts = [index for index, words in enumerate(lines)
              if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name]
    if not starts:
        raise CheckError(f"cell {name}: {path} has no .subckt {name}")

    found = tuple(lines[starts[0]][2:])
    missing = [port for port in ports if port not in found]
    if missing:
        raise CheckError(f"cell {name}: .subckt {name} in {path} has no port {', '.join(missing)}")
    if found != ports:
        raise CheckError(f"cell {name}: .subckt {name} in {path} has ports '{' '.join(found)}', "
                         f"but the deck connects '{' '.join(ports)}' in that order")

    body = []
    for words in lines[starts[0] + 1:]:
        if words and words[0].lower() == ".ends":
            break
        body.append(words)
    return body


def device_size(name, ports, device, cells):
    path = cell_path(name, cells)
    for words in cell_body(name, ports, cells):
        if words and words[0] == device:
            fields = dict(word.split("=", 1) for word in words if "=" in word)
            try:
                return float(fields["w"]), float(fields["l"])
            except (KeyError, ValueError):
                raise CheckError(f"cell {name}: {device} in {path} has no readable w and l")
    raise CheckError(f"cell {name}: {path} has no {device} in .subckt {name}")


def cell_sizes(combinations, cells):
    # The latch has no size that moves the fight, but its ports must still fit the deck.
    cell_body(LATCH, LATCH_PORTS, cells)
    sizes = {}
    for pulldown, freeze in combinations:
        sizes[pulldown] = device_size(pulldown, PULLDOWN_PORTS, KEEPER_DEVICE, cells)
        sizes[freeze] = device_size(freeze, FREEZE_PORTS, FORWARD_DEVICE, cells)
    return sizes


# DECK

def fight_deck(template, corner, models, pulldown, freeze, cells=CELLS):
    return render_deck(template, {
        "@HEADER@": corner_header(corner, models),
        "@FREEZE_FILE@": str(cell_path(freeze, cells)),
        "@LATCH_FILE@": str(cell_path(LATCH, cells)),
        "@PULLDOWN_FILE@": str(cell_path(pulldown, cells)),
        "@FREEZE@": freeze,
        "@LATCH@": LATCH,
        "@PULLDOWN@": pulldown,
    })


# RESULTS

def run_name(pulldown, freeze, corner):
    return f"{pulldown} with {freeze} at {corner}"


def run_results(run, text):
    values = parse_results(run, text, NAMES)
    if abs(values["sm_v"] - values["trip_v"] - values["margin_v"]) > ROUNDING_V:
        raise CheckError(f"{run}: margin_v is not sm_v - trip_v")
    return values


def passes(margin):
    return margin >= MARGIN_LIMIT_V


def least_margin(results):
    key = min(results, key=lambda run: results[run]["margin_v"])
    return key, results[key]["margin_v"]


def least_margins(results):
    combinations = {}
    for pulldown, freeze, corner in results:
        combinations.setdefault((pulldown, freeze), {})[corner] = results[(pulldown, freeze, corner)]
    return {combination: least_margin(runs) for combination, runs in combinations.items()}


def failing_runs(results):
    return [key for key, values in results.items() if not passes(values["margin_v"])]


# RUN

def run_fight(pulldown, freeze, corner, template, models, build, cells, ngspice):
    name = corner["name"]
    run = run_name(pulldown, freeze, name)
    deck = fight_deck(template, corner, models, pulldown, freeze, cells)
    output = run_deck(run, Path(build) / pulldown / freeze / name, DECK.name, deck, ngspice)
    return run_results(run, output)


def run_all(corners, combinations, workers, template, models, build, cells=CELLS):
    cell_sizes(combinations, cells)
    ngspice = find_ngspice(f"no corner ran ({', '.join(corner['name'] for corner in corners)})")
    jobs = [(pulldown, freeze, corner) for pulldown, freeze in combinations for corner in corners]

    def attempt(job):
        pulldown, freeze, corner = job
        return run_fight(pulldown, freeze, corner, template, models, build, cells, ngspice)

    values = run_jobs(jobs, attempt, workers)
    return {(pulldown, freeze, corner["name"]): value for (pulldown, freeze, corner), value in zip(jobs, values)}


# NOTE

def size_text(size):
    return f"{size[0]:g}/{size[1]:g}"


def verdict(margin):
    return "yes" if passes(margin) else "no"


def failure_text(results):
    failing = {}
    for pulldown, freeze, corner in failing_runs(results):
        failing.setdefault((pulldown, freeze), []).append(corner)
    return [f"{pulldown} with {freeze} at {', '.join(corners)}" for (pulldown, freeze), corners in failing.items()]


def note_text(corners, combinations, sizes, results, workers):
    cell_rows = [f"| `{pulldown}` | {KEEPER_DEVICE} | {size_text(sizes[pulldown])} | keeper's always-on pull-down |"
                 for pulldown in dict.fromkeys(pulldown for pulldown, _ in combinations)]
    cell_rows += [f"| `{freeze}` | {FORWARD_DEVICE} | {size_text(sizes[freeze])} | forward PMOS, sets the trip |"
                  for freeze in dict.fromkeys(freeze for _, freeze in combinations)]

    least = least_margins(results)
    summary_rows = []
    for combination in combinations:
        corner, margin = least[combination]
        summary_rows.append(f"| `{combination[0]}` | `{combination[1]}` | {margin:.3f} | {corner} | {verdict(margin)} |")

    (worst_pulldown, worst_freeze, worst_corner), _ = least_margin(results)
    failures = failure_text(results)
    if failures:
        outcome = (f"The check fails. These combinations fall below {MARGIN_LIMIT_V} V: {'; '.join(failures)}. "
                   "A stage built from such a pair may not reset while the stop is still high.")
    else:
        outcome = "Every combination passes at every corner."

    sections = []
    for pulldown, freeze in combinations:
        rows = []
        for entry in corners:
            values = results[(pulldown, freeze, entry["name"])]
            rows.append(f"| {entry['name']} | {values['sm_v']:.3f} | {values['trip_v']:.3f} | "
                        f"{values['margin_v']:.3f} | {verdict(values['margin_v'])} |")
        sections += [
            f"### `{pulldown}` with `{freeze}`",
            "",
            "| corner | sm (V) | trip (V) | margin (V) | pass |",
            "| --- | --- | --- | --- | --- |",
            *rows,
            "",
        ]

    return "\n".join((
        "# Reset fight",
        "",
        "A passed stage must reset when start falls while the stop is still high. "
        "The TG is then closed, so the freeze PMOS has to pull `sm` above the forward inverter's trip point against the keeper. "
        "We hold `s_out` at vdd, the keeper's old state, and read the settled `sm` from an operating point. "
        "The trip point comes from a second copy of the same freeze buffer with both freeze devices off, whose `sm` is swept until `s_out` equals `sm`. "
        f"The margin is `sm` minus the trip, and it must reach {MARGIN_LIMIT_V} V at each corner so that mismatch and extraction leave `sm` clear of the trip.",
        "",
        "Two leaf variants move the fight. "
        "The keeper is weak by a long always-on NMOS in series with its pull-down, so the length of that NMOS sets how hard the keeper holds `sm` down. "
        f"That NMOS is a leaf of its own, and each run ties one keeper pull-down leaf to the `weak` node of `{LATCH}`, which holds the keeper and the TG. "
        "The forward PMOS sets the trip. "
        "The freeze PMOS is the same in every freeze buffer and the starved path is off, so the finger count does not enter. "
        "The table below gives the two sizes of each, and we run every keeper pull-down against every freeze buffer.",
        "",
        "| cell | device | W/L (um) | role |",
        "| --- | --- | --- | --- |",
        *cell_rows,
        "",
        "## How it runs",
        "",
        f"The check writes this note. The figures below come from `python3 checks/reset_fight.py --workers {workers}`. "
        f"It runs `benches/reset_fight.sp` once for each combination at each corner of `signoff/tdc.limits.toml`, "
        f"{len(combinations) * len(corners)} ngspice runs with one thread each. "
        "Each run keeps its deck and log in `build/reset_fight/<keeper pull-down>/<freeze buffer>/<corner>/`.",
        "",
        "## Results",
        "",
        "| keeper pull-down | freeze buffer | least margin (V) | at corner | pass |",
        "| --- | --- | --- | --- | --- |",
        *summary_rows,
        "",
        f"The least margin of all runs is that of `{worst_pulldown}` with `{worst_freeze}` at {worst_corner}. {outcome}",
        "",
        *sections,
    ))


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(
        description="DC reset fight of each freeze buffer against each keeper at every corner")
    parser.add_argument("--workers", type=int, default=2, help="ngspice runs at once (default 2)")
    arguments = parser.parse_args(argv)
    if arguments.workers < 1:
        parser.error("--workers must be at least 1")

    try:
        corners = load_corners(LIMITS)
        check_processes(corners, model_sections(MODELS))
        template = read_template(DECK)
        sizes = cell_sizes(COMBINATIONS, CELLS)
        results = run_all(corners, COMBINATIONS, arguments.workers, template, MODELS, BUILD, CELLS)
    except CheckError as error:
        print(f"reset_fight: {error}", file=sys.stderr)
        return 2

    NOTE.parent.mkdir(parents=True, exist_ok=True)
    NOTE.write_text(note_text(corners, COMBINATIONS, sizes, results, arguments.workers))

    for (pulldown, freeze, corner), values in results.items():
        print(f"{run_name(pulldown, freeze, corner)}: margin {values['margin_v']:.3f} V")
    for (pulldown, freeze), (corner, margin) in least_margins(results).items():
        print(f"least margin {margin:.3f} V for {run_name(pulldown, freeze, corner)}")
    (pulldown, freeze, corner), margin = least_margin(results)
    print(f"least margin of all {margin:.3f} V for {run_name(pulldown, freeze, corner)}, limit {MARGIN_LIMIT_V} V")

    failures = failure_text(results)
    if failures:
        print(f"reset_fight: margin below {MARGIN_LIMIT_V} V for {'; '.join(failures)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
