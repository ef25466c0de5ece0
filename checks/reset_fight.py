#!/usr/bin/env python3
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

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

RESULT_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S.*?)\s*$")
FAILED_MEASURE = re.compile(r"^\s*meas\S*\s+\S+\s+(\S+)\s.*failed", re.IGNORECASE)


class CheckError(Exception):
    pass


# CORNERS

def load_corners(path):
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except FileNotFoundError:
        raise CheckError(f"limits file {path} is missing")
    except tomllib.TOMLDecodeError as error:
        raise CheckError(f"limits file {path} does not parse: {error}")

    corners = table.get("corner")
    if not isinstance(corners, list) or not corners:
        raise CheckError(f"limits file {path} has no [[corner]] tables")

    names = set()
    for index, corner in enumerate(corners):
        name = corner.get("name", f"[[corner]] number {index + 1}")
        for key, kind in (("name", str), ("process", str), ("vdd", (int, float)), ("temp", (int, float))):
            if not isinstance(corner.get(key), kind) or isinstance(corner.get(key), bool):
                raise CheckError(f"corner {name}: '{key}' is missing or of the wrong type in {path}")
        if name in names:
            raise CheckError(f"corner {name}: listed twice in {path}")
        names.add(name)
    return corners


def model_sections(models):
    try:
        text = Path(models).read_text()
    except FileNotFoundError:
        raise CheckError(f"model library {models} is missing")
    return {line.split()[1] for line in text.splitlines() if line.lower().startswith(".lib ") and len(line.split()) > 1}


def check_processes(corners, sections):
    for corner in corners:
        if corner["process"] not in sections:
            raise CheckError(f"corner {corner['name']}: process '{corner['process']}' is not a section of the model library")


# DECK

def corner_header(corner, models):
    return "\n".join((
        f'.lib "{models}" {corner["process"]}',
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ))


def render_deck(template, header, cells):
    for token in ("@HEADER@", "@CELLS@"):
        if token not in template:
            raise CheckError(f"deck template has no {token}")
    return template.replace("@HEADER@", header).replace("@CELLS@", str(cells))


# RESULTS

def parse_results(corner, text):
    values = {}
    for line in text.splitlines():
        failed = FAILED_MEASURE.match(line)
        if failed:
            raise CheckError(f"corner {corner}: measure {failed.group(1)} failed")
        if line.lstrip().lower().startswith("error"):
            raise CheckError(f"corner {corner}: ngspice reported '{line.strip()}'")

        match = RESULT_LINE.match(line)
        if not match or match.group(1) not in NAMES:
            continue
        name, field = match.groups()
        try:
            value = float(field)
        except ValueError:
            raise CheckError(f"corner {corner}: result line '{line.strip()}' does not parse")
        if not math.isfinite(value):
            raise CheckError(f"corner {corner}: {name} is {field}")
        if name in values and values[name] != value:
            raise CheckError(f"corner {corner}: {name} printed twice with different values")
        values[name] = value

    for name in NAMES:
        if name not in values:
            raise CheckError(f"corner {corner}: no {name} in the ngspice output")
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

def first_error(text):
    for line in text.splitlines():
        if "error" in line.lower():
            return line.strip()
    return "no error line in its output"


def run_corner(corner, template, models, build, ngspice):
    name = corner["name"]
    folder = Path(build) / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "reset_fight.sp"
    deck.write_text(render_deck(template, corner_header(corner, models), CELLS))

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run([ngspice, "-b", deck.name], cwd=folder, env=environment, capture_output=True, text=True)
    except OSError as error:
        raise CheckError(f"corner {name}: ngspice did not start: {error}")
    (folder / "ngspice.log").write_text(done.stdout + done.stderr)

    if done.returncode != 0:
        raise CheckError(f"corner {name}: ngspice exited with {done.returncode} ({first_error(done.stdout + done.stderr)})")
    return parse_results(name, done.stdout + "\n" + done.stderr)


def run_all(corners, workers, template, models, build):
    found = shutil.which("ngspice")
    if found is None:
        names = ", ".join(corner["name"] for corner in corners)
        raise CheckError(f"ngspice is not on PATH, so no corner ran ({names})")

    # Each run starts in its own folder, so a relative PATH entry would no longer resolve.
    ngspice = os.path.abspath(found)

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
        try:
            template = DECK.read_text()
        except FileNotFoundError:
            raise CheckError(f"deck template {DECK} is missing")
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
