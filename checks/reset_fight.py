#!/usr/bin/env python3
import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ngspice_runs import (CheckError, check_processes, corner_header, find_ngspice, load_corners, model_sections,
                          parse_results, read_template, render_deck, run_deck)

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

NAMES = ("sm_v", "trip_v", "margin_v")

# The deck prints seven significant digits, so its margin and sm - trip
# differ by rounding only.
ROUNDING_V = 1e-5

# DECK

def corner_deck(template, corner, models):
    return render_deck(template, {"@HEADER@": corner_header(corner, models), "@CELLS@": str(CELLS)})


# RESULTS

def corner_results(corner, text):
    values = parse_results(f"corner {corner}", text, NAMES)
    if abs(values["sm_v"] - values["trip_v"] - values["margin_v"]) > ROUNDING_V:
        raise CheckError(f"corner {corner}: margin_v is not sm_v - trip_v")
    return values


def passes(margin):
    return margin >= MARGIN_LIMIT_V


def least_margin(results):
    corner = min(results, key=lambda name: results[name]["margin_v"])
    return corner, results[corner]["margin_v"]


def failing_corners(results):
    return [name for name, values in results.items() if not passes(values["margin_v"])]


# RUN

def run_corner(corner, template, models, build, ngspice):
    name = corner["name"]
    output = run_deck(f"corner {name}", Path(build) / name, DECK.name, corner_deck(template, corner, models), ngspice)
    return corner_results(name, output)


def run_all(corners, workers, template, models, build):
    ngspice = find_ngspice(f"no corner ran ({', '.join(corner['name'] for corner in corners)})")

    def attempt(corner):
        try:
            return run_corner(corner, template, models, build, ngspice), None
        except CheckError as error:
            return None, str(error)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        outcomes = list(pool.map(attempt, corners))

    errors = [error for _, error in outcomes if error]
    if errors:
        raise CheckError("\n".join(errors))
    return {corner["name"]: values for corner, (values, _) in zip(corners, outcomes)}


# NOTE

def note_text(corners, results, workers):
    corner, margin = least_margin(results)
    rows = []
    for entry in corners:
        values = results[entry["name"]]
        verdict = "yes" if passes(values["margin_v"]) else "no"
        rows.append(f"| {entry['name']} | {values['sm_v']:.3f} | {values['trip_v']:.3f} | {values['margin_v']:.3f} | {verdict} |")
    failing = failing_corners(results)
    outcome = "Every corner passes." if not failing else f"The corners {', '.join(failing)} fail."

    return "\n".join((
        "# Reset fight",
        "",
        "A passed stage must reset when start falls while the stop is still high. "
        "The TG is then closed, so the freeze PMOS has to pull `sm` above the forward inverter's trip point against the keeper. "
        "We hold `s_out` at vdd, the keeper's old state, and read the settled `sm` from an operating point. "
        "The trip point comes from a second `freeze_buffer_1` with both freeze devices off, whose `sm` is swept until `s_out` equals `sm`. "
        f"The margin is `sm` minus the trip, and each corner must reach {MARGIN_LIMIT_V} V so that mismatch and extraction leave `sm` clear of the trip.",
        "",
        "## How it runs",
        "",
        f"The check writes this note. The figures below come from `python3 checks/reset_fight.py --workers {workers}`. "
        "It runs `benches/reset_fight.sp` once at each corner of `signoff/tdc.limits.toml` in ngspice with one thread, "
        "and each run keeps its deck and log in `build/reset_fight/<corner>/`.",
        "",
        "## Results",
        "",
        "| corner | sm (V) | trip (V) | margin (V) | pass |",
        "| --- | --- | --- | --- | --- |",
        *rows,
        "",
        f"The least margin is {margin:.3f} V, at {corner}. {outcome}",
        "",
    ))


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(description="DC reset fight of the freeze buffer against the keeper at every corner")
    parser.add_argument("--workers", type=int, default=2, help="ngspice runs at once (default 2)")
    arguments = parser.parse_args(argv)
    if arguments.workers < 1:
        parser.error("--workers must be at least 1")

    try:
        corners = load_corners(LIMITS)
        check_processes(corners, model_sections(MODELS))
        template = read_template(DECK)
        results = run_all(corners, arguments.workers, template, MODELS, BUILD)
    except CheckError as error:
        print(f"reset_fight: {error}", file=sys.stderr)
        return 2

    NOTE.parent.mkdir(parents=True, exist_ok=True)
    NOTE.write_text(note_text(corners, results, arguments.workers))

    for name, values in results.items():
        print(f"{name}: margin {values['margin_v']:.3f} V")
    corner, margin = least_margin(results)
    print(f"least margin {margin:.3f} V at {corner}, limit {MARGIN_LIMIT_V} V")

    failing = failing_corners(results)
    if failing:
        print(f"reset_fight: margin below {MARGIN_LIMIT_V} V at {', '.join(failing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
