"""Tests of the logic bench: its cases from the model, the Icarus testbench and the reading of its output."""

import shutil
import subprocess
from pathlib import Path

import pytest

import logic

model = logic.model

CASES = Path(__file__).parent / "cases"
FAULTS = Path(__file__).parent / "faults"

RAMP = model.TYPICAL["ramp"]
COMPARATOR = model.TYPICAL["comparator"]
LAG = COMPARATOR.lag(RAMP.slope)


def at_crossing(count):
    """VIN that the ramp's line crosses at the fractional count `count`."""
    return RAMP.v0 + RAMP.slope * (count - RAMP.delay)


def small_plan():
    return [
        logic.make_case("enable_rise", "first", 0.25, RAMP, COMPARATOR),
        logic.make_case("next", "second", 0.31, RAMP, COMPARATOR),
        logic.make_case("abort_ramp", "third", 0.15, RAMP, COMPARATOR),
        logic.make_case("enable_fall", "fourth", 0.20, RAMP, COMPARATOR),
    ]


def mode_plan():
    """Test mode entered after a conversion, in the ramp, in reset, left by EN and entered with EN."""
    return [
        logic.make_case("enable_fall", "first", 0.25, RAMP, COMPARATOR),
        logic.make_case("test_idle", "idle", 0.31, RAMP, COMPARATOR),
        logic.make_case("test_ramp", "ramp", 0.20, RAMP, COMPARATOR),
        logic.make_case("next", "after_ramp", 0.33, RAMP, COMPARATOR),
        logic.make_case("test_reset", "reset", 0.17, RAMP, COMPARATOR),
        logic.make_case("test_en_low", "en_low", 0.38, RAMP, COMPARATOR),
        logic.make_case("test_enable", "enable", 0.29, RAMP, COMPARATOR),
    ]


def patched_image(tmp_path, patch):
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(logic.RTL, copy / "rtl")
    subprocess.run(["patch", "-s", "-p1", "-i", str(FAULTS / patch)], cwd=copy, check=True)
    return logic.compile_testbench(tmp_path, rtl=copy / "rtl" / "ssadc8_ctrl.sv")


# cases from the model

def test_typical_lag_is_the_lag_bench_figure():
    assert LAG == pytest.approx(0.078, abs=0.001)


@pytest.mark.parametrize("count, code", [(100.0, 100), (100.4, 100), (100.45, 101), (37.9, 38), (0.2, 0)])
def test_case_code_known_answer(count, code):
    # code = ceil(c + lag - 0.5) for a crossing at count c
    case = logic.make_case("next", "known", at_crossing(count), RAMP, COMPARATOR)
    assert case.code == code


def test_case_line_lists_strobe_one_first():
    case = logic.make_case("busy", "known", at_crossing(100.0), RAMP, COMPARATOR)
    scenario, name, reset_decision, code, bits = case.line().split()
    assert (scenario, name, reset_decision, code) == ("busy", "known_275.67mV", "0", "100")
    assert bits == "0" * 100 + "1" * 156


def test_reset_decision_follows_the_ramp_start():
    below = logic.make_case("next", "below", RAMP.v0 - 0.001, RAMP, COMPARATOR)
    above = logic.make_case("next", "above", RAMP.v0 + 0.001, RAMP, COMPARATOR)
    assert (below.reset_decision, below.code) == (1, 0)
    assert (above.reset_decision, above.code) == (0, 1)


def test_unknown_scenario_fails():
    with pytest.raises(logic.LogicError):
        logic.make_case("restart", "known", 0.2, RAMP, COMPARATOR)


def test_plan_covers_every_code_and_both_ends():
    cases = logic.plan(RAMP, COMPARATOR)
    codes = [case.code for case in cases]
    assert set(codes) == set(range(256))
    assert codes[2] == 0 and codes[3] == 255
    assert cases[0].scenario == "enable_rise" and cases[1].scenario == "enable_fall"
    logic.check_plan(cases)


def test_plan_fails_when_the_sweep_misses_codes():
    with pytest.raises(logic.LogicError, match="misses"):
        logic.plan(model.Ramp(v0=RAMP.v0, slope=0.3e-3), COMPARATOR)


def test_plan_fails_when_the_ramp_starts_below_the_low_case():
    with pytest.raises(logic.LogicError, match="range cases"):
        logic.plan(model.Ramp(v0=0.06, slope=RAMP.slope), COMPARATOR)


def test_abort_must_be_followed_by_an_enable():
    cases = small_plan()
    cases[3].scenario = "next"
    with pytest.raises(logic.LogicError, match="without raising EN"):
        logic.check_plan(cases)


def test_en_low_in_test_mode_must_be_followed_by_an_enable():
    cases = mode_plan()
    cases[6].scenario = "next"
    with pytest.raises(logic.LogicError, match="without raising EN"):
        logic.check_plan(cases)


def test_plan_holds_every_test_mode_case():
    scenarios = [case.scenario for case in logic.plan(RAMP, COMPARATOR)]
    for scenario in ("test_idle", "test_ramp", "test_reset", "test_en_low", "test_enable"):
        assert scenario in scenarios
    assert scenarios[scenarios.index("test_en_low") + 1] == "test_enable"


def test_first_case_must_raise_en():
    with pytest.raises(logic.LogicError, match="first case"):
        logic.check_plan(small_plan()[1:])


def test_short_decisions_are_not_written(tmp_path):
    cases = small_plan()
    cases[1].decisions = cases[1].decisions[:-1]
    with pytest.raises(logic.LogicError, match="second"):
        logic.write_cases(cases, tmp_path / "cases.txt")


# testbench output

def read(name):
    return (CASES / name).read_text()


def test_output_pass():
    assert logic.parse_output(read("logic_tb_pass.log"), 3) == (0, 0, [])


def test_output_fail_keeps_its_lines():
    failures, unknown_outputs, lines = logic.parse_output(read("logic_tb_fail.log"), 3)
    assert (failures, unknown_outputs) == (2, 4)
    assert lines[0].startswith("FAIL power_up") and lines[1].startswith("FAIL sweep_107.50mV")
    assert lines[2].startswith("UNKNOWN power_up")


@pytest.mark.parametrize("name", ["logic_tb_cut.log", "logic_tb_garbled.log", "logic_tb_stray.log"])
def test_output_cut_garbled_or_stray_fails(name):
    with pytest.raises(logic.LogicError):
        logic.parse_output(read(name), 3)


def test_output_with_fewer_cases_fails():
    with pytest.raises(logic.LogicError, match="2 cases of 3"):
        logic.parse_output("summary: cases 2 failures 0 unknown_outputs 0\n", 3)


def test_output_with_fail_lines_unlike_its_summary_fails():
    with pytest.raises(logic.LogicError, match="FAIL lines"):
        logic.parse_output(read("logic_tb_fail.log").replace("failures 2", "failures 0"), 3)
    with pytest.raises(logic.LogicError, match="UNKNOWN lines"):
        logic.parse_output(read("logic_tb_pass.log").replace("unknown_outputs 0", "unknown_outputs 1"), 3)


def test_output_with_two_summaries_fails():
    with pytest.raises(logic.LogicError, match="2 summary"):
        logic.parse_output(read("logic_tb_pass.log") * 2, 3)


def test_output_error_line_fails():
    with pytest.raises(logic.LogicError, match="testbench"):
        logic.parse_output("ERROR cannot open cases.txt\n", 3)


# Icarus testbench

@pytest.fixture
def image(tmp_path):
    return logic.compile_testbench(tmp_path)


def test_testbench_passes_the_model_cases(tmp_path):
    assert logic.run(tmp_path, small_plan()) == (0, 0, [])


@pytest.mark.parametrize("shift", [1, -1])
def test_testbench_catches_a_code_one_off(tmp_path, shift):
    cases = small_plan()
    cases[1].code += shift
    failures, unknown_outputs, lines = logic.run(tmp_path, cases)
    assert (failures, unknown_outputs) == (1, 0)
    assert lines[0].startswith("FAIL second_310.00mV: code ")
    assert f"expected {cases[1].code}" in lines[0]


def test_testbench_follows_the_decisions(tmp_path):
    # a crossing moved by one strobe in the decisions, with the model's code, must fail the code
    cases = small_plan()
    cases[0].decisions[cases[0].code] = 0
    failures, _, lines = logic.run(tmp_path, cases)
    assert failures == 1 and lines[0].startswith("FAIL first_250.00mV: code ")


def test_testbench_counts_unknown_outputs(tmp_path):
    cases_path = tmp_path / logic.CASES_FILE
    logic.write_cases(small_plan(), cases_path)
    image = patched_image(tmp_path, "code_no_reset.patch")
    failures, unknown_outputs, lines = logic.simulate(image, cases_path, 4)
    assert unknown_outputs > 0 and failures > 0
    assert any(line.startswith("UNKNOWN power_up: rst 1 code xxxxxxxx valid 0") for line in lines)


def test_testbench_passes_test_mode(tmp_path):
    assert logic.run(tmp_path, mode_plan()) == (0, 0, [])


@pytest.mark.parametrize("patch, first", [
    ("test_valid_kept.patch", "FAIL idle_310.00mV: valid 1 on the edge that leaves test mode, expected 0"),
    ("test_one_stage.patch", "FAIL idle_310.00mV: valid 0 at edge 2 after TEST fell, expected 1"),
])
def test_testbench_catches_test_mode_faults(tmp_path, patch, first):
    cases_path = tmp_path / logic.CASES_FILE
    logic.write_cases(mode_plan(), cases_path)
    failures, unknown_outputs, lines = logic.simulate(patched_image(tmp_path, patch), cases_path, 7)
    assert failures > 0 and unknown_outputs == 0
    assert lines[0] == first


def test_testbench_rejects_missing_fields(image):
    with pytest.raises(logic.LogicError, match="fields"):
        logic.simulate(image, CASES / "logic_cases_fields.txt", 1)


@pytest.mark.parametrize("damage", ["short", "bad_bit"])
def test_testbench_rejects_garbled_decisions(tmp_path, image, damage):
    path = tmp_path / logic.CASES_FILE
    logic.write_cases(small_plan(), path)
    lines = path.read_text().splitlines()
    lines[1] = lines[1][:-1] if damage == "short" else lines[1][:-1] + "2"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(logic.LogicError, match="case 2"):
        logic.simulate(image, path, 4)


def test_testbench_rejects_a_missing_file(tmp_path, image):
    with pytest.raises(logic.LogicError, match="cannot open"):
        logic.simulate(image, tmp_path / "absent.txt", 1)
