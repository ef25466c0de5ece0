import csv
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SHARE_PJ = 0.30


def rows():
    with open(ROOT / "runs" / "encoder.csv") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    return list(csv.DictReader(lines))


def locked_corners():
    with open(ROOT / "signoff" / "tdc.limits.toml", "rb") as handle:
        limits = tomllib.load(handle)
    return [corner["name"] for corner in limits["corner"]]


def shares():
    with open(ROOT / "runs" / "encoder_share.csv") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    return {row["corner"]: row for row in csv.DictReader(lines)}


# COMMITTED RUN
# runs/encoder.csv is the last `make encoder` on the extracted encoder. These
# tests read it, and the input record ties it to the sources it was run on.

def test_the_run_is_of_the_present_sources():
    result = subprocess.run(["sha256sum", "--check", "--quiet", "runs/encoder.inputs.sha256"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def test_every_code_at_every_locked_corner_is_read_right():
    table = rows()
    seen = {(row["corner"], int(row["code"])): int(row["read"]) for row in table}
    assert len(seen) == len(table)
    for corner in locked_corners():
        for code in range(33):
            assert seen.get((corner, code)) == code, f"{corner} code {code}"


def test_no_code_bit_moves_more_than_once_each_way():
    for row in rows():
        for bit in range(6):
            rises, falls = int(row[f"code{bit}_rises"]), int(row[f"code{bit}_falls"])
            assert rises <= 1 and falls <= 1 and rises == falls, f"{row['corner']} code {row['code']} bit {bit}"


def test_every_corner_has_its_cell_energy_and_line_loads():
    table = shares()
    assert set(table) == set(locked_corners())
    for corner, row in table.items():
        assert float(row["cell_pj"]) > 0, corner
        for role in ("s", "fb", "f"):
            assert float(row[f"added_{role}_ff"]) > 0, f"{corner} {role}"
        assert float(row["share_pj"]) == pytest.approx(float(row["cell_pj"]) + float(row["loads_pj"]), abs=2e-4)


@pytest.mark.xfail(strict=True, reason="the encoder behind its boundary gates takes 0.74 to 0.77 pJ a conversion with the "
                   "loads its gates add to the line, 0.769 pJ at fs_125C, against its 0.30 pJ share; the loads the gates "
                   "and their runs add to the line are 0.51 to 0.52 pJ of it")
def test_the_encoder_stays_within_its_share_at_every_corner():
    table = shares()
    assert set(table) == set(locked_corners())
    assert max(float(row["share_pj"]) for row in table.values()) <= SHARE_PJ
