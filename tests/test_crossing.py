import os
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import crossing  # noqa: E402

CASES = Path(__file__).parent / "cases"
PERIOD = 20e-9
VDD = 1.2


def waveforms(conversions, v0=0.12, slope=1.5e-3, lag=0.4, step=1e-9, shift=0.0):
    """A run of back-to-back conversions: (VIN, code) pairs, a ramp of slope volts a count
    that starts lag counts after each release edge, and the pin shift volts above the source while
    it ramps."""
    length = 30 + 270 * len(conversions)
    time = np.arange(0, length * PERIOD, step)
    phase = (time - 5e-9 + 0.5e-9) % PERIOD
    clk = VDD * np.minimum(np.clip(phase / 1e-9, 0, 1), np.clip((PERIOD / 2 + 1e-9 - phase) / 1e-9, 0, 1))
    rst = np.full_like(time, VDD)
    ramp = np.full_like(time, v0)
    source = np.zeros_like(time)
    valid = np.zeros_like(time)
    bits = np.zeros((8, len(time)))
    for number, (level, code) in enumerate(conversions):
        release = 5e-9 + (20 + 270 * number) * PERIOD
        end = release + 256 * PERIOD
        ramping = (time > release + 2e-9) & (time < end + 2e-9)
        rst[ramping] = 0.0
        counts = (time - release) / PERIOD - lag
        ramp = np.where(ramping, v0 + slope * np.clip(counts, 0, None), ramp)
        source[time >= release - 10 * PERIOD] = level
        done = time >= end + 3e-9
        valid = np.where(done & (time < end + PERIOD), VDD, np.where(done, 0.0, valid))
        for bit in range(8):
            bits[bit][done] = VDD * ((code >> bit) & 1)
    supply = np.where(rst < VDD / 2, -150e-6, -100e-6)
    vin = source + np.where(rst < VDD / 2, shift, 0.0)
    table = {"time": time, "clk": clk, "rst": rst, "ramp": ramp, "vin": vin, "vin_drive": source, "valid": valid,
             "i_vdd": supply}
    table |= {f"code{bit}": bits[bit] for bit in range(8)}
    return table


def write(path, table):
    names = (["time", "v(clk)", "v(rst)", "v(xcore.ramp)", "v(vin)", "v(vin_drive)", "v(valid)"]
             + [f"v(code{bit})" for bit in range(8)] + ["i(vdd)"])
    keys = ["time", "clk", "rst", "ramp", "vin", "vin_drive", "valid"] + [f"code{bit}" for bit in range(8)] + ["i_vdd"]
    np.savetxt(path, np.column_stack([table[key] for key in keys]), header=" ".join(names), comments="")


def test_known_crossing_and_code():
    records = crossing.conversions(waveforms([(0.39, 180)]), VDD)
    assert len(records) == 1
    assert records[0]["count"] == pytest.approx((0.39 - 0.12) / 1.5e-3 + 0.4, abs=0.02)
    assert records[0]["code"] == 180
    assert records[0]["error"] == pytest.approx(180 - 180.4, abs=0.02)
    assert records[0]["slope_mv"] == pytest.approx(1.5, rel=1e-3)
    assert records[0]["ramp_250_mv"] == pytest.approx(120 + 1.5 * 249.6, abs=0.1)
    assert records[0]["ramp_start_mv"] == pytest.approx(120, abs=0.01)


@pytest.mark.parametrize("shift", [0.6e-3, -0.6e-3])
def test_crossing_is_taken_at_the_source_level_not_the_pin(shift):
    record = crossing.conversions(waveforms([(0.39, 180)], shift=shift), VDD)[0]
    assert record["count"] == pytest.approx((0.39 - 0.12) / 1.5e-3 + 0.4, abs=0.02)
    assert record["error"] == pytest.approx(180 - 180.4, abs=0.02)
    assert record["pin_shift_mv"] == pytest.approx(shift * 1e3, abs=1e-6)


@pytest.mark.parametrize("large_shift", [0.5e-3, -0.5e-3])
def test_largest_pin_shift_in_either_order(large_shift):
    small = crossing.conversions(waveforms([(0.3, 120)], shift=0.1e-3), VDD)[0]
    large = crossing.conversions(waveforms([(0.3, 120)], shift=large_shift), VDD)[0]
    for order in ([small, large], [large, small]):
        assert crossing.figures(order)["pin_shift_mv"] == pytest.approx(large_shift * 1e3)


def test_missing_source_column_fails(tmp_path):
    table = waveforms([(0.39, 180)])
    path = tmp_path / "conversion.dat"
    write(path, table)
    lines = path.read_text().splitlines()
    kept = [" ".join(field for index, field in enumerate(line.split()) if index != 5) for line in lines]
    path.write_text("\n".join(kept) + "\n")
    with pytest.raises(crossing.BenchError, match="vin_drive"):
        crossing.read_table(path)


def test_error_sign_follows_code():
    above = crossing.conversions(waveforms([(0.39, 181)]), VDD)[0]["error"]
    below = crossing.conversions(waveforms([(0.39, 179)]), VDD)[0]["error"]
    assert above == pytest.approx(0.6, abs=0.02)
    assert below == pytest.approx(-1.4, abs=0.02)


def test_release_is_the_falling_edge_of_rst():
    table = waveforms([(0.30, 120)])
    edges = crossing.release_edges(table["time"], table["clk"], table["rst"], VDD / 2)
    assert len(edges) == 1
    assert edges[0][0] == pytest.approx(5e-9 + 20 * PERIOD, abs=1e-12)
    assert edges[0][1] - edges[0][0] == pytest.approx(2e-9, abs=1e-9)


def test_input_above_reach_is_extrapolated():
    record = crossing.conversions(waveforms([(0.9, 255)]), VDD)[0]
    assert record["extended"]
    assert record["count"] == pytest.approx((0.9 - 0.12) / 1.5e-3 + 0.4, abs=0.05)


def test_worst_error_in_either_order():
    small, large = (0.2, 53), (0.35, 152)
    for order in ([small, large], [large, small]):
        found = crossing.figures(crossing.conversions(waveforms(order), VDD))
        errors = [abs(record["error"]) for record in crossing.conversions(waveforms(order), VDD)]
        assert found["code_err_lsb"] == pytest.approx(max(errors))
        assert found["code_err_lsb"] == pytest.approx(abs(152 - ((0.35 - 0.12) / 1.5e-3 + 0.4)), abs=0.02)


def test_lowest_ramp_top_and_highest_start_in_either_order():
    low = crossing.conversions(waveforms([(0.3, 120)], v0=0.10, slope=1.2e-3), VDD)[0]
    high = crossing.conversions(waveforms([(0.3, 120)], v0=0.14, slope=1.9e-3), VDD)[0]
    for order in ([low, high], [high, low]):
        found = crossing.figures(order)
        assert found["ramp_250_mv"] == pytest.approx(low["ramp_250_mv"])
        assert found["ramp_start_mv"] == pytest.approx(high["ramp_start_mv"])


def test_power_is_the_mean_over_the_window():
    table = waveforms([(0.3, 120)])
    records = crossing.conversions(table, VDD)
    start, end = records[0]["start"] + 10 * PERIOD, records[0]["start"] + 200 * PERIOD
    assert crossing.mean_power(table, VDD, start, end) == pytest.approx(150e-6 * VDD, rel=1e-3)
    whole = crossing.mean_power(table, VDD, records[0]["start"] - 11 * PERIOD, records[0]["done"])
    assert 100e-6 * VDD < whole < 150e-6 * VDD


def test_short_names():
    assert crossing.short_name("v(xcore.ramp)") == "ramp"
    assert crossing.short_name("i(vdd)") == "i_vdd"
    assert crossing.short_name("time") == "time"


def test_missing_code_fails():
    table = waveforms([(0.3, 120)])
    table["valid"] = np.zeros_like(table["valid"])
    with pytest.raises(crossing.BenchError):
        crossing.conversions(table, VDD)


def test_file_round_trip(tmp_path):
    write(tmp_path / "conversion.dat", waveforms([(0.39, 180)]))
    table = crossing.read_table(tmp_path / "conversion.dat")
    assert crossing.conversions(table, VDD)[0]["code"] == 180


@pytest.mark.parametrize("name", ["crossing_garbled.dat", "crossing_cut.dat", "crossing_no_ramp.dat", "absent.dat"])
def test_bad_files_fail(name):
    with pytest.raises(crossing.BenchError):
        crossing.read_table(CASES / name)


def test_main_fails_without_data(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert crossing.main(["crossing.py", "conversion"]) != 0
    assert "error" in capsys.readouterr().err


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write(tmp_path / "conversion.dat", waveforms([(0.39, 180)]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert crossing.main(["crossing.py", "conversion"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["code_err_lsb"]) == pytest.approx(0.4, abs=0.02)
    assert float(printed["code_1"]) == 180
    assert 100 * VDD < float(printed["power_uw"]) < 150 * VDD


def test_main_needs_supply(tmp_path, monkeypatch):
    write(tmp_path / "conversion.dat", waveforms([(0.39, 180)]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert crossing.main(["crossing.py", "conversion"]) != 0
