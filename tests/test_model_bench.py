"""Tests of the model bench's readers, its noise figures and its conversion deck."""

import math

import numpy as np
import pytest

import model as bench
import ssadc8_model as model
import fake_ngspice
import test_crossing
from pathlib import Path

CASES = Path(__file__).parent / "cases"
PERIOD = bench.CLOCK_PERIOD
VDD = 1.2
RELEASE = 209.5e-9


def write_pairs(path, x, *columns):
    """A wrdata file without wr_singlescale: each vector beside its own copy of the scale."""
    rows = np.column_stack([value for column in columns for value in (x, column)])
    np.savetxt(path, rows, fmt="%.12e")
    return path


# ramp run

def ramp_run(path, v0=0.107, slope=1.7e-3, delay=0.73, settle=1.5, end=5.36e-6, vstart=0.105, releases=1):
    """A ramp run on a 1 ns grid released at RELEASE; the ramp leaves V0 and lags by `delay` counts."""
    step = np.arange(int(round(end / 1e-9)))
    time = step * 1e-9
    clk = np.where((step >= 10) & ((step - 10) % 20 < 10), VDD, 0.0)
    rst = np.where(time < RELEASE + 2e-9, VDD, 0.0)
    if releases == 2:
        rst = np.where((time > 3e-6) & (time < 3.1e-6), VDD, rst)
    position = (time - RELEASE) / PERIOD
    ramp = np.where(position <= 0, v0,
                    v0 + slope * (position - delay) + slope * delay * np.exp(-np.clip(position, 0, None) / settle))
    return write_pairs(path, time, clk, rst, ramp, np.full(time.size, vstart))


@pytest.mark.parametrize("delay", [0.73, -0.3])
def test_ramp_run_gives_the_ramp_terms(tmp_path, delay):
    # The release lies half a sample between two points of the 1 ns grid, which leaves V0 up to
    # 0.015 count of ramp off.
    found, residuals = bench.read_ramp(ramp_run(tmp_path / "ramp.dat", delay=delay), VDD)
    assert found.v0 == pytest.approx(0.107, abs=3e-5)
    assert found.slope == pytest.approx(1.7e-3, rel=1e-4)
    assert found.delay == pytest.approx(delay, abs=0.015)
    assert residuals[0] == pytest.approx(1.7e-3 * delay, abs=3e-5)
    assert residuals[20] == pytest.approx(0.0, abs=1e-6)
    assert found.residual[0] == pytest.approx(1.7e-3 * delay * math.exp(-0.5 / 1.5), abs=5e-6)


def test_ramp_run_missing_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.read_ramp(tmp_path / "ramp.dat", VDD)


def test_ramp_run_garbled_fails():
    with pytest.raises(bench.BenchError):
        bench.read_ramp(CASES / "model_ramp_garbled.dat", VDD)


def test_ramp_run_cut_before_the_last_strobe_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="does not cover"):
        bench.read_ramp(ramp_run(tmp_path / "ramp.dat", end=4e-6), VDD)


def test_ramp_run_with_the_bias_off_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="did not come up"):
        bench.read_ramp(ramp_run(tmp_path / "ramp.dat", vstart=0.02), VDD)


def test_ramp_run_released_twice_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="2 times"):
        bench.read_ramp(ramp_run(tmp_path / "ramp.dat", releases=2), VDD)


# noise

FREQUENCY = np.geomspace(1e3, 10e9, 7 * 20 + 1)
TEMPERATURE = 300.15
SINK = 0.34e-6
SLOPE = 1.7e-3


def operating_point(path, *values, vstart=0.105):
    sweep = np.array([0.099, 0.1, 0.101])
    columns = [np.full(3, vstart), np.full(3, 5e-6), np.full(3, 2e-6)] + [np.full(3, value) for value in values]
    return write_pairs(path, sweep, *columns)


def noise_folder(folder, rppd=1.0, comparator_gain=10.0, vstart=0.105):
    flat = np.ones(FREQUENCY.size)
    rppd_current, rsil_current = 2.0e-6, 22e-6
    operating_point(folder / "noise_op.dat", rppd_current, rsil_current, vstart=vstart)
    operating_point(folder / "noise_sink_op.dat", SINK, 0.105, vstart=vstart)
    for name, current, ratio in (("rppd", rppd_current, rppd), ("rsil", rsil_current, 1.0)):
        resistor = np.geomspace(1e3, 1e6, 16)
        density = math.sqrt(ratio * 4 * model.BOLTZMANN * TEMPERATURE * current / bench.RESISTOR_VOLTS)
        write_pairs(folder / f"noise_{name}.dat", resistor, np.full(resistor.size, density))
    write_pairs(folder / "noise_comparator.dat", FREQUENCY, 1e-8 * flat, 1e-8 / comparator_gain * flat)
    write_pairs(folder / "noise_buffer.dat", FREQUENCY, 2e-9 * flat, 2e-9 * flat)
    write_pairs(folder / "noise_reset.dat", FREQUENCY, 3e-10 * flat, 3e-10 * flat)
    write_pairs(folder / "noise_current.dat", FREQUENCY, 4e-13 * flat, 4e-13 * flat)
    return folder


def test_noise_terms_from_flat_spectra(tmp_path):
    noise, capacitance, ratios = bench.read_noise(noise_folder(tmp_path), SLOPE, TEMPERATURE)
    band = math.sqrt(10e9 - 1e3)
    assert capacitance == pytest.approx(SINK * PERIOD / SLOPE)
    assert noise.comparator == pytest.approx(1e-8 * band / 10, rel=1e-3)
    assert noise.buffer == pytest.approx(2e-9 * band, rel=1e-3)
    assert noise.reset == pytest.approx(3e-10 * band, rel=1e-3)
    assert noise.current == pytest.approx(math.sqrt(4e-13 ** 2 * 256 * PERIOD / 2) / capacitance, rel=0.01)
    assert ratios == {"rppd": pytest.approx(1.0), "rsil": pytest.approx(1.0)}


def test_comparator_noise_goes_back_by_its_own_gain(tmp_path):
    low, _, _ = bench.read_noise(noise_folder(tmp_path, comparator_gain=20.0), SLOPE, TEMPERATURE)
    assert low.comparator == pytest.approx(1e-8 * math.sqrt(10e9 - 1e3) / 20, rel=1e-3)


def test_silent_poly_resistor_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="rppd"):
        bench.read_noise(noise_folder(tmp_path, rppd=0.0), SLOPE, TEMPERATURE)


def test_noise_run_with_the_bias_off_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="did not come up"):
        bench.read_noise(noise_folder(tmp_path, vstart=0.01), SLOPE, TEMPERATURE)


@pytest.mark.parametrize("name", ["noise_op", "noise_comparator", "noise_buffer", "noise_reset", "noise_current",
                                  "noise_rppd", "noise_sink_op"])
def test_missing_noise_output_fails(tmp_path, name):
    noise_folder(tmp_path)
    (tmp_path / f"{name}.dat").unlink()
    with pytest.raises(bench.BenchError):
        bench.read_noise(tmp_path, SLOPE, TEMPERATURE)


def test_garbled_noise_output_fails(tmp_path):
    noise_folder(tmp_path)
    (tmp_path / "noise_buffer.dat").write_text((CASES / "model_noise_garbled.dat").read_text())
    with pytest.raises(bench.BenchError):
        bench.read_noise(tmp_path, SLOPE, TEMPERATURE)


def test_noise_on_another_frequency_grid_fails(tmp_path):
    noise_folder(tmp_path)
    write_pairs(tmp_path / "noise_reset.dat", FREQUENCY * 1.01, np.ones(FREQUENCY.size), np.ones(FREQUENCY.size))
    with pytest.raises(bench.BenchError, match="grid"):
        bench.read_noise(tmp_path, SLOPE, TEMPERATURE)


def test_negative_noise_density_fails(tmp_path):
    noise_folder(tmp_path)
    write_pairs(tmp_path / "noise_current.dat", FREQUENCY, -np.ones(FREQUENCY.size), np.ones(FREQUENCY.size))
    with pytest.raises(bench.BenchError, match="negative"):
        bench.read_noise(tmp_path, SLOPE, TEMPERATURE)


def test_operating_point_of_two_rows_fails(tmp_path):
    path = write_pairs(tmp_path / "noise_op.dat", np.array([0.099, 0.1]), *[np.ones(2)] * 5)
    with pytest.raises(bench.BenchError, match="expected 3"):
        bench.operating_point(path, 5)


# conversion

NETLIST_CELLS = ["ramp_ota", "cgm_bias", "slope_idac", "cmp_preamp", "trim_idac", "cmp_latch"]


def fake_netlist(path):
    path.write_text("".join(f".subckt {name} A B\n.ends {name}\n" for name in NETLIST_CELLS))
    return path


def test_conversion_deck_takes_the_cells_from_the_netlist(tmp_path):
    text = bench.conversion_deck("header.spice", fake_netlist(tmp_path / "cells.spice"), "stdcells.spice", "ssadc8_ctrl.vvp")
    lines = [line.strip() for line in text.splitlines()]
    includes = [line.split()[1] for line in lines if line.lower().startswith(".include")]
    assert includes[:3] == ["header.spice", str(tmp_path / "cells.spice"), "stdcells.spice"]
    assert str(bench.RAMP_INT) in includes and str(bench.CORE) in includes
    assert not any(include.endswith(f"/{name}.spice") for include in includes for name in NETLIST_CELLS)
    assert not any(line.lower().startswith(".param vdd") for line in lines)
    assert any('sim_args=["./ssadc8_ctrl.vvp"]' in line for line in lines)
    assert lines.index(f"echo {bench.MARKER}") == lines.index(".endc") - 1
    assert "set num_threads=1" in lines
    assert any(line.startswith("Xcore ") for line in lines) and any(line.startswith("Vvin ") for line in lines)
    assert "$ROOT" not in text


def test_conversion_deck_keeps_a_cell_the_netlist_lacks(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt cgm_bias A B\n.ends cgm_bias\n")
    text = bench.conversion_deck("header.spice", netlist, "stdcells.spice", "ssadc8_ctrl.vvp")
    assert f".include {bench.ROOT}/spice/cmp_latch.spice" in text
    assert f".include {bench.ROOT}/spice/cgm_bias.spice" not in text


def test_conversion_code_and_crossing(tmp_path):
    path = tmp_path / "conversion.dat"
    test_crossing.write(path, test_crossing.waveforms([(0.39, 180)]))
    code, count = bench.read_conversion(path, VDD)
    assert code == 180
    assert count == pytest.approx((0.39 - 0.12) / 1.5e-3 + 0.4, abs=0.02)


def test_conversion_with_two_codes_fails(tmp_path):
    path = tmp_path / "conversion.dat"
    test_crossing.write(path, test_crossing.waveforms([(0.39, 180), (0.2, 54)]))
    with pytest.raises(bench.BenchError, match="2 conversions"):
        bench.read_conversion(path, VDD)


@pytest.mark.parametrize("name", ["crossing_cut.dat", "crossing_garbled.dat", "missing.dat"])
def test_conversion_cut_garbled_or_missing_fails(name):
    with pytest.raises(bench.BenchError):
        bench.read_conversion(CASES / name, VDD)


# whole script without a simulator

def fake_run(monkeypatch, tmp_path, script):
    """The shared ngspice stand-in, with a netlist that holds the listed cells and a temperature."""
    fake_ngspice.fake_run(monkeypatch, tmp_path, script)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(fake_netlist(tmp_path / "netlist.spice")))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")


def test_main_fails_without_environment(monkeypatch):
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"]:
        monkeypatch.delenv(name, raising=False)
    assert bench.main(["model.py"]) != 0


def test_main_refuses_an_unknown_mode(monkeypatch, tmp_path):
    fake_run(monkeypatch, tmp_path, "exit 0\n")
    assert bench.main(["model.py", "everything"]) == 2


@pytest.mark.parametrize("mode", [[], ["range"]])
@pytest.mark.parametrize("script", ["echo 'Error: no such model'\nexit 1\n",
                                    f"echo '{bench.MARKER}'\nexit 0\n",
                                    f"echo 'Timestep too small'\necho '{bench.MARKER}'\nexit 0\n"])
def test_main_fails_when_ngspice_fails_or_writes_nothing(monkeypatch, tmp_path, capsys, mode, script):
    fake_run(monkeypatch, tmp_path, script)
    assert bench.main(["model.py", *mode]) == 1
    assert "model:" in capsys.readouterr().err


def test_main_refuses_a_ramp_run_with_the_bias_off(monkeypatch, tmp_path, capsys):
    data = plain_ramp_run(tmp_path / "slope_bias_off.dat", vstart=0.015)
    fake_run(monkeypatch, tmp_path, f"cp '{data}' slope.dat\necho '{bench.lag.MARKER}'\nexit 0\n")
    assert bench.main(["model.py", "range"]) == 1
    assert "did not come up" in capsys.readouterr().err


def test_main_range_prints_the_codes_of_a_known_ramp(monkeypatch, tmp_path, capsys):
    data = plain_ramp_run(tmp_path / "slope_known.dat", v0=0.107, slope=1.7e-3, delay=0.73)
    fake_run(monkeypatch, tmp_path, f"cp '{data}' slope.dat\necho '{bench.lag.MARKER}'\nexit 0\n")
    assert bench.main(["model.py", "range"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    # code = ceil(c - 0.5) with c = (VIN - V0) / s + t_d
    assert int(float(printed["code_150mv"])) == math.ceil((0.150 - 0.107) / 1.7e-3 + 0.73 - 0.5)
    assert int(float(printed["code_400mv"])) == math.ceil((0.400 - 0.107) / 1.7e-3 + 0.73 - 0.5)


# the range bench's short ramp run

def plain_ramp_run(path, v0=0.107, slope=1.7e-3, delay=0.73, end=5.4e-6, vstart=0.105):
    """lag.slope_deck()'s output on a 1 ns grid: RAMP, VSTART and the two comparator branch currents."""
    time = np.arange(int(round(end / 1e-9))) * 1e-9
    position = (time - (bench.lag.RESET_TIME + bench.lag.CLOCK_EDGE / 2)) / PERIOD
    ramp = np.where(position <= 0, v0, v0 + slope * (position - delay) + slope * delay * np.exp(-np.clip(position, 0, None) / 1.5))
    return write_pairs(path, time, ramp, np.full(time.size, vstart), np.full(time.size, 5e-6), np.full(time.size, 2e-6))


@pytest.mark.parametrize("delay", [0.73, -0.3])
def test_plain_ramp_run_gives_the_ramp_terms(tmp_path, delay):
    found = bench.read_plain_ramp(plain_ramp_run(tmp_path / "slope.dat", delay=delay))
    assert found.v0 == pytest.approx(0.107, abs=3e-5)
    assert found.slope == pytest.approx(1.7e-3, rel=1e-4)
    assert found.delay == pytest.approx(delay, abs=0.015)


@pytest.mark.parametrize("change", [{"vstart": 0.02}, {"end": 4e-6}])
def test_plain_ramp_run_with_the_bias_off_or_cut_fails(tmp_path, change):
    with pytest.raises((bench.BenchError, bench.harness.BenchError)):
        bench.read_plain_ramp(plain_ramp_run(tmp_path / "slope.dat", **change))


def test_plain_ramp_run_missing_or_garbled_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.read_plain_ramp(tmp_path / "slope.dat")
    with pytest.raises(bench.BenchError):
        bench.read_plain_ramp(CASES / "model_ramp_garbled.dat")


# slope code

class SlopeBench:
    """Stands in for lag.Bench: a slope for each code, or an error."""

    def __init__(self, slopes, error=None):
        self.slopes, self.error, self.asked = slopes, error, []

    def slope(self, code):
        self.asked.append(code)
        if self.error:
            raise self.error
        return self.slopes[code]


def test_slope_array_ratios_are_to_the_design_code():
    fake = SlopeBench({0: 0.8e-3, 58: 1.7e-3, 63: 1.8e-3})
    array, slopes = bench.measure_slope_array(fake)
    assert sorted(fake.asked) == [0, 58, 63]
    assert array.ratio(0) == pytest.approx(0.8 / 1.7)
    assert array.ratio(63) == pytest.approx(1.8 / 1.7)
    assert array.ratio(58) == 1.0 and slopes[0] == 0.8e-3


@pytest.mark.parametrize("slopes", [{0: 1.8e-3, 58: 1.7e-3, 63: 0.8e-3}, {0: 0.8e-3, 58: 1.7e-3, 63: -1.8e-3}])
def test_slope_array_that_falls_with_the_code_fails(slopes):
    with pytest.raises(model.ModelError):
        bench.measure_slope_array(SlopeBench(slopes))


def test_slope_run_that_fails_is_a_bench_error():
    with pytest.raises(bench.BenchError):
        bench.measure_slope_array(SlopeBench({}, bench.lag.LagError("no ramp")))


def test_lowest_code_figures():
    array = model.SlopeArray({0: 0.5, 58: 1.0, 63: 1.05})
    ramp = model.Ramp(0.107, 1.7e-3)
    comparator = model.Comparator(offset=0.17e-3, delay=0.05)
    found = bench.slope_code_figures(array, {0: 0.85e-3, 63: 1.785e-3}, ramp, comparator, 0.27, 0.01)
    assert found["lag_low_model_counts"] == pytest.approx(0.17 / 0.85 + 0.05)
    assert found["lag_low_counts"] == 0.27
    assert (found["slope_ratio_low"], found["slope_ratio_high"]) == (0.5, 1.05)
    assert found["slope_low_mv"] == pytest.approx(0.85)
    assert found["codes_range_design"] == 147
    assert found["codes_range_low"] > found["codes_range_design"] > found["codes_range_high"]
