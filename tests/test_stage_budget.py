import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "stage_budget"

# The checks import their shared module as a neighbour, as they do when run from checks/.
sys.path.insert(0, str(ROOT / "checks"))

import stage_budget

CheckError = stage_budget.CheckError
Bench = stage_budget.Bench


def case(name):
    return (CASES / name).read_text()


def typical_corner():
    return stage_budget.corner_named(stage_budget.load_corners(stage_budget.LIMITS), "tt_27C")


# PARSING

def test_transient_output_parses():
    values = stage_budget.transient_results("run transient 1", case("line.out"))
    assert values["fast_delay_ps"] == pytest.approx(147.3341)
    assert values["code"] == 7
    assert values["stop_settle_ps"] == pytest.approx(940.67)
    assert values["tran_cpu_s"] == pytest.approx(1.97231)
    assert values["load_s"] == pytest.approx(3.16976)
    assert values["expansion_s"] == pytest.approx(3.67688)


def test_garbled_line_fails():
    with pytest.raises(CheckError, match=r"run transient 2: result line 'fast_delay_ps = 1.47334S\+02' does not parse"):
        stage_budget.parse_results("run transient 2", case("line_garbled.out"), stage_budget.TRANSIENT_NAMES)


def test_missing_cpu_time_fails():
    with pytest.raises(CheckError, match="run transient 3: no tran_cpu_s in the ngspice output"):
        stage_budget.parse_results("run transient 3", case("line_no_cpu.out"), stage_budget.TRANSIENT_NAMES)


def test_missing_capacitance_fails():
    with pytest.raises(CheckError, match="run capacitance: no cap_fz1_stop_ff in the ngspice output"):
        stage_budget.parse_results("run capacitance", case("capacitance_missing.out"), stage_budget.CAPACITANCE_NAMES)


def test_failed_measure_fails():
    with pytest.raises(CheckError, match="run transient 1: measure slow_delay failed"):
        stage_budget.parse_results("run transient 1", case("line_failed_measure.out"), stage_budget.TRANSIENT_NAMES)


# TRANSIENT CHECKS

def line_values(**changes):
    return {**stage_budget.parse_results("run transient 1", case("line.out"), stage_budget.TRANSIENT_NAMES), **changes}


def test_stop_that_misses_the_end_fails():
    # the same deck cut short at 4 ns, before the stop reaches f33
    with pytest.raises(CheckError, match="run transient 1: the stop edge did not reach f33 inside the run"):
        stage_budget.transient_results("run transient 1", case("line_stop_missed.out"))


def test_stop_that_rises_at_the_end_fails():
    with pytest.raises(CheckError, match="did not clear f33 inside the run"):
        stage_budget.check_transient("run transient 1", line_values(stop_settle_ps=0.0))


def test_first_tile_frozen_fails():
    with pytest.raises(CheckError, match="the stop reached stage 2 before the start left s3"):
        stage_budget.check_transient("run transient 1", line_values(freeze_clearance_ps=-5.0))


@pytest.mark.parametrize("code, line", [(0.0, "empty"), (33.0, "full")])
def test_code_at_either_end_fails(code, line):
    with pytest.raises(CheckError, match=f"code {code:.0f} of 33 leaves the line {line}, so the run was not a conversion"):
        stage_budget.check_transient("run transient 1", line_values(code=code))


@pytest.mark.parametrize("code", [1.0, 32.0])
def test_code_inside_the_line_passes(code):
    stage_budget.check_transient("run transient 1", line_values(code=code))


# CORNERS

def test_missing_slow_corner_fails():
    corners = stage_budget.load_corners(CASES / "no_slow_corner.toml")
    assert stage_budget.corner_named(corners, "tt_27C")["process"] == "tt"
    with pytest.raises(CheckError, match="corner ss_125C: missing from the limits file"):
        stage_budget.corner_named(corners, "ss_125C")


# WIRING

def test_wiring_sum_on_tiny_netlist():
    # b: 0.15 fF to a, 2.5 fF to vss and 0.4 fF to vdd, and nothing from b2
    # a: 0.15 fF to b and 0.7 fF to vss
    netlist = case("tiny.spice")
    assert stage_budget.wiring_capacitance(netlist, "b") == pytest.approx(3.05e-15)
    assert stage_budget.wiring_capacitance(netlist, "a") == pytest.approx(0.85e-15)
    assert stage_budget.wiring_capacitance(netlist, "b2") == pytest.approx(9.3e-15)
    assert stage_budget.wiring_capacitance(netlist, "nowhere") == 0


# HAND CALCULATION

def round_card(kind, width, length):
    # 10 fF/um2 of oxide, 0.1 fF/um overlap a side, 1 fF/um2 of junction,
    # 0.1 fF/um on the isolation edge and 0.2 fF/um on the gate edge
    return {"bin": f"{kind}.test", "epsrox": 1.0, "toxe": stage_budget.EPSILON_0 / 1e-2, "cgso": 1e-10, "cgdo": 1e-10,
            "cf": 0.0, "cjs": 1e-3, "cjsws": 1e-10, "cjswgs": 2e-10, "permod": 1}


def test_hand_capacitance_of_gates():
    # gate 10 x (0.5 x 0.15 + 1 x 0.15) = 2.25 fF, overlap 0.2 x 1.5 = 0.3 fF,
    # wiring 0.85 fF
    terms = stage_budget.hand_capacitance(case("tiny.spice"), "a", round_card)
    assert terms["gate"] == pytest.approx(2.25e-15)
    assert terms["overlap"] == pytest.approx(0.3e-15)
    assert terms["junction"] == 0
    assert terms["total"] == pytest.approx(3.40e-15)


def test_hand_capacitance_of_drains():
    # n: 1 x 0.1 + 0.1 x (1.4 - 0.5) + 0.2 x 0.5 = 0.29 fF, overlap 0.05 fF
    # p: 1 x 0.2 + 0.1 x (2.0 - 1.0) + 0.2 x 1.0 = 0.50 fF, overlap 0.10 fF
    terms = stage_budget.hand_capacitance(case("tiny.spice"), "b", round_card)
    assert terms["gate"] == 0
    assert terms["junction"] == pytest.approx(0.79e-15)
    assert terms["overlap"] == pytest.approx(0.15e-15)
    assert terms["total"] == pytest.approx(3.99e-15)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_cross_check_fails_at_factor_two(factor):
    with pytest.raises(CheckError, match="differ by"):
        stage_budget.cross_check(factor * 7e-15, 7e-15)


@pytest.mark.parametrize("factor, agrees", [(1.29, True), (1.31, False), (0.71, True), (0.69, False)])
def test_cross_check_at_its_limit(factor, agrees):
    if agrees:
        assert stage_budget.cross_check(factor * 7e-15, 7e-15) == pytest.approx(factor - 1)
    else:
        with pytest.raises(CheckError):
            stage_budget.cross_check(factor * 7e-15, 7e-15)


def test_model_cards_of_the_kit():
    models = stage_budget.read_models(stage_budget.MODELS, "tt")
    nfet = stage_budget.model_card(models, "nfet", 0.42, 0.15)
    pfet = stage_budget.model_card(models, "pfet", 0.84, 0.15)
    assert nfet["bin"] == "nshort_model.48"
    assert nfet["toxe"] == pytest.approx(4.148e-9)
    assert nfet["cgso"] == pytest.approx(2.449068e-10)
    assert nfet["cjs"] == pytest.approx(1.35e-3)
    # cjsw carries the tt ratio of the p+ junction, 0.0007408 / 7.3802e-4
    assert pfet["cjsws"] == pytest.approx(9.888892e-11 * 0.0007408 / 7.3802e-4)


def test_parameter_that_names_itself_fails():
    parameters = stage_budget.Parameters({"loop": "{2 * loop}", "draw": "{1.5 + agauss(0, 0.1, 1)}"})
    assert parameters.value("draw") == pytest.approx(1.5)
    with pytest.raises(CheckError, match="depends on itself"):
        parameters.value("loop")


# CAPACITANCE TABLE

def test_node_table_from_a_run():
    values = stage_budget.parse_results("run capacitance", case("capacitance.out"), stage_budget.CAPACITANCE_NAMES)
    rows = stage_budget.node_capacitances(values, 1.8, "C0 s2 vss 1f\n")
    assert rows["s2"]["low"] == pytest.approx(7.51653e-15)
    assert rows["s2"]["high"] == pytest.approx(7.77753e-15)
    assert rows["sm1"]["low"] == pytest.approx(5.9707e-15)
    assert rows["f2"]["mean"] == pytest.approx((7.07952e-15 + 7.07014e-15) / 2)


def test_node_off_the_rails_fails():
    values = stage_budget.parse_results("run capacitance", case("capacitance.out"), stage_budget.CAPACITANCE_NAMES)
    values["v_fz1_stop"] = 0.9
    with pytest.raises(CheckError, match="node fz1 sits at 0.900 V in state stop, at neither rail"):
        stage_budget.node_capacitances(values, 1.8, "")


def test_total_below_wiring_fails():
    values = stage_budget.parse_results("run capacitance", case("capacitance.out"), stage_budget.CAPACITANCE_NAMES)
    with pytest.raises(CheckError, match="node s2 low: AC total 7.52 fF is not above its wiring 8.00 fF"):
        stage_budget.node_capacitances(values, 1.8, "C0 s2 vss 8f\n")


# EXTRAPOLATION

def test_conversion_cost_by_hand():
    # 54 devices make 18 a stage and 32 x 18 + 360 = 936 in the core with an
    # encoder of 360. Eleven tiles make a line of 594. 34 stages of 150 ps
    # are 5.1 ns, which a 6.5 ns run covers, so 2.0 s of line transient
    # becomes 2.0 x 936 / 594 = 3.1515 s.
    core = stage_budget.core_devices(stage_budget.stage_devices(54), 360)
    line = stage_budget.line_devices(54)
    window = stage_budget.conversion_window_ns(150)
    assert core == 936
    assert line == 594
    assert window == pytest.approx(5.1)
    assert stage_budget.time_ratio(window, 6.5) == 1
    assert stage_budget.conversion_cost(2.0, 6.5, line, core, window) == pytest.approx(3.151515)
    # 3 s of load and 4 s of netlist work scaled by 936 / 594, 3 + 6.3030
    assert stage_budget.start_cost(3.0, 3.5, 0.5, core / line) == pytest.approx(9.303030)


def test_conversion_cost_of_a_short_run():
    # A 4 ns run falls short of the 5.1 ns window, so the time ratio stays,
    # 2.0 x 936 / 594 x 5.1 / 4 = 4.0182 s.
    assert stage_budget.time_ratio(5.1, 4.0) == pytest.approx(1.275)
    assert stage_budget.conversion_cost(2.0, 4.0, 594, 936, 5.1) == pytest.approx(4.018182)


def test_costs_of_the_parsed_run():
    # The core is 32 x 18 + 216 = 792 devices with the drawn encoder.
    # 1.97231 x 792 / 594 = 2.6297 s. Start 3.16976 + (3.67688 + 0.688546) x 792 / 594 = 8.9903 s.
    cost = stage_budget.costs(line_values(), 54)
    assert cost["line_devices"] == 594
    assert cost["core_devices"] == 792
    assert cost["time_ratio"] == 1
    assert cost["conversion_s"] == pytest.approx(2.629747, rel=1e-5)
    assert cost["start_s"] == pytest.approx(8.990328, rel=1e-5)


def test_tile_with_a_partial_stage_fails():
    with pytest.raises(CheckError, match="55 devices"):
        stage_budget.stage_devices(55)


def test_bench_price_by_hand():
    # 51 runs at 20 s of a 15 s conversion cost 10 s each when a conversion
    # costs 7.5 s: 510 s, plus 51 starts of 6 s, 306 s, is 13.6 minutes.
    line = Bench("line", 1, 51, 20, 51)
    assert stage_budget.priced_run_s(line, 7.5) == pytest.approx(10)
    assert stage_budget.bench_minutes(line, 7.5, 6) == pytest.approx(13.6)


def test_estimate_prices_itself():
    # 17 + 29.33 + 36 + 9.17 + 16.5 + 11 + 3.67 + 29.33 = 152 CPU-minutes
    estimate = sum(stage_budget.estimate_minutes(bench) for bench in stage_budget.ESTIMATE)
    at_estimate = sum(stage_budget.bench_minutes(bench, stage_budget.ESTIMATE_CONVERSION_S, 0) for bench in stage_budget.ESTIMATE)
    assert estimate == pytest.approx(152)
    assert at_estimate == pytest.approx(estimate)


# NGSPICE

def test_template_without_netlist_token_fails(tmp_path):
    template = tmp_path / "bench.sp"
    template.write_text("title\n@HEADER@\n.end\n")
    with pytest.raises(CheckError, match="no @NETLIST@"):
        stage_budget.tile_deck(template, typical_corner(), "tile.spice")


def test_ngspice_nonzero_exit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(CASES / "bin"))
    with pytest.raises(CheckError, match="run capacitance at tt_27C: ngspice exited with 3"):
        stage_budget.run_capacitance(typical_corner(), stage_budget.NETLIST, stage_budget.find_ngspice(), tmp_path)


def test_missing_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CheckError, match="ngspice is not on PATH"):
        stage_budget.find_ngspice()


def test_typical_capacitance_run(tmp_path):
    """The one real simulation here: the capacitance deck at tt_27C, about 4 s.

    Both rails must be reached for every node, and f2 must agree with the hand
    calculation within the check's 30 %. By hand f2 carries about 5.7 fF of
    wiring, 4.2 fF of gate oxide and about 2 fF of overlap and junction, the
    boundary gate's input and its metal 3 run included.
    """
    netlist = stage_budget.read_netlist(stage_budget.NETLIST)
    values = stage_budget.run_capacitance(typical_corner(), stage_budget.NETLIST, stage_budget.find_ngspice(), tmp_path)
    rows = stage_budget.node_capacitances(values, 1.8, netlist)

    models = stage_budget.read_models(stage_budget.MODELS, "tt")
    hand = stage_budget.hand_capacitance(netlist, "f2", lambda kind, width, length: stage_budget.model_card(models, kind, width, length))
    assert 10e-15 < hand["total"] < 13.5e-15
    assert abs(stage_budget.cross_check(hand["total"], rows["f2"]["mean"])) < 0.3
    assert 8e-15 < rows["f2"]["mean"] < 12e-15


# HOSTS

def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_hosts_are_read(tmp_path):
    path = write(tmp_path, "hosts.csv", "reference_s,run\n2.24,first\n20.68,second\n")
    assert stage_budget.read_hosts(path) == [(2.24, "first"), (20.68, "second")]


@pytest.mark.parametrize("text, message", [
    ("", "does not begin with the columns"),
    ("reference_s,run\n", "holds no rows"),
    ("reference_s,run\nfast,first\n", "is not a number"),
    ("reference_s,run\n0,first\n", "not a positive time"),
    ("reference_s,run\n2.24\n", "has 1 fields"),
    ("seconds,run\n2.24,first\n", "does not begin with the columns"),
])
def test_garbled_host_list_fails(tmp_path, text, message):
    with pytest.raises(CheckError, match=message):
        stage_budget.read_hosts(write(tmp_path, "hosts.csv", text))


def test_missing_host_list_fails(tmp_path):
    with pytest.raises(CheckError, match="is missing"):
        stage_budget.read_hosts(tmp_path / "hosts.csv")


@pytest.mark.parametrize("hosts", [[(2.0, "a"), (20.0, "b")], [(20.0, "b"), (2.0, "a")]])
def test_slowest_host_in_either_order(hosts):
    assert stage_budget.slowest_host(hosts) == (20.0, "b")


def test_no_host_fails():
    with pytest.raises(CheckError):
        stage_budget.slowest_host([])


def test_cost_on_another_host_by_hand():
    # 60 s measured where the reference took 5 s is 240 s where it takes 20 s.
    assert stage_budget.on_host(60.0, 5.0, 20.0) == pytest.approx(240.0)


# CHARACTERISATION CPU

CPU_TABLE = ("# written by bin/apart-time-sizer characterise\n"
             "runs,corner,count,measure,cpu_s\n"
             "reference,ss_125C,1,transient,5.80\n"
             "delay,tt_27C,22,process,40.0\n"
             "delay,ss_125C,22,process,55.0\n"
             "mismatch,tt_27C,528,process,6600.0\n")


def test_characterisation_cpu_is_read(tmp_path):
    cpu = stage_budget.read_characterisation_cpu(write(tmp_path, "cpu.csv", CPU_TABLE))
    assert cpu["reference_s"] == 5.8
    assert cpu["delay"] == {"tt_27C": 40.0, "ss_125C": 55.0}
    assert (cpu["tiles"], cpu["mismatch_runs"], cpu["mismatch_s"]) == (22, 528, 6600.0)


@pytest.mark.parametrize("line", ["reference,ss_125C,1,transient,5.80\n", "mismatch,tt_27C,528,process,6600.0\n"])
def test_characterisation_cpu_without_a_row_fails(tmp_path, line):
    with pytest.raises(CheckError, match="needs"):
        stage_budget.read_characterisation_cpu(write(tmp_path, "cpu.csv", CPU_TABLE.replace(line, "")))


def test_characterisation_reference_of_process_time_fails(tmp_path):
    text = CPU_TABLE.replace("reference,ss_125C,1,transient", "reference,ss_125C,1,process")
    with pytest.raises(CheckError, match="reference row"):
        stage_budget.read_characterisation_cpu(write(tmp_path, "cpu.csv", text))


def test_characterisation_garbled_time_fails(tmp_path):
    text = CPU_TABLE.replace("40.0", "forty")
    with pytest.raises(CheckError, match="not a number"):
        stage_budget.read_characterisation_cpu(write(tmp_path, "cpu.csv", text))


def test_costliest_corner_in_either_order(tmp_path):
    for first, second in (("40.0", "55.0"), ("55.0", "40.0")):
        text = CPU_TABLE.replace("22,process,40.0", f"22,process,{first}", 1)
        text = text.replace("ss_125C,22,process,55.0", f"ss_125C,22,process,{second}")
        facts = {"characterisation": stage_budget.read_characterisation_cpu(write(tmp_path, "cpu.csv", text)),
                 "slowest": (23.2, "slow")}
        section = "\n".join(stage_budget.characterisation_section(facts))
        corner = "ss_125C" if second == "55.0" else "tt_27C"
        assert f"the costliest ({corner}) | 0.9 | 3.7 |" in section


@pytest.mark.parametrize("old, new", [("mismatch,tt_27C,528", "mismatch,tt_27C,many"), ("delay,tt_27C,22", "delay,tt_27C,0")])
def test_characterisation_garbled_count_fails(tmp_path, old, new):
    with pytest.raises(CheckError, match="not a count of runs"):
        stage_budget.read_characterisation_cpu(write(tmp_path, "cpu.csv", CPU_TABLE.replace(old, new)))


# ENCODER DEVICES
# 20 group NAND4s of 8, 5 bit NOR4s of 8, 6 inverters of 2 and the end gate
# of 4 make 216 transistors.

def test_encoder_devices_by_hand():
    assert stage_budget.encoder_device_count() == 20 * 8 + 5 * 8 + 6 * 2 + 4


def test_a_missing_encoder_schematic_fails(tmp_path):
    with pytest.raises(CheckError):
        stage_budget.encoder_device_count([tmp_path / "tdc_encoder.spice"])

