import csv
import json
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
STAGE = ROOT / "runs" / "stage"
MODEL = STAGE / "model.json"
TOOL = ROOT / "bin" / "apart-time-sizer"


def read_table(path):
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    return list(csv.DictReader(lines))


def model():
    return json.loads(MODEL.read_text())


def groups(corner):
    found = {}
    for row in read_table(STAGE / f"{corner}.csv"):
        found.setdefault((row["tile"], row["line"], row["edge"]), []).append(row)
    return found


# SECOND COMPUTATION
# numpy's least squares on the same rows, apart from the tool's SVD.
def numpy_fit(rows):
    node = float(rows[0]["node_ff"])
    charge = np.array([(node + float(row["extra_load_ff"])) * float(row["swing_v"]) for row in rows])
    delay = np.array([float(row["delay_ps"]) for row in rows])
    matrix = np.column_stack([np.ones_like(charge), charge])
    (t0, slope), *_ = np.linalg.lstsq(matrix, delay, rcond=None)
    residual = delay - matrix @ np.array([t0, slope])
    return t0, 1000.0 / (2.0 * slope), float(np.max(np.abs(residual) / delay) * 100.0)


def test_model_names_its_tables():
    fitted = model()
    assert fitted["command"] == "bin/apart-time-sizer fit"
    for corner, command in fitted["tables"].items():
        first = (STAGE / f"{corner}.csv").read_text().splitlines()[0]
        assert first == f"# written by {command}"


def test_numpy_gives_the_same_coefficients():
    fitted = model()["corners"]
    compared = 0
    for corner, tiles in fitted.items():
        for (tile, line, edge), rows in groups(corner).items():
            fit = tiles[tile][line][edge]
            t0, current, worst = numpy_fit(rows)
            assert fit["t0_ps"] == pytest.approx(t0, rel=1e-4), (corner, tile, line, edge)
            assert fit["current_ua"] == pytest.approx(current, rel=1e-4), (corner, tile, line, edge)
            assert fit["worst_residual_pct"] == pytest.approx(worst, rel=1e-3, abs=1e-4)
            assert worst <= 3.0
            compared += 1
    assert compared == sum(len(edges) for tiles in fitted.values() for lines in tiles.values()
                           for edges in lines.values())


# HAND CHECK AT TT
# The fitted drive current of fast_buffer_1 against the drain current of its
# second inverter at an operating point with f held at half the supply,
# which characterise took from the leaf schematic.
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_fast_current_against_operating_point(edge):
    fit = model()["corners"]["tt_27C"]["tdc_stage3"]["fast"][edge]
    assert fit["variant"] == "fast_buffer_1"
    assert fit["current_ua"] == pytest.approx(fit["dc_current_ua"], rel=0.20)


# The footer steps change only the starved current of the slow line, so the
# zero-load delays of freeze_buffer_2 and its four footer steps against
# V / (2 I) have the node's capacitance as their slope if t0 stays put.
@pytest.mark.xfail(strict=True, reason="the footer steps move t0 as well as the current (their stack node differs), "
                   "so the fitted C of sm1 comes out 35 % above the extracted 6.0 fF")
def test_fitted_capacitance_against_extracted_node():
    tiles = model()["corners"]["tt_27C"]
    names = ["tdc_stage3_freeze_buffer_2"] + [f"tdc_stage3_freeze_buffer_2_footer_0p{width}"
                                              for width in ("50", "60", "68", "76")]
    fits = [tiles[name]["slow"]["rise"] for name in names]
    x = np.array([fit["swing_v"] * 1000.0 / (2.0 * fit["current_ua"]) for fit in fits])
    delay = np.array([fit["delay_ps"] for fit in fits])
    fitted_ff = np.polyfit(x, delay, 1)[0]
    node_ff = np.mean([fit["node_ff"] for fit in fits])
    assert fitted_ff == pytest.approx(node_ff, rel=0.20)


# GENERATED FILES
def test_fit_rewrites_the_committed_model(tmp_path):
    output = tmp_path / "model.json"
    subprocess.run([str(TOOL), "fit", "--output", str(output)], check=True, capture_output=True, text=True)
    assert json.loads(output.read_text()) == model()
