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
    picked = [line for line in lines if (found := re.fullmatch(r"(X\w\w)[A-F]?", line.split(" ", 1)[0]))
              and found.group(1) in prefixes]
    rest = [line for line in lines if line not in picked]
    return picked, rest


def size(line):
    return tuple(float(re.search(rf"\b{key}=(\S+)", line).group(1)) for key in ("w", "l"))


# The long-input buffer with the wide freeze PMOS, against which its footer
# steps and its shared footer are drawn
LONG_INPUT_BUFFER = "freeze_buffer_3_long_footer_0p76_input_0p63_by_0p20_pullup_1p26"
LONG_INPUT_RELATIVE = re.compile(r"freeze_buffer_3_long_(shared_)?footer_(0p\d+)_input_0p63_by_0p20_pullup_1p26")


def long_input_relatives():
    found = [LONG_INPUT_RELATIVE.fullmatch(name) for name in variants()]
    return [match for match in found if match and match.group(0) != LONG_INPUT_BUFFER]


def test_pullup_steps_change_the_freeze_pmos_alone():
    relatives = {match.group(0) for match in long_input_relatives()}
    steps = [name for name in variants() if "_pullup_" in name and name not in relatives
             and not name.startswith(MINIMUM_FORWARD)]
    assert steps
    for name in steps:
        base, width = name.rsplit("_pullup_", 1)
        picked, rest = devices(name, {"XPF"})
        _, base_rest = devices(base, {"XPF"})
        assert rest == base_rest, name
        assert all(line.split()[1:3] == ["sm", "s_in"] for line in picked), name
        assert abs(sum(size(line)[0] for line in picked) - figure(width)) < 1e-9, name
        assert {size(line)[1] for line in picked} == {0.15}, name


# The long-input buffers with the minimum forward unit differ from their
# long-forward relatives in the forward PMOS alone.
MINIMUM_FORWARD = ("freeze_buffer_3_footer_", "freeze_buffer_3_shared_footer_")


def test_minimum_forward_relatives_change_the_forward_pmos_alone():
    names = [name for name in variants() if name.startswith(MINIMUM_FORWARD)]
    assert len(names) == 2
    for name in names:
        relative = name.replace("freeze_buffer_3_", "freeze_buffer_3_long_", 1)
        picked, rest = devices(name, {"XPO"})
        _, relative_rest = devices(relative, {"XPO"})
        assert rest == relative_rest, name
        assert [size(line) for line in picked] == [(0.84, 0.15)], name


def test_long_input_footer_steps_change_the_footers_alone():
    steps = [match for match in long_input_relatives() if not match.group(1)]
    assert {match.group(2) for match in steps} == {"0p42", "0p50", "0p60", "0p68"}
    _, base_rest = devices(LONG_INPUT_BUFFER, {"XNF"})
    for match in steps:
        picked, rest = devices(match.group(0), {"XNF"})
        assert rest == base_rest, match.group(0)
        assert [size(line) for line in picked] == [(figure(match.group(2)), 0.15)] * 3, match.group(0)


def test_shared_footer_joins_the_stacks_under_one_footer():
    shared = [match for match in long_input_relatives() if match.group(1)]
    assert [match.group(2) for match in shared] == ["0p76"]
    name = shared[0].group(0)
    picked, rest = devices(name, {"XNI", "XNF"})
    base_picked, base_rest = devices(LONG_INPUT_BUFFER, {"XNI", "XNF"})
    assert rest == base_rest
    inputs = [line.split() for line in picked if line.startswith("XNI")]
    footers = [line.split() for line in picked if line.startswith("XNF")]
    assert [fields[1:5] for fields in inputs] == [["sm", "s_in", "stack", "vss"]] * 3
    assert {size(line) for line in picked if line.startswith("XNI")} == {(0.63, 0.20)}
    assert [fields[:5] for fields in footers] == [["XNF", "stack", "fz", "vss", "vss"]]
    assert size(" ".join(footers[0])) == (0.76, 0.15)
    assert len([line for line in base_picked if line.startswith("XNF")]) == 3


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


# drc listall reports only inside the box, so the box reaches past the well.
DRC_COUNT = """load $env(LEAF)
select top cell
box grow c 1um
drc style drc(full)
drc check
drc catchup
set count 0
foreach {why boxes} [drc listall why] {
    puts "rule: $why"
    incr count [llength $boxes]
}
puts "drc errors: $count"
quit -noprompt
"""


def drc_errors(folder, name):
    script = folder / "count.tcl"
    script.write_text(DRC_COUNT)
    done = magic(script, folder, LEAF=name)
    found = re.search(r"^drc errors: (\d+)$", done.stdout, re.MULTILINE)
    assert found, done.stdout + done.stderr
    return int(found.group(1)), done.stdout


# A footer narrower than the input puts the vss column at the footer's width,
# and the footer row clears that column's li. Footers 0.03 um narrower and
# 0.05 um wider than the input both need the row raised for the li, and
# broke li spacing before it was. Every case is DRC clean, and so are shared
# footers over two and three inputs.
@pytest.mark.parametrize("stacks", [
    "fingers 3 footer {0.42 0.15} input {0.63 0.20} pullup {1.26 0.15} pullup_fingers 2",
    "fingers 3 footer {0.50 0.15} input {0.63 0.20}",
    "fingers 3 footer {0.60 0.15} input {0.63 0.20}",
    "fingers 3 footer {0.68 0.15} input {0.63 0.20}",
    "fingers 2 footer {0.42 0.15} input {0.63 0.225}",
    "fingers 3 footers 1 footer {0.76 0.15} input {0.63 0.20} pullup {1.26 0.15} pullup_fingers 2",
    "fingers 3 footers 1 footer {0.42 0.15} input {0.63 0.20}",
    "fingers 2 footers 1 footer {0.76 0.15} input {0.63 0.20}",
])
def test_freeze_buffer_with_unequal_footer_and_input_is_drc_clean(tmp_path, stacks):
    path = tmp_path / "variants.tcl"
    path.write_text(f"source {{{ROOT / 'cells' / 'variants.tcl'}}}\n"
                    f"variant probe_buffer freeze_buffer forward long {stacks}\n")
    done = magic(ROOT / "layout" / "leaf" / "build.tcl", tmp_path, LEAF="probe_buffer", FOLDER=str(tmp_path),
                 VARIANTS=str(path))
    assert done.returncode == 0, done.stdout + done.stderr
    count, report = drc_errors(tmp_path, "probe_buffer")
    assert count == 0, report


# The count must see a rule broken, or a clean count proves nothing. The
# strip of metal 1 is 0.10 um wide.
def test_drc_count_sees_a_broken_rule(tmp_path):
    (tmp_path / "narrow.mag").write_text("magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n"
                                         "<< metal1 >>\nrect 0 0 20 200\n<< end >>\n")
    count, report = drc_errors(tmp_path, "narrow")
    assert count > 0 and "metal1" in report.lower(), report


@pytest.mark.parametrize("footers, message", [
    ("footers 2", "one footer for each stack or one for all, not 2 for 3 stacks"),
    ("footers many", "one footer for each stack or one for all, not many for 3 stacks"),
])
def test_freeze_buffer_fails_on_a_footer_count_it_cannot_draw(tmp_path, footers, message):
    path = tmp_path / "variants.tcl"
    path.write_text(f"source {{{ROOT / 'cells' / 'variants.tcl'}}}\n"
                    f"variant probe_buffer freeze_buffer fingers 3 {footers} footer {{0.76 0.15}} forward long\n")
    done = magic(ROOT / "layout" / "leaf" / "build.tcl", tmp_path, LEAF="probe_buffer", FOLDER=str(tmp_path),
                 VARIANTS=str(path))
    assert done.returncode == 1
    assert message in done.stdout + done.stderr
    assert not list(tmp_path.glob("*.mag"))
    written = subprocess.run(["tclsh", str(ROOT / "cells" / "write_cells.tcl"), str(tmp_path)],
                             capture_output=True, text=True, env=dict(os.environ, VARIANTS=str(path)))
    assert written.returncode == 1
    assert message in written.stderr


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
