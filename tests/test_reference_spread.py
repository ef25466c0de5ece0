import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "reference_spread"

# The checks import their shared module as a neighbour, as they do when run from checks/.
sys.path.insert(0, str(ROOT / "checks"))

import reference_spread

CheckError = reference_spread.CheckError

WINDOW = (2.70, 2.90)


def case(name):
    return (CASES / name).read_text()


def corners():
    return reference_spread.run_corners(reference_spread.load_corners(reference_spread.LIMITS), reference_spread.LIMITS)


def typical_corner():
    return next(corner for corner in corners() if corner["name"] == "tt_27C")


def results(**base_emitter):
    return {name: {"vgs_v": 0.85, "vth_v": 0.80, "vbe_v": value} for name, value in base_emitter.items()}


# LIMITS FILE

def test_corners_are_taken_at_27C_from_the_limits():
    chosen = corners()
    assert [corner["name"] for corner in chosen] == ["tt_27C", "ss_27C", "ff_27C"]
    assert all(corner["temp"] == 27 and corner["vdd"] == 3.3 for corner in chosen)


def test_trip_window_is_the_locked_row():
    assert reference_spread.trip_window(reference_spread.LIMITS) == WINDOW


def test_corner_with_crossed_resistors_only_fails():
    path = CASES / "no_fast_corner.toml"
    with pytest.raises(CheckError, match="corner ff_27C: .* has no ff corner with nominal resistors"):
        reference_spread.run_corners(reference_spread.load_corners(path), path)


def test_limits_without_trip_row_fail():
    with pytest.raises(CheckError, match="has 0 rows named trip_fall"):
        reference_spread.trip_window(CASES / "no_trip_row.toml")


# PARSING

def test_result_lines_parse():
    values = reference_spread.corner_results("tt_27C", case("typical.out"))
    assert values == pytest.approx({"vgs_v": 0.8494382, "vth_v": 0.7982045, "vbe_v": 0.6614303})


def test_garbled_result_line_fails():
    with pytest.raises(CheckError, match=r"corner ss_27C: result line 'vbe_v = 6.61430E3e-01' does not parse"):
        reference_spread.corner_results("ss_27C", case("garbled.out"))


def test_missing_base_emitter_voltage_fails():
    with pytest.raises(CheckError, match="corner ff_27C: no vbe_v in the ngspice output"):
        reference_spread.corner_results("ff_27C", case("no_base_emitter.out"))


def test_missing_vector_fails():
    with pytest.raises(CheckError, match="corner tt_27C: ngspice reported 'Error: no such vector"):
        reference_spread.corner_results("tt_27C", case("no_vector.out"))


# SPREAD

def test_spread_without_typical_corner_fails():
    with pytest.raises(CheckError, match="corner tt_27C: no result"):
        reference_spread.spread_table(results(ss_27C=0.66, ff_27C=0.66), WINDOW)


def test_trip_shift_is_the_centre_times_the_spread_over_the_reference():
    values = results(tt_27C=0.6600, ss_27C=0.6612)
    values["ss_27C"]["vgs_v"] = 0.85 + 0.0216
    table = reference_spread.spread_table(values, WINDOW)
    assert table["ss_27C"]["gate_source_shift_v"] == pytest.approx(2.8 * 0.0216 / 1.1)
    assert table["ss_27C"]["bandgap_shift_v"] == pytest.approx(2.8 * 0.0012 / 1.2)
    assert table["tt_27C"]["bandgap_shift_v"] == 0


@pytest.mark.parametrize("order", [("tt_27C", "ss_27C", "ff_27C"), ("tt_27C", "ff_27C", "ss_27C")])
def test_greatest_spread_in_either_order(order):
    levels = {"tt_27C": 0.6614, "ss_27C": 0.6617, "ff_27C": 0.6610}
    table = reference_spread.spread_table(results(**{name: levels[name] for name in order}), WINDOW)
    corner, value = reference_spread.greatest(table, "base_emitter_spread_v")
    assert corner == "ff_27C"
    assert value == pytest.approx(-0.0004)


@pytest.mark.parametrize("order", [("tt_27C", "ss_27C", "ff_27C"), ("tt_27C", "ff_27C", "ss_27C")])
def test_trip_range_in_either_order(order):
    levels = {"tt_27C": 0.6614, "ss_27C": 0.6617, "ff_27C": 0.6610}
    table = reference_spread.spread_table(results(**{name: levels[name] for name in order}), WINDOW)
    low, high = reference_spread.trip_range(table, "bandgap_shift_v", WINDOW)
    assert low == pytest.approx(2.8 - 2.8 * 0.0004 / 1.2)
    assert high == pytest.approx(2.8 + 2.8 * 0.0003 / 1.2)


# The bandgap trip reaches a row edge when its Vbe moves by 0.1 V x 1.2 / 2.8.
EDGE_V = 0.1 * 1.2 / 2.8


@pytest.mark.parametrize("sign", [1, -1])
def test_bandgap_trip_just_past_the_row_fails(sign):
    table = reference_spread.spread_table(results(tt_27C=0.66, ss_27C=0.66 + sign * (EDGE_V + 1e-4)), WINDOW)
    assert reference_spread.outside(table, "bandgap_shift_v", WINDOW) == ["ss_27C"]


@pytest.mark.parametrize("sign", [1, -1])
def test_bandgap_trip_just_inside_the_row_passes(sign):
    table = reference_spread.spread_table(results(tt_27C=0.66, ss_27C=0.66 + sign * (EDGE_V - 1e-4)), WINDOW)
    assert reference_spread.outside(table, "bandgap_shift_v", WINDOW) == []


# NGSPICE

def test_ngspice_nonzero_exit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(CASES / "bin"))
    with pytest.raises(CheckError, match="corner tt_27C: ngspice exited with 3"):
        reference_spread.run_all([typical_corner()], 1, reference_spread.DECK.read_text(), reference_spread.MODELS, tmp_path)


def test_missing_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CheckError, match=r"ngspice is not on PATH, so no corner ran \(tt_27C\)"):
        reference_spread.run_all([typical_corner()], 1, reference_spread.DECK.read_text(), reference_spread.MODELS, tmp_path)


def test_zero_workers_refused():
    with pytest.raises(SystemExit):
        reference_spread.main(["--workers", "0"])


def test_typical_run(tmp_path):
    """The deck at tt_27C, against a hand calculation from the model cards.

    The NMOS must sit in moderate inversion, its Vgs some tens of millivolts
    above its own threshold.

    For the PNP, the model card of pnp_05v5_W3p40L3p40 gives is = 7.15e-18 A
    and nf = 1.0009 at 30 C, with xti = 5 and eg = 1.125 eV. Taken to 27 C
    and with the card's bf of 18.7 splitting the 500 nA, the diode law gives
    a Vbe of 0.658 V. The smaller W0p68L0p68 device, or a PNP fed at its base,
    would read tens of millivolts away.
    """
    values = reference_spread.run_all([typical_corner()], 1, reference_spread.DECK.read_text(),
                                      reference_spread.MODELS, tmp_path)["tt_27C"]
    assert 0.02 < values["vgs_v"] - values["vth_v"] < 0.1

    boltzmann = 8.617333e-5
    temperature, reference = 300.15, 303.15
    saturation = 7.1190e-18 * 1.0046 * (temperature / reference) ** (5.0 / 1.0009) \
        * math.exp(1.125 / (1.0009 * boltzmann) * (1 / reference - 1 / temperature))
    gain = 16.603 * 1.1288
    collector = 500e-9 * gain / (1 + gain)
    by_hand = 1.0009 * boltzmann * temperature * math.log(collector / saturation)
    assert by_hand == pytest.approx(0.6575, abs=5e-4)
    assert values["vbe_v"] == pytest.approx(by_hand, abs=0.01)
