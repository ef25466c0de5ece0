import itertools
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "checks"))
import encoder_logic  # noqa: E402

CASES = ROOT / "tests" / "cases" / "cells"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MAGICRC = PDK_ROOT / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
DEFAULT_TILES = ["tdc_stage", "tdc_stage3"]
# tiles drawn without their boundary gates, as the Makefile names them
BARE_TILES = next(line.split("=", 1)[1].split()
                  for line in (ROOT / "Makefile").read_text().replace("\\\n", " ").splitlines()
                  if line.startswith("BARE_TILES ="))


def variants():
    return [line.split()[1] for line in (ROOT / "cells" / "variants.tcl").read_text().splitlines()
            if line.startswith("variant ")]


def pair_rows(path=ROOT / "layout" / "pairs"):
    return [line.split() for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]


def configuration():
    with open(ROOT / "signoff" / "tdc.toml", "rb") as handle:
        return tomllib.load(handle)


def magic(script, folder, **environment):
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
    return subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)],
                          cwd=folder, env=dict(os.environ, **environment), stdin=subprocess.DEVNULL,
                          capture_output=True, text=True)


# SCHEMATICS

def test_committed_schematics_are_what_the_writer_writes(tmp_path):
    subprocess.run(["tclsh", str(ROOT / "cells" / "write_cells.tcl"), str(tmp_path)], check=True)
    written = sorted(path.name for path in tmp_path.glob("*.spice"))
    committed = sorted(path.name for path in (ROOT / "cells").glob("*.spice"))
    assert written == committed
    for name in written:
        assert (tmp_path / name).read_text() == (ROOT / "cells" / name).read_text(), name


def test_every_variant_has_one_subcircuit_of_its_own_name():
    for name in variants():
        text = (ROOT / "cells" / f"{name}.spice").read_text()
        assert re.findall(r"^\.subckt (\S+)", text, re.MULTILINE) == [name]


def test_no_subcircuit_of_ours_carries_a_multiplier():
    for path in (ROOT / "cells").glob("*.spice"):
        for line in path.read_text().splitlines():
            assert not re.search(r"\bm\s*=", line), f"{path.name}: {line}"


def test_footer_steps_change_the_footer_alone():
    base = (ROOT / "cells" / "freeze_buffer_2.spice").read_text()
    for name in variants():
        if not name.startswith("freeze_buffer_2_footer_"):
            continue
        step = (ROOT / "cells" / f"{name}.spice").read_text().replace(name, "freeze_buffer_2")
        changed = [(a, b) for a, b in zip(base.splitlines(), step.splitlines()) if a != b]
        assert changed and all(a.startswith("XNF") and b.startswith("XNF") for a, b in changed), name


def figure(text):
    return float(text.replace("p", "."))


def devices(name, prefixes):
    text = (ROOT / "cells" / f"{name}.spice").read_text().replace(name, "cell")
    lines = text.splitlines()
    picked = [line for line in lines if line.split(" ", 1)[0].rstrip("AB") in prefixes]
    rest = [line for line in lines if line not in picked]
    return picked, rest


def size(line):
    return tuple(float(re.search(rf"\b{key}=(\S+)", line).group(1)) for key in ("w", "l"))


def test_pullup_steps_change_the_freeze_pmos_alone():
    steps = [name for name in variants() if "_pullup_" in name]
    assert steps
    for name in steps:
        base, width = name.rsplit("_pullup_", 1)
        picked, rest = devices(name, {"XPF"})
        _, base_rest = devices(base, {"XPF"})
        assert rest == base_rest, name
        assert all(line.split()[1:3] == ["sm", "s_in"] for line in picked), name
        assert abs(sum(size(line)[0] for line in picked) - figure(width)) < 1e-9, name
        assert {size(line)[1] for line in picked} == {0.15}, name


def test_reset_variants_change_the_reset_edge_devices_alone():
    steps = [name for name in variants() if "_reset_" in name]
    assert steps
    for name in steps:
        base, sizes = name.split("_reset_")
        width, _, length = sizes.partition("_by_")
        picked, rest = devices(name, {"XP1", "XN2"})
        base_picked, base_rest = devices(base, {"XP1", "XN2"})
        assert rest == base_rest, name
        first, second = picked
        assert size(first) == (figure(width), 0.15), name
        assert size(second) == (0.42, figure(length) if length else size(base_picked[1])[1]), name


# ONE-HOT ENCODER GATES

LOGIC_GATES = {"nand3": ("nand", 3), "nand4": ("nand", 4), "nor4": ("nor", 4)}


def logic_gate(name):
    cell = encoder_logic.read_subcircuits([ROOT / "cells" / f"{name}.spice"])[name]
    return cell, encoder_logic.flatten({name: cell}, name, cell["ports"])


@pytest.mark.parametrize("name", LOGIC_GATES)
def test_logic_gate_gives_its_function_on_every_input(name):
    kind, count = LOGIC_GATES[name]
    cell, devices = logic_gate(name)
    inputs = list("abcd"[:count])
    assert cell["ports"] == inputs + ["y", "vdd", "vss"]
    for levels in itertools.product((0, 1), repeat=count):
        values = encoder_logic.evaluate(devices, dict(zip(inputs, levels)))
        expected = 1 - (all(levels) if kind == "nand" else any(levels))
        assert values.get("y") == expected, levels


@pytest.mark.parametrize("name", LOGIC_GATES)
def test_logic_gate_stack_runs_from_a_at_the_rail_to_y(name):
    kind, count = LOGIC_GATES[name]
    _, devices = logic_gate(name)
    series, rail = ("n", "vss") if kind == "nand" else ("p", "vdd")
    stack = [device for device in devices if device[0] == series]
    assert all(device[1] == "y" for device in devices if device[0] != series)
    node, order = rail, []
    while stack:
        step = [device for device in stack if node in (device[1], device[3])]
        assert len(step) == 1, (node, step)
        stack.remove(step[0])
        order.append(step[0][2])
        node = step[0][1] if step[0][3] == node else step[0][3]
    assert order == list("abcd"[:count]) and node == "y"


# Every input pad takes a metal 3 column of its own, one encoder pitch from
# the next and clear of both edges, and the output leaves on t1 at the right.
@pytest.mark.parametrize("name", LOGIC_GATES)
def test_logic_gate_pads_stand_in_columns_of_their_own(tmp_path, name):
    done = magic(ROOT / "layout" / "leaf" / "build.tcl", tmp_path, LEAF=name, FOLDER=str(tmp_path))
    assert done.returncode == 0, done.stdout + done.stderr
    text = (tmp_path / f"{name}.mag").read_text()
    properties = dict(re.findall(r"^string (\S+) (.*)$", text, re.MULTILINE))
    width = int(properties["FIXED_BBOX"].split()[2]) / 200
    inputs = "abcd"[:LOGIC_GATES[name][1]]
    pads = [tuple(map(float, properties[f"port_{pin}"].split())) for pin in inputs]
    columns = [x for x, _ in pads]
    assert all(right - left >= 0.64 - 1e-9 for left, right in zip(columns, columns[1:])), columns
    assert columns[0] >= 0.325 - 1e-9 and columns[-1] <= width - 0.325 + 1e-9, (columns, width)
    assert len({y for _, y in pads}) == len(pads), pads
    x, y = map(float, properties["port_y"].split())
    assert y == 2.90 and width - 0.30 < x < width, (x, y, width)


# PAIRS

def test_every_pair_names_existing_leaves():
    known = set(variants())
    rows = pair_rows()
    assert rows
    for row in rows:
        assert len(row) == 5, row
        assert row[0].startswith("tdc_stage3_"), row
        assert set(row[1:]) <= known, row


def test_every_line_variant_has_a_tile():
    tested = {row[0].removeprefix("tdc_stage3_") for row in pair_rows()}
    defaults = {"freeze_buffer_1", "fast_buffer_1", "isolation_inverter_1", "keeper_pulldown_1"}
    families = ("freeze_buffer", "fast_buffer", "isolation_inverter", "keeper_pulldown")
    for name in variants():
        if name.startswith(families) and name not in defaults:
            assert name in tested, name


# SIGN-OFF CONFIGURATION

def test_signoff_lists_every_leaf_and_tile():
    rows = pair_rows()
    expected = variants() + ["tdc_encoder"] + DEFAULT_TILES + [row[0] for row in rows] + BARE_TILES
    table = configuration()
    assert table["library"]["cells"] == expected
    cells = {entry["name"]: entry for entry in table["cell"]}
    assert cells["tdc_encoder"]["layout"] == "build/layout/tdc_encoder.mag"
    assert cells["tdc_encoder"]["schematic"] == "cells/tdc_encoder.spice"
    for name in DEFAULT_TILES + [row[0] for row in rows] + BARE_TILES:
        assert cells[name]["layout"] == f"build/layout/{name}.mag"
        assert cells[name]["schematic"] == f"build/netlist/{name}.spice"


# BUILD SCRIPTS

# The freeze PMOS of a two-stack buffer with a 0.60 um footer may be 1.105 um
# in one finger, where its strip comes 0.075 um from the input row's poly.
def freeze_table(folder, pullup):
    path = folder / "variants.tcl"
    path.write_text(f"source {{{ROOT / 'cells' / 'variants.tcl'}}}\n"
                    f"variant probe_buffer freeze_buffer footer {{0.60 0.15}} forward long {pullup}\n")
    return str(path)


@pytest.mark.parametrize("pullup, fits", [
    ("fingers 2 pullup {1.105 0.15}", True),
    ("fingers 2 pullup {1.11 0.15}", False),
    ("fingers 2 pullup {2.21 0.15} pullup_fingers 2", True),
    ("fingers 2 pullup {2.22 0.15} pullup_fingers 2", False),
])
def test_freeze_pmos_stops_at_the_input_row(tmp_path, pullup, fits):
    done = magic(ROOT / "layout" / "leaf" / "build.tcl", tmp_path, LEAF="probe_buffer", FOLDER=str(tmp_path),
                 VARIANTS=freeze_table(tmp_path, pullup))
    assert (done.returncode == 0) == fits, done.stdout + done.stderr
    assert (tmp_path / "probe_buffer.mag").exists() == fits
    if not fits:
        assert "does not fit over the input row, which leaves 1.105 um" in done.stdout + done.stderr


@pytest.mark.parametrize("pullup, message", [
    ("fingers 1 pullup {1.26 0.15} pullup_fingers 2", "needs an sm drain between two input gates"),
    ("fingers 3 pullup {1.26 0.15} pullup_fingers 3", "takes one or two fingers, not 3"),
    ("fingers 2 pullup {wide 0.15}", "takes W and L in um, not {wide 0.15}"),
    ("fingers 2 pullup {}", "takes W and L in um, not {}"),
])
def test_freeze_pmos_build_fails_on_a_bad_pullup(tmp_path, pullup, message):
    done = magic(ROOT / "layout" / "leaf" / "build.tcl", tmp_path, LEAF="probe_buffer", FOLDER=str(tmp_path),
                 VARIANTS=freeze_table(tmp_path, pullup))
    assert done.returncode == 1
    assert message in done.stdout + done.stderr
    assert not list(tmp_path.glob("*.mag"))


# A split gate of the long unit's second inverter, strips 0.42 and 1.26 um
# wide, meets half way at 1.58 um. Its mid node's bar is centred at 1.70 um
# and the input's at 1.50 um.
@pytest.mark.parametrize("lengths, bar, height", [
    ((0.35, 0.225), 1.70, 1.615),
    ((0.225, 0.35), 1.70, 1.58),
    ((0.15, 0.225), 1.40, 1.485),
    ((0.225, 0.15), 1.40, 1.58),
    ((0.225, 0.225), 1.70, 1.58),
])
def test_split_gate_meets_the_bar_on_the_side_of_its_longer_part(lengths, bar, height):
    script = (f"source {{{ROOT / 'layout' / 'leaf' / 'fast_buffer.tcl'}}}\n"
              f"puts [leaf::join_height 0.42 1.26 {lengths[0]} {lengths[1]} {bar}]\n")
    done = subprocess.run(["tclsh"], input=script, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert float(done.stdout) == pytest.approx(height)


def test_leaf_build_fails_on_an_unknown_variant(tmp_path):
    done = magic(ROOT / "layout" / "leaf" / "build.tcl", tmp_path, LEAF="nokit_buffer", FOLDER=str(tmp_path))
    assert done.returncode == 1
    assert "no variant nokit_buffer" in done.stdout + done.stderr
    assert not list(tmp_path.glob("*.mag"))


def test_tiler_fails_on_a_tile_not_in_the_pairs_file(tmp_path):
    done = magic(ROOT / "layout" / "tile.tcl", tmp_path, TILE="tdc_stage3_missing")
    assert done.returncode == 1
    assert "pairs has no tile tdc_stage3_missing" in done.stdout + done.stderr


def test_tiler_fails_on_a_pairs_row_without_its_pull_down(tmp_path):
    done = magic(ROOT / "layout" / "tile.tcl", tmp_path, TILE="tdc_stage3_short_row",
                 PAIRS=str(CASES / "short_row.pairs"))
    assert done.returncode == 1
    assert "tdc_stage3_short_row needs a slow, fast, isolation and pull-down leaf" in done.stdout + done.stderr
    assert not list(tmp_path.glob("*.mag"))
