import csv
import math
import subprocess
from pathlib import Path

import pytest

from conftest import TOOL, load_corners

ROOT = Path(__file__).resolve().parent.parent
STAGE = ROOT / "runs" / "stage"
REPORT = ROOT / "runs" / "solve.md"
SHARE = ROOT / "runs" / "encoder_share.csv"
RATIO = ROOT / "runs" / "energy_ratio.csv"

STAGES = 32
TYPICAL = "tt_27C"
START_NODES = ("sm1", "s2", "fb1")
# tables of tiles drawn before the latch's fb became a port
FORMER_NAMES = {"xlatch1_fb": "fb1"}
FAST_NODES = ("xfast1_fm", "f2")
GATE_LOADS = {"s2": "added_s_ff", "fb1": "added_fb_ff", "f2": "added_f_ff"}
LINES_PJ = 3.0 - 0.30 - 0.15


def read_table(path):
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    return list(csv.DictReader(lines))


def test_solve_ends_as_its_report_says(solved):
    result = solved["result"]
    text = solved["report"].read_text()
    within = "No pair lies inside every limit" not in text
    assert result.returncode == (0 if within else 1), result.stderr
    if not within:
        assert "no pair lies inside every limit" in result.stderr
    assert solved["pair"]["within"] == ("yes" if within else "no")


# Without an input the solver stops and names it, and never writes a pair.
def test_solve_names_a_missing_input(tmp_path):
    sizes = tmp_path / "sizes.tcl"
    absent = tmp_path / "absent_ratio.csv"
    result = subprocess.run([str(TOOL), "solve", "--ratio", str(absent), "--output", str(sizes),
                             "--report", str(tmp_path / "solve.md")], capture_output=True, text=True)
    assert result.returncode == 1
    assert not sizes.is_file()
    assert str(absent) in result.stderr, result.stderr


def test_committed_report_is_what_solve_writes(solved):
    body = solved["report"].read_text().split("\n", 3)[3]
    assert REPORT.read_text().split("\n", 3)[3] == body


# SECOND COMPUTATION
# The chosen pair's figures from the tables, apart from the tool: the LSB
# from the measured zero-load delays, the energy from the node table and the
# sigma from the mismatch table.
def tile_of(line, variant):
    rows = [row for row in read_table(STAGE / f"{TYPICAL}.csv")
            if row["line"] == line and row["variant"] == variant and row["edge"] == "rise"]
    tiles = {row["tile"] for row in rows}
    default = {"slow": "freeze_buffer_1", "fast": "fast_buffer_1"}[line]
    own = "tdc_stage3" if variant == default else f"tdc_stage3_{variant}"
    assert own in tiles
    return own


def test_pair_lsb_against_measured_delays(solved):
    pair, corners = solved["pair"], solved["corners"]
    slow_tile = tile_of("slow", pair["slow"])
    fast_tile = tile_of("fast", pair["fast"])
    for corner, figures in corners.items():
        delays = {(row["tile"], row["line"]): float(row["delay_ps"]) for row in read_table(STAGE / f"{corner}.csv")
                  if row["edge"] == "rise" and row["extra_load_ff"] == "0"}
        lsb = delays[(slow_tile, "slow")] - delays[(fast_tile, "fast")]
        assert figures["lsb_ps"] == pytest.approx(lsb, abs=0.3), corner


def test_pair_race_against_measured_delays(solved):
    pair, corners = solved["pair"], solved["corners"]
    slow_tile = tile_of("slow", pair["slow"])
    fast_tile = tile_of("fast", pair["fast"])
    margins = {}
    for corner, figures in corners.items():
        delays = {(row["tile"], row["line"], row["edge"]): float(row["delay_ps"])
                  for row in read_table(STAGE / f"{corner}.csv") if row["extra_load_ff"] == "0"}
        margins[corner] = (delays[(fast_tile, "fast", "fall")] + figures["lsb_ps"]
                           - delays[(slow_tile, "slow", "reset")])
    tightest = min(margins, key=margins.get)
    assert float(pair["race_margin_ps"]) == pytest.approx(margins[tightest], abs=0.5)
    assert margins[pair["race_corner"]] == pytest.approx(margins[tightest], abs=0.5)


# E = ratio V^2 (32 C_stop + 16 C_start) at every corner, each node less the
# boundary gate's load, and the pair's figure is the largest.
def test_pair_energy_by_hand(solved):
    pair = solved["pair"]
    nodes = {(row["tile"], row["corner"], FORMER_NAMES.get(row["node"], row["node"])): float(row["node_ff"])
             for row in read_table(STAGE / "nodes.csv")}
    loads = {row["corner"]: row for row in read_table(SHARE)}
    ratios = {row["corner"]: float(row["ratio"]) for row in read_table(RATIO) if row["tile"].endswith("_bare")}
    slow_tile = tile_of("slow", pair["slow"])
    fast_tile = tile_of("fast", pair["fast"])

    energies = {}
    for corner in load_corners(ROOT / "signoff" / "tdc.limits.toml"):
        name = corner["name"]

        def node(tile, node):
            load = float(loads[name][GATE_LOADS[node]]) if node in GATE_LOADS else 0.0
            return nodes[(tile, name, node)] - load

        start = sum(node(slow_tile, one) for one in START_NODES)
        stop = node(slow_tile, "fz1") + sum(node(fast_tile, one) for one in FAST_NODES)
        energies[name] = ratios[name] * corner["vdd"] ** 2 * (STAGES * stop + STAGES / 2 * start) / 1000
    worst = max(energies, key=energies.get)
    assert float(pair["energy_pj"]) == pytest.approx(energies[worst], abs=0.002)
    assert energies[pair["energy_corner"]] == pytest.approx(energies[worst], abs=0.002)
    report = solved["report"].read_text()
    assert ("energy at " + pair["energy_corner"] in report) == (energies[worst] > LINES_PJ)


def test_pair_sigma_in_quadrature(solved):
    pair, corners = solved["pair"], solved["corners"]
    sigma = {(row["tile"], row["line"]): float(row["sigma_ps"]) for row in read_table(STAGE / "mismatch.csv")}
    quadrature = math.hypot(sigma[(tile_of("slow", pair["slow"]), "slow")],
                            sigma[(tile_of("fast", pair["fast"]), "fast")])
    assert float(pair["sigma_ps"]) == pytest.approx(quadrature, abs=0.002)
    assert float(pair["sigma_lsb"]) == pytest.approx(quadrature / corners[TYPICAL]["lsb_ps"], abs=0.002)
