import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "reset_fight"

# The checks import their shared module as a neighbour, as they do when run from checks/.
sys.path.insert(0, str(ROOT / "checks"))

import ngspice_runs
import reset_fight

CheckError = reset_fight.CheckError


MINIMUM = ("keeper_pulldown_1", "freeze_buffer_1")
STRONG_LONG = ("keeper_pulldown_2", "freeze_buffer_1_long")


def case(name):
    return (CASES / name).read_text()


def typical_corner():
    corners = reset_fight.load_corners(reset_fight.LIMITS)
    return next(corner for corner in corners if corner["name"] == "tt_27C")


def margins(entries):
    return {key: {"sm_v": 1.0, "trip_v": 1.0 - margin, "margin_v": margin} for key, margin in entries}


def cells_with(tmp_path, garbled=None, left_out=None):
    cells = tmp_path / "cells"
    cells.mkdir()
    names = [reset_fight.LATCH, *reset_fight.PULLDOWNS, *reset_fight.FREEZES]
    for name in names:
        if name != left_out:
            source = CASES / "garbled_cells" if name == garbled else reset_fight.CELLS
            (cells / f"{name}.spice").write_text((source / f"{name}.spice").read_text())
    return cells


@pytest.fixture(scope="module")
def typical_run(tmp_path_factory):
    corner = typical_corner()
    build = tmp_path_factory.mktemp("fight")
    results = reset_fight.run_all([corner], [MINIMUM], 1, reset_fight.DECK.read_text(), reset_fight.MODELS, build)
    return corner, results[(*MINIMUM, "tt_27C")], build


# JUDGING

def test_margin_just_below_limit_fails():
    result = reset_fight.run_results("tt_27C", case("margin_below.out"))
    assert result["margin_v"] == pytest.approx(0.249)
    assert reset_fight.failing_runs({(*MINIMUM, "tt_27C"): result}) == [(*MINIMUM, "tt_27C")]


def test_margin_just_above_limit_passes():
    result = reset_fight.run_results("tt_27C", case("margin_above.out"))
    assert result["margin_v"] == pytest.approx(0.251)
    assert reset_fight.failing_runs({(*MINIMUM, "tt_27C"): result}) == []


@pytest.mark.parametrize("order", [("tt_27C", "sf_n40C"), ("sf_n40C", "tt_27C")])
def test_least_margin_in_either_order(order):
    values = {"tt_27C": 0.687, "sf_n40C": 0.567}
    results = margins(((*MINIMUM, name), values[name]) for name in order)
    assert reset_fight.least_margin(results) == ((*MINIMUM, "sf_n40C"), 0.567)


@pytest.mark.parametrize("order", [(MINIMUM, STRONG_LONG), (STRONG_LONG, MINIMUM)])
def test_least_margin_over_combinations_in_either_order(order):
    values = {
        (*MINIMUM, "tt_27C"): 0.687, (*MINIMUM, "sf_n40C"): 0.567,
        (*STRONG_LONG, "tt_27C"): 0.385, (*STRONG_LONG, "sf_n40C"): 0.412,
    }
    results = margins((key, values[key]) for combination in order for key in values if key[:2] == combination)
    assert reset_fight.least_margins(results) == {MINIMUM: ("sf_n40C", 0.567), STRONG_LONG: ("tt_27C", 0.385)}
    assert reset_fight.least_margin(results) == ((*STRONG_LONG, "tt_27C"), 0.385)


# PARSING

def test_garbled_result_line_fails():
    with pytest.raises(CheckError, match=r"corner tt_27C: result line .*does not parse"):
        reset_fight.run_results("corner tt_27C", case("garbled.out"))


def test_missing_margin_fails():
    with pytest.raises(CheckError, match="corner tt_27C: no margin_v"):
        reset_fight.run_results("corner tt_27C", case("no_margin.out"))


def test_failed_measure_fails():
    with pytest.raises(CheckError, match="corner tt_27C: measure trip_v failed"):
        reset_fight.run_results("corner tt_27C", case("failed_measure.out"))


def test_margin_other_than_sm_minus_trip_fails():
    text = "sm_v = 1.569634e+00\ntrip_v = 8.830344e-01\nmargin_v = 6.966010e-01\n"
    run = reset_fight.run_name(*STRONG_LONG, "tt_27C")
    with pytest.raises(CheckError, match="keeper_pulldown_2 with freeze_buffer_1_long at tt_27C: margin_v is not"):
        reset_fight.run_results(run, text)


# LIMITS FILE

def test_limits_without_corners_fail():
    with pytest.raises(CheckError, match=r"no \[\[corner\]\] tables"):
        reset_fight.load_corners(CASES / "no_corners.toml")


def test_unknown_process_fails():
    corners = reset_fight.load_corners(CASES / "nokit.toml")
    with pytest.raises(CheckError, match="corner nokit_27C: process 'nokit'"):
        reset_fight.check_processes(corners, reset_fight.model_sections(reset_fight.MODELS))


def test_corner_without_process_fails():
    with pytest.raises(CheckError, match="corner tt_27C: 'process' is missing"):
        reset_fight.load_corners(CASES / "no_process.toml")


# CELLS

def test_cell_sizes_read_from_the_cells():
    sizes = reset_fight.cell_sizes(reset_fight.COMBINATIONS, reset_fight.CELLS)
    assert sizes == {
        "keeper_pulldown_1": (0.42, 2.0),
        "keeper_pulldown_2": (0.42, 1.5),
        "freeze_buffer_1": (0.84, 0.15),
        "freeze_buffer_1_long": (1.26, 0.225),
    }


@pytest.mark.parametrize("name", ["regeneration_latch", "keeper_pulldown_2", "freeze_buffer_1_long"])
def test_missing_cell_file_fails_before_any_run(monkeypatch, tmp_path, name):
    cells = cells_with(tmp_path, left_out=name)
    monkeypatch.setenv("PATH", str(CASES / "bin"))
    with pytest.raises(CheckError, match=f"cell {name}: {cells}/{name}.spice is missing") as raised:
        reset_fight.run_all([typical_corner()], reset_fight.COMBINATIONS, 1, reset_fight.DECK.read_text(),
                            reset_fight.MODELS, tmp_path / "build", cells)
    assert "ngspice" not in str(raised.value)
    assert not (tmp_path / "build").exists()


@pytest.mark.parametrize("name, message", [
    ("regeneration_latch", "has no port weak"),
    ("keeper_pulldown_1", "XKW in .* has no readable w and l"),
    ("keeper_pulldown_2", "has no XKW in .subckt keeper_pulldown_2"),
    ("freeze_buffer_1", "has no .subckt freeze_buffer_1"),
    ("freeze_buffer_1_long", "has no XPO in .subckt freeze_buffer_1_long"),
])
def test_garbled_cell_fails(tmp_path, name, message):
    cells = cells_with(tmp_path, garbled=name)
    with pytest.raises(CheckError, match=f"cell {name}: .*{message}"):
        reset_fight.cell_sizes(reset_fight.COMBINATIONS, cells)


def test_ports_out_of_order_fail(tmp_path):
    cells = cells_with(tmp_path)
    pulldown = cells / "keeper_pulldown_1.spice"
    pulldown.write_text(pulldown.read_text().replace("keeper_pulldown_1 weak vdd vss", "keeper_pulldown_1 vdd weak vss"))
    with pytest.raises(CheckError, match="cell keeper_pulldown_1: .*has ports 'vdd weak vss', but the deck connects "
                                         "'weak vdd vss' in that order"):
        reset_fight.cell_sizes(reset_fight.COMBINATIONS, cells)


# DECK

@pytest.mark.parametrize("pulldown, freeze", reset_fight.COMBINATIONS)
def test_deck_renders_each_combination(pulldown, freeze):
    deck = reset_fight.fight_deck(reset_fight.DECK.read_text(), typical_corner(), reset_fight.MODELS, pulldown, freeze)
    lines = deck.splitlines()
    assert [line for line in lines if line.startswith(".include")] == [
        f'.include "{reset_fight.CELLS}/{freeze}.spice"',
        f'.include "{reset_fight.CELLS}/regeneration_latch.spice"',
        f'.include "{reset_fight.CELLS}/{pulldown}.spice"',
    ]
    instances = {line.split()[0]: line.split() for line in lines if line.startswith("X")}
    assert {name: words[-1] for name, words in instances.items()} == {
        "Xfight": freeze, "Xkeeper": "regeneration_latch", "Xpulldown": pulldown, "Xtrip": freeze,
    }
    assert instances["Xkeeper"][5] == instances["Xpulldown"][1] == "weak"
    assert "@" not in deck


# CHECK

def fake_results(low_key, low_margin, other_margin):
    corners = reset_fight.load_corners(reset_fight.LIMITS)
    keys = [(*combination, corner["name"]) for combination in reset_fight.COMBINATIONS for corner in corners]
    return margins((key, low_margin if key == low_key else other_margin) for key in keys)


def run_main(monkeypatch, tmp_path, results):
    note = tmp_path / "reset_fight.md"
    monkeypatch.setattr(reset_fight, "NOTE", note)
    monkeypatch.setattr(reset_fight, "run_all", lambda *arguments: results)
    return reset_fight.main(["--workers", "3"]), note.read_text()


def test_failing_combination_is_named(monkeypatch, tmp_path, capsys):
    code, note = run_main(monkeypatch, tmp_path, fake_results((*STRONG_LONG, "sf_n40C"), 0.249, 0.251))
    error = capsys.readouterr().err
    assert code == 1
    assert "margin below 0.25 V for keeper_pulldown_2 with freeze_buffer_1_long at sf_n40C" in error
    assert "freeze_buffer_1 at" not in error
    assert "The check fails." in note
    assert "| `keeper_pulldown_2` | `freeze_buffer_1_long` | 0.249 | sf_n40C | no |" in note


def test_passing_check_names_each_least_margin(monkeypatch, tmp_path, capsys):
    code, note = run_main(monkeypatch, tmp_path, fake_results((*MINIMUM, "fs_125C"), 0.26, 0.6))
    assert code == 0
    assert capsys.readouterr().err == ""
    assert "`python3 checks/reset_fight.py --workers 3`" in note
    assert "| `keeper_pulldown_1` | `freeze_buffer_1` | 0.260 | fs_125C | yes |" in note
    assert "Every combination passes at every corner." in note
    assert "| `keeper_pulldown_2` | XKW | 0.42/1.5 | keeper's always-on pull-down |" in note
    assert "| `freeze_buffer_1_long` | XPO | 1.26/0.225 | forward PMOS, sets the trip |" in note


# NGSPICE

def test_ngspice_nonzero_exit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(CASES / "bin"))
    with pytest.raises(CheckError, match="keeper_pulldown_1 with freeze_buffer_1 at tt_27C: ngspice exited with 3"):
        reset_fight.run_all([typical_corner()], [MINIMUM], 1, reset_fight.DECK.read_text(), reset_fight.MODELS, tmp_path)


def test_missing_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CheckError, match=r"ngspice is not on PATH, so no corner ran \(tt_27C\)"):
        reset_fight.run_all([typical_corner()], [MINIMUM], 1, reset_fight.DECK.read_text(), reset_fight.MODELS, tmp_path)


def test_zero_workers_refused():
    with pytest.raises(SystemExit):
        reset_fight.main(["--workers", "0"])


def test_typical_margin(typical_run):
    _, result, _ = typical_run
    assert 0.3 < result["margin_v"] < 1.2


def test_typical_run_keeps_its_deck_and_log(typical_run):
    _, _, build = typical_run
    folder = build / "keeper_pulldown_1" / "freeze_buffer_1" / "tt_27C"
    assert "Xpulldown weak vdd 0 keeper_pulldown_1" in (folder / "reset_fight.sp").read_text()
    assert (folder / "ngspice.log").exists()


def test_typical_margin_against_release_transient(typical_run, tmp_path):
    """The DC margin at tt_27C must agree with a transient that lets start fall.

    By hand: the keeper's pull-down, a minimum NMOS behind a 2 um foot and in
    series with the TG, sinks little more than 20 uA even with sm near vdd. The
    freeze PMOS, 0.42/0.15 with its gate at 0 V, carries that in its linear
    region with only about 0.2 V across it, so sm settles near 1.55 V.
    The forward inverter has a PMOS twice the NMOS width, so it trips a little
    under half of vdd, near 0.88 V. The margin is therefore about +0.7 V, and a
    swapped sign would read -0.7 V.

    The transient reads the held sm after start falls and a ramped trip, and
    their difference must match the DC margin within 20 mV. A stage released
    from its passed state must then reset, so s_out ends low.
    """
    corner, result, _ = typical_run
    deck = tmp_path / "release.sp"
    deck.write_text(reset_fight.fight_deck(case("release.sp"), corner, reset_fight.MODELS, *MINIMUM))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    transient = ngspice_runs.parse_results("release transient", done.stdout, ("held_sm_v", "ramp_trip_v", "free_out_v"))

    assert 1.4 < result["sm_v"] < 1.7
    assert 0.8 < result["trip_v"] < 0.95
    assert transient["held_sm_v"] == pytest.approx(result["sm_v"], abs=0.005)
    assert transient["held_sm_v"] - transient["ramp_trip_v"] == pytest.approx(result["margin_v"], abs=0.02)
    assert transient["free_out_v"] < 0.1 * corner["vdd"]
