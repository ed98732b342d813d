"""Tests of the SLOPE search: prediction, step rule, code count, run checks and the whole bench on a fake ngspice."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

from fake_ngspice import fake_run
import test_crossing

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


# codes as a tester reads them

@pytest.mark.parametrize("code", [-1, 64, 2.0, "5"])
def test_check_code_refuses_outside_codes(code):
    with pytest.raises(slope.SlopeError):
        slope.check_code(code)


@pytest.mark.parametrize("count, lag, code", [
    (100.3, 0.1, 100), (100.6, 0.1, 101), (100.6, -0.2, 100), (100.4, 0.1, 100), (100.2, 0.3, 100),
    (100.0, 0.0, 100), (99.2, 0.25, 99), (0.1, 0.1, 0), (254.9, 0.2, 255), (300.0, 0.1, 255),
    (math.inf, 0.1, 255), (-math.inf, 0.1, 0)])
def test_code_read_quantises_as_the_comparator(count, lag, code):
    # ceil(c + l - 0.5): a late comparator (positive lag) reads high sooner, a strobe after the crossing
    assert slope.code_read(count, lag) == code


@pytest.mark.parametrize("count, lag", [(math.nan, 0.1), (100.0, math.nan), (100.0, math.inf)])
def test_code_read_refuses_what_is_not_a_number(count, lag):
    with pytest.raises(slope.SlopeError):
        slope.code_read(count, lag)


# A ramp from 0.105 V at 1.25 mV a count crosses 0.15 V at count 36 and 0.40 V at count 236, and
# reaches 0.4175 V at count 250.
CODES = (36, 236)


def test_reach_read_on_the_line_through_the_codes():
    assert slope.reach_read(CODES) == pytest.approx(0.4175, abs=1e-9)
    assert slope.reach_read((20, 220)) == pytest.approx(0.4375, abs=1e-9)


def test_reach_bound_takes_half_a_code_at_each_end_and_an_early_lag():
    # 0.25 V over 201 counts, from count 236.8 on: 0.40 + 13.2 x 0.25 / 201
    assert slope.reach_bound(CODES) == pytest.approx(0.40 + 13.2 * 0.25 / 201, abs=1e-9)
    assert slope.reach_read(CODES) - slope.reach_bound(CODES) == pytest.approx(1.0821e-3, abs=1e-6)


def test_reach_bound_past_count_250_takes_the_steepest_slope():
    # the top level read at code 252: from count 252.8 back to 250 on 0.25 V over 198 counts
    assert slope.reach_bound((53, 252)) == pytest.approx(0.40 - 2.8 * 0.25 / 198, abs=1e-9)


def test_noise_allowance_known_answer():
    beyond = 14 / 200
    assert slope.noise_allowance(CODES) == pytest.approx(3 * 0.41e-3 * math.hypot(1 + beyond, beyond), rel=1e-9)
    assert 1.3e-3 < slope.noise_allowance(CODES) < 1.35e-3


@pytest.mark.parametrize("codes", [(0, 200), (200, 200), (201, 200), (36,), (36, 256), (36, 236.0), ("36", 236)])
def test_codes_that_give_no_slope_are_refused(codes):
    with pytest.raises(slope.SlopeError):
        slope.reach_bound(codes)
    with pytest.raises(slope.SlopeError):
        slope.noise_allowance(codes)


def test_clears_against_the_guard():
    # bound 416.42 mV less 1.33 mV of noise clears 415.0 mV, not 415.2 mV
    assert slope.clears(CODES, 0.4150)
    assert not slope.clears(CODES, 0.4152)
    # the lower code at the top level is the steeper ramp
    assert slope.clears((36, 235), 0.4152)


def test_clears_fails_a_ramp_that_never_reaches_the_top_level():
    assert not slope.clears((120, 255), 0.2)


def test_guard_covers_the_cold_loss_the_codes_and_the_noise():
    assert slope.TARGET == pytest.approx(0.405)
    assert slope.COLD_LOSS >= 10.1e-3
    # at 1.25 mV a count the guard over the line read from the codes is about 12.8 mV
    guard = slope.reach_read(CODES) - slope.reach_bound(CODES) + slope.noise_allowance(CODES) + slope.COLD_LOSS
    assert 12.5e-3 < guard < 13.5e-3


def measured(code, crossings, vstart=0.104):
    return slope.Ramp(code, slope.TRIM, 0.105, 1.25e-3, 0.105, 0.4175, [], vstart, crossings)


def test_tester_codes_from_a_ramp():
    # crossings 0.065 count later from the release edge: 35.415 and 235.315 with the lag
    assert slope.tester_codes(measured(30, (35.7, 235.6)), 0.15) == (36, 236)
    assert slope.tester_codes(measured(30, (35.28, 235.28)), 0.15) == (35, 235)
    assert slope.tester_codes(measured(30, (35.29, 235.29)), 0.15) == (36, 236)
    assert slope.tester_codes(measured(30, (35.7, math.inf)), 0.15) == (36, 255)
    with pytest.raises(slope.SlopeError):
        slope.tester_codes(measured(30, (35.7,)), 0.15)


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


def test_ramp_figures_need_the_whole_ramp():
    times, ramp = ideal_ramp(0.1, 1.6e-3, counts=61)
    with pytest.raises(slope.SlopeError):
        slope.ramp_figures(times, ramp, 58, slope.TRIM)


def test_ramp_figures_give_the_crossings_of_both_levels():
    times, ramp = ideal_ramp(0.105, 1.25e-3)
    found = slope.ramp_figures(times, ramp, 30, slope.TRIM)
    assert found.crossings == pytest.approx((36.0, 236.0), abs=1e-6)


def test_crossing_count_known_answer():
    # 0.30 V at (0.30 - 0.1) / 1.25 mV = 160 counts after the release, between two 5 ns samples
    times, ramp = ideal_ramp(0.1, 1.25e-3)
    assert slope.crossing_count(times, ramp, 0.30) == pytest.approx(160.0, abs=1e-6)
    assert slope.crossing_count(times, ramp, 0.30013) == pytest.approx(160.104, abs=1e-6)
    # the count runs from the release, not from the start of the run
    assert slope.crossing_count(times, ramp, 0.30, release=80e-9) == pytest.approx(161.0, abs=1e-6)


def test_crossing_count_of_a_level_out_of_reach_or_below_the_start():
    times, ramp = ideal_ramp(0.1, 1.25e-3)
    assert slope.crossing_count(times, ramp, 0.50) == math.inf
    assert slope.crossing_count(times, ramp, 0.05) == 0.0
    with pytest.raises(slope.SlopeError):
        slope.crossing_count(times[:10], ramp[:10], 0.3)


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

def stand_in(scale=1.0, vstarts=None):
    """A run() whose ramp leaves 0.105 V at 1.6 mV a count times scale at code 58, going with the
    unit count, and records the calls."""
    calls = []

    def run(condition, code):
        calls.append((condition.name, code))
        per_count = scale * 1.6e-3 * (47 + code) / 105
        crossings = tuple((value - 0.105) / per_count for value in slope.LEVELS)
        crossings = tuple(count if count <= 256 else math.inf for count in crossings)
        return slope.Ramp(code, condition, 0.105, per_count, 0.105, 0.105 + 250 * per_count, [],
                          (vstarts or {}).get(code, 0.104), crossings)

    return run, calls


def test_search_sets_the_first_code_that_clears():
    # Code 36 (1.265 mV a count) reads 36 and 233, a bound of 419.1 mV with the noise taken off;
    # code 35 reads 36 and 236, 415.1 mV, short of 415.5 mV.
    run, calls = stand_in()
    found, notes = slope.search(run, 0.15)
    assert found["code"] == 36 and found["codes"] == (36, 233) and notes == []
    assert calls == [("trim", 32), ("trim", 48), ("trim", 40), ("trim", 36), ("trim", 34), ("trim", 35),
                     ("cold", 36), ("hot", 36)]
    assert found["trimmed"].code == 36 and found["tested"] == [32, 34, 35, 36, 40, 48]


@pytest.mark.parametrize("scale", [0.75, 0.9, 1.0, 1.3, 1.8])
def test_search_agrees_with_every_code_tried(scale):
    run, _ = stand_in(scale)
    found, _ = slope.search(run, 0.15)
    every = [code for code in range(64) if slope.clears(slope.tester_codes(run(slope.TRIM, code), 0.15))]
    assert found["code"] == every[0]


def test_search_sets_63_when_nothing_clears():
    run, calls = stand_in(0.6)
    found, notes = slope.search(run, 0.15)
    assert found["code"] == 63
    assert len(notes) == 1 and "63 is set" in notes[0]
    assert [call for call in calls if call[0] == "trim"] == [("trim", code) for code in (32, 48, 56, 60, 62, 63)]


def test_search_refuses_a_new_mismatch_draw():
    run, _ = stand_in(vstarts={48: 0.1041})
    with pytest.raises(slope.SlopeError, match="draws differ"):
        slope.search(run, 0.15)


def test_same_part_allows_solver_noise():
    first = slope.Ramp(58, slope.TRIM, 0.105, 1.6e-3, 0.105, math.nan, [], 0.10400)
    slope.same_part(first, first._replace(code=35, vstart=0.10404))
    with pytest.raises(slope.SlopeError):
        slope.same_part(first, first._replace(code=35, vstart=0.10394))
    with pytest.raises(slope.SlopeError):
        slope.same_part(first, first._replace(code=35, vstart=math.nan))


@pytest.mark.parametrize("seed, corner", [("3", "slow"), ("3", "typical"), ("", "slow")])
def test_lag_at_test_held_for_samples_and_measured_otherwise(monkeypatch, seed, corner):
    monkeypatch.setattr(slope, "HELD_LAG", {"slow": 0.12, "typical": 0.10})

    class Bench:
        def lag(self):
            return 0.16, 0.0625

    value, found = slope.lag_at_test(Bench(), seed, corner)
    if seed:
        assert value == slope.HELD_LAG[corner] and found == {"lag_counts": value}
    else:
        assert value == 0.16
        assert found == {"lag_counts": 0.16, "lag_resolution_counts": 0.0625,
                         "lag_held_err_counts": pytest.approx(0.04)}


@pytest.mark.parametrize("held", [{}, {"slow": math.nan}])
def test_lag_at_test_refuses_a_sample_without_a_held_lag(monkeypatch, held):
    monkeypatch.setattr(slope, "HELD_LAG", held)
    with pytest.raises(slope.SlopeError):
        slope.lag_at_test(None, "3", "slow")


def test_held_lags_are_given_for_the_three_corners():
    assert set(slope.HELD_LAG) == {"typical", "slow", "fast"}
    assert all(0 < value < slope.LAG_LIMIT for value in slope.HELD_LAG.values())


# the whole bench on a fake ngspice

def fake(monkeypatch, tmp_path, faults="", extra=0, tempco=1e-4, lag=0.15, seed="", corner="typical"):
    fake_run(monkeypatch, tmp_path, f"exec '{sys.executable}' '{FAKE}' \"$@\"\n")
    (tmp_path / "netlist.spice").write_text(".subckt cgm_bias VDD VSS\n.ends\n")
    monkeypatch.setenv("FAKE_SLOPE", faults)
    monkeypatch.setenv("FAKE_EXTRA", str(extra))
    monkeypatch.setenv("FAKE_TEMPCO", str(tempco))
    monkeypatch.setenv("FAKE_LAG", str(lag))
    monkeypatch.setenv("SIGNOFF_SEED", seed)
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    monkeypatch.setattr(slope.macro_run, "LOGIC_IMAGE", tmp_path / "ssadc8_ctrl.vvp")
    (tmp_path / "ssadc8_ctrl.vvp").write_text("image\n")


def printed(text):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in text.splitlines() if " = " in line)}


def expected_codes(start, per_count):
    low = (0.15 - start) / per_count - 0.5
    high = (0.40 - start) / per_count - 0.5
    return math.floor(high) - math.ceil(low) + 1


def test_main_known_answer(monkeypatch, tmp_path, capsys):
    fake(monkeypatch, tmp_path)
    assert slope.main(["slope.py"]) == 0
    found = printed(capsys.readouterr().out)
    # as the stand-in: code 36 reads 36 and 233, code 35 falls short
    assert found["code"] == 36
    assert (found["code_low"], found["code_high"]) == (36, 233)
    assert found["tested"] == 6 and found["runs"] == 8
    assert found["lag_counts"] == pytest.approx(0.15, abs=found["lag_resolution_counts"])
    assert found["lag_resolution_counts"] == pytest.approx(1 / 64)

    # the fake: 1.6 mV a count at code 58, 27 C, 1.08 V; +1e-4/K and +5%/V; V0 0.105 V +0.33 mV/K +20 mV/V
    at_code = 1.6e-3 * 83 / 105
    cold = at_code * (1 - 27e-4)
    hot = at_code * (1 + 58e-4) * (1 + 0.05 * 0.24)
    cold_start = 0.105 - 27 * 0.33e-3
    hot_start = 0.105 + 58 * 0.33e-3 + 0.02 * 0.24
    # counted from the release edge, 1.3 ns before RST falls
    assert found["crossing_high"] == pytest.approx((0.40 - 0.105) / at_code + 0.065, abs=1e-3)
    assert found["reach_trim_mv"] == pytest.approx(1e3 * (0.105 + 250 * at_code), abs=1e-3)
    assert found["reach_read_mv"] == pytest.approx(1e3 * (0.40 + 0.25 / 197 * 17), abs=1e-3)
    assert found["needed_mv"] == pytest.approx(415.5)
    assert found["reach_mv"] == pytest.approx(1e3 * (cold_start + 250 * cold), abs=1e-3)
    assert found["start_mv"] == pytest.approx(1e3 * (hot_start + 0.25 * hot), abs=1e-3)
    assert found["codes_cold"] == expected_codes(cold_start, cold)
    assert found["codes_hot"] == expected_codes(hot_start, hot)
    assert found["codes"] == found["codes_hot"] < found["codes_cold"]
    assert found["slope_cold_mv"] == pytest.approx(1e3 * cold, rel=1e-5)
    assert found["slope_hot_mv"] == pytest.approx(1e3 * hot, rel=1e-5)
    assert found["v0_drift_mv"] == pytest.approx(-27 * 0.33 + 0.25 * 1e3 * (cold - at_code), abs=1e-3)
    names = sorted(path.name for path in (tmp_path / "run").glob("[0-9]*.sp"))
    assert names == ["1_trim_32.sp", "2_trim_48.sp", "3_trim_40.sp", "4_trim_36.sp", "5_trim_34.sp",
                     "6_trim_35.sp", "7_cold_36.sp", "8_hot_36.sp"]


def test_main_takes_the_cold_codes_when_they_are_fewer(monkeypatch, tmp_path, capsys):
    fake(monkeypatch, tmp_path, tempco=-3e-3)
    assert slope.main(["slope.py"]) == 0
    found = printed(capsys.readouterr().out)
    assert found["codes"] == found["codes_cold"] < found["codes_hot"]


def test_main_a_ramp_slower_than_the_count_sets_a_higher_code(monkeypatch, tmp_path, capsys):
    # Six units fewer than the count says: code 36 (1.244 mV a count) reads 36 and 237, a bound of
    # 413.8 mV with the noise taken off, and code 37 (1.261 mV) reads 36 and 234, 417.8 mV.
    fake(monkeypatch, tmp_path, extra=-6)
    assert slope.main(["slope.py"]) == 0
    found = printed(capsys.readouterr().out)
    assert found["code"] == 37 and (found["code_low"], found["code_high"]) == (36, 234)
    assert found["reach_bound_mv"] - found["noise_allowance_mv"] >= found["needed_mv"]


def test_main_a_sample_takes_the_held_lag_and_runs_no_lag_routine(monkeypatch, tmp_path, capsys):
    fake(monkeypatch, tmp_path, seed="4", corner="slow")
    monkeypatch.setattr(slope, "HELD_LAG", {"slow": 0.2})
    assert slope.main(["slope.py"]) == 0
    found = printed(capsys.readouterr().out)
    assert found["lag_counts"] == 0.2 and "lag_resolution_counts" not in found
    assert not list((tmp_path / "run").glob("lag_*.sp"))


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
    ("lag_no_data", "lag at test"),
])
def test_main_fails_on_a_bad_run(monkeypatch, tmp_path, capsys, faults, message):
    fake(monkeypatch, tmp_path, faults)
    assert slope.main(["slope.py"]) == 1
    assert message in capsys.readouterr().err


def test_main_fails_without_environment(monkeypatch):
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]:
        monkeypatch.delenv(name, raising=False)
    assert slope.main(["slope.py"]) != 0


def test_main_refuses_an_unknown_mode():
    assert slope.main(["slope.py", "reads"]) == 2
    assert slope.main(["slope.py", "read", "again"]) == 2


# the code read from the whole macro

def conversion_run(tmp_path, code, per_count=1.6e-3 * 83 / 105, lag=0.1):
    """A whole-macro conversion of 0.40 V on the set code's ramp, returning `code`."""
    path = tmp_path / "read_case.dat"
    test_crossing.write(path, test_crossing.waveforms([(0.40, code)], v0=0.105, slope=per_count, lag=lag))
    return path


@pytest.mark.parametrize("code, error", [(233, 0), (234, 1), (232, 1)])
def test_main_read_compares_the_code_from_code_with_the_search(monkeypatch, tmp_path, capsys, code, error):
    fake(monkeypatch, tmp_path, corner="fast")
    monkeypatch.setenv("FAKE_CONVERSION", str(conversion_run(tmp_path, code)))
    assert slope.main(["slope.py", "read"]) == 0
    found = printed(capsys.readouterr().out)
    assert (found["code"], found["code_search"], found["code_read"]) == (36, 233, code)
    assert found["code_read_err"] == error
    # the conversion's ramp leaves 0.1 count after the CLK edge, the search's 0.065 count
    assert found["crossing_read"] == pytest.approx((0.40 - 0.105) / (1.6e-3 * 83 / 105) + 0.1, abs=0.02)
    assert found["crossing_diff"] == pytest.approx(0.035, abs=0.02)
    text = (tmp_path / "run" / "read.sp").read_text()
    assert ".param slope_code=36" in text and "vin_level=0.4 " in text
    assert text.index(".param slope_code=36") > text.index("slope_pins.inc")


def test_main_read_refuses_a_sample(monkeypatch, tmp_path, capsys):
    fake(monkeypatch, tmp_path, seed="2", corner="fast")
    assert slope.main(["slope.py", "read"]) == 1
    assert "nominal" in capsys.readouterr().err


@pytest.mark.parametrize("content", ["", "garbled"])
def test_main_read_fails_on_a_missing_or_garbled_conversion(monkeypatch, tmp_path, capsys, content):
    fake(monkeypatch, tmp_path, corner="fast")
    path = tmp_path / "read_case.dat"
    if content:
        path.write_text(conversion_run(tmp_path, 233).read_text().replace("e-", "x-", 40))
    else:
        path.write_text("")
    monkeypatch.setenv("FAKE_CONVERSION", str(path))
    assert slope.main(["slope.py", "read"]) == 1
    assert "read:" in capsys.readouterr().err


def test_read_deck_sets_the_condition_code_and_input(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt cmp_latch A B\n.ends cmp_latch\n")
    header = slope.test_header(tmp_path, tmp_path / "header.spice")
    text = slope.read_deck(header, netlist, "cells.spice", 11, 0.40)
    assert f".include {header}" in text and "cmp_latch.spice" not in text
    assert header.read_text().splitlines()[1:] == [".temp 27", ".param vdd=1.08"]
    assert ".param vin_level=0.4 " in text and ".param vdd=" not in text
    assert text.splitlines().index(".param slope_code=11") + 1 == \
        next(k for k, line in enumerate(text.splitlines()) if line.startswith(".tran"))
    with pytest.raises(slope.SlopeError):
        slope.read_deck(header, netlist, "cells.spice", 64, 0.40)


def test_slope_pins_file_sets_the_design_code():
    """The SPICE decks' SLOPE pins default to the code that the Python benches call the design code."""
    import re
    import harness
    text = harness.SLOPE_PINS_FILE.read_text()
    assert re.findall(r"(?im)^\.param\s+slope_code\s*=\s*(\d+)\s*$", text) == [str(slope.slope_idac.DESIGN_CODE)]
    assert harness.SLOPE_PINS.strip() == f".include {harness.SLOPE_PINS_FILE}"
