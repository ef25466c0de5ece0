import csv
import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TOOL = ROOT / "bin" / "apart-time-sizer"
STAGE = ROOT / "runs" / "stage"

sys.path.insert(0, str(ROOT / "checks"))

from ngspice_runs import load_corners  # noqa: E402

CORNERS = [corner["name"] for corner in load_corners(ROOT / "signoff" / "tdc.limits.toml")]


def corners_of(path):
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    return {row["corner"] for row in csv.DictReader(lines)}


# SOLVER INPUTS
# The tables the solver needs beyond the characterisation's delays, each
# with what it lacks. The solver stops on the first it meets.
def missing_solve_inputs():
    missing = []
    corners = json.loads((STAGE / "model.json").read_text())["corners"]
    lacking = sorted({tile for name in CORNERS for tile, lines in corners.get(name, {}).items()
                      if "slow" in lines and "reset" not in lines["slow"]})
    if lacking:
        missing.append(f"runs/stage/model.json has no reset edge of the slow line of {len(lacking)} tiles")
    for path in (STAGE / "nodes.csv", ROOT / "runs" / "encoder_share.csv", ROOT / "runs" / "energy_ratio.csv"):
        name = path.relative_to(ROOT)
        if not path.is_file():
            missing.append(f"{name} is not written yet")
        elif absent := [corner for corner in CORNERS if corner not in corners_of(path)]:
            missing.append(f"{name} has no rows at {', '.join(absent)}")
    return missing


# Tests of the solved pair expect to fail while the solver lacks an input.
def pytest_collection_modifyitems(items):
    missing = missing_solve_inputs()
    if not missing:
        return
    reason = "the solver stops without its inputs: " + "; ".join(missing)
    for item in items:
        if "solved" in getattr(item, "fixturenames", ()):
            item.add_marker(pytest.mark.xfail(strict=True, reason=reason))


# SOLVER RUN
# One run of apart-time-sizer solve into a scratch folder, with build/sizes.tcl
# read back as the pair and its predicted figures at every corner. A run that
# stopped before writing it gives no pair.
@pytest.fixture(scope="session")
def solved(tmp_path_factory):
    folder = tmp_path_factory.mktemp("solve")
    sizes = folder / "sizes.tcl"
    report = folder / "solve.md"
    result = subprocess.run([str(TOOL), "solve", "--output", str(sizes), "--report", str(report)],
                            capture_output=True, text=True)
    text = sizes.read_text() if sizes.is_file() else ""
    pair = dict(re.findall(
        r"^    (slow|fast|within|energy_pj|energy_corner|race_corner|race_margin_ps|sigma_ps|sigma_lsb) (\S+)$",
        text, re.M))
    corners = {name: dict(zip(("slow_ps", "fast_ps", "lsb_ps"), map(float, values)))
               for name, *values in re.findall(
                   r"^        (\w+) \{slow_ps (\S+) fast_ps (\S+) lsb_ps (\S+)\}$", text, re.M)}
    return {"result": result, "report": report, "pair": pair, "corners": corners}
