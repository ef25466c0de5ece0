import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "checks"))
import encoder_logic  # noqa: E402

CASES = ROOT / "tests" / "cases" / "encoder_logic"


@pytest.fixture(scope="module")
def devices():
    return encoder_logic.encoder_devices()


def swapped_copy(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "cells", copy / "cells")
    subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests" / "faults" / "encoder_swapped_bits.patch")],
                   cwd=copy, check=True)
    return copy / "cells"


# CODES

def test_every_code_of_the_schematic_is_right(devices):
    assert encoder_logic.wrong_codes(devices) == []


def test_the_code_stays_zero_until_en(devices):
    assert encoder_logic.read_code(devices, 32, start=0) == 0
    assert encoder_logic.read_code(devices, 32, done=0) == 0


def test_full_scale_forces_the_lower_bits(devices):
    assert encoder_logic.read_code(devices, 31) == 31
    assert encoder_logic.read_code(devices, 32) == 32


def test_swapped_bits_give_wrong_codes_in_both_orders(tmp_path):
    cells = swapped_copy(tmp_path)
    misses = encoder_logic.wrong_codes(encoder_logic.encoder_devices(sorted(cells.glob("*.spice"))))
    assert (4, 8, [2, 3]) in misses
    assert (8, 4, [2, 3]) in misses
    assert all(code not in (0, 1, 2, 3, 16, 32) for code, _, _ in misses)


def test_the_command_fails_on_the_swapped_copy(tmp_path):
    cells = swapped_copy(tmp_path)
    result = subprocess.run([sys.executable, str(ROOT / "checks" / "encoder_logic.py"),
                             *map(str, sorted(cells.glob("*.spice")))], capture_output=True, text=True)
    assert result.returncode == 1
    assert "code 4 read as 8, bits 2,3 differ" in result.stdout


# COMMAND OUTPUT

def run_command(*netlists):
    return subprocess.run([sys.executable, str(ROOT / "checks" / "encoder_logic.py"), *map(str, netlists)],
                          capture_output=True, text=True)


def test_a_clean_run_prints_only_the_count():
    result = run_command()
    assert (result.returncode, result.stdout, result.stderr) == (0, "33 of 33 codes right\n", "")


def test_an_ungated_tap_gate_fails_the_idle_code():
    others = [path for path in sorted((ROOT / "cells").glob("*.spice")) if path.name != "tap_gate.spice"]
    result = run_command(*others, CASES / "ungated_tap_gate.spice")
    assert result.returncode == 1
    assert result.stdout.splitlines() == [
        "code 32 with start low reads 32 where 0 is expected",
        "code 32 with done low reads 32 where 0 is expected",
        "33 of 33 codes right",
    ]


# INPUTS

def test_a_garbled_netlist_fails():
    with pytest.raises(encoder_logic.CheckError, match="four nodes"):
        encoder_logic.read_subcircuits([CASES / "garbled.spice"])


def test_a_missing_netlist_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "checks" / "encoder_logic.py"), str(tmp_path / "none.spice")],
                            capture_output=True, text=True)
    assert result.returncode == 2


def test_a_floating_gate_leaves_the_output_undecided():
    subcircuits = encoder_logic.read_subcircuits([CASES / "floating.spice"])
    devices = encoder_logic.flatten(subcircuits, "floating_inverter", ["a", "y", "vdd", "vss"])
    assert encoder_logic.evaluate(devices, {"a": 1}).get("y") is None
    assert encoder_logic.evaluate(devices, {"a": 0})["y"] == 1


def test_a_fight_is_an_error():
    devices = [("p", "y", "a", "vdd"), ("n", "y", "b", "vss")]
    with pytest.raises(encoder_logic.CheckError, match="fight"):
        encoder_logic.evaluate(devices, {"a": 0, "b": 1})


def test_the_cascaded_tree_kept_for_comparison_gives_every_code():
    others = [path for path in sorted((ROOT / "cells").glob("*.spice")) if path.name != "tdc_encoder.spice"]
    devices = encoder_logic.encoder_devices([CASES / "cascaded_tdc_encoder.spice", *others])
    assert encoder_logic.wrong_codes(devices) == []
