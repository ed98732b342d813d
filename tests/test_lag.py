"""Tests of the comparator lag routine, its bench geometry and its decks."""

import math
from pathlib import Path

import numpy as np
import pytest

from fake_ngspice import fake_run

import lag
import harness

PERIOD = lag.CLOCK_PERIOD


def comparator(delay_counts, offset=0.0):
    """Decisions of an ideal comparator that judges the input as it stood delay_counts before each strobe
    and flips offset volts late."""
    def decide(start, slope, strobes):
        return [1 if start + slope * (strobe - delay_counts * PERIOD) - lag.VIN > offset else 0 for strobe in strobes]
    return decide


def stepped_runs(delay_counts, steps=10, slope=1.6e-3 / PERIOD):
    """Runs whose crossing moves through one strobe period in equal steps."""
    strobes = lag.strobe_times(30)
    runs = []
    for step in range(steps):
        crossing = strobes[15] + step * PERIOD / steps
        start = lag.VIN - slope * crossing
        runs.append((crossing, strobes, comparator(delay_counts)(start, slope, strobes)))
    return runs


# strobe instants

def test_strobes_are_the_falling_edges():
    assert lag.strobe_times(3, delay=10e-9, period=20e-9, edge=100e-12) == pytest.approx([20.05e-9, 40.05e-9, 60.05e-9])


# one run

def test_run_bounds_known_answer():
    strobes = [20.05e-9 + k * PERIOD for k in range(8)]
    low, high = lag.run_bounds(100e-9, strobes, [0, 0, 0, 0, 0, 1, 1, 1], PERIOD)
    assert low == pytest.approx(0.0025)
    assert high == pytest.approx(1.0025)


def test_run_bounds_late_flip_gives_positive_lag():
    strobes = [k * PERIOD for k in range(6)]
    low, high = lag.run_bounds(1.5 * PERIOD, strobes, [0, 0, 0, 0, 1, 1], PERIOD)
    assert (low, high) == pytest.approx((1.5, 2.5))
    low, high = lag.run_bounds(1.5 * PERIOD, strobes, [0, 0, 1, 1, 1, 1], PERIOD)
    assert (low, high) == pytest.approx((-0.5, 0.5))


# many runs

@pytest.mark.parametrize("delay_counts", [0.23, -0.17, 0.0, 0.46, 1.3])
def test_ten_steps_find_the_lag(delay_counts):
    assert lag.lag_counts(stepped_runs(delay_counts), PERIOD) == pytest.approx(delay_counts, abs=0.051)


def test_runs_in_either_order_agree():
    runs = stepped_runs(0.23)
    assert lag.lag_bounds(runs, PERIOD) == lag.lag_bounds(list(reversed(runs)), PERIOD)


@pytest.mark.parametrize("delay_counts", [0.23, -0.23, 0.115, 0.0, -0.49])
def test_bisection_finds_the_lag(delay_counts):
    slope = 1.3e-3 / PERIOD
    strobes = lag.strobe_times(20)
    calls = []

    def run(target):
        calls.append(target)
        crossing = strobes[10] - target * PERIOD
        return crossing, strobes, comparator(delay_counts)(lag.VIN - slope * crossing, slope, strobes)

    low, high = lag.bisect_lag(run, PERIOD, count=8)
    assert len(calls) == 8
    assert high - low == pytest.approx(1 / 128)
    assert low <= delay_counts < high


def test_runs_that_disagree_fail():
    strobes = [k * PERIOD for k in range(6)]
    early = (1.5 * PERIOD, strobes, [0, 0, 1, 1, 1, 1])
    late = (1.5 * PERIOD, strobes, [0, 0, 0, 0, 1, 1])
    with pytest.raises(lag.LagError):
        lag.lag_bounds([early, late], PERIOD)


@pytest.mark.parametrize("crossing, strobes, decisions", [
    (30e-9, [0.0, 20e-9, 40e-9, 60e-9], [0, 1, 0, 1]),
    (30e-9, [0.0, 20e-9, 40e-9, 60e-9], [0, 0, 0, 0]),
    (30e-9, [0.0, 20e-9, 40e-9, 60e-9], [1, 1, 1, 1]),
    (30e-9, [0.0, 20e-9, 40e-9, 60e-9], [1, 1, 0, 0]),
    (30e-9, [0.0, 20e-9, 40e-9], [0, 0, 1, 1]),
    (30e-9, [0.0, 20e-9, 40e-9, 60e-9], [0, 0, 2, 1]),
    (30e-9, [0.0, 40e-9, 20e-9, 60e-9], [0, 0, 1, 1]),
    (float("nan"), [0.0, 20e-9, 40e-9, 60e-9], [0, 0, 1, 1]),
    (30e-9, [0.0, float("nan"), 40e-9, 60e-9], [0, 0, 1, 1]),
    (30e-9, [], []),
])
def test_garbled_runs_fail(crossing, strobes, decisions):
    with pytest.raises(lag.LagError):
        lag.lag_bounds([(crossing, strobes, decisions)], PERIOD)


def test_no_runs_or_no_period_fail():
    with pytest.raises(lag.LagError):
        lag.lag_bounds([], PERIOD)
    with pytest.raises(lag.LagError):
        lag.lag_bounds(stepped_runs(0.2), 0.0)


# delay and slope

def test_delay_takes_the_offset_out():
    assert lag.delay_ns(0.2, -0.16e-3, 1.6e-3) == pytest.approx(6.0)
    assert lag.delay_ns(0.2, 0.16e-3, 1.6e-3) == pytest.approx(2.0)
    with pytest.raises(lag.LagError):
        lag.delay_ns(0.2, 0.0, 0.0)


def test_fit_slope_over_counts_20_to_60():
    release = 100e-9
    times = np.arange(0, release + 70 * PERIOD, 1e-9)
    counts = np.clip((times - release) / PERIOD, 0, None)
    ramp = 0.11 + 1.6e-3 * counts - 2e-3 * np.exp(-counts / 2)
    assert lag.fit_slope(times, ramp, release) == pytest.approx(1.6e-3, rel=1e-4)


def test_fit_slope_short_or_falling_run_fails():
    times = np.arange(0, 1e-6, 1e-9)
    with pytest.raises(lag.LagError):
        lag.fit_slope(times, 0.11 + 1e5 * times, 100e-9)
    times = np.arange(0, 2e-6, 1e-9)
    with pytest.raises(lag.LagError):
        lag.fit_slope(times, 0.5 - 1e5 * times, 100e-9)


# bench geometry, with an ideal comparator in place of ngspice

def fake_bench(monkeypatch, delay_counts, offset=0.0):
    bench = lag.Bench(Path("."), "header", "netlist", "cells", 1.2)
    decide = comparator(delay_counts, offset)
    monkeypatch.setattr(bench, "clocked", lambda name, start, slope, strobes, step: decide(start, slope, strobes))
    return bench


@pytest.mark.parametrize("delay_counts", [0.23, -0.12])
@pytest.mark.parametrize("slope", [1.26e-3, 2.16e-3])
def test_lag_runs_cross_vin_where_asked(monkeypatch, delay_counts, slope):
    bench = fake_bench(monkeypatch, delay_counts)
    low, high = lag.bisect_lag(lambda target: bench.lag_run(target, slope), PERIOD)
    assert low <= delay_counts < high


@pytest.mark.parametrize("offset", [0.37e-3, -1.9e-3])
def test_offset_from_slow_ramps(monkeypatch, offset):
    bench = fake_bench(monkeypatch, 0.2, offset)
    assert bench.offset() == pytest.approx(offset, abs=lag.FINE_STEP)


def test_offset_outside_the_coarse_window_fails(monkeypatch):
    bench = fake_bench(monkeypatch, 0.2, 6e-3)
    with pytest.raises(harness.WindowMiss):
        bench.offset()


# decks

def lines_of(text):
    return [line.split() for line in text.splitlines() if line.strip() and not line.startswith("*")]


def test_comparator_deck_clocks_the_latch_through_the_core_gate():
    lines = lines_of(lag.comparator_deck("header", "netlist", "cells", 0.33, 0.40, 1e-6, "lag_1", 1e-10))
    assert ["XCLK_GATE", "clkb", "clk", "eni", "vdd", "0", "sg13g2_nand2_1"] in lines
    assert ["XCLK_INV", "clki", "clkb", "vdd", "0", "sg13g2_inv_2"] in lines
    assert ["XCLK_LATCH", "clkl", "clki", "enb", "vdd", "0", "sg13g2_nor2_1"] in lines
    assert ["XLAT", "vdd", "0", "outp", "outn", "cmp_load", "clkl", "decide", "cmp_latch"] in lines
    assert ["XDAC", "vdd", "0", "trim_load", "0", "0", "0", "0", "0", "0", "outp", "outn", "trim_idac"] in lines
    assert ["XMUX", "vdd", "0", "ramp", "vin", "0", "vdd", "inp", "cmp_inmux"] in lines
    assert ["XPRE", "vdd", "0", "inp", "vin", "outp", "outn", "cmp_load", "enb", "cmp_preamp"] in lines
    assert ["RVIN", "vin_drive", "vin", "20000"] in lines and ["CVIN", "vin", "0", "2e-12"] in lines
    assert any(words[0] == ".nodeset" for words in lines)
    assert ["wrdata", "lag_1.dat", "v(cmp)", "v(vstart)", "i(vicmp)", "i(vitrim)"] in lines
    assert ["XOTA_LOAD", "ota_bias", "ota_bias", "vdd", "vdd", "sg13_lv_pmos", "w=4u", "l=1u", "ng=1"] in lines
    assert not [words for words in lines if words[0].upper() == "XRAMP_HELD"]


def test_slope_deck_runs_the_real_ramp():
    text = lag.slope_deck("header", "netlist", "cells", 1.4e-6)
    lines = lines_of(text)
    assert [".include", str(lag.harness.RAMP_INT)] in lines
    assert ["XRAMP", "vdd", "0", "vstart", "ota_bias", "ramp_bias", "rst", "enb", "ramp", "ramp_int"] in lines
    assert ["XSLOPE", "vdd", "0", "slope_bias", "s0", "s1", "s2", "s3", "s4", "s5", "ramp_bias", "slope_idac"] in lines
    assert [".param", "slope_code=58"] in lines
    assert lag.harness.RAMP_INT.is_file()


def test_slope_deck_at_another_code_sets_its_pins_and_output():
    lines = lines_of(lag.slope_deck("header", "netlist", "cells", 1.4e-6, 0, "slope_0"))
    # the code comes after the include of the pins' default, so it holds
    assert lines.index([".param", "slope_code=0"]) > lines.index([".include", str(lag.harness.SLOPE_PINS_FILE)])
    assert ["wrdata", "slope_0.dat", "v(ramp)", "v(vstart)", "i(vicmp)", "i(vitrim)"] in lines
    with pytest.raises(lag.LagError):
        lag.slope_deck("header", "netlist", "cells", 1.4e-6, 64)


def test_comparator_deck_leaves_the_slope_array_out():
    lines = lines_of(lag.comparator_deck("header", "netlist", "cells", 0.29, 0.31, 1e-6, "lag_1", 1))
    assert not [words for words in lines if words[0].upper() == "XSLOPE"]
    assert [words[:3] for words in lines if words[0].upper().startswith("XSLOPE_")] == [
        ["XSLOPE_DIODE", "slope_bias", "slope_bias"]]


def test_slope_deck_loads_ib_slope_with_the_array_only():
    lines = lines_of(lag.slope_deck("header", "netlist", "cells", 1.4e-6))
    assert not [words for words in lines if words[0].upper().startswith("XSLOPE_")]


# whole script without a simulator

def test_main_fails_without_environment(monkeypatch):
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]:
        monkeypatch.delenv(name, raising=False)
    assert lag.main() != 0




@pytest.mark.parametrize("script", ["echo 'Error: no such model'\nexit 1\n",
                                    "echo 'lag run done'\nexit 0\n",
                                    "echo 'Timestep too small'\necho 'lag run done'\nexit 0\n"])
def test_main_fails_when_ngspice_fails_or_writes_nothing(monkeypatch, tmp_path, capsys, script):
    fake_run(monkeypatch, tmp_path, script)
    assert lag.main() == 1
    assert "lag:" in capsys.readouterr().err


def test_main_refuses_a_ramp_run_with_the_bias_off(monkeypatch, tmp_path, capsys):
    rows = []
    for k in range(1500):
        time = k * 1e-9
        ramp = 0.11 + max(0.0, time - 100e-9) * 8e4
        rows.append(f" {time:e} {ramp:e} {time:e} 0.015 {time:e} 0.9e-6 {time:e} 0.4e-6")
    data = tmp_path / "slope_bias_off.dat"
    data.write_text("\n".join(rows) + "\n")
    fake_run(monkeypatch, tmp_path, f"cp '{data}' slope.dat\necho 'lag run done'\nexit 0\n")
    assert lag.main() == 1
    assert "did not come up" in capsys.readouterr().err


# lag runs on a stand-in comparator

def ideal_bench(tmp_path, delay_counts):
    bench = lag.Bench(tmp_path, "header", "netlist", "cells", 1.2)
    bench.lengths = []

    def clocked(name, start, slope, strobes, step):
        bench.lengths.append(len(strobes))
        return comparator(delay_counts)(start, slope, strobes)

    bench.clocked = clocked
    return bench


def test_lag_run_leads_by_20_mv_or_by_the_counts_given(tmp_path):
    bench = ideal_bench(tmp_path, 0.2)
    bench.lag_run(0.0, 0.8e-3)
    bench.lag_run(0.0, 0.8e-3, 12)
    # 2 skipped strobes and the lead (20 mV over 0.8 mV a count is 25), the crossing's strobe and 3 after it
    assert bench.lengths == [2 + 25 + 1 + 3, 2 + 12 + 1 + 3]


def test_low_code_lag_takes_the_design_lead_and_four_runs(tmp_path):
    import model as model_bench
    bench = ideal_bench(tmp_path, 0.23)
    lag_low, resolution = model_bench.measure_low_lag(bench, 0.79e-3, 1.71e-3)
    assert bench.lengths == [2 + 12 + 1 + 3] * model_bench.LOW_LAG_RUNS
    assert resolution == pytest.approx(1 / 16)
    assert abs(lag_low - 0.23) <= resolution
