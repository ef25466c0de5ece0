import csv
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "mismatch"

# The checks import their shared module as a neighbour, as they do when run from checks/.
sys.path.insert(0, str(ROOT / "checks"))

import mismatch_check

TILE = "tdc_hand"
STAGES = range(1, 32)

# THE HAND CASE
# cases/mismatch/hand holds three seeds of a 33-node chain. For seed i:
#   slow stage k = 180 + 3 (k mod 3) + c_k u_i ps, with c_k = 1 on odd k and 2 on even k,
#   fast stage k = 120 + w_i ps,
# with u = -2, 0, 2 and w = 1, 1, -2 for seeds 1, 2, 3. Node 1 of each seed is
# offset by 0, 5, -3 ps, which no stage delay sees, and stage 32, to the
# unloaded node 33, takes 150 + 40 i (slow) and 80 + 30 i (fast), which must
# not count. cases/mismatch/calm_slow swaps the two noises: slow takes w, fast
# takes c_k u. cases/mismatch/quiet scales both noises by 1/1000, so its
# sigmas are a few thousandths of a ps.
U = (-2, 0, 2)
W = (1, 1, -2)

# Stages 1 to 31: k mod 3 is 1 on 11 stages, 2 on 10 and 0 on 10; 16 are odd and 15 even.
SLOW_MEAN = 180 + 3 * (11 * 1 + 10 * 2 + 10 * 0) / 31  # 183
FAST_MEAN = 120 + (1 + 1 - 2) / 3  # 120
# Sample variance over the seeds of c u: c^2 ((-2)^2 + 0^2 + 2^2) / 2 = 4 c^2,
# so the mean over stages is (16 * 4 + 15 * 16) / 31 = 304 / 31.
NOISY_SIGMA = math.sqrt((16 * 4 + 15 * 16) / 31)  # 3.1315
# w has mean 0 and sample variance (1 + 1 + 4) / 2 = 3 on every stage.
CALM_SIGMA = math.sqrt(3)  # 1.7321
# The lsb of stage k is c u - w: (-3, -1, 4) on odd stages, variance (9 + 1 + 16) / 2 = 13;
# (-5, -1, 6) on even stages, variance (25 + 1 + 36) / 2 = 31.
LSB_SIGMA = math.sqrt((16 * 13 + 15 * 31) / 31)  # 4.6594, where the quadrature gives 3.5786
QUADRATURE = math.sqrt(NOISY_SIGMA ** 2 + CALM_SIGMA ** 2)
QUIET = 1e-3


def stage_folder(tmp_path, base="hand", arrivals=None, table=None, tile=TILE):
    folder = tmp_path / "stage"
    (folder / "arrivals").mkdir(parents=True)
    shutil.copy(CASES / base / "mismatch.csv", folder / "mismatch.csv")
    shutil.copy(CASES / base / "arrivals" / f"{tile}.csv", folder / "arrivals" / f"{tile}.csv")
    if arrivals:
        shutil.copy(CASES / "arrivals" / f"{arrivals}.csv", folder / "arrivals" / f"{tile}.csv")
    if table:
        shutil.copy(CASES / "table" / f"{table}.csv", folder / "mismatch.csv")
    return folder


def run(folder, capsys, tile=TILE):
    code = mismatch_check.main(["--stage-folder", str(folder), "--tile", tile])
    out, err = capsys.readouterr()
    return code, out, err


def table_text(folder):
    return (folder / "mismatch.csv").read_text()


def replace_field(folder, line, column, value, tile=TILE):
    # Rewrites one field of the tile's row for line in the folder's mismatch.csv.
    lines = table_text(folder).splitlines()
    header = lines[1].split(",")
    for index, text in enumerate(lines):
        fields = text.split(",")
        if fields[:2] == [tile, line]:
            fields[header.index(column)] = value
            lines[index] = ",".join(fields)
    (folder / "mismatch.csv").write_text("\n".join(lines) + "\n")


def field(folder, line, column, tile=TILE):
    lines = table_text(folder).splitlines()
    header = lines[1].split(",")
    for text in lines[2:]:
        fields = text.split(",")
        if fields[:2] == [tile, line]:
            return fields[header.index(column)]
    raise AssertionError(f"no {line} row")


# THE HAND CASE

@pytest.mark.parametrize("base, scale", (("hand", 1), ("quiet", QUIET)))
def test_hand_case_file_holds_the_stages_described(base, scale):
    with open(CASES / base / "arrivals" / f"{TILE}.csv") as handle:
        rows = list(csv.reader(handle))[2:]
    arrivals = {(int(row[0]), row[1]): [float(value) for value in row[2:]] for row in rows}
    for seed in (1, 2, 3):
        u, w = U[seed - 1], W[seed - 1]
        for k in STAGES:
            c = 1 if k % 2 else 2
            slow = arrivals[(seed, "slow")][k] - arrivals[(seed, "slow")][k - 1]
            fast = arrivals[(seed, "fast")][k] - arrivals[(seed, "fast")][k - 1]
            assert slow == pytest.approx(180 + 3 * (k % 3) + scale * c * u, abs=1e-9)
            assert fast == pytest.approx(120 + scale * w, abs=1e-9)


def test_hand_case_recomputes_to_the_hand_values():
    arrivals = mismatch_check.read_arrivals(CASES / "hand" / "arrivals" / f"{TILE}.csv")
    assert arrivals.nodes == 33 and arrivals.seeds == (1, 2, 3)
    spreads = mismatch_check.recompute(TILE, arrivals)
    assert spreads["slow"].mean == pytest.approx(SLOW_MEAN, abs=1e-9)
    assert spreads["fast"].mean == pytest.approx(FAST_MEAN, abs=1e-9)
    assert spreads["lsb"].mean == pytest.approx(SLOW_MEAN - FAST_MEAN, abs=1e-9)
    assert spreads["slow"].sigma == pytest.approx(NOISY_SIGMA, rel=1e-12)
    assert spreads["fast"].sigma == pytest.approx(CALM_SIGMA, rel=1e-12)
    assert spreads["lsb"].sigma == pytest.approx(LSB_SIGMA, rel=1e-12)
    assert mismatch_check.quadrature(spreads) == pytest.approx(QUADRATURE, rel=1e-12)
    assert all(spread.samples == 3 and spread.stages == 31 for spread in spreads.values())


def test_hand_case_passes_and_prints_direct_against_quadrature(tmp_path, capsys):
    code, out, err = run(stage_folder(tmp_path), capsys)
    assert (code, err) == (0, "")
    assert f"lsb sigma direct {LSB_SIGMA:.4f} ps, slow and fast in quadrature {QUADRATURE:.4f} ps" in out
    assert f"direct / quadrature {LSB_SIGMA / QUADRATURE:.4f}" in out


def test_calm_slow_case_passes(tmp_path, capsys):
    code, out, err = run(stage_folder(tmp_path, "calm_slow"), capsys)
    assert (code, err) == (0, "")
    assert f"slow mean  183.000 ps (table 183.00), sigma  {CALM_SIGMA:.4f} ps" in out


def test_quiet_case_passes_with_sigmas_of_a_few_thousandths(tmp_path, capsys):
    code, out, err = run(stage_folder(tmp_path, "quiet"), capsys)
    assert (code, err) == (0, "")
    assert f"slow and fast in quadrature {QUIET * QUADRATURE:.4f} ps (table 0.004)" in out


def test_rows_in_any_order_pass(tmp_path, capsys):
    code, _, err = run(stage_folder(tmp_path, arrivals="shuffled", table="rows_reordered"), capsys)
    assert (code, err) == (0, "")


def test_tool_sample_agrees(tmp_path, capsys):
    # cases/mismatch/tool_sample is the characterise command's own output for two seeds.
    code, out, err = run(CASES / "tool_sample", capsys, tile="tdc_stage3")
    assert (code, err) == (0, "")
    assert "direct / quadrature 0.9678" in out


def test_script_runs_from_the_command_line():
    done = subprocess.run([sys.executable, str(ROOT / "checks" / "mismatch_check.py"),
                           "--stage-folder", str(CASES / "hand"), "--tile", TILE], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "tile tdc_hand: 3 seeds, 33 nodes, stages 1 to 31" in done.stdout


# TOLERANCE

@pytest.mark.parametrize("line, column, hand", [
    ("slow", "sigma_ps", NOISY_SIGMA),
    ("fast", "sigma_ps", CALM_SIGMA),
    ("lsb", "sigma_ps", LSB_SIGMA),
    ("lsb", "quadrature_ps", QUADRATURE),
    ("slow", "mean_ps", SLOW_MEAN),
    ("lsb", "mean_ps", SLOW_MEAN - FAST_MEAN),
])
@pytest.mark.parametrize("side", (1, -1))
def test_tool_value_just_inside_two_percent_passes_and_just_past_fails(tmp_path, capsys, line, column, hand, side):
    decimals = 2 if column == "mean_ps" else 3
    for share, passes in ((0.019, True), (0.021, False)):
        # The recomputed value is the tool's value times 1 + share (or 1 - share).
        tool = round(hand / (1 + side * share), decimals)
        assert (abs(hand - tool) / tool < 0.0195) == passes
        folder = stage_folder(tmp_path / f"{share}")
        replace_field(folder, line, column, f"{tool:.{decimals}f}")
        code, _, err = run(folder, capsys)
        if passes:
            assert (code, err) == (0, "")
        else:
            assert code == 1
            assert f"tile {TILE}, {line} line: {column} is {tool:g} in the mismatch table and {hand:.4f} recomputed" in err


@pytest.mark.parametrize("line", ("slow", "fast", "lsb"))
@pytest.mark.parametrize("factor", (2.0, 0.5))
def test_sigma_off_by_a_factor_of_two_fails(tmp_path, capsys, line, factor):
    folder = stage_folder(tmp_path)
    tool = round(float(field(folder, line, "sigma_ps")) * factor, 3)
    replace_field(folder, line, "sigma_ps", f"{tool:.3f}")
    code, _, err = run(folder, capsys)
    assert code == 1
    assert f"tile {TILE}, {line} line: sigma_ps is {tool:g} in the mismatch table" in err
    assert err.count("mismatch_check:") == 1


# The hand case has the noisier slow line, calm_slow the noisier fast line.
@pytest.mark.parametrize("base", ("hand", "calm_slow"))
@pytest.mark.parametrize("columns", (("sigma_ps",), ("mean_ps", "sigma_ps")))
def test_slow_and_fast_swapped_fail(tmp_path, capsys, base, columns):
    folder = stage_folder(tmp_path, base)
    for column in columns:
        slow, fast = field(folder, "slow", column), field(folder, "fast", column)
        assert slow != fast
        replace_field(folder, "slow", column, fast)
        replace_field(folder, "fast", column, slow)
    code, _, err = run(folder, capsys)
    assert code == 1
    for column in columns:
        assert f"tile {TILE}, slow line: {column} is {float(field(folder, 'slow', column)):g}" in err
        assert f"tile {TILE}, fast line: {column} is {float(field(folder, 'fast', column)):g}" in err
    assert "lsb line" not in err


# ARRIVALS FILE

@pytest.mark.parametrize("case, message", [
    ("garbled", r"line 5: arrival_11_ps '1993.x00' is not a number"),
    ("short_row", r"line 6 has 34 fields where the header has 35"),
    ("one_line", r"seed 2 has a slow line and no fast line"),
    ("seed_twice", r"seed 2 lists the fast line twice"),
    ("one_seed", r"holds 1 seed, and a sigma needs at least 2"),
    ("nan", r"line 7: arrival_8_ps is nan, not a finite number"),
    ("inf", r"line 4: arrival_29_ps is inf, not a finite number"),
    ("bad_line", r"line 8: line 'stop' is neither slow nor fast"),
    ("no_comment", r"line 1 is not '# written by \.\.\.'"),
    ("blank_line", r"line 6 is blank"),
    ("few_nodes", r"header lists 31 nodes, and stages 1 to 31 need nodes 1 to 32"),
    ("misnumbered", r"header does not list the nodes 1 to 33 in order"),
    ("negative_stage", r"tile tdc_hand, seed 3, slow line: stage 11 takes -1\.500 ps, not a delay"),
    ("other_command", r"was written by 'bin/apart-time-sizer characterise --seeds 3' and the mismatch table .* "
                      r"by 'hand for tests/test_mismatch_check.py', so they are of different runs"),
])
def test_bad_arrivals_file_fails(tmp_path, capsys, case, message):
    code, out, err = run(stage_folder(tmp_path, arrivals=case), capsys)
    assert code == 2 and out == ""
    assert err.startswith("mismatch_check: ")
    assert re.search(message, err), err


def test_missing_arrivals_file_fails(tmp_path, capsys):
    folder = stage_folder(tmp_path)
    code, out, err = run(folder, capsys, tile="tdc_other")
    assert code == 2 and out == ""
    assert f"mismatch_check: arrivals file {folder / 'arrivals' / 'tdc_other.csv'} is missing" in err


def test_stray_quote_in_arrivals_file_fails(tmp_path, capsys):
    folder = stage_folder(tmp_path)
    path = folder / "arrivals" / f"{TILE}.csv"
    path.write_text(path.read_text().replace("\n2,slow,", '\n2,"slow"x,'))
    code, _, err = run(folder, capsys)
    assert code == 2 and "does not parse as CSV" in err


def test_empty_arrivals_file_fails(tmp_path, capsys):
    folder = stage_folder(tmp_path)
    (folder / "arrivals" / f"{TILE}.csv").write_text("")
    code, _, err = run(folder, capsys)
    assert code == 2 and "is empty" in err


# MISMATCH TABLE

@pytest.mark.parametrize("case, message", [
    ("garbled", r"line 3: sigma_ps '3\.13z' is not a number"),
    ("short_row", r"line 4 has 7 fields where the header has 8"),
    ("no_lsb", r"tile tdc_hand has no lsb row in the mismatch table"),
    ("no_tile", r"tile tdc_hand is not in the mismatch table"),
    ("stages_30", r"tile tdc_hand, slow line: the mismatch table .* gives 30 stages, the arrivals give 31"),
    ("samples_4", r"tile tdc_hand, slow line: the mismatch table .* gives 4 samples, the arrivals file .* holds 3 seeds"),
    ("nan_sigma", r"line 4: sigma_ps is nan, not a finite number"),
    ("no_quadrature", r"line 5: the lsb row of tile tdc_hand has no quadrature_ps"),
    ("row_twice", r"lists tile tdc_hand's fast row twice"),
    ("lsb_variant", r"the lsb row's variant is fast_buffer_1\+freeze_buffer_1, not freeze_buffer_1\+fast_buffer_1"),
    ("wrong_header", r"header is tile,line,variant,samples,stages,mean_ps,stdev_ps,quadrature_ps, not"),
    ("zero_sigma", r"line 3: the slow row of tile tdc_hand has sigma_ps 0\.000, and a sigma must be above 0"),
    ("zero_quadrature", r"line 5: the lsb row of tile tdc_hand has quadrature_ps 0\.000, and a sigma must be above 0"),
    ("negative_quadrature", r"line 5: the lsb row of tile tdc_hand has quadrature_ps -0\.001, and a sigma must be above 0"),
])
def test_bad_mismatch_table_fails(tmp_path, capsys, case, message):
    code, out, err = run(stage_folder(tmp_path, table=case), capsys)
    assert code == 2 and out == ""
    assert re.search(message, err), err


@pytest.mark.parametrize("line, column", [
    ("slow", "sigma_ps"),
    ("fast", "sigma_ps"),
    ("lsb", "sigma_ps"),
    ("lsb", "quadrature_ps"),
])
def test_zero_sigma_fails_and_the_least_printed_sigma_is_compared(tmp_path, capsys, line, column):
    zero = stage_folder(tmp_path / "zero", "quiet")
    replace_field(zero, line, column, "0.000")
    code, out, err = run(zero, capsys)
    assert code == 2 and out == ""
    assert f"the {line} row of tile {TILE} has {column} 0.000, and a sigma must be above 0" in err

    least = stage_folder(tmp_path / "least", "quiet")
    replace_field(least, line, column, "0.001")
    code, _, err = run(least, capsys)
    assert code == 1
    assert f"tile {TILE}, {line} line: {column} is 0.001 in the mismatch table" in err


def test_missing_mismatch_table_fails(tmp_path, capsys):
    folder = stage_folder(tmp_path)
    (folder / "mismatch.csv").unlink()
    code, _, err = run(folder, capsys)
    assert code == 2
    assert f"mismatch_check: mismatch table {folder / 'mismatch.csv'} is missing" in err


def test_missing_stage_folder_fails(tmp_path, capsys):
    code, _, err = run(tmp_path / "nowhere", capsys)
    assert code == 2 and "mismatch.csv is missing" in err


def test_tile_named_twice_is_a_usage_error(tmp_path):
    with pytest.raises(SystemExit):
        mismatch_check.main(["--stage-folder", str(tmp_path), "--tile", TILE, TILE])


# A table merged by partial runs names their commands joined by "; ". The
# arrivals of any one of them belong to it, and a command that only contains
# one of them does not.
@pytest.mark.parametrize("commands, code", [
    ("bin/apart-time-sizer characterise --tiles other; hand for tests/test_mismatch_check.py", 0),
    ("bin/apart-time-sizer characterise --tiles other; hand for tests/test_mismatch_check.py --seeds 9", 2),
])
def test_merged_table_takes_the_arrivals_of_its_own_runs(tmp_path, capsys, commands, code):
    folder = stage_folder(tmp_path)
    lines = table_text(folder).splitlines()
    lines[0] = f"# written by {commands}"
    (folder / "mismatch.csv").write_text("\n".join(lines) + "\n")
    assert run(folder, capsys)[0] == code
