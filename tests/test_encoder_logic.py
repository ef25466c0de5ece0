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


def test_the_code_stays_zero_until_the_stop_arrives(devices):
    assert encoder_logic.read_code(devices, 32, stop=0) == 0
    assert encoder_logic.read_code(devices, 21, stop=0) == 0
    assert encoder_logic.idle_failures(devices) == []


def test_the_end_gate_gives_full_scale_alone(devices):
    assert encoder_logic.read_code(devices, 31) == 31
    assert encoder_logic.read_code(devices, 32) == 32


def test_swapped_bits_give_wrong_codes_in_both_orders(tmp_path):
    cells = swapped_copy(tmp_path)
    misses = encoder_logic.wrong_codes(encoder_logic.encoder_devices(sorted(cells.glob("*.spice"))))
    assert (4, 8, [2, 3]) in misses
    assert (8, 4, [2, 3]) in misses
    # only the codes whose bits 2 and 3 differ move
    assert [code for code, _, _ in misses] == [code for code in range(33) if (code >> 2 ^ code >> 3) & 1]


def test_the_command_fails_on_the_swapped_copy(tmp_path):
    cells = swapped_copy(tmp_path)
    result = run_command(*sorted(cells.glob("*.spice")))
    assert result.returncode == 1
    assert "code 4 read as 8, bits 2,3 differ" in result.stdout
    assert result.stdout.splitlines()[-1] == "17 of 33 codes right"


# COMMAND OUTPUT

def run_command(*netlists):
    return subprocess.run([sys.executable, str(ROOT / "checks" / "encoder_logic.py"), *map(str, netlists)],
                          capture_output=True, text=True)


def cells_but(*names):
    return [path for path in sorted((ROOT / "cells").glob("*.spice")) if path.name not in names]


def test_a_clean_run_prints_only_the_count():
    result = run_command()
    assert (result.returncode, result.stdout, result.stderr) == (0, "33 of 33 codes right\n", "")


def test_an_ungated_end_gate_fails_the_idle_code():
    result = run_command(*cells_but("end_gate.spice"), CASES / "ungated_end_gate.spice")
    assert result.returncode == 1
    assert result.stdout.splitlines() == [
        "code 32 with the stop not arrived reads 32 where 0 is expected",
        "33 of 33 codes right",
    ]


def test_a_boundary_gate_without_its_stop_input_fails_every_idle_code_but_the_ends():
    result = run_command(*cells_but("nand3.spice"), CASES / "ungated_boundary_gate.spice")
    assert result.returncode == 1
    assert result.stdout.splitlines() == [
        f"code {code} with the stop not arrived reads {code} where 0 is expected" for code in range(1, 32)
    ] + ["33 of 33 codes right"]


# INPUTS

def test_a_garbled_netlist_fails():
    with pytest.raises(encoder_logic.CheckError, match="four nodes"):
        encoder_logic.read_subcircuits([CASES / "garbled.spice"])


def test_a_missing_netlist_fails(tmp_path):
    result = run_command(tmp_path / "none.spice")
    assert result.returncode == 2
    assert "none.spice is missing" in result.stderr


def test_an_encoder_with_its_ports_out_of_order_fails(tmp_path):
    text = (ROOT / "cells" / "tdc_encoder.spice").read_text()
    (tmp_path / "tdc_encoder.spice").write_text(text.replace(" s32 done ", " done s32 ", 1))
    result = run_command(*cells_but("tdc_encoder.spice"), tmp_path / "tdc_encoder.spice")
    assert result.returncode == 2
    assert "tdc_encoder has ports" in result.stderr


def test_a_netlist_without_the_boundary_gate_fails():
    with pytest.raises(encoder_logic.CheckError, match="no subcircuit nand3"):
        encoder_logic.encoder_devices(cells_but("nand3.spice"))


def test_a_floating_gate_leaves_the_output_undecided():
    subcircuits = encoder_logic.read_subcircuits([CASES / "floating.spice"])
    devices = encoder_logic.flatten(subcircuits, "floating_inverter", ["a", "y", "vdd", "vss"])
    assert encoder_logic.evaluate(devices, {"a": 1}).get("y") is None
    assert encoder_logic.evaluate(devices, {"a": 0})["y"] == 1


def test_a_fight_is_an_error():
    devices = [("p", "y", "a", "vdd"), ("n", "y", "b", "vss")]
    with pytest.raises(encoder_logic.CheckError, match="fight"):
        encoder_logic.evaluate(devices, {"a": 0, "b": 1})
