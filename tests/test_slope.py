"""Tests of the SLOPE search: prediction, step rule, code count, run checks and the whole bench on a fake ngspice."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

from fake_ngspice import fake_run

import slope

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FAKE = CASES / "slope_fake_ngspice.py"

PERIOD = slope.PERIOD
RELEASE = slope.RELEASE


def ideal_ramp(start, per_count, counts=slope.COUNTS, step=5e-9):
    """Times and levels of a ramp held at start until the release, then rising per_count a count."""
    times = np.arange(0.0, RELEASE + (counts + 0.6) * PERIOD, step)
    times = np.union1d(times, [RELEASE])
    return times, start + per_count * np.maximum(0.0, times - RELEASE) / PERIOD


# codes and prediction

@pytest.mark.parametrize("code", [-1, 64, 2.0, "5"])
def test_check_code_refuses_outside_codes(code):
    with pytest.raises(slope.SlopeError):
        slope.check_code(code)


def test_reach_at_scales_the_ramp_by_unit_count():
    # at code 58 the ramp adds 0.4 V over 250 counts; code 35 has 82 of its 105 units
    assert slope.reach_at(35, 1.6e-3, 0.505, 58) == pytest.approx(0.105 + 0.4 * 82 / 105, abs=1e-9)
    assert slope.reach_at(58, 1.6e-3, 0.505, 58) == pytest.approx(0.505, abs=1e-12)
    assert slope.reach_at(63, 1.2e-3, 0.41, 35) == pytest.approx(0.41 + 0.3 * 28 / 82, abs=1e-9)


def test_lowest_code_known_answer():
    # 0.105 + 0.4 (47 + c) / 105 >= 0.415 first holds at c = 35 (34.4 by the line)
    assert slope.lowest_code(1.6e-3, 0.505, 58, 0.415) == (35, True)
    assert slope.lowest_code(0.8e-3, 0.305, 58, 0.415) == (63, False)
    assert slope.lowest_code(3.2e-3, 0.905, 58, 0.415) == (0, True)
    assert slope.lowest_code(2.0e-3, 0.605, 58, 0.415) == (19, True)


def test_lowest_code_short_even_at_63():
    assert slope.lowest_code(1.0e-3, 0.35, 58, 0.415) == (63, False)


def measured(code, per_count, reach=math.nan):
    return slope.Ramp(code, slope.TRIM, 0.105, per_count, 0.105, reach, [], 0.104)


# The first run at code 58 and a check at code 35, 23 codes apart. With slopes 1.6 and 1.37 mV a
# count the line moves 10 uV a count a code, so 2.5 mV at count 250.
FIRST = measured(58, 1.6e-3)


def test_step_code_keeps_a_code_that_clears_by_less_than_a_code():
    assert slope.step_code(FIRST, measured(35, 1.37e-3, 0.4174), 0.415) == (35, True)
    assert slope.step_code(FIRST, measured(35, 1.37e-3, 0.415), 0.415) == (35, True)


def test_step_code_steps_up_by_the_line():
    # 5 mV short is two codes, 3 mV two (2.5 mV a code) and 2 mV one
    assert slope.step_code(FIRST, measured(35, 1.37e-3, 0.410), 0.415) == (37, True)
    assert slope.step_code(FIRST, measured(35, 1.37e-3, 0.412), 0.415) == (37, True)
    assert slope.step_code(FIRST, measured(35, 1.37e-3, 0.413), 0.415) == (36, True)


def test_step_code_steps_down_by_the_line():
    # 10.5 mV over is four codes; a steeper check line (20 uV a count a code, 5 mV a code) two
    assert slope.step_code(FIRST, measured(35, 1.37e-3, 0.4255), 0.415) == (31, True)
    assert slope.step_code(FIRST, measured(35, 1.14e-3, 0.4255), 0.415) == (33, True)


def test_step_code_in_either_order_of_codes():
    # a first run below the check's code gives the same line
    first = measured(20, 1.14e-3)
    assert slope.step_code(first, measured(43, 1.37e-3, 0.410), 0.415) == (45, True)


def test_step_code_stops_at_63():
    assert slope.step_code(FIRST, measured(62, 1.64e-3, 0.380), 0.415) == (63, False)


def test_step_code_refuses_a_line_that_falls():
    with pytest.raises(slope.SlopeError):
        slope.step_code(FIRST, measured(35, 1.7e-3, 0.410), 0.415)


def test_step_code_at_the_known_code_uses_the_unit_count():
    # 250 x 1.6 mV / 105 units = 3.81 mV a code
    assert slope.step_code(FIRST, measured(58, 1.6e-3, 0.410), 0.415) == (60, True)


def test_reach_at_refuses_a_flat_ramp_or_bad_code():
    with pytest.raises(slope.SlopeError):
        slope.reach_at(35, 0.0, 0.5, 58)
    with pytest.raises(slope.SlopeError):
        slope.reach_at(35, 1e-3, 0.5, 64)


def test_guard_and_target():
    assert slope.TARGET == pytest.approx(0.405)
    assert 0.009 <= slope.GUARD <= 0.015


# waveform figures

def test_line_fit_known_slope():
    times, ramp = ideal_ramp(0.1, 1.25e-3)
    fitted, intercept = slope.line_fit(times, ramp, 20, 250)
    assert fitted == pytest.approx(1.25e-3, rel=1e-9)
    assert intercept == pytest.approx(0.1, abs=1e-9)


def test_line_fit_needs_the_counts_in_the_run():
    times, ramp = ideal_ramp(0.1, 1.25e-3, counts=100)
    with pytest.raises(slope.SlopeError):
        slope.line_fit(times, ramp, 20, 250)


def test_line_fit_refuses_a_falling_ramp():
    times, ramp = ideal_ramp(0.4, -1e-3)
    with pytest.raises(slope.SlopeError):
        slope.line_fit(times, ramp, 20, 250)


def test_strobe_times_half_a_count_after_each_count():
    times = slope.strobe_times(release=100e-9, period=20e-9)
    assert len(times) == 256
    assert times[0] == pytest.approx(110e-9)
    assert times[1] == pytest.approx(130e-9)
    assert times[255] == pytest.approx(100e-9 + 255.5 * 20e-9)


def test_codes_from_a_waveform_count_the_half_count():
    # 0.15 V at 39.8 counts and 0.40 V at 240.2 counts: strobes at k + 0.5 hold k = 40 to 239,
    # where strobes at k would hold 40 to 240 and at k + 1 hold 39 to 239
    per_count = 0.25 / 200.4
    times, ramp = ideal_ramp(0.15 - 39.8 * per_count, per_count)
    levels = slope.strobe_levels(times, ramp)
    assert slope.codes_in_range(levels) == 200


def test_codes_with_range_beyond_the_ramp():
    times, ramp = ideal_ramp(0.1, 2.25e-3)
    levels = slope.strobe_levels(times, ramp)
    # 0.15 V at 22.2 counts, 0.40 V at 133.3 counts: k = 22 to 132
    assert slope.codes_in_range(levels) == 111


def test_codes_of_a_slow_ramp_stop_at_code_255():
    times, ramp = ideal_ramp(0.16, 0.5e-3)
    assert slope.codes_in_range(slope.strobe_levels(times, ramp)) == 256


@pytest.mark.parametrize("levels", [[0.2] * 255, [0.2] * 255 + [float("nan")], []])
def test_codes_refuse_short_or_bad_levels(levels):
    with pytest.raises(slope.SlopeError):
        slope.codes_in_range(levels)


def test_strobe_levels_need_the_whole_ramp():
    times, ramp = ideal_ramp(0.1, 1.25e-3, counts=200)
    with pytest.raises(slope.SlopeError):
        slope.strobe_levels(times, ramp)


@pytest.mark.parametrize("cold, hot", [(197, 191), (191, 197)])
def test_worst_codes_in_both_orders(cold, hot):
    assert slope.worst_codes(cold, hot) == 191


def test_ramp_figures_of_a_whole_ramp():
    times, ramp = ideal_ramp(0.1, 1.25e-3)
    found = slope.ramp_figures(times, ramp, 40, slope.COLD)
    assert found.start == pytest.approx(0.1 + 0.25 * 1.25e-3, abs=1e-9)
    assert found.reach == pytest.approx(0.1 + 250 * 1.25e-3, abs=1e-9)
    assert found.slope == pytest.approx(1.25e-3, rel=1e-9)
    assert len(found.levels) == 256


def test_ramp_figures_of_a_short_ramp_have_no_reach():
    times, ramp = ideal_ramp(0.1, 1.6e-3, counts=61)
    found = slope.ramp_figures(times, ramp, 58, slope.TRIM, slope.PREDICT_COUNTS)
    assert found.slope == pytest.approx(1.6e-3, rel=1e-9)
    assert math.isnan(found.reach) and found.levels == []


# run checks

def test_check_temperature():
    log = "Doing analysis at TEMP = 85.000000 and TNOM = 27.000000\n"
    slope.check_temperature(log, 85)
    with pytest.raises(slope.SlopeError, match="not 0"):
        slope.check_temperature(log, 0)
    with pytest.raises(slope.SlopeError, match="no analysis temperature"):
        slope.check_temperature("slope run done\n", 27)
    with pytest.raises(slope.SlopeError):
        slope.check_temperature(log + log.replace("85", "27"), 85)


def test_check_supply():
    slope.check_supply([1.32, 1.32], 1.32)
    with pytest.raises(slope.SlopeError):
        slope.check_supply([1.32, 1.2], 1.32)
    with pytest.raises(slope.SlopeError):
        slope.check_supply([], 1.08)


def test_check_bias():
    times = [0.0, 50e-9, 100e-9, 200e-9]
    slope.check_bias(times, [0.0, 0.104, 0.104, 0.104], [0.0, 1.3e-6, 1.3e-6, 1.3e-6])
    with pytest.raises(slope.SlopeError, match="VSTART"):
        slope.check_bias(times, [0.104, 0.104, 0.104, 0.01], [1.3e-6] * 4)
    with pytest.raises(slope.SlopeError, match="ramp current"):
        slope.check_bias(times, [0.104] * 4, [1.3e-6, 1.3e-6, 0.1e-6, 1.3e-6])
    with pytest.raises(slope.SlopeError):
        slope.check_bias(times, [0.104] * 4, [1.3e-6, 1.3e-6, float("nan"), 1.3e-6])


# decks

def test_decks_of_a_sample_differ_only_in_their_parameters(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt cgm_bias VDD\n.ends\n.subckt slope_idac VDD\n.ends\n")
    first = slope.deck("header.spice", netlist, "cells.spice", slope.TRIM, 58, 61).splitlines()
    other = slope.deck("header.spice", netlist, "cells.spice", slope.HOT, 31, 256).splitlines()
    assert len(first) == len(other)
    changed = [(a, b) for a, b in zip(first, other) if a != b]
    assert changed == [(".temp 27", ".temp 85"), (".param vdd=1.08", ".param vdd=1.32"),
                       (".param slope_code=58", ".param slope_code=31"), (".param counts=61", ".param counts=256")]
    # the bench's temperature, supply and code come after the header and bias_loads.inc
    assert first.index(".include header.spice") < first.index(".temp 27")
    # the pins' default code comes from bias_loads.inc's include of slope_pins.inc
    codes = [k for k, line in enumerate(first)
             if line.startswith(".param slope_code=") or line == f".include {slope.harness.SLOPE_PINS_FILE}"]
    array = next(k for k, line in enumerate(first) if line.startswith("Xslope "))
    assert len(codes) == 2 and codes[0] < array < codes[1]
    text = "\n".join(first)
    assert "cgm_bias.spice" not in text and "slope_idac.spice" not in text
    assert "ramp_int.spice" in text and "ramp_ota.spice" in text


def test_deck_refuses_a_code_out_of_range(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    with pytest.raises(slope.SlopeError):
        slope.deck("header.spice", netlist, "cells.spice", slope.TRIM, 64, 256)


def test_conditions():
    assert (slope.TRIM.temp, slope.TRIM.vdd) == (27, 1.08)
    assert (slope.COLD.temp, slope.COLD.vdd) == (0, 1.08)
    assert (slope.HOT.temp, slope.HOT.vdd) == (85, 1.32)


# the search on a stand-in for the runs

def stand_in(reaches, slopes=None, vstarts=None):
    """A run() that gives the listed reach at 27 C for each code asked, and records the calls."""
    calls = []

    def run(condition, code, fit):
        calls.append((condition.name, code, fit))
        per_count = (slopes or {}).get(code, 1.6e-3 * (47 + code) / 105)
        reach = reaches.get((condition.name, code), 0.105 + 250 * per_count)
        whole = fit[1] >= 250
        return slope.Ramp(code, condition, 0.105, per_count, reach - 250 * per_count,
                          reach if whole else math.nan, [], (vstarts or {}).get(code, 0.104))

    return run, calls


def test_search_runs_in_order_without_a_step():
    run, calls = stand_in({})
    found, notes = slope.search(run)
    assert found["code"] == found["predicted"] == 35
    assert calls == [("trim", 58, slope.PREDICT_COUNTS), ("trim", 35, slope.FIT_COUNTS),
                     ("cold", 35, slope.FIT_COUNTS), ("hot", 35, slope.FIT_COUNTS)]
    assert notes == []


def test_search_steps_once_and_measures_the_stepped_code():
    run, calls = stand_in({("trim", 35): 0.4125}, {35: 1.2e-3})
    found, _ = slope.search(run)
    # 2.5 mV short at 250 x 0.4 mV / 23 codes = 4.35 mV a code
    assert (found["predicted"], found["code"]) == (35, 36)
    assert [call[:2] for call in calls] == [("trim", 58), ("trim", 35), ("trim", 36), ("cold", 36), ("hot", 36)]
    assert found["trimmed"].code == 36


def test_search_steps_down_when_the_check_clears_by_codes():
    # the check at 35 is 10 mV over at 4.35 mV a code, so code 33, which the third run confirms
    run, calls = stand_in({("trim", 35): 0.425, ("trim", 33): 0.4161}, {35: 1.2e-3})
    found, notes = slope.search(run)
    assert (found["predicted"], found["code"]) == (35, 33)
    assert [call[:2] for call in calls] == [("trim", 58), ("trim", 35), ("trim", 33), ("cold", 33), ("hot", 33)]
    assert found["trimmed"].code == 33 and notes == []


def test_search_keeps_the_checked_code_when_the_step_down_falls_short():
    run, calls = stand_in({("trim", 35): 0.425, ("trim", 33): 0.4145}, {35: 1.2e-3})
    found, notes = slope.search(run)
    assert found["code"] == 35 and found["trimmed"].code == 35
    assert [call[:2] for call in calls][-2:] == [("cold", 35), ("hot", 35)]
    assert len(notes) == 1 and "35 stays" in notes[0]


def test_search_sets_63_when_nothing_clears():
    run, calls = stand_in({("trim", 63): 0.39}, {58: 0.9e-3, 63: 0.95e-3})
    found, notes = slope.search(run)
    assert found["code"] == 63
    assert len(notes) == 2 and all("63" in note for note in notes)
    assert sum(1 for call in calls if call[0] == "trim") <= slope.MAX_TRIM_RUNS


@pytest.mark.parametrize("reaches, vstarts", [({}, {35: 0.1041}), ({("trim", 35): 0.4125}, {36: 0.1039})])
def test_search_refuses_a_new_mismatch_draw(reaches, vstarts):
    run, _ = stand_in(reaches, {35: 1.2e-3}, vstarts)
    with pytest.raises(slope.SlopeError, match="draws differ"):
        slope.search(run)


def test_same_part_allows_solver_noise():
    first = slope.Ramp(58, slope.TRIM, 0.105, 1.6e-3, 0.105, math.nan, [], 0.10400)
    slope.same_part(first, first._replace(code=35, vstart=0.10404))
    with pytest.raises(slope.SlopeError):
        slope.same_part(first, first._replace(code=35, vstart=0.10394))
    with pytest.raises(slope.SlopeError):
        slope.same_part(first, first._replace(code=35, vstart=math.nan))


def test_search_refuses_a_known_code_out_of_range():
    run, _ = stand_in({})
    with pytest.raises(slope.SlopeError):
        slope.search(run, known=64)


# the whole bench on a fake ngspice

def fake(monkeypatch, tmp_path, faults="", extra=0, tempco=1e-4):
    fake_run(monkeypatch, tmp_path, f"exec '{sys.executable}' '{FAKE}' \"$@\"\n")
    (tmp_path / "netlist.spice").write_text(".subckt cgm_bias VDD VSS\n.ends\n")
    monkeypatch.setenv("FAKE_SLOPE", faults)
    monkeypatch.setenv("FAKE_EXTRA", str(extra))
    monkeypatch.setenv("FAKE_TEMPCO", str(tempco))


def printed(text):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in text.splitlines() if " = " in line)}


def expected_codes(start, per_count):
    low = (0.15 - start) / per_count - 0.5
    high = (0.40 - start) / per_count - 0.5
    return math.floor(high) - math.ceil(low) + 1


def test_main_known_answer(monkeypatch, tmp_path, capsys):
    fake(monkeypatch, tmp_path)
    assert slope.main() == 0
    found = printed(capsys.readouterr().out)
    assert found["code"] == found["code_predicted"] == 35
    assert found["runs"] == 4

    # the fake: 1.6 mV a count at code 58, 27 C, 1.08 V; +1e-4/K and +5%/V; V0 0.105 V +0.33 mV/K +20 mV/V
    at_code = 1.6e-3 * 82 / 105
    cold = at_code * (1 - 27e-4)
    hot = at_code * (1 + 58e-4) * (1 + 0.05 * 0.24)
    cold_start = 0.105 - 27 * 0.33e-3
    hot_start = 0.105 + 58 * 0.33e-3 + 0.02 * 0.24
    assert found["reach_mv"] == pytest.approx(1e3 * (cold_start + 250 * cold), abs=1e-3)
    assert found["start_mv"] == pytest.approx(1e3 * (hot_start + 0.25 * hot), abs=1e-3)
    assert found["codes_cold"] == expected_codes(cold_start, cold)
    assert found["codes_hot"] == expected_codes(hot_start, hot)
    assert found["codes"] == found["codes_hot"] < found["codes_cold"]
    assert found["slope_cold_mv"] == pytest.approx(1e3 * cold, rel=1e-5)
    assert found["slope_hot_mv"] == pytest.approx(1e3 * hot, rel=1e-5)
    assert found["slope_known_mv"] == pytest.approx(1.6, rel=1e-5)
    assert found["v0_drift_mv"] == pytest.approx(-27 * 0.33 + 0.25 * 1e3 * (cold - at_code), abs=1e-3)


def test_main_takes_the_cold_codes_when_they_are_fewer(monkeypatch, tmp_path, capsys):
    fake(monkeypatch, tmp_path, tempco=-3e-3)
    assert slope.main() == 0
    found = printed(capsys.readouterr().out)
    assert found["codes"] == found["codes_cold"] < found["codes_hot"]


def test_main_steps_when_the_check_falls_short(monkeypatch, tmp_path, capsys):
    # three units fewer than the count says: code 35 reaches 414.8 mV, short of 415
    fake(monkeypatch, tmp_path, extra=-3)
    assert slope.main() == 0
    found = printed(capsys.readouterr().out)
    assert (found["code_predicted"], found["code"], found["runs"]) == (35, 36, 5)
    assert found["reach_trim_mv"] >= 1e3 * (slope.TARGET + slope.GUARD)
    names = sorted(path.name for path in (tmp_path / "run").glob("*.sp"))
    assert names == ["1_trim_58.sp", "2_trim_35.sp", "3_trim_36.sp", "4_cold_36.sp", "5_hot_36.sp"]


@pytest.mark.parametrize("faults, message", [
    ("exit", "exited with 1"),
    ("no_data", "missing"),
    ("garble", "line"),
    ("short", "ends at"),
    ("bias_off", "did not come up"),
    ("wrong_temp", "ran at 27 C"),
    ("no_temp", "no analysis temperature"),
    ("wrong_vdd", "VDD is not held"),
    ("no_marker", "before the run finished"),
])
def test_main_fails_on_a_bad_run(monkeypatch, tmp_path, capsys, faults, message):
    fake(monkeypatch, tmp_path, faults)
    assert slope.main() == 1
    assert message in capsys.readouterr().err


def test_main_fails_without_environment(monkeypatch):
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]:
        monkeypatch.delenv(name, raising=False)
    assert slope.main() != 0


def test_slope_pins_file_sets_the_design_code():
    """The SPICE decks' SLOPE pins default to the code that the Python benches call the design code."""
    import re
    import harness
    text = harness.SLOPE_PINS_FILE.read_text()
    assert re.findall(r"(?im)^\.param\s+slope_code\s*=\s*(\d+)\s*$", text) == [str(slope.slope_idac.DESIGN_CODE)]
    assert harness.SLOPE_PINS.strip() == f".include {harness.SLOPE_PINS_FILE}"
