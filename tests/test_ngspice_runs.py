import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# The checks import their shared module as a neighbour, as they do when run from checks/.
sys.path.insert(0, str(ROOT / "checks"))

import ngspice_runs

CheckError = ngspice_runs.CheckError

TYPICAL = {"name": "tt_27C", "process": "tt", "vdd": 1.8, "temp": 27}


def case_text(folder, name):
    return (CASES / folder / name).read_text()


def limits(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    return path


def stand_in(folder, script):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(0o755)
    return path


# CORNERS

def test_limits_file_loads():
    corners = ngspice_runs.load_corners(CASES / "stage_budget" / "no_slow_corner.toml")
    assert [corner["name"] for corner in corners] == ["tt_27C", "ss_n40C"]
    assert corners[1]["temp"] == -40


def test_limits_without_corners_fail():
    with pytest.raises(CheckError, match=r"no \[\[corner\]\] tables"):
        ngspice_runs.load_corners(CASES / "reset_fight" / "no_corners.toml")


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(CheckError, match="limits file .* is missing"):
        ngspice_runs.load_corners(tmp_path / "absent.toml")


def test_limits_file_that_does_not_parse_fails(tmp_path):
    with pytest.raises(CheckError, match="does not parse"):
        ngspice_runs.load_corners(limits(tmp_path, "[[corner]\nname = \n"))


def test_corner_without_process_fails():
    with pytest.raises(CheckError, match="corner tt_27C: 'process' is missing"):
        ngspice_runs.load_corners(CASES / "reset_fight" / "no_process.toml")


@pytest.mark.parametrize("field, value", [("name", "5"), ("process", "1"), ("vdd", '"1.8"'), ("temp", "true")])
def test_corner_field_of_the_wrong_type_fails(tmp_path, field, value):
    fields = {"name": '"tt_27C"', "process": '"tt"', "vdd": "1.8", "temp": "27", field: value}
    text = "[[corner]]\n" + "".join(f"{key} = {entry}\n" for key, entry in fields.items())
    with pytest.raises(CheckError, match=f"'{field}' is missing or of the wrong type"):
        ngspice_runs.load_corners(limits(tmp_path, text))


def test_unused_corner_is_checked_too(tmp_path):
    text = '[[corner]]\nname = "tt_27C"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n\n[[corner]]\nname = "ss_125C"\nvdd = 1.8\ntemp = 125\n'
    with pytest.raises(CheckError, match="corner ss_125C: 'process' is missing"):
        ngspice_runs.load_corners(limits(tmp_path, text))


def test_corner_listed_twice_fails(tmp_path):
    entry = '[[corner]]\nname = "tt_27C"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n'
    with pytest.raises(CheckError, match="corner tt_27C: listed twice"):
        ngspice_runs.load_corners(limits(tmp_path, entry + entry))


def test_corner_that_is_not_a_table_fails(tmp_path):
    with pytest.raises(CheckError, match="number 1 .* is not a table"):
        ngspice_runs.load_corners(limits(tmp_path, "corner = [1, 2]\n"))


def test_process_outside_the_model_library_fails(tmp_path):
    library = tmp_path / "models.lib.spice"
    library.write_text(".lib tt\n.include tt.spice\n.endl tt\n\n.lib ss\n.include ss.spice\n.endl ss\n")
    sections = ngspice_runs.model_sections(library)
    assert sections == {"tt", "ss"}

    corners = ngspice_runs.load_corners(CASES / "reset_fight" / "nokit.toml")
    with pytest.raises(CheckError, match="corner nokit_27C: process 'nokit' is not a section"):
        ngspice_runs.check_processes(corners, sections)
    ngspice_runs.check_processes([TYPICAL], sections)


def test_missing_model_library_fails(tmp_path):
    with pytest.raises(CheckError, match="model library .* is missing"):
        ngspice_runs.model_sections(tmp_path / "absent.lib.spice")


# DECKS

def test_corner_header():
    header = ngspice_runs.corner_header(TYPICAL, "/kit/models.lib.spice")
    assert header.splitlines() == ['.lib "/kit/models.lib.spice" tt', ".temp 27", ".param vdd=1.8"]


def test_deck_takes_every_fill():
    deck = ngspice_runs.render_deck("title\n@HEADER@\n.include \"@CELLS@/a.spice\"\n.include \"@CELLS@/b.spice\"\n",
                                    {"@HEADER@": ".temp 27", "@CELLS@": "/cells"})
    assert deck == "title\n.temp 27\n.include \"/cells/a.spice\"\n.include \"/cells/b.spice\"\n"


def test_deck_without_a_placeholder_fails():
    with pytest.raises(CheckError, match="deck template has no @NETLIST@"):
        ngspice_runs.render_deck("title\n@HEADER@\n.end\n", {"@HEADER@": "* header", "@NETLIST@": "tile.spice"})


def test_missing_template_fails(tmp_path):
    with pytest.raises(CheckError, match="deck template .* is missing"):
        ngspice_runs.read_template(tmp_path / "absent.sp")


# RESULTS

def test_results_and_rusage_lines_parse():
    text = case_text("stage_budget", "transient.out")
    values = ngspice_runs.parse_results("run transient 1", text, ("slow_delay_ps", "simulated_ns", "tran_cpu_s", "parsing_s"))
    assert values == pytest.approx({"slow_delay_ps": 235.6549, "simulated_ns": 1.4, "tran_cpu_s": 0.0735277, "parsing_s": 0.0228041})


def test_garbled_line_fails():
    with pytest.raises(CheckError, match=r"corner tt_27C: result line 'margin_v = 6.8660O1e-01' does not parse"):
        ngspice_runs.parse_results("corner tt_27C", case_text("reset_fight", "garbled.out"), ("sm_v", "trip_v", "margin_v"))


def test_missing_values_are_all_named():
    with pytest.raises(CheckError, match="corner tt_27C: no margin_v, spare_v in the ngspice output"):
        ngspice_runs.parse_results("corner tt_27C", case_text("reset_fight", "no_margin.out"), ("sm_v", "margin_v", "spare_v"))


def test_failed_measure_fails():
    with pytest.raises(CheckError, match="run transient 1: measure slow_delay failed"):
        ngspice_runs.parse_results("run transient 1", case_text("stage_budget", "transient_failed_measure.out"), ("slow_delay_ps",))


def test_error_line_fails():
    with pytest.raises(CheckError, match="corner tt_27C: ngspice reported 'Error: no such vector v"):
        ngspice_runs.parse_results("corner tt_27C", "sm_v = 1.5\nError: no such vector v(sm)\n", ("sm_v",))


@pytest.mark.parametrize("field", ["nan", "inf", "-inf"])
def test_value_that_is_not_finite_fails(field):
    with pytest.raises(CheckError, match=f"corner tt_27C: sm_v is {field}"):
        ngspice_runs.parse_results("corner tt_27C", f"sm_v = {field}\n", ("sm_v",))


def test_value_printed_twice_fails():
    with pytest.raises(CheckError, match="corner tt_27C: sm_v printed twice with different values"):
        ngspice_runs.parse_results("corner tt_27C", "sm_v = 1.5\nsm_v = 1.6\n", ("sm_v",))


def test_unwanted_lines_are_passed_over():
    values = ngspice_runs.parse_results("corner tt_27C", "vdd = 1.8 V\nsm_v = 1.5\nnote = text\n", ("sm_v",))
    assert values == {"sm_v": 1.5}


# RUNS

def test_run_has_its_folder_one_thread_and_a_log(tmp_path):
    ngspice = stand_in(tmp_path / "bin", 'echo "threads = $OMP_NUM_THREADS"\necho "folder = $(pwd)"\necho "deck = $2"\n'
                                         'echo "late line" >&2\n')
    output = ngspice_runs.run_deck("run one", tmp_path / "run", "bench.sp", "title\n.end\n", ngspice, "first.log")
    assert "threads = 1" in output
    assert f"folder = {tmp_path / 'run'}" in output
    assert "deck = bench.sp" in output
    assert output.endswith("late line\n")
    assert (tmp_path / "run" / "bench.sp").read_text() == "title\n.end\n"
    assert (tmp_path / "run" / "first.log").read_text() == output


def test_nonzero_exit_fails(tmp_path):
    ngspice = stand_in(tmp_path / "bin", 'echo "Error: the deck has no .end" >&2\nexit 3\n')
    with pytest.raises(CheckError, match=r"run one: ngspice exited with 3 \(Error: the deck has no .end\)"):
        ngspice_runs.run_deck("run one", tmp_path / "run", "bench.sp", "title\n", ngspice)
    assert "Error: the deck has no .end" in (tmp_path / "run" / "ngspice.log").read_text()


def test_ngspice_that_does_not_start_fails(tmp_path):
    ngspice = tmp_path / "ngspice"
    ngspice.write_text("not a program\n")
    with pytest.raises(CheckError, match="run one: ngspice did not start"):
        ngspice_runs.run_deck("run one", tmp_path / "run", "bench.sp", "title\n", str(ngspice))


def test_missing_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CheckError, match="ngspice is not on PATH, so no run started"):
        ngspice_runs.find_ngspice()
    with pytest.raises(CheckError, match=r"ngspice is not on PATH, so no corner ran \(tt_27C\)"):
        ngspice_runs.find_ngspice("no corner ran (tt_27C)")


def test_ngspice_on_a_relative_path_is_made_absolute(monkeypatch, tmp_path):
    stand_in(tmp_path / "bin", "exit 0\n")
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("PATH", "bin")
    found = ngspice_runs.find_ngspice()
    assert os.path.isabs(found)
    assert Path(found) == tmp_path / "bin" / "ngspice"


# JOBS

def test_jobs_return_their_values_in_order():
    assert ngspice_runs.run_jobs([3, 1, 2], lambda job: job * 10, 2) == [30, 10, 20]


def test_every_failing_job_is_named():
    def attempt(job):
        if job in ("ss_125C", "ff_n40C"):
            raise CheckError(f"corner {job}: measure slow_delay failed")
        return job

    with pytest.raises(CheckError) as raised:
        ngspice_runs.run_jobs(["tt_27C", "ss_125C", "ff_n40C"], attempt, 2)
    assert "corner ss_125C" in str(raised.value)
    assert "corner ff_n40C" in str(raised.value)


def test_an_error_that_is_not_a_check_error_is_not_swallowed():
    def attempt(job):
        raise ValueError("not a check failure")

    with pytest.raises(ValueError):
        ngspice_runs.run_jobs(["tt_27C"], attempt, 1)
