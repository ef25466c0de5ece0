import csv
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
STAGE = ROOT / "runs" / "stage"
REPORT = ROOT / "runs" / "solve.md"

STAGES = 32
SUPPLY_V = 1.8
TYPICAL = "tt_27C"
START_NODES = ("sm1", "s2", "fb1")
# tables of tiles drawn before the latch's fb became a port
FORMER_NAMES = {"xlatch1_fb": "fb1"}
FAST_NODES = ("xfast1_fm", "f2")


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


def test_pair_energy_by_hand(solved):
    pair = solved["pair"]
    nodes = {(row["tile"], FORMER_NAMES.get(row["node"], row["node"])): float(row["node_ff"])
             for row in read_table(STAGE / "nodes.csv") if row["corner"] == TYPICAL}
    slow_tile = tile_of("slow", pair["slow"])
    fast_tile = tile_of("fast", pair["fast"])
    start = sum(nodes[(slow_tile, node)] for node in START_NODES)
    stop = nodes[(slow_tile, "fz1")] + sum(nodes[(fast_tile, node)] for node in FAST_NODES)
    energy_pj = STAGES * (stop + start / 2) * SUPPLY_V ** 2 / 1000
    assert float(pair["energy_pj"]) == pytest.approx(energy_pj, abs=0.002)


def test_pair_sigma_in_quadrature(solved):
    pair, corners = solved["pair"], solved["corners"]
    sigma = {(row["tile"], row["line"]): float(row["sigma_ps"]) for row in read_table(STAGE / "mismatch.csv")}
    quadrature = math.hypot(sigma[(tile_of("slow", pair["slow"]), "slow")],
                            sigma[(tile_of("fast", pair["fast"]), "fast")])
    assert float(pair["sigma_ps"]) == pytest.approx(quadrature, abs=0.002)
    assert float(pair["sigma_lsb"]) == pytest.approx(quadrature / corners[TYPICAL]["lsb_ps"], abs=0.002)
