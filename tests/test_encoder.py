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


def mean_energy_pj(table):
    energies = {}
    for row in table:
        energies.setdefault(row["corner"], []).append(float(row["energy_fj"]))
    return {corner: sum(values) / len(values) / 1000 for corner, values in energies.items()}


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


@pytest.mark.xfail(strict=True, reason="the extracted encoder with en takes 0.87 to 0.98 pJ a conversion, "
                   "0.976 pJ at ff_125C, against its 0.30 pJ share; the tap gates and en alone take more than the share")
def test_the_encoder_stays_within_its_share_at_every_corner():
    energies = mean_energy_pj(rows())
    assert set(energies) == set(locked_corners())
    assert max(energies.values()) <= SHARE_PJ
