import csv
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
PREDICTION = ROOT / "runs" / "prediction.csv"
ENERGY = ROOT / "runs" / "energy.md"
ARRIVALS = ROOT / "runs" / "stage" / "arrivals"

sys.path.insert(0, str(ROOT / "checks"))

from ngspice_runs import load_corners

DELAY_LIMIT_PCT = 10.0
LSB_LIMIT_PS = 1.5
INL_LIMIT_LSB = 3.0

# Stage k takes node k to node k + 1, as the characterisation pools them.
FIRST_STAGE = 1
LAST_STAGE = 31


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
        assert [miss for miss in row["misses"].split() if miss != "race"] == expected, row["corner"]


def test_race_misses_follow_the_margin():
    for row in prediction_rows():
        margin = float(row["fast_fall_ps"]) + float(row["simulated_lsb_ps"]) - float(row["reset_ps"])
        assert float(row["race_margin_ps"]) == pytest.approx(margin, abs=0.006), row["corner"]
        assert ("race" in row["misses"].split()) == (float(row["race_margin_ps"]) < 0), row["corner"]


# INL OF THE SEEDS
# Each arrivals file again with numpy, apart from the tool: the transitions
# are the running sums of the stage LSBs, and the straight line through the
# first and last is taken off them explicitly.

TOOL_FIGURES = r"""
lappend auto_path [file join [lindex $argv 0] tcl]
package require apart
foreach path [lrange $argv 1 end] {
    puts "file $path"
    if {[catch {apart::predict::tile_arrivals $path} figures]} {
        puts "error $figures"
        continue
    }
    dict for {seed inl} [dict get $figures largest_inl_lsb] {
        puts "seed $seed $inl"
    }
    foreach key {worst_seed worst_inl_lsb within lsb_sigma_ps} {
        puts "figure $key [dict get $figures $key]"
    }
}
"""


def tool_figures(paths):
    result = subprocess.run(["tclsh", "/dev/stdin", str(ROOT), *map(str, paths)], input=TOOL_FIGURES,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    answers = {}
    for line in result.stdout.splitlines():
        kind, text = line.split(" ", 1)
        if kind == "file":
            answer = answers[text] = {"seeds": {}}
        elif kind == "error":
            answer["error"] = text
        elif kind == "seed":
            seed, inl = text.split()
            answer["seeds"][int(seed)] = float(inl)
        else:
            key, value = text.split()
            answer[key] = float(value)
    return answers


def numpy_figures(path):
    rows = list(csv.reader(path.read_text().splitlines()[2:]))
    arrivals = {}
    for seed, line, *values in rows:
        arrivals.setdefault(int(seed), {})[line] = np.array(values, dtype=float)
    lsbs, largest = {}, {}
    for seed in sorted(arrivals):
        stages = {line: np.diff(arrivals[seed][line])[FIRST_STAGE - 1:LAST_STAGE] for line in ("slow", "fast")}
        lsbs[seed] = stages["slow"] - stages["fast"]
        transitions = np.concatenate(([0.0], np.cumsum(lsbs[seed])))
        unit = (transitions[-1] - transitions[0]) / len(lsbs[seed])
        if unit > 0:
            line = np.linspace(transitions[0], transitions[-1], len(transitions))
            largest[seed] = np.max(np.abs(transitions - line)) / unit
    return lsbs, largest


def test_inl_of_every_tile_against_numpy():
    paths = sorted(ARRIVALS.glob("*.csv"))
    assert paths
    answers = tool_figures(paths)
    assert set(answers) == set(map(str, paths))
    for path in paths:
        tool = answers[str(path)]
        lsbs, largest = numpy_figures(path)
        undefined = sorted(set(lsbs) - set(largest))
        if undefined:
            assert f", seed {undefined[0]}: the mean stage LSB is" in tool.get("error", ""), path.name
            continue
        assert "error" not in tool, (path.name, tool["error"])
        assert tool["seeds"].keys() == largest.keys(), path.name
        for seed, inl in largest.items():
            assert tool["seeds"][seed] == pytest.approx(inl, abs=0.0006), (path.name, seed)
        worst = max(largest.values())
        assert tool["worst_inl_lsb"] == pytest.approx(worst, abs=0.0006), path.name
        assert largest[int(tool["worst_seed"])] == pytest.approx(worst, abs=0.0012), path.name
        assert tool["within"] == sum(inl <= INL_LIMIT_LSB + 0.0005 for inl in largest.values()), path.name
        sigma = np.sqrt(np.mean(np.var(np.array(list(lsbs.values())), axis=0, ddof=1)))
        assert tool["lsb_sigma_ps"] == pytest.approx(sigma, abs=0.0006), path.name
