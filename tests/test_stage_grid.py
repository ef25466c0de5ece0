import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "stage_grid"

# The checks import their shared module as a neighbour, as they do when run from checks/.
sys.path.insert(0, str(ROOT / "checks"))

import ngspice_runs
import stage_budget
import stage_grid

CheckError = stage_grid.CheckError
Tile = stage_grid.Tile
REFERENCE = stage_grid.REFERENCE_TILE

SLOW_TILE = Tile("tdc_stage3_freeze_buffer_2", "freeze_buffer_2", "fast_buffer_1", "isolation_inverter_1", "keeper_pulldown_1")
FAST_TILE = Tile("tdc_stage3_fast_buffer_2", "freeze_buffer_1", "fast_buffer_2", "isolation_inverter_1", "keeper_pulldown_1")
ISOLATION_TILE = Tile("tdc_stage3_isolation_inverter_2", "freeze_buffer_1", "fast_buffer_1", "isolation_inverter_2",
                      "keeper_pulldown_1")
PULLDOWN_TILE = Tile("tdc_stage3_keeper_pulldown_2", "freeze_buffer_1", "fast_buffer_1", "isolation_inverter_1",
                     "keeper_pulldown_2")
PAIR_TILE = Tile("tdc_stage3_pair", "freeze_buffer_2", "fast_buffer_2", "isolation_inverter_1", "keeper_pulldown_1")
TILES = [REFERENCE, SLOW_TILE, FAST_TILE, ISOLATION_TILE, PULLDOWN_TILE]

# Every line within 0.1 % of tdc_stage3 except the one each tile changes.
DELAYS = {
    REFERENCE.name: {"slow": 178.0, "fast": 118.0},
    SLOW_TILE.name: {"slow": 140.0, "fast": 118.1},
    FAST_TILE.name: {"slow": 178.1, "fast": 84.0},
    ISOLATION_TILE.name: {"slow": 177.9, "fast": 121.0},
    PULLDOWN_TILE.name: {"slow": 178.05, "fast": 117.95},
}


def case(name):
    return (CASES / name).read_text()


def typical_corner():
    return stage_grid.chosen_corners(["tt_27C"], stage_grid.LIMITS, stage_grid.MODELS)[0]


def with_delay(tile, line, value):
    delays = {name: dict(values) for name, values in DELAYS.items()}
    delays[tile][line] = value
    return delays


# PAIRS FILE

def test_pairs_file_parses():
    tiles = stage_grid.parse_pairs(case("pairs_good"))
    assert tiles == [SLOW_TILE, FAST_TILE, ISOLATION_TILE, PULLDOWN_TILE]


def test_row_with_four_fields_fails():
    with pytest.raises(CheckError, match="pairs line 3: 4 fields where a row has tile, slow, fast, isolation and pull-down"):
        stage_grid.parse_pairs(case("pairs_short_row"), "pairs")


def test_comments_and_blank_lines_alone_list_no_tile():
    with pytest.raises(CheckError, match="lists no tile"):
        stage_grid.parse_pairs("# tile slow fast isolation pull-down\n\n   \n  # SLOW LINE\n")


def test_tile_listed_twice_fails():
    row = "tdc_stage3_freeze_buffer_2 freeze_buffer_2 fast_buffer_1 isolation_inverter_1 keeper_pulldown_1\n"
    with pytest.raises(CheckError, match="lists tdc_stage3_freeze_buffer_2 twice"):
        stage_grid.parse_pairs(row + row)


def test_reference_tile_in_the_pairs_file_fails():
    with pytest.raises(CheckError, match="lists tdc_stage3, which the check always runs"):
        stage_grid.parse_pairs("tdc_stage3 freeze_buffer_1 fast_buffer_1 isolation_inverter_1 keeper_pulldown_1\n")


def test_missing_pairs_file_fails(tmp_path):
    with pytest.raises(CheckError, match="pairs file .* is missing"):
        stage_grid.read_pairs(tmp_path / "pairs")


def test_every_tile_of_the_project_characterises_one_variant_or_a_pair():
    tiles = stage_grid.read_pairs(stage_grid.PAIRS)
    for tile in tiles:
        found = stage_grid.characterised(tile)
        assert len(found) == 1 or [line for _, line in found] == ["start", "stop"]


# WHAT EACH TILE CHARACTERISES

def test_each_tile_characterises_its_changed_leaf():
    assert stage_grid.characterised(REFERENCE) == [("freeze_buffer_1", "start"), ("fast_buffer_1", "stop")]
    assert stage_grid.characterised(SLOW_TILE) == [("freeze_buffer_2", "start")]
    assert stage_grid.characterised(FAST_TILE) == [("fast_buffer_2", "stop")]
    assert stage_grid.characterised(ISOLATION_TILE) == [("isolation_inverter_2", "stop")]
    assert stage_grid.characterised(PULLDOWN_TILE) == [("keeper_pulldown_2", "start")]
    assert stage_grid.characterised(PAIR_TILE) == [("freeze_buffer_2", "start"), ("fast_buffer_2", "stop")]


def test_tile_that_changes_two_leaves_other_than_a_pair_fails():
    tile = Tile("tdc_stage3_both", "freeze_buffer_2", "fast_buffer_1", "isolation_inverter_2", "keeper_pulldown_1")
    with pytest.raises(CheckError, match=r"tile tdc_stage3_both: changes 2 leaves .*\(freeze_buffer_2, isolation_inverter_2\)"):
        stage_grid.characterised(tile)


def test_tile_that_changes_no_leaf_fails():
    tile = Tile("tdc_stage3_copy", *stage_grid.DEFAULTS.values())
    with pytest.raises(CheckError, match=r"tile tdc_stage3_copy: changes 0 leaves .*\(none\)"):
        stage_grid.characterised(tile)


def test_line_variants_leave_out_isolation_and_pulldown():
    assert stage_grid.line_variants(TILES, "slow") == [("freeze_buffer_1", "tdc_stage3"),
                                                        ("freeze_buffer_2", "tdc_stage3_freeze_buffer_2")]
    assert stage_grid.line_variants(TILES, "fast") == [("fast_buffer_1", "tdc_stage3"),
                                                        ("fast_buffer_2", "tdc_stage3_fast_buffer_2")]


# WIRING

def test_wiring_by_hand():
    # s2: 2 + 0.5 + 0.3 = 2.8 fF, and nothing from s20
    # sm1: 0.5 + 1.2 = 1.7 fF, without the 4 fF from sm1 to itself
    # f2: 0.25 + 1.75 + 0.1 = 2.1 fF, xfast1_fm: 0.25 + 0.6 = 0.85 fF
    # fz1: 0.1 + 0.9 = 1.0 fF, hb1: 0.35 fF
    wiring = stage_grid.stage_wiring("tiny", case("tiny.spice"), "tiny.spice")
    expected = {"s2": 2.8, "sm1": 1.7, "f2": 2.1, "xfast1_fm": 0.85, "fz1": 1.0, "hb1": 0.35}
    assert wiring == pytest.approx({node: value * 1e-15 for node, value in expected.items()})


def test_missing_node_fails():
    with pytest.raises(CheckError, match="tile tiny: node hb1 is missing from no_hb1.spice"):
        stage_grid.stage_wiring("tiny", case("no_hb1.spice"), "no_hb1.spice")


def test_node_with_a_capacitor_to_itself_only_is_missing():
    text = case("tiny.spice").replace("C10 hb1 vss 0.35f", "C10 hb1 hb1 0.35f")
    with pytest.raises(CheckError, match="node hb1 is missing"):
        stage_grid.stage_wiring("tiny", text, "tiny.spice")


@pytest.mark.parametrize("name, message", [
    ("garbled.spice", r"value '1.2.f' is not a number"),
    ("no_value.spice", r"capacitor line 'C6 f2 vss' has no value"),
])
def test_garbled_capacitor_line_fails(name, message):
    with pytest.raises(CheckError, match=f"tile tiny: {name}: {message}"):
        stage_grid.stage_wiring("tiny", case(name), name)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CheckError, match=f"tile tdc_stage3: extracted netlist {tmp_path}/tdc_stage3.spice is missing"):
        stage_grid.read_netlist("tdc_stage3", tmp_path)


def test_netlist_of_another_cell_fails(tmp_path):
    (tmp_path / "tdc_stage3.spice").write_text(case("tiny.spice"))
    with pytest.raises(CheckError, match="has no .subckt tdc_stage3"):
        stage_grid.read_netlist("tdc_stage3", tmp_path)


# LSB

def test_lsb_is_slow_minus_fast():
    # Each slow delay comes from its slow-line tile and each fast delay from
    # its fast-line tile. Fast minus slow would make every entry negative.
    table = stage_grid.lsb_table(DELAYS, TILES)
    assert table == pytest.approx({
        ("freeze_buffer_1", "fast_buffer_1"): 60.0,
        ("freeze_buffer_1", "fast_buffer_2"): 94.0,
        ("freeze_buffer_2", "fast_buffer_1"): 22.0,
        ("freeze_buffer_2", "fast_buffer_2"): 56.0,
    })


def test_lsb_table_in_the_note():
    lines = stage_grid.lsb_section("tt_27C", TILES, DELAYS)
    assert "| `freeze_buffer_2` | 22.0 | 56.0 |" in lines
    assert "| start line \\ stop line | `fast_buffer_1` | `fast_buffer_2` |" in lines


# INDEPENDENCE

@pytest.mark.parametrize("tile, line", [(FAST_TILE.name, "slow"), (SLOW_TILE.name, "fast"),
                                        (PULLDOWN_TILE.name, "slow"), (PULLDOWN_TILE.name, "fast")])
@pytest.mark.parametrize("direction", [1, -1])
@pytest.mark.parametrize("offset, breached", [(0.0099, False), (0.0101, True)])
def test_independence_at_its_limit(tile, line, direction, offset, breached):
    reference = DELAYS[REFERENCE.name][line]
    found = stage_grid.breaches(stage_grid.deviations(with_delay(tile, line, reference * (1 + direction * offset)), TILES))
    if breached:
        assert [(deviation.tile, deviation.line) for deviation in found] == [(tile, line)]
        assert found[0].value == pytest.approx(direction * offset)
    else:
        assert found == []


def test_isolation_tile_is_held_on_the_slow_delay_only():
    # 121 ps against 118 ps is 2.5 % on the fast delay, which its leaf may move
    found = stage_grid.deviations(DELAYS, TILES)
    assert [(deviation.tile, deviation.line) for deviation in found if deviation.tile == ISOLATION_TILE.name] == [
        (ISOLATION_TILE.name, "slow")]
    assert stage_grid.breaches(found) == []
    found = stage_grid.deviations(with_delay(ISOLATION_TILE.name, "slow", 178.0 * 1.0101), TILES)
    assert [(deviation.tile, deviation.line) for deviation in stage_grid.breaches(found)] == [(ISOLATION_TILE.name, "slow")]


@pytest.mark.parametrize("order", [(FAST_TILE, PULLDOWN_TILE), (PULLDOWN_TILE, FAST_TILE)])
def test_largest_deviation_in_either_order(order):
    delays = with_delay(PULLDOWN_TILE.name, "slow", 178.0 * (1 - 0.008))
    delays[FAST_TILE.name]["slow"] = 178.0 * 1.005
    found = stage_grid.deviations(delays, [REFERENCE, *order])
    largest = stage_grid.largest(found, "slow")
    assert largest.tile == PULLDOWN_TILE.name
    assert largest.value == pytest.approx(-0.008)
    assert stage_grid.largest(found, "none") is None


# RESULTS

def test_chain_output_parses():
    assert stage_grid.chain_delay("tdc_stage3 slow line at tt_27C", case("chain.out")) == pytest.approx(178.1673)


def test_result_without_delay_fails():
    with pytest.raises(CheckError, match="tdc_stage3 slow line at tt_27C: no delay_ps in the ngspice output"):
        stage_grid.chain_delay("tdc_stage3 slow line at tt_27C", case("no_delay.out"))


def test_garbled_result_fails():
    with pytest.raises(CheckError, match="tdc_stage3 slow line at tt_27C: result line 'delay_ps = 1.78l673e.02' does not parse"):
        stage_grid.chain_delay("tdc_stage3 slow line at tt_27C", case("garbled.out"))


def test_failed_measure_fails():
    with pytest.raises(CheckError, match="tdc_stage3 slow line at tt_27C: measure last_edge failed"):
        stage_grid.chain_delay("tdc_stage3 slow line at tt_27C", case("failed_measure.out"))


def test_delay_that_is_not_positive_fails():
    with pytest.raises(CheckError, match="delay_ps is -3, not a delay"):
        stage_grid.chain_delay("tdc_stage3 slow line at tt_27C", "delay_ps = -3.0\n")


# DECK

@pytest.mark.parametrize("line, start, stop, node", [("slow", "{vdd}", "0", "s"), ("fast", "0", "{vdd}", "f")])
def test_deck_drives_one_line(line, start, stop, node):
    deck = stage_grid.chain_deck(stage_grid.read_template(stage_grid.DECK), typical_corner(), "/kit/models.lib.spice",
                                 "/tiles/tile.spice", "tdc_stage3_fast_buffer_2", line)
    lines = deck.splitlines()
    assert f"Vstart s0 0 pulse(0 {start} 100p 20p 20p 20n 40n)" in lines
    assert f"Vstop f0 0 pulse(0 {stop} 100p 20p 20p 20n 40n)" in lines
    assert f"stop when v({node}30) > 0.9" in lines
    assert f"meas tran first_edge when v({node}3)=0.9 rise=1" in lines
    assert f"meas tran last_edge when v({node}30)=0.9 rise=1" in lines
    assert '.include "/tiles/tile.spice"' in lines
    assert '.lib "/kit/models.lib.spice" tt' in lines
    assert sum(1 for text in lines if text.startswith("Xtile") and text.endswith(" tdc_stage3_fast_buffer_2")) == 11
    assert "set num_threads=1" in lines
    assert "@" not in deck


# CORNERS

def test_missing_corner_fails():
    with pytest.raises(CheckError, match="corner tt_28C: missing from the limits file"):
        stage_grid.chosen_corners(["tt_27C", "tt_28C"], stage_grid.LIMITS, stage_grid.MODELS)


def test_missing_corner_stops_the_check(capsys):
    assert stage_grid.main(["--corners", "ss_126C"]) == 2
    assert "stage_grid: corner ss_126C: missing from the limits file" in capsys.readouterr().err


def test_corner_named_twice_refused():
    with pytest.raises(SystemExit):
        stage_grid.main(["--corners", "tt_27C", "tt_27C"])


def test_zero_workers_refused():
    with pytest.raises(SystemExit):
        stage_grid.main(["--workers", "0"])


# NGSPICE

def test_ngspice_nonzero_exit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(CASES / "bin"))
    with pytest.raises(CheckError, match="tdc_stage3 slow line at tt_27C: ngspice exited with 3") as raised:
        stage_grid.run_all([REFERENCE], [typical_corner()], 2, stage_grid.read_template(stage_grid.DECK),
                           stage_grid.MODELS, tmp_path, stage_grid.EXTRACTED)
    assert "tdc_stage3 fast line at tt_27C: ngspice exited with 3" in str(raised.value)
    assert (tmp_path / "tt_27C" / "tdc_stage3" / "slow" / "ngspice.log").exists()


def test_missing_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CheckError, match=r"ngspice is not on PATH, so no chain ran \(tt_27C\)"):
        stage_grid.run_all([REFERENCE], [typical_corner()], 1, stage_grid.read_template(stage_grid.DECK),
                           stage_grid.MODELS, tmp_path, stage_grid.EXTRACTED)


# CHECK

def project(monkeypatch, tmp_path, delays, tiles=TILES):
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    for tile in tiles:
        (extracted / f"{tile.name}.spice").write_text(case("tiny.spice").replace(".subckt tiny ", f".subckt {tile.name} "))
    pairs = tmp_path / "pairs"
    pairs.write_text(case("pairs_good"))
    monkeypatch.setattr(stage_grid, "EXTRACTED", extracted)
    monkeypatch.setattr(stage_grid, "PAIRS", pairs)
    monkeypatch.setattr(stage_grid, "NOTE", tmp_path / "stage_grid.md")
    monkeypatch.setattr(stage_grid, "run_all", lambda tiles, corners, *rest: {corner["name"]: delays for corner in corners})
    return tmp_path / "stage_grid.md"


def test_passing_check_writes_the_note(monkeypatch, tmp_path, capsys):
    note = project(monkeypatch, tmp_path, DELAYS)
    assert stage_grid.main(["--corners", "tt_27C", "ss_125C", "--workers", "6"]) == 0
    assert capsys.readouterr().err == ""
    text = note.read_text()
    assert "`python3 checks/stage_grid.py --corners tt_27C ss_125C --workers 6` wrote it." in text
    assert "## Delays at ss_125C" in text
    assert ("| `tdc_stage3` | `freeze_buffer_1`, `fast_buffer_1` | both | 178.0 | 118.0 "
            "| 2.80 | 1.70 | 2.10 | 0.85 | 1.00 | 0.35 |") in text
    assert "| `tdc_stage3_isolation_inverter_2` | `isolation_inverter_2` | stop | 177.9 | 121.0 |" in text
    assert "| `freeze_buffer_1` | 60.0 | 94.0 |" in text
    assert "| tt_27C | fast, tiles with `fast_buffer_1` and `isolation_inverter_1` | 2 | +0.08% | `tdc_stage3_freeze_buffer_2` |" in text
    assert "Every held delay is within 1%" in text


def test_breach_fails_the_check_and_is_in_the_note(monkeypatch, tmp_path, capsys):
    note = project(monkeypatch, tmp_path, with_delay(PULLDOWN_TILE.name, "fast", 118.0 * 0.985))
    assert stage_grid.main([]) == 1
    error = capsys.readouterr().err
    assert "tdc_stage3_keeper_pulldown_2 moves the fast delay by -1.50% at tt_27C" in error
    text = note.read_text()
    assert "The check fails." in text
    assert "`tdc_stage3_keeper_pulldown_2` fast delay -1.50% at tt_27C" in text


def test_tile_without_netlist_stops_the_check(monkeypatch, tmp_path, capsys):
    project(monkeypatch, tmp_path, DELAYS)
    (tmp_path / "extracted" / f"{FAST_TILE.name}.spice").unlink()
    assert stage_grid.main([]) == 2
    assert f"stage_grid: tile {FAST_TILE.name}: extracted netlist" in capsys.readouterr().err
    assert not (tmp_path / "stage_grid.md").exists()


# REAL CHAIN

def test_typical_chain_against_the_conversion_deck(tmp_path):
    # A second simulation of the same stage: the budget check's conversion deck
    # times stage 1 alone, on the first rising edges, where the chain averages
    # stages 3 to 30. They agree within 2 % on the redrawn tile, so 4 % still
    # catches a factor of 2, a swapped line or a falling edge.
    netlist = stage_grid.netlist_path(stage_grid.REFERENCE, stage_grid.EXTRACTED)
    if not netlist.exists():
        pytest.fail(f"{netlist} is not built: run make layout and signoff extract signoff/tdc.toml tdc_stage3")
    corner = typical_corner()
    chain = stage_grid.run_all([REFERENCE], [corner], 2, stage_grid.read_template(stage_grid.DECK),
                               stage_grid.MODELS, tmp_path / "chain", stage_grid.EXTRACTED)["tt_27C"]["tdc_stage3"]

    deck = stage_budget.tile_deck(stage_budget.TRANSIENT_DECK, corner, netlist)
    output = ngspice_runs.run_deck("conversion tt_27C", tmp_path / "conversion", stage_budget.TRANSIENT_DECK.name,
                                   deck, ngspice_runs.find_ngspice())
    single = ngspice_runs.parse_results("conversion tt_27C", output, ("slow_delay_ps", "fast_delay_ps"))

    assert chain["slow"] == pytest.approx(single["slow_delay_ps"], rel=0.04)
    assert chain["fast"] == pytest.approx(single["fast_delay_ps"], rel=0.04)
    assert chain["slow"] > chain["fast"]
