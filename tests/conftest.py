import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TOOL = ROOT / "bin" / "apart-time-sizer"

sys.path.insert(0, str(ROOT / "checks"))

from ngspice_runs import load_corners  # noqa: E402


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
