#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

from ngspice_runs import (CheckError, check_processes, corner_header, find_ngspice, load_corners, model_sections,
                          parse_results, read_limits, read_template, render_deck, run_deck, run_jobs)

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "bor.limits.toml"
DECK = ROOT / "benches" / "reference_spread.sp"
BUILD = ROOT / "build" / "reference_spread"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"

PROCESSES = ("tt", "ss", "ff")
TEMPERATURE_C = 27
TYPICAL = f"tt_{TEMPERATURE_C}C"
TRIP_ROW = "trip_fall"

# Each reference once its temperature slopes cancel. The bandgap is the
# base-emitter voltage plus a PTAT term, near the silicon bandgap.
GATE_SOURCE_REFERENCE_V = 1.1
BANDGAP_REFERENCE_V = 1.2

NAMES = ("vgs_v", "vth_v", "vbe_v")

# LIMITS

def run_corners(corners, source):
    chosen = []
    for process in PROCESSES:
        nominal = [corner for corner in corners if corner["process"] == process and "res" not in corner and "cap" not in corner]
        if not nominal:
            raise CheckError(f"corner {process}_{TEMPERATURE_C}C: {source} has no {process} corner with nominal resistors")
        supplies = {corner["vdd"] for corner in nominal}
        if len(supplies) > 1:
            raise CheckError(f"corner {process}_{TEMPERATURE_C}C: the {process} corners of {source} differ in vdd")
        chosen.append({"name": f"{process}_{TEMPERATURE_C}C", "process": process, "vdd": supplies.pop(), "temp": TEMPERATURE_C})
    return chosen


def trip_window(path):
    table = read_limits(path)
    rows = [row for row in table.get("spec", []) if isinstance(row, dict) and row.get("name") == TRIP_ROW]
    if len(rows) != 1:
        raise CheckError(f"limits file {path} has {len(rows)} rows named {TRIP_ROW}, not one")
    low, high = rows[0].get("min"), rows[0].get("max")
    for value in (low, high):
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise CheckError(f"row {TRIP_ROW} in {path} lacks a numeric min or max")
    if not low < high:
        raise CheckError(f"row {TRIP_ROW} in {path} has min {low} not below max {high}")
    return low, high


# RESULTS

def corner_results(corner, text):
    return parse_results(f"corner {corner}", text, NAMES)


def spread_table(results, window):
    if TYPICAL not in results:
        raise CheckError(f"corner {TYPICAL}: no result, so no spread can be taken")
    centre = (window[0] + window[1]) / 2
    typical = results[TYPICAL]
    table = {}
    for name, values in results.items():
        gate_source = values["vgs_v"] - typical["vgs_v"]
        base_emitter = values["vbe_v"] - typical["vbe_v"]
        table[name] = {
            **values,
            "gate_source_spread_v": gate_source,
            "gate_source_shift_v": centre * gate_source / GATE_SOURCE_REFERENCE_V,
            "base_emitter_spread_v": base_emitter,
            "bandgap_shift_v": centre * base_emitter / BANDGAP_REFERENCE_V,
        }
    return table


def greatest(table, key):
    corner = max(table, key=lambda name: abs(table[name][key]))
    return corner, table[corner][key]


def trip_range(table, key, window):
    centre = (window[0] + window[1]) / 2
    shifts = [values[key] for values in table.values()]
    return centre + min(shifts), centre + max(shifts)


def outside(table, key, window):
    centre = (window[0] + window[1]) / 2
    return [name for name, values in table.items() if not window[0] <= centre + values[key] <= window[1]]


# RUN

def run_all(corners, workers, template, models, build):
    ngspice = find_ngspice(f"no corner ran ({', '.join(corner['name'] for corner in corners)})")

    def attempt(corner):
        name = corner["name"]
        deck = render_deck(template, {"@HEADER@": corner_header(corner, models)})
        output = run_deck(f"corner {name}", Path(build) / name, DECK.name, deck, ngspice)
        return corner_results(name, output)

    values = run_jobs(corners, attempt, workers)
    return {corner["name"]: value for corner, value in zip(corners, values)}


# REPORT

def report(table, window):
    lines = [
        "| corner | Vgs (V) | Vth (V) | Vgs - tt (mV) | trip shift (mV) | Vbe (V) | Vbe - tt (mV) | trip shift (mV) |",
        "| --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    for name, values in table.items():
        lines.append(f"| {name} | {values['vgs_v']:.4f} | {values['vth_v']:.4f} "
                     f"| {values['gate_source_spread_v'] * 1e3:+.1f} | {values['gate_source_shift_v'] * 1e3:+.1f} "
                     f"| {values['vbe_v']:.4f} | {values['base_emitter_spread_v'] * 1e3:+.2f} "
                     f"| {values['bandgap_shift_v'] * 1e3:+.2f} |")
    lines.append("")

    for label, reference, spread, shift in (
            ("gate-source reference", GATE_SOURCE_REFERENCE_V, "gate_source_spread_v", "gate_source_shift_v"),
            ("bandgap reference", BANDGAP_REFERENCE_V, "base_emitter_spread_v", "bandgap_shift_v")):
        corner, value = greatest(table, spread)
        low, high = trip_range(table, shift, window)
        verdict = "inside" if not outside(table, shift, window) else "outside"
        lines.append(f"{label} at {reference} V: greatest spread {value * 1e3:+.2f} mV at {corner}, "
                     f"trip {low:.3f} to {high:.3f} V, {verdict} the {TRIP_ROW} row of {window[0]:.2f} to {window[1]:.2f} V")
    return "\n".join(lines)


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(description="process spread of a gate-source and a base-emitter reference for the brown-out trip")
    parser.add_argument("--workers", type=int, default=1, help="ngspice runs at once (default 1)")
    arguments = parser.parse_args(argv)
    if arguments.workers < 1:
        parser.error("--workers must be at least 1")

    try:
        corners = run_corners(load_corners(LIMITS), LIMITS)
        window = trip_window(LIMITS)
        check_processes(corners, model_sections(MODELS))
        template = read_template(DECK)
        table = spread_table(run_all(corners, arguments.workers, template, MODELS, BUILD), window)
    except CheckError as error:
        print(f"reference_spread: {error}", file=sys.stderr)
        return 2

    print(report(table, window))

    # Only the bandgap is judged. The gate-source reference is the one it replaces.
    failing = outside(table, "bandgap_shift_v", window)
    if failing:
        print(f"reference_spread: the bandgap trip leaves the {TRIP_ROW} row at {', '.join(failing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
