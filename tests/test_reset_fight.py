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


def case(name):
    return (CASES / name).read_text()


def typical_corner():
    corners = reset_fight.load_corners(reset_fight.LIMITS)
    return next(corner for corner in corners if corner["name"] == "tt_27C")


@pytest.fixture(scope="module")
def typical_run(tmp_path_factory):
    corner = typical_corner()
    results = reset_fight.run_all([corner], 1, reset_fight.DECK.read_text(), reset_fight.MODELS, tmp_path_factory.mktemp("fight"))
    return corner, results["tt_27C"]


# JUDGING

def test_margin_just_below_limit_fails():
    result = reset_fight.corner_results("tt_27C", case("margin_below.out"))
    assert result["margin_v"] == pytest.approx(0.249)
    assert reset_fight.failing_corners({"tt_27C": result}) == ["tt_27C"]


def test_margin_just_above_limit_passes():
    result = reset_fight.corner_results("tt_27C", case("margin_above.out"))
    assert result["margin_v"] == pytest.approx(0.251)
    assert reset_fight.failing_corners({"tt_27C": result}) == []


@pytest.mark.parametrize("order", [("tt_27C", "sf_n40C"), ("sf_n40C", "tt_27C")])
def test_least_margin_in_either_order(order):
    margins = {"tt_27C": 0.687, "sf_n40C": 0.567}
    results = {name: {"margin_v": margins[name]} for name in order}
    assert reset_fight.least_margin(results) == ("sf_n40C", 0.567)


# PARSING

def test_garbled_result_line_fails():
    with pytest.raises(CheckError, match=r"corner tt_27C: result line .*does not parse"):
        reset_fight.corner_results("tt_27C", case("garbled.out"))


def test_missing_margin_fails():
    with pytest.raises(CheckError, match="corner tt_27C: no margin_v"):
        reset_fight.corner_results("tt_27C", case("no_margin.out"))


def test_failed_measure_fails():
    with pytest.raises(CheckError, match="corner tt_27C: measure trip_v failed"):
        reset_fight.corner_results("tt_27C", case("failed_measure.out"))


def test_margin_other_than_sm_minus_trip_fails():
    text = "sm_v = 1.569634e+00\ntrip_v = 8.830344e-01\nmargin_v = 6.966010e-01\n"
    with pytest.raises(CheckError, match="corner tt_27C: margin_v is not sm_v - trip_v"):
        reset_fight.corner_results("tt_27C", text)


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


# NGSPICE

def test_ngspice_nonzero_exit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(CASES / "bin"))
    with pytest.raises(CheckError, match="corner tt_27C: ngspice exited with 3"):
        reset_fight.run_all([typical_corner()], 1, reset_fight.DECK.read_text(), reset_fight.MODELS, tmp_path)


def test_missing_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CheckError, match=r"ngspice is not on PATH, so no corner ran \(tt_27C\)"):
        reset_fight.run_all([typical_corner()], 1, reset_fight.DECK.read_text(), reset_fight.MODELS, tmp_path)


def test_zero_workers_refused():
    with pytest.raises(SystemExit):
        reset_fight.main(["--workers", "0"])


def test_typical_margin(typical_run):
    _, result = typical_run
    assert 0.3 < result["margin_v"] < 1.2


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
    corner, result = typical_run
    deck = tmp_path / "release.sp"
    deck.write_text(reset_fight.corner_deck(case("release.sp"), corner, reset_fight.MODELS))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    transient = ngspice_runs.parse_results("release transient", done.stdout, ("held_sm_v", "ramp_trip_v", "free_out_v"))

    assert 1.4 < result["sm_v"] < 1.7
    assert 0.8 < result["trip_v"] < 0.95
    assert transient["held_sm_v"] == pytest.approx(result["sm_v"], abs=0.005)
    assert transient["held_sm_v"] - transient["ramp_trip_v"] == pytest.approx(result["margin_v"], abs=0.02)
    assert transient["free_out_v"] < 0.1 * corner["vdd"]
