import csv
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PREDICTION = ROOT / "runs" / "prediction.csv"
ENERGY = ROOT / "runs" / "energy.md"

sys.path.insert(0, str(ROOT / "checks"))

from ngspice_runs import load_corners

DELAY_LIMIT_PCT = 10.0
LSB_LIMIT_PS = 1.5


def prediction_rows():
    lines = PREDICTION.read_text().splitlines()
    assert lines[0].startswith("# written by bin/apart-time-sizer predict")
    return list(csv.DictReader(lines[1:]))


def test_prediction_is_of_the_solved_pair(solved):
    pair, corners = solved["pair"], solved["corners"]
    note = PREDICTION.with_suffix(".md").read_text()
    assert f"| start line (slow) | `{pair['slow']}` |" in note
    assert f"| stop line (fast) | `{pair['fast']}` |" in note
    rows = prediction_rows()
    assert [row["corner"] for row in rows] == [corner["name"] for corner in
                                               load_corners(ROOT / "signoff" / "tdc.limits.toml")]
    for row in rows:
        for key in ("slow_ps", "fast_ps", "lsb_ps"):
            assert float(row[f"predicted_{key}"]) == pytest.approx(corners[row["corner"]][key], abs=0.006)


# The misses again from the figures of each row, apart from the tool.
def test_misses_follow_the_limits():
    for row in prediction_rows():
        expected = []
        for line in ("slow", "fast"):
            before = float(row[f"predicted_{line}_ps"])
            after = float(row[f"simulated_{line}_ps"])
            if abs(after - before) / before * 100.0 > DELAY_LIMIT_PCT:
                expected.append(line)
        lsb = float(row["simulated_lsb_ps"]) - float(row["predicted_lsb_ps"])
        if abs(lsb) > LSB_LIMIT_PS:
            expected.append("lsb")
        assert row["simulated_lsb_ps"] and float(row["simulated_lsb_ps"]) == pytest.approx(
            float(row["simulated_slow_ps"]) - float(row["simulated_fast_ps"]), abs=0.011)
        assert row["misses"].split() == expected, row["corner"]


def test_energy_check_is_of_the_solved_pair(solved):
    pair = solved["pair"]
    text = ENERGY.read_text()
    assert f"`{pair['slow']}` on the start line and `{pair['fast']}` on the stop line" in text
