import csv
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
STAGE = ROOT / "runs" / "stage"
PAIRS = ROOT / "layout" / "pairs"

sys.path.insert(0, str(ROOT / "checks"))

import mismatch_check
import stage_budget
import stage_grid
from ngspice_runs import load_corners

LOADS_FF = ("0", "1", "2")
LINE_NAMES = {"start": "slow", "stop": "fast"}
LINE_EDGES = {"slow": ("rise", "fall", "reset"), "fast": ("rise", "fall")}


# The stage grid's own reader of layout/pairs, apart from the tool's.
def expected_lines():
    lines = {stage_grid.REFERENCE: {"slow", "fast"}}
    for tile in stage_grid.read_pairs(PAIRS):
        lines[tile.name] = {LINE_NAMES[stage_grid.LINE_OF_LEAF[kind]] for kind in stage_grid.changed_leaves(tile)}
    return lines


def read_table(path):
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# written by bin/apart-time-sizer characterise"), f"{path} does not name its command"
    return list(csv.DictReader(lines[1:]))


def typical_rows():
    return read_table(STAGE / "tt_27C.csv")


# TABLES

@pytest.mark.parametrize("corner", [corner["name"] for corner in load_corners(ROOT / "signoff" / "tdc.limits.toml")])
def test_every_corner_has_every_tile(corner):
    rows = read_table(STAGE / f"{corner}.csv")
    found = {}
    for row in rows:
        found.setdefault(row["tile"], set()).add((row["line"], row["edge"], row["extra_load_ff"]))
    expected = {tile: {(line, edge, load) for line in lines for edge in LINE_EDGES[line] for load in LOADS_FF}
                for tile, lines in expected_lines().items()}
    assert found == expected


# Mismatch runs only where a variant can win the reset race, so the table
# need not cover every tile. It must cover the reference tile, the tiles of
# both variants of the solved pair and the pair's own tile, and hold no tile
# that layout/pairs does not list.
def test_mismatch_table_covers_the_solved_pair(solved):
    rows = read_table(STAGE / "mismatch.csv")
    tiles = {row["tile"] for row in rows}
    listed = set(expected_lines())
    pair = solved["pair"]
    wanted = {"tdc_stage3", f"tdc_stage3_{pair['slow']}", f"tdc_stage3_{pair['fast']}"}
    wanted |= {tile.name for tile in stage_grid.read_pairs(PAIRS) if (tile.slow, tile.fast) == (pair["slow"], pair["fast"])}
    assert wanted <= tiles
    assert tiles <= listed
    for tile in tiles:
        assert {row["line"] for row in rows if row["tile"] == tile} == {"slow", "fast", "lsb"}
    assert {row["samples"] for row in rows} == {"24"}


# The tables are of the present sources, by the checksums that `make`
# compares before it characterises again.
def test_the_tables_are_of_the_present_sources():
    result = subprocess.run(["sha256sum", "--check", "--quiet", "runs/stage/inputs.sha256"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


# SECOND SIMULATION OF THE DELAYS
# The chain of the mismatch runs is another deck: eleven tiles, the kit's
# mismatch section, free-running stages 1 to 31. Its mean stage delay must
# agree with the middle stage of the tile at tt within 1 %. A swapped edge
# fails only where the chain's mean lies more than 1 % from the falling delay.

def against_the_chain(edge):
    chain = {(row["tile"], row["line"]): float(row["mean_ps"]) for row in read_table(STAGE / "mismatch.csv")}
    for row in typical_rows():
        key = (row["tile"], row["line"])
        if row["edge"] == edge and row["extra_load_ff"] == "0" and key in chain:
            yield row, chain[key]


def test_middle_stage_against_the_chain():
    for row, mean in against_the_chain("rise"):
        assert float(row["delay_ps"]) == pytest.approx(mean, rel=0.01), (row["tile"], row["line"])


def test_a_swapped_edge_fails_against_the_chain_on_every_tile():
    for row, mean in against_the_chain("fall"):
        assert float(row["delay_ps"]) != pytest.approx(mean, rel=0.01), (row["tile"], row["line"])


# SECOND SIMULATION OF THE CURRENTS
# One device of each kind at the bias of the probe leaves: gate at a rail and
# drain at half the supply. The fast buffer's second PMOS and NMOS and the
# freeze PMOS are single devices in the one-finger leaves.

DEVICE_DECK = """one device of each kind at the probe bias
.lib "{models}" tt
.temp 27
Vhalf half 0 0.9
Vsupply vdd 0 1.8
XP2 half 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XN2 half vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPF freeze_half 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Vfreeze freeze_half 0 0.9
.control
set num_threads=1
op
let p2_ua = abs(@m.xp2.msky130_fd_pr__pfet_01v8[id]) * 1e6
let n2_ua = abs(@m.xn2.msky130_fd_pr__nfet_01v8[id]) * 1e6
let freeze_ua = abs(i(vfreeze)) * 1e6
echo "p2_ua = $&p2_ua"
echo "n2_ua = $&n2_ua"
echo "freeze_ua = $&freeze_ua"
.endc
.end
"""


def test_drive_currents_against_single_devices(tmp_path):
    deck = tmp_path / "devices.sp"
    deck.write_text(DEVICE_DECK.format(models=stage_budget.MODELS))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    values = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if name in ("p2_ua", "n2_ua", "freeze_ua"):
            values[name] = float(value)
    assert set(values) == {"p2_ua", "n2_ua", "freeze_ua"}

    currents = {(row["line"], row["edge"]): float(row["current_ua"]) for row in typical_rows()
                if row["tile"] == "tdc_stage3"}
    assert currents[("fast", "rise")] == pytest.approx(values["p2_ua"], rel=0.02)
    assert currents[("fast", "fall")] == pytest.approx(values["n2_ua"], rel=0.02)
    assert currents[("slow", "fall")] == pytest.approx(values["freeze_ua"], rel=0.02)


# HAND CALCULATION OF THE NODE CAPACITANCE
# The budget note's upper estimate of f2 from device sizes and wiring lies
# about 16 % over the AC figure.

def test_node_capacitance_against_the_hand_figure():
    netlist = stage_budget.read_netlist(stage_budget.NETLIST)
    models = stage_budget.read_models(stage_budget.MODELS, "tt")
    hand = stage_budget.hand_capacitance(netlist, "f2", lambda kind, width, length: stage_budget.model_card(models, kind, width, length))
    measured = {float(row["node_ff"]) for row in typical_rows() if row["tile"] == "tdc_stage3" and row["node"] == "f2"}
    assert len(measured) == 1
    assert abs(stage_budget.cross_check(hand["total"], measured.pop() * 1e-15)) < stage_budget.CROSS_CHECK_TOLERANCE


# MISMATCH OF THE DEFAULT PAIR
# numpy recomputes the sigmas from the raw arrivals, and the stage LSB of the
# pair measured sample by sample must match the two line sigmas added in
# quadrature.

def test_numpy_recomputes_the_default_pair():
    assert mismatch_check.main(["--stage-folder", str(STAGE), "--tile", "tdc_stage3"]) == 0


def test_quadrature_on_the_default_pair():
    row = next(row for row in read_table(STAGE / "mismatch.csv") if row["tile"] == "tdc_stage3" and row["line"] == "lsb")
    assert float(row["sigma_ps"]) == pytest.approx(float(row["quadrature_ps"]), rel=0.10)
