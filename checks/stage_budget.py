#!/usr/bin/env python3
import argparse
import ast
import csv
import math
import os
import re
import resource
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

import encoder_logic
from ngspice_runs import (FAILED_MEASURE, CheckError, check_corner, check_processes, corner_header, find_ngspice,
                          finite, load_corners, model_sections, parse_results, read_template, render_deck, run_deck)

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "tdc.limits.toml"
CAPACITANCE_DECK = ROOT / "benches" / "stage3_capacitance.sp"
TRANSIENT_DECK = ROOT / "benches" / "stage3_transient.sp"
NETLIST = ROOT / "build" / "extracted" / "tdc_stage3.spice"
BUILD = ROOT / "build" / "stage_budget"
NOTE = ROOT / "doc" / "budget.md"
HOSTS = ROOT / "runs" / "hosts.csv"
CHARACTERISATION_CPU = ROOT / "runs" / "stage" / "cpu.csv"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"

TYPICAL = "tt_27C"
SLOW = "ss_125C"

# MIDDLE STAGE
# Each node with the state that moves it off its rest level: the start line
# passed for the slow-line nodes, the stop line passed for the fast-line nodes.
NODES = (
    ("s2", "start"),
    ("sm1", "start"),
    ("f2", "stop"),
    ("xfast1_fm", "stop"),
    ("fz1", "stop"),
)
STATES = ("rest", "start", "stop")
RAIL_FRACTION = 0.1

# CROSS-CHECK
CROSS_CHECK_NODE = "f2"
CROSS_CHECK_TOLERANCE = 0.30
EPSILON_0 = 8.8541878128e-12
MODEL_SCALE = 1e-6
FETS = {"sky130_fd_pr__nfet_01v8": "nfet", "sky130_fd_pr__pfet_01v8": "pfet"}
CARD_KEYS = ("toxe", "epsrox", "cgso", "cgdo", "cf", "cjs", "cjsws", "cjswgs", "permod")

# CONVERSION
TRANSIENT_RUNS = 3
TILE_STAGES = 3
LINE_TILES = 11
LINE_STAGES = LINE_TILES * TILE_STAGES
CORE_STAGES = 32
WINDOW_STAGES = 34

# CI BUDGET
BUDGET_CPU_MINUTES = 120
ESTIMATE_CONVERSION_S = 15


@dataclass(frozen=True)
class Bench:
    name: str
    runs_per_corner: int
    corners: int
    estimate_s: float
    starts: int


# The architecture's CI estimate, bench by bench. line counts its 40 mismatch
# samples as corners. density splits its sweep over eight workers, one ngspice
# start each. The two fault rows are the reruns that the fault entries make.
ESTIMATE = (
    Bench("line", 1, 51, 20, 51),
    Bench("codes", 20, 11, 8, 11),
    Bench("density", 270, 1, 8, 8),
    Bench("energy", 2, 11, 25, 11),
    Bench("jitter", 1, 11, 90, 11),
    Bench("kickback and reset", 1, 11, 60, 22),
    Bench("equal-fingers fault (line)", 1, 11, 20, 11),
    Bench("TG-open fault (codes)", 20, 11, 8, 11),
)

CAPACITANCE_NAMES = ("frequency_hz",) + tuple(f"{kind}_{node}_{state}{unit}" for node, _ in NODES for state in STATES
                                                for kind, unit in (("v", ""), ("cap", "_ff")))
TRANSIENT_NAMES = ("slow_delay_ps", "fast_delay_ps", "freeze_clearance_ps", "stop_settle_ps", "simulated_ns", "code",
                   "tran_cpu_s", "load_s", "expansion_s", "parsing_s")

ASSIGNMENT = re.compile(r"([A-Za-z_][\w.]*)\s*=")


# CORNERS

def corner_named(corners, name):
    found = [corner for corner in corners if corner.get("name") == name]
    if len(found) != 1:
        raise CheckError(f"corner {name}: {'missing from' if not found else 'listed twice in'} the limits file")
    check_corner(found[0], name, "the limits file")
    return found[0]


# DECKS

def tile_deck(template_path, corner, netlist_path):
    header = corner_header(corner, MODELS)
    return render_deck(read_template(template_path), {"@HEADER@": header, "@NETLIST@": str(netlist_path)})


# WIRING

def spice_value(field):
    suffixes = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", field.lower())
    if not match:
        raise CheckError(f"value '{field}' is not a number")
    return float(match.group(1)) * suffixes.get(match.group(2), 1.0)


def capacitors(netlist):
    found = []
    for line in netlist.splitlines():
        fields = line.split()
        if not fields or fields[0][0] not in "cC":
            continue
        if len(fields) < 4:
            raise CheckError(f"capacitor line '{line.strip()}' has no value")
        found.append((fields[1], fields[2], spice_value(fields[3])))
    return found


def wiring_capacitance(netlist, node):
    return sum(value for first, second, value in capacitors(netlist) if node in (first, second) and first != second)


# DEVICES

def devices(netlist):
    found = []
    for line in netlist.splitlines():
        fields = line.split()
        if not fields or fields[0][0] not in "xX" or len(fields) < 6:
            continue
        if fields[5] not in FETS:
            raise CheckError(f"device {fields[0]} uses {fields[5]}, which the hand calculation does not know")
        parameters = {}
        for field in fields[6:]:
            key, _, value = field.partition("=")
            parameters[key.lower()] = spice_value(value)
        for key in ("w", "l", "ad", "as", "pd", "ps"):
            if key not in parameters:
                raise CheckError(f"device {fields[0]} has no {key}")
        found.append({"name": fields[0], "drain": fields[1], "gate": fields[2], "source": fields[3],
                      "kind": FETS[fields[5]], **parameters})
    return found


# MODEL FILE

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def assignments(text):
    starts = list(ASSIGNMENT.finditer(text))
    pairs = {}
    for index, match in enumerate(starts):
        end = starts[index + 1].start() if index + 1 < len(starts) else len(text)
        pairs[match.group(1).lower()] = text[match.end():end].strip()
    return pairs


def section_files(models, process):
    lines = logical_lines(Path(models).read_text())
    inside = False
    files, parameters = [], {}
    for line in lines:
        words = line.split()
        if words[0].lower() == ".lib" and len(words) == 2:
            inside = words[1] == process
        elif words[0].lower() == ".endl":
            inside = False
        elif inside and words[0].lower() == ".include":
            files.append(Path(models).parent / line.split(None, 1)[1].strip().strip("\"'"))
        elif inside and words[0].lower() == ".param":
            parameters.update(assignments(line.split(None, 1)[1]))
    if not files:
        raise CheckError(f"model library {models} has no section {process}")
    return files, parameters


class Parameters:
    """Global .param values of one section of the model library, evaluated on demand.

    A Monte Carlo draw evaluates to its mean. The corner sections multiply
    every draw by a switch set to 0, so this changes no value.
    """

    FUNCTIONS = {"agauss": lambda mean, *rest: mean, "gauss": lambda mean, *rest: mean,
                 "exp": math.exp, "sqrt": math.sqrt, "abs": abs, "min": min, "max": max}

    def __init__(self, expressions):
        self.expressions = expressions
        self.values = {}

    def value(self, name):
        name = name.lower()
        if name not in self.values:
            if name not in self.expressions:
                raise CheckError(f"model parameter {name} is not defined in the model library")
            self.values[name] = None
            self.values[name] = self.evaluate(self.expressions[name])
        if self.values[name] is None:
            raise CheckError(f"model parameter {name} depends on itself")
        return self.values[name]

    def evaluate(self, expression):
        text = expression.replace("{", "(").replace("}", ")").lower()
        try:
            tree = ast.parse(text, mode="eval")
        except SyntaxError:
            raise CheckError(f"model expression '{expression}' does not parse")
        return self.node(tree.body, expression)

    def node(self, tree, expression):
        operators = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b, ast.Mult: lambda a, b: a * b,
                     ast.Div: lambda a, b: a / b, ast.Pow: lambda a, b: a ** b}
        if isinstance(tree, ast.Constant) and isinstance(tree.value, (int, float)):
            return float(tree.value)
        if isinstance(tree, ast.Name):
            return self.value(tree.id)
        if isinstance(tree, ast.UnaryOp) and isinstance(tree.op, (ast.USub, ast.UAdd)):
            operand = self.node(tree.operand, expression)
            return -operand if isinstance(tree.op, ast.USub) else operand
        if isinstance(tree, ast.BinOp) and type(tree.op) in operators:
            return operators[type(tree.op)](self.node(tree.left, expression), self.node(tree.right, expression))
        if isinstance(tree, ast.Call) and isinstance(tree.func, ast.Name) and tree.func.id in self.FUNCTIONS:
            return self.FUNCTIONS[tree.func.id](*(self.node(argument, expression) for argument in tree.args))
        raise CheckError(f"model expression '{expression}' uses something the reader does not evaluate")


def read_models(models, process):
    try:
        files, expressions = section_files(models, process)
    except FileNotFoundError:
        raise CheckError(f"model library {models} is missing")

    cards = {}
    for path in files:
        try:
            lines = logical_lines(path.read_text())
        except FileNotFoundError:
            raise CheckError(f"model file {path} named by section {process} is missing")
        subcircuit = None
        for line in lines:
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                subcircuit = {"name": words[1], "model": None, "cards": []}
            elif keyword == ".ends":
                if subcircuit and subcircuit["name"] in FETS:
                    cards[FETS[subcircuit["name"]]] = subcircuit
                subcircuit = None
            elif keyword == ".param" and subcircuit is None:
                expressions.update(assignments(line.split(None, 1)[1]))
            elif subcircuit is not None and keyword.startswith("m") and len(words) > 5:
                subcircuit["model"] = words[5]
            elif subcircuit is not None and keyword == ".model":
                subcircuit["cards"].append((words[1], assignments(line.split(None, 3)[3])))

    for kind in FETS.values():
        if kind not in cards:
            raise CheckError(f"section {process} of the model library defines no {kind}")
    return cards, Parameters(expressions)


# Sizes and bin edges are compared in whole picometres, since 0.15 x 1e-6
# lands just under the 1.5e-7 edge in floating point.
def picometres(metres):
    return round(metres * 1e12)


def model_card(models, kind, width, length):
    subcircuits, parameters = models
    subcircuit = subcircuits[kind]
    width_pm, length_pm = picometres(width * MODEL_SCALE), picometres(length * MODEL_SCALE)
    matches = []
    for name, fields in subcircuit["cards"]:
        if not name.startswith(subcircuit["model"] + "."):
            continue
        edges = {key: picometres(parameters.evaluate(fields[key])) for key in ("lmin", "lmax", "wmin", "wmax")}
        if edges["lmin"] <= length_pm < edges["lmax"] and edges["wmin"] <= width_pm < edges["wmax"]:
            matches.append((name, fields))
    if len(matches) != 1:
        raise CheckError(f"{kind} {width}/{length}: {len(matches)} model bins match, not one")

    name, fields = matches[0]
    card = {"bin": name}
    for key in CARD_KEYS:
        if key not in fields:
            raise CheckError(f"model bin {name} has no {key}")
        card[key] = parameters.evaluate(fields[key])
    return card


# HAND CALCULATION

def oxide_capacitance(card):
    return card["epsrox"] * EPSILON_0 / card["toxe"]


def hand_capacitance(netlist, node, card_for):
    """Node capacitance from device sizes: wiring, full gate oxide, overlap and zero-bias junction.

    card_for(kind, w, l) gives the model card of a device. Gate area is the
    drawn W x L at the full oxide capacitance, and the drain and source
    junctions are taken at zero bias, so the figure is an upper estimate.
    """
    terms = {"wiring": wiring_capacitance(netlist, node), "gate": 0.0, "overlap": 0.0, "junction": 0.0}
    for device in devices(netlist):
        if node not in (device["gate"], device["drain"], device["source"]):
            continue
        card = card_for(device["kind"], device["w"], device["l"])
        width, length = device["w"] * MODEL_SCALE, device["l"] * MODEL_SCALE
        if device["gate"] == node:
            terms["gate"] += oxide_capacitance(card) * width * length
            terms["overlap"] += (card["cgso"] + card["cgdo"] + 2 * card["cf"]) * width
        for terminal, area, perimeter, overlap in (("drain", "ad", "pd", "cgdo"), ("source", "as", "ps", "cgso")):
            if device[terminal] != node:
                continue
            edge = device[perimeter] * MODEL_SCALE
            isolation_edge = edge - width if card["permod"] == 1 else edge
            terms["junction"] += (card["cjs"] * device[area] * MODEL_SCALE ** 2
                                  + card["cjsws"] * isolation_edge + card["cjswgs"] * width)
            terms["overlap"] += (card[overlap] + card["cf"]) * width
    terms["total"] = sum(terms.values())
    return terms


def cross_check(hand, simulated, tolerance=CROSS_CHECK_TOLERANCE):
    error = hand / simulated - 1
    if abs(error) > tolerance:
        raise CheckError(f"hand calculation {hand * 1e15:.2f} fF and AC figure {simulated * 1e15:.2f} fF "
                         f"differ by {error:+.0%}, more than {tolerance:.0%}")
    return error


# CAPACITANCE TABLE

def rail(voltage, vdd):
    if voltage <= RAIL_FRACTION * vdd:
        return "low"
    if voltage >= (1 - RAIL_FRACTION) * vdd:
        return "high"
    return None


def node_capacitances(values, vdd, netlist):
    rows = {}
    for node, moved in NODES:
        levels = {}
        for state in ("rest", moved):
            level = rail(values[f"v_{node}_{state}"], vdd)
            if level is None:
                raise CheckError(f"node {node} sits at {values[f'v_{node}_{state}']:.3f} V in state {state}, at neither rail")
            levels[level] = values[f"cap_{node}_{state}_ff"] * 1e-15
        if len(levels) != 2:
            raise CheckError(f"node {node} is {next(iter(levels))} in both rest and {moved}")

        wiring = wiring_capacitance(netlist, node)
        for level, total in levels.items():
            if total <= wiring:
                raise CheckError(f"node {node} {level}: AC total {total * 1e15:.2f} fF is not above its wiring {wiring * 1e15:.2f} fF")
        rows[node] = {"wiring": wiring, "low": levels["low"], "high": levels["high"],
                      "mean": (levels["low"] + levels["high"]) / 2}
    return rows


# CONVERSION COST

def core_devices(stage_devices, encoder_devices, stages=CORE_STAGES):
    return stages * stage_devices + encoder_devices


# The encoder's transistors, from its committed schematic and leaves
def encoder_device_count(paths=None):
    subcircuits = encoder_logic.read_subcircuits(paths or sorted((ROOT / "cells").glob("*.spice")))
    ports = subcircuits["tdc_encoder"]["ports"]
    return len(encoder_logic.flatten(subcircuits, "tdc_encoder", ports))


def stage_devices(tile_devices, tile_stages=TILE_STAGES):
    if tile_devices % tile_stages:
        raise CheckError(f"the tile has {tile_devices} devices, not a whole number a stage")
    return tile_devices // tile_stages


def line_devices(tile_devices, tiles=LINE_TILES):
    return tiles * tile_devices


def conversion_window_ns(fast_delay_ps, stages=WINDOW_STAGES):
    return stages * fast_delay_ps / 1000


def time_ratio(window_ns, simulated_ns):
    """Window over run when the run is shorter than the window, else 1.

    A run that already covers the window is one whole conversion, and its
    CPU time is not scaled down for the settling time after it.
    """
    return max(window_ns / simulated_ns, 1.0)


def conversion_cost(tran_cpu_s, simulated_ns, line_device_count, core_device_count, window_ns):
    """CPU seconds of one core conversion from the line's transient, scaled by device count."""
    return tran_cpu_s * (core_device_count / line_device_count) * time_ratio(window_ns, simulated_ns)


def start_cost(load_s, expansion_s, parsing_s, device_ratio):
    """CPU seconds of one ngspice start on the core: the library load plus netlist work per device."""
    return load_s + (expansion_s + parsing_s) * device_ratio


def priced_run_s(bench, conversion_s):
    return bench.estimate_s * conversion_s / ESTIMATE_CONVERSION_S


def bench_minutes(bench, conversion_s, start_s):
    return (bench.runs_per_corner * bench.corners * priced_run_s(bench, conversion_s) + bench.starts * start_s) / 60


def estimate_minutes(bench):
    return bench.runs_per_corner * bench.corners * bench.estimate_s / 60


def costs(transient, tile_devices):
    encoder = encoder_device_count()
    core = core_devices(stage_devices(tile_devices), encoder)
    line = line_devices(tile_devices)
    ratio = core / line
    window = conversion_window_ns(transient["fast_delay_ps"])
    conversion = conversion_cost(transient["tran_cpu_s"], transient["simulated_ns"], line, core, window)
    start = start_cost(transient["load_s"], transient["expansion_s"], transient["parsing_s"], ratio)
    priced = [(bench, bench_minutes(bench, conversion, start)) for bench in ESTIMATE]
    return {"encoder_devices": encoder, "core_devices": core, "line_devices": line, "device_ratio": ratio, "window_ns": window,
            "time_ratio": time_ratio(window, transient["simulated_ns"]), "conversion_s": conversion,
            "start_s": start, "priced": priced, "total_minutes": sum(minutes for _, minutes in priced)}


# RUN

def children_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_capacitance(corner, netlist_path, ngspice, build):
    run = f"run capacitance at {corner['name']}"
    deck = tile_deck(CAPACITANCE_DECK, corner, netlist_path)
    output = run_deck(run, Path(build) / "capacitance", CAPACITANCE_DECK.name, deck, ngspice)
    return parse_results(run, output, CAPACITANCE_NAMES)


def check_transient(run, values, stages=LINE_STAGES):
    if values["freeze_clearance_ps"] <= 0:
        raise CheckError(f"{run}: the stop reached stage 2 before the start left s3, so the first tile froze")
    if values["stop_settle_ps"] <= 0:
        raise CheckError(f"{run}: the stop edge did not clear f{stages} inside the run")
    if not 0 < values["code"] < stages:
        line = "empty" if values["code"] <= 0 else "full"
        raise CheckError(f"{run}: code {values['code']:.0f} of {stages} leaves the line {line}, so the run was not a conversion")


# A stop that never reaches the end of the line fails the stop_out measure.
# We name that case here, ahead of the generic report by measure name.
def transient_results(run, output, stages=LINE_STAGES):
    for line in output.splitlines():
        failed = FAILED_MEASURE.match(line)
        if failed and failed.group(1) == "stop_out":
            raise CheckError(f"{run}: the stop edge did not reach f{stages} inside the run")
    values = parse_results(run, output, TRANSIENT_NAMES)
    check_transient(run, values, stages)
    return values


# The CPU time of a run is read from all children reaped meanwhile, so the
# transients run one after the other.
def run_transients(corner, netlist_path, ngspice, build):
    deck = tile_deck(TRANSIENT_DECK, corner, netlist_path)
    runs = []
    for index in range(1, TRANSIENT_RUNS + 1):
        run = f"run transient {index} at {corner['name']}"
        before = children_cpu_s()
        output = run_deck(run, Path(build) / "transient", TRANSIENT_DECK.name, deck, ngspice, f"ngspice_{index}.log")
        process_cpu_s = children_cpu_s() - before
        values = transient_results(run, output)
        values["process_cpu_s"] = process_cpu_s
        runs.append(values)
    return runs


def medians(runs):
    return {name: statistics.median(run[name] for run in runs) for name in runs[0]}


def spread(figures):
    return min(figures), max(figures)


# HOSTS
# Each host is named by the median transient CPU time of the reference run,
# the transient deck of this check at ss_125C. runs/hosts.csv keeps the hosts
# seen before, each with the run that measured it.

def table_rows(path, columns, what):
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line.strip() and not line.startswith("#")]
    except FileNotFoundError:
        raise CheckError(f"{what} {path} is missing")
    rows = list(csv.reader(lines))
    if not rows or tuple(rows[0]) != columns:
        raise CheckError(f"{what} {path} does not begin with the columns {','.join(columns)}")
    if len(rows) < 2:
        raise CheckError(f"{what} {path} holds no rows")
    for number, row in enumerate(rows[1:], 1):
        if len(row) != len(columns):
            raise CheckError(f"{what} {path}: row {number} has {len(row)} fields, not {len(columns)}")
    return [dict(zip(columns, row)) for row in rows[1:]]


def seconds(field, where):
    value = finite(field, f"{where}:")
    if value <= 0:
        raise CheckError(f"{where}: {field} s is not a positive time")
    return value


def run_count(field, where):
    if not field.isdigit() or int(field) < 1:
        raise CheckError(f"{where}: '{field}' is not a count of runs")
    return int(field)


def read_hosts(path=HOSTS):
    rows = table_rows(path, ("reference_s", "run"), "host list")
    return [(seconds(row["reference_s"], f"{path} row {number}"), row["run"])
            for number, row in enumerate(rows, 1)]


def slowest_host(hosts):
    if not hosts:
        raise CheckError("no host to price for")
    return max(hosts, key=lambda host: host[0])


def on_host(cpu_s, measured_reference_s, host_reference_s):
    return cpu_s * host_reference_s / measured_reference_s


# The tool's characterisation writes its CPU times with the reference run of
# the host it ran on.
def read_characterisation_cpu(path=CHARACTERISATION_CPU):
    rows = table_rows(path, ("runs", "corner", "count", "measure", "cpu_s"), "characterisation CPU table")
    reference = [row for row in rows if row["runs"] == "reference"]
    if len(reference) != 1 or reference[0]["measure"] != "transient":
        raise CheckError(f"characterisation CPU table {path} needs one reference row of transient CPU time")
    delay = {row["corner"]: seconds(row["cpu_s"], f"{path} corner {row['corner']}")
             for row in rows if row["runs"] == "delay"}
    mismatch = [row for row in rows if row["runs"] == "mismatch"]
    if not delay or len(mismatch) != 1:
        raise CheckError(f"characterisation CPU table {path} needs delay rows and one mismatch row")
    tiles = {run_count(row["count"], f"{path} corner {row['corner']}") for row in rows if row["runs"] == "delay"}
    return {"reference_s": seconds(reference[0]["cpu_s"], f"{path} reference"), "delay": delay,
            "tiles": tiles.pop() if len(tiles) == 1 else None,
            "mismatch_runs": run_count(mismatch[0]["count"], f"{path} mismatch"), "mismatch_s": seconds(mismatch[0]["cpu_s"], f"{path} mismatch")}


def read_netlist(path):
    try:
        return path.read_text()
    except FileNotFoundError:
        raise CheckError(f"extracted tile {path} is missing; `signoff extract signoff/tdc.toml tdc_stage3` writes it")


# NOTE

def figure(value):
    return f"{value * 1e15:.2f}"


def introduction(facts):
    return (
        "# Budget from the extracted stage tile",
        "",
        "The TDC line is 32 copies of one stage. This note gives the node capacitances of that stage and the simulation cost of one conversion, "
        f"both from the extracted three-stage tile `tdc_stage3` in `{NETLIST.relative_to(ROOT)}`. "
        "This is a flat Magic extraction of the tile layout with wiring capacitance only, and `build/netlist/tdc_stage3.spice` is its schematic. "
        f"It holds {facts['tile_devices']} devices, {facts['stage_devices']} a stage, with the present leaves `freeze_buffer_1` and `fast_buffer_1` on the two lines. "
        "The capacitances and the stage delays are taken on the middle stage of a tile, stage 1, so that its inputs come from a real stage 0 "
        f"and its outputs drive a real stage 2. The cost is taken on a line of {LINE_TILES} tiles, {LINE_STAGES} stages in all.",
        "",
        "## How it runs",
        "",
        "The check writes this note. All figures come from one run of `python3 checks/stage_budget.py`. "
        f"It renders `benches/stage3_capacitance.sp` at {TYPICAL} and runs it once in `build/stage_budget/capacitance/`. "
        f"It then renders `benches/stage3_transient.sp` at {SLOW} and runs it {TRANSIENT_RUNS} times, one after the other, "
        "in `build/stage_budget/transient/`, with the logs `ngspice_1.log` to "
        f"`ngspice_{TRANSIENT_RUNS}.log`. "
        "Every run is ngspice in batch with one thread, and both corners come from `signoff/tdc.limits.toml`.",
        "",
    )


def capacitance_section(facts):
    rows = [f"| `{node}` | {figure(row['wiring'])} | {figure(row['low'])} | {figure(row['high'])} | {figure(row['mean'])} |"
            for node, row in facts["capacitance"].items()]
    return (
        "## Node capacitance",
        "",
        "The wiring column is the sum of every extracted capacitor that touches the node, whatever the net on its other side. "
        f"The totals come from small-signal AC runs at {TYPICAL} that add gate and junction capacitance to the wiring. "
        "The tile sits in a static state and a probe source takes the node's operating-point voltage, read from an `op` just before, with 1 V of AC on top. "
        f"C is Im(I)/(2 pi f) at {facts['frequency_mhz']:.0f} MHz. "
        "The node's own driver stays connected. Its output conductance carries a current in phase with the probe voltage, "
        "so it adds to Re(I) only, while its drain junction and overlap are part of the node and count in Im(I).",
        "",
        "At rest `s0` and `f0` are both low. "
        "The start-line nodes `s2` and `sm1` take their other level with `s0` high and `f0` low, "
        "and the fast-line nodes `f2`, `xfast1_fm` and `fz1` with `f0` high and `s0` low. "
        "Start and stop are never high together, so no passed stage is frozen with its TG closed, which would add the keeper node to `sm1`. "
        f"The check requires each node to sit within {RAIL_FRACTION:.0%} of a rail in both states and each total to exceed its wiring. "
        "The figures are from the capacitance run, logged in `build/stage_budget/capacitance/ngspice.log`.",
        "",
        "| node | wiring (fF) | total, node low (fF) | total, node high (fF) | mean (fF) |",
        "| --- | --- | --- | --- | --- |",
        *rows,
        "",
    )


def cross_check_section(facts):
    hand = facts["hand"]
    cards = [f"| {kind} {width:g}/{length:g} | {card['bin']} | {card['toxe'] * 1e9:.3f} | {oxide_capacitance(card) * 1e3:.3f} "
             f"| {card['cgso'] * 1e9:.4f} | {card['cf'] * 1e9:.4f} | {card['cjs'] * 1e3:.4f} | {card['cjsws'] * 1e9:.4f} "
             f"| {card['cjswgs'] * 1e9:.4f} |" for (kind, width, length), card in sorted(facts["cards"].items())]
    mean = facts["capacitance"][CROSS_CHECK_NODE]["mean"]
    return (
        "## Cross-check",
        "",
        f"We compare the AC mean of `{CROSS_CHECK_NODE}` with a hand calculation from the device sizes in the extracted netlist. "
        f"The script reads the {TYPICAL} model cards from the section `{facts['process']}` of `{MODELS}` and evaluates their parameter expressions itself, without ngspice. "
        "Each gate on the node counts its drawn W x L at the full oxide capacitance epsrox x eps0 / toxe, plus cgso, cgdo and cf on both edges. "
        "Each drain on the node counts cj x AD, cjsw on its isolation edge PD - W and cjswg on its gate edge W, all at zero bias, plus its own overlap. "
        "Full oxide on every gate and zero-bias junctions make the hand figure an upper estimate.",
        "",
        "| device W/L (um) | bin | toxe (nm) | Cox (fF/um2) | cgso = cgdo (fF/um) | cf (fF/um) | cj (fF/um2) | cjsw (fF/um) | cjswg (fF/um) |",
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- |",
        *cards,
        "",
        f"| `{CROSS_CHECK_NODE}` term | fF |",
        "| --- | --- |",
        *(f"| {term} | {figure(hand[term])} |" for term in ("wiring", "gate", "overlap", "junction", "total")),
        "",
        f"Against the AC mean of {figure(mean)} fF the hand figure is {facts['cross_check_error']:+.0%}, "
        f"inside the {CROSS_CHECK_TOLERANCE:.0%} that the check allows. A factor of 2 either way fails it.",
        "",
    )


def transient_section(facts):
    slow = facts["transient"]
    cost = facts["cost"]
    code = round(slow["code"])
    runs = [f"| {index} | {run['tran_cpu_s']:.3f} | {run['load_s']:.2f} | {run['expansion_s']:.2f} | {run['parsing_s']:.2f} "
            f"| {run['tran_cpu_s'] + run['load_s'] + run['expansion_s'] + run['parsing_s']:.2f} | {run['process_cpu_s']:.2f} |"
            for index, run in enumerate(facts["transient_runs"], 1)]
    return (
        f"## Transient at {SLOW}",
        "",
        f"The deck chains {LINE_TILES} instances of the tile into a {LINE_STAGES}-stage line of {cost['line_devices']} devices. "
        "Tile k takes `s(3k)` and `f(3k)` and drives `s(3k+3)` and `f(3k+3)`, "
        f"so the line runs from `s0` and `f0` to `s{LINE_STAGES}` and `f{LINE_STAGES}` with the outputs `hb0` to `hb{LINE_STAGES - 1}`. "
        "Two ideal pulses with 20 ps edges drive the line, the start at `s0` at 100 ps and the stop at `f0` at 800 ps.",
        "",
        f"The start edge leaves `s3` {slow['freeze_clearance_ps']:.0f} ps before the stop reaches `f2`, "
        "so the start passes stage 1 before the stop can freeze it. "
        "The faster stop then gains on the start and freezes the start line where it overtakes it. "
        f"At the end of the run {code} of the nodes `s1` to `s{LINE_STAGES}` are above half the supply, so the conversion gave code {code}. "
        "This is one real conversion with a frozen stage, not a full-scale one. "
        f"The check fails a run whose code is 0 or {LINE_STAGES}, since an empty or full line is not a conversion.",
        "",
        f"The run lasts {slow['simulated_ns']:.2f} ns, and `f{LINE_STAGES}` rises {slow['stop_settle_ps']:.0f} ps before it ends. "
        f"The check fails a run in which `f{LINE_STAGES}` does not rise. "
        "The print step is 5 ps. Both delays run from 0.9 V on the stage input to 0.9 V on its output, on rising edges.",
        "",
        "| figure | value |",
        "| --- | --- |",
        f"| slow delay, `s1` to `s2` | {slow['slow_delay_ps']:.1f} ps |",
        f"| fast delay, `f1` to `f2` | {slow['fast_delay_ps']:.1f} ps |",
        f"| code | {code} of {LINE_STAGES} |",
        f"| transient CPU time, median of {TRANSIENT_RUNS} runs | {slow['tran_cpu_s']:.2f} s |",
        f"| transient CPU time, lowest and highest run | {facts['tran_cpu_spread'][0]:.2f} s and {facts['tran_cpu_spread'][1]:.2f} s |",
        f"| model load, median of {TRANSIENT_RUNS} runs | {slow['load_s']:.2f} s |",
        "",
        "The transient CPU time is the `Transient analysis time` line and the model load the `Netlist loading time` line that `rusage all` prints after the run. "
        "The runs below also give the subcircuit expansion and netlist parsing lines, their sum with the other two, "
        "and the CPU time that the operating system reports for the whole ngspice process.",
        "",
        "| run | transient (s) | load (s) | expansion (s) | parsing (s) | sum (s) | process (s) |",
        "| --- | --- | --- | --- | --- | --- | --- |",
        *runs,
        "",
    )


def cost_section(facts):
    cost = facts["cost"]
    slow = facts["transient"]
    if cost["time_ratio"] > 1:
        timing = (f"The run of {slow['simulated_ns']:.2f} ns is shorter than the window, so we keep the time ratio, window to run, "
                  "and assume that CPU time scales with simulated time. "
                  "The print step caps the time step, so the number of time points follows the simulated time.")
        time_row = (f"| time ratio, window to run | {cost['time_ratio']:.2f} |",)
    else:
        timing = (f"The run of {slow['simulated_ns']:.2f} ns covers the window, so we take its CPU time as that of one conversion with no time ratio. "
                  "Any time the run holds beyond the window makes the figure err high.")
        time_row = ()
    return (
        "## Cost of one conversion",
        "",
        f"The core is {CORE_STAGES} stages like those of the tile and the encoder `tdc_encoder` of {cost['encoder_devices']} devices "
        f"from its schematic in `cells/`, {cost['core_devices']} devices in all. "
        f"We scale the transient CPU time of the line by the device ratio, core to line, and so assume that CPU time scales with device count. "
        "Device evaluation is most of the work at each time point. "
        f"A conversion window is {WINDOW_STAGES} fast stages at {SLOW}, {cost['window_ns']:.2f} ns. {timing}",
        "",
        "| figure | value |",
        "| --- | --- |",
        f"| device ratio, core to line | {cost['device_ratio']:.3f} |",
        *time_row,
        f"| CPU time of one conversion | {cost['conversion_s']:.1f} s |",
        f"| CPU time of one ngspice start on the core | {cost['start_s']:.1f} s |",
        "",
        "A start is the model load plus the subcircuit expansion and netlist parsing, the last two scaled by the device ratio. "
        "A run pays it once, however many conversions it steps through.",
        "",
    )


def budget_section(facts):
    cost = facts["cost"]
    rows = [f"| {bench.name} | {bench.runs_per_corner} | {bench.corners} | {priced_run_s(bench, cost['conversion_s']):.1f} "
            f"| {bench.starts} | {minutes:.1f} |" for bench, minutes in cost["priced"]]
    total = cost["total_minutes"]
    margin = BUDGET_CPU_MINUTES - total
    verdict = (f"The budget closes, with {margin:.0f} CPU-minutes to spare." if margin >= 0
               else f"The budget does not close. It is {-margin:.0f} CPU-minutes over.")
    lowest, highest = facts["total_spread"]
    if highest <= BUDGET_CPU_MINUTES:
        firmness = "so the budget closes on every run."
    elif lowest > BUDGET_CPU_MINUTES:
        firmness = "so the budget fails on every run."
    else:
        firmness = "so whether the budget closes depends on the run."
    if not lowest <= total <= highest:
        firmness += " The medians are taken figure by figure from different runs, so the total they give can lie outside that range."
    return (
        "## CI budget",
        "",
        "We price the benches of the architecture's CI estimate with the measured figures. "
        f"Each bench keeps the estimate's cost of a run relative to its {ESTIMATE_CONVERSION_S} s conversion, "
        f"now {cost['conversion_s']:.1f} s, and pays one start for each corner, each mismatch sample and each density worker. "
        "The line bench counts its 40 mismatch samples at tt with its 11 corners, and we count 8 density workers, one for each core of an eight-core machine. "
        f"Every run is priced at the {SLOW} cost, the corner at which the architecture asks for this measurement.",
        "",
        "| bench | runs per corner | corners | CPU s a run | ngspice starts | CPU-minutes |",
        "| --- | --- | --- | --- | --- | --- |",
        *rows,
        f"| total | | | | {sum(bench.starts for bench in ESTIMATE)} | {total:.1f} |",
        "",
        f"Against the {BUDGET_CPU_MINUTES} CPU-minute budget the benches need {total:.0f}. {verdict} "
        f"At the estimate's own run costs and without starts the same lines come to {sum(estimate_minutes(bench) for bench in ESTIMATE):.0f}. "
        f"Priced with the figures of each of the {TRANSIENT_RUNS} runs in place of the medians, the benches need from {lowest:.1f} to {highest:.1f} CPU-minutes, "
        f"{firmness} "
        "The no-isolation fault runs the isolation rule and the min-worst-corner fault runs the tool's tests. Neither simulates, and neither is priced. "
        "All CPU times are from this machine, and a CI machine may be slower.",
        "",
    )


def host_section(facts):
    here = facts["transient"]["tran_cpu_s"]
    slowest_s, slowest_run = facts["slowest"]
    rows = [f"| {reference:.2f} | {run} |" for reference, run in facts["hosts"]]
    total = facts["cost"]["total_minutes"]
    if slowest_s > here:
        pricing = (f"The slowest host seen took {slowest_s:.2f} s, {slowest_s / here:.1f} times this one. "
                   f"Priced there, the benches above need {facts['slowest_minutes']:.0f} CPU-minutes against the {BUDGET_CPU_MINUTES}.")
    else:
        pricing = (f"This host is the slowest seen, so the benches above need {total:.0f} CPU-minutes on it "
                   f"against the {BUDGET_CPU_MINUTES}.")
    return (
        "## Hosts",
        "",
        f"We name a host's speed by the median transient CPU time of the {SLOW} runs above, the reference run. "
        f"The hosts seen before are kept in `{HOSTS.relative_to(ROOT)}`, each with the run that measured it. "
        "The first host ran the deck on the first cells' tile and the others on the redrawn tile, "
        "which took about 12 % less transient CPU time than the first tile on the same host.",
        "",
        "| reference run (s) | measured by |",
        "| --- | --- |",
        *rows,
        f"| {here:.2f} | this run |",
        "",
        pricing,
        "",
    )


def characterisation_section(facts):
    cpu = facts["characterisation"]
    slowest_s = facts["slowest"][0]
    corner, corner_s = max(cpu["delay"].items(), key=lambda item: item[1])
    tiles = f"{cpu['tiles']} tiles" if cpu["tiles"] else "its tiles"
    slow_corner = on_host(corner_s, cpu["reference_s"], slowest_s)
    slow_mismatch = on_host(cpu["mismatch_s"], cpu["reference_s"], slowest_s)
    return (
        "## Characterisation",
        "",
        f"`bin/apart-time-sizer characterise` runs outside CI and writes its CPU times to `{CHARACTERISATION_CPU.relative_to(ROOT)}`, "
        "with the reference run of the host it ran on, "
        f"which took {cpu['reference_s']:.2f} s there. Each figure is the CPU time of the whole ngspice processes, model loads included.",
        "",
        "| runs | on its host (CPU-minutes) | on the slowest host seen (CPU-minutes) |",
        "| --- | --- | --- |",
        f"| delays of {tiles} at one corner, the costliest ({corner}) | {corner_s / 60:.1f} | {slow_corner / 60:.1f} |",
        f"| delays of {tiles} at all {len(cpu['delay'])} corners | {sum(cpu['delay'].values()) / 60:.1f} "
        f"| {on_host(sum(cpu['delay'].values()), cpu['reference_s'], slowest_s) / 60:.1f} |",
        f"| mismatch, {cpu['mismatch_runs']} runs | {cpu['mismatch_s'] / 60:.1f} | {slow_mismatch / 60:.1f} |",
        "",
    )


def omissions():
    return (
        "## What the figures leave out",
        "",
        "- Wire resistance. signoff extracts capacitance only (`c`), so the tile has no RC delay on its wires and the transient cost has no resistor nodes.",
        "- Bias between the rails. The AC totals are small-signal values at the two rails, and a switching node passes through mid-rail, where gate capacitance differs.",
        "- The solved sizes. The window follows the fast delay of the present leaf pair and moves with the finger counts the solver picks.",
        "- Activity. The start line stays low past the stage where the stop overtook it, so a conversion with a larger code switches more nodes, "
        "which may add Newton iterations at a time point.",
        "",
    )


def note_text(facts):
    return "\n".join((*introduction(facts), *capacitance_section(facts), *cross_check_section(facts),
                      *transient_section(facts), *cost_section(facts), *budget_section(facts), *host_section(facts),
                      *characterisation_section(facts), *omissions()))


# MAIN

def measure():
    corners = load_corners(LIMITS)
    typical = corner_named(corners, TYPICAL)
    slow = corner_named(corners, SLOW)
    check_processes((typical, slow), model_sections(MODELS))
    netlist = read_netlist(NETLIST)
    ngspice = find_ngspice()

    capacitance = run_capacitance(typical, NETLIST, ngspice, BUILD)
    rows = node_capacitances(capacitance, typical["vdd"], netlist)

    models = read_models(MODELS, typical["process"])
    cards = {}

    def card_for(kind, width, length):
        cards[(kind, width, length)] = model_card(models, kind, width, length)
        return cards[(kind, width, length)]

    hand = hand_capacitance(netlist, CROSS_CHECK_NODE, card_for)
    error = cross_check(hand["total"], rows[CROSS_CHECK_NODE]["mean"])

    hosts = read_hosts()
    characterisation = read_characterisation_cpu()

    runs = run_transients(slow, NETLIST, ngspice, BUILD)
    transient = medians(runs)
    tile_devices = len(devices(netlist))
    run_totals = [costs(run, tile_devices)["total_minutes"] for run in runs]
    cost = costs(transient, tile_devices)
    slowest = slowest_host(hosts + [(transient["tran_cpu_s"], "this run")])

    return {
        "capacitance": rows, "frequency_mhz": capacitance["frequency_hz"] / 1e6, "process": typical["process"],
        "hand": hand, "cards": cards, "cross_check_error": error,
        "transient": transient, "transient_runs": runs,
        "tile_devices": tile_devices, "stage_devices": stage_devices(tile_devices),
        "cost": cost, "hosts": hosts, "slowest": slowest, "characterisation": characterisation,
        "slowest_minutes": on_host(cost["total_minutes"], transient["tran_cpu_s"], slowest[0]),
        "tran_cpu_spread": spread([run["tran_cpu_s"] for run in runs]), "total_spread": spread(run_totals),
    }


def main(argv=None):
    argparse.ArgumentParser(description="node capacitance and conversion cost of the extracted stage tile").parse_args(argv)
    try:
        facts = measure()
    except CheckError as error:
        print(f"stage_budget: {error}", file=sys.stderr)
        return 2

    NOTE.parent.mkdir(parents=True, exist_ok=True)
    NOTE.write_text(note_text(facts))

    for node, row in facts["capacitance"].items():
        print(f"{node}: wiring {figure(row['wiring'])} fF, low {figure(row['low'])} fF, high {figure(row['high'])} fF")
    print(f"{CROSS_CHECK_NODE} by hand {figure(facts['hand']['total'])} fF, {facts['cross_check_error']:+.0%} from the AC mean")
    slow, cost = facts["transient"], facts["cost"]
    print(f"{SLOW}: slow {slow['slow_delay_ps']:.1f} ps, fast {slow['fast_delay_ps']:.1f} ps, code {slow['code']:.0f} of {LINE_STAGES}, "
          f"f{LINE_STAGES} {slow['stop_settle_ps']:.0f} ps before the end")
    print("transient CPU " + ", ".join(f"{run['tran_cpu_s']:.3f}" for run in facts["transient_runs"])
          + f" s, median {slow['tran_cpu_s']:.3f} s, load {slow['load_s']:.2f} s")
    print(f"conversion {cost['conversion_s']:.2f} s CPU, start {cost['start_s']:.1f} s, "
          f"CI {cost['total_minutes']:.1f} of {BUDGET_CPU_MINUTES} CPU-minutes, "
          f"{facts['total_spread'][0]:.1f} to {facts['total_spread'][1]:.1f} over the runs")

    print(f"slowest host seen {facts['slowest'][0]:.2f} s, benches there {facts['slowest_minutes']:.1f} CPU-minutes")

    if max(cost["total_minutes"], facts["slowest_minutes"]) > BUDGET_CPU_MINUTES:
        print(f"stage_budget: on the slowest host seen the benches need {facts['slowest_minutes']:.0f} CPU-minutes, "
              f"over the {BUDGET_CPU_MINUTES}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
