import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import decision  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
PERIOD = 20e-9
FIRST = 20e-9
VDD = 1.2


def ramp(time, start, width=100e-12):
    return np.clip((time - start) / width, 0, 1)


def waveforms(delays, signs=None, step=5e-12):
    """A run of strobes with OUT moving delays[k] after each rising CLK 50 % point; signs alternate."""
    count = len(delays)
    if signs is None:
        signs = [1 if k % 2 == 0 else -1 for k in range(count)]
    time = np.arange(0, FIRST + count * PERIOD, step)
    clk = np.zeros_like(time)
    out = np.zeros_like(time)
    level = 0.0
    stepped = np.zeros_like(time)
    for k, (delay, sign) in enumerate(zip(delays, signs)):
        edge = FIRST + k * PERIOD
        clk += VDD * (ramp(time, edge - 50e-12) - ramp(time, edge + PERIOD / 2 - 50e-12))
        stepped = np.where(time >= edge - PERIOD / 2, 0.2e-3 * sign, stepped)
        target = VDD if sign > 0 else 0.0
        if delay is not None:
            out = np.where(time >= edge, level + (target - level) * ramp(time, edge + delay - 50e-12), out)
            level = target
    return {"time": time, "clk": clk, "out": out, "step": stepped}


def write(path, table):
    names = "time v(clkl) v(decide) step"
    np.savetxt(path, np.column_stack([table[key] for key in ("time", "clk", "out", "step")]), header=names, comments="")


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "decision.py")], env=environment,
                          capture_output=True, text=True)


def test_known_answer():
    delays = [1e-9, 1e-9, 0.8e-9, 1.5e-9, 0.9e-9, 1.2e-9, 0.7e-9, 1.1e-9]
    results = decision.figures(decision.decisions(waveforms(delays), VDD))
    assert results["decision_rise_ns"] == pytest.approx(0.9, abs=0.01)
    assert results["decision_fall_ns"] == pytest.approx(1.5, abs=0.01)
    assert results["decision_ns"] == pytest.approx(1.5, abs=0.01)


@pytest.mark.parametrize("worse, expected", [(2, 3.0), (3, 3.0)])
def test_worst_in_either_order(worse, expected):
    delays = [1e-9] * 8
    delays[worse] = 3e-9
    results = decision.figures(decision.decisions(waveforms(delays), VDD))
    assert results["decision_ns"] == pytest.approx(expected, abs=0.01)
    side = "decision_rise_ns" if worse % 2 == 0 else "decision_fall_ns"
    assert results[side] == pytest.approx(expected, abs=0.01)


def test_settle_strobes_are_left_out():
    delays = [8e-9, 8e-9] + [1e-9] * 6
    results = decision.figures(decision.decisions(waveforms(delays), VDD))
    assert results["decision_ns"] == pytest.approx(1.0, abs=0.01)


def test_wrong_decision_fails():
    signs = [1, -1, 1, -1, 1, -1, 1, -1]
    table = waveforms([1e-9] * 8, signs)
    table["step"] = -table["step"]
    with pytest.raises(decision.BenchError, match="wrong way"):
        decision.decisions(table, VDD)


def test_missing_decision_fails():
    delays = [1e-9] * 8
    delays[5] = None
    with pytest.raises(decision.BenchError):
        decision.decisions(waveforms(delays), VDD)


def test_clock_from_the_falling_edge_is_not_taken():
    table = waveforms([1e-9] * 8)
    table["clk"] = VDD - table["clk"]
    with pytest.raises(decision.BenchError):
        decision.decisions(table, VDD)


def test_one_sign_only_fails():
    signs = [1, -1] + [1] * 6
    table = waveforms([1e-9] * 8, signs)
    with pytest.raises(decision.BenchError):
        decision.decisions(table, VDD)


def test_script_prints_the_figure(tmp_path):
    write(tmp_path / "latch.dat", waveforms([1e-9, 1e-9, 2e-9, 1e-9, 1e-9, 2.5e-9, 1e-9, 1e-9]))
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "decision_ns = 2.5" in result.stdout


def test_script_fails_on_a_wrong_decision(tmp_path):
    table = waveforms([1e-9] * 8)
    table["step"] = -table["step"]
    write(tmp_path / "latch.dat", table)
    result = run(tmp_path)
    assert result.returncode == 1
    assert "wrong way" in result.stderr
    assert "decision_ns" not in result.stdout


def test_script_fails_on_a_missing_file(tmp_path):
    result = run(tmp_path)
    assert result.returncode == 1
    assert "missing latch.dat" in result.stderr


@pytest.mark.parametrize("case", ["latch_garbled.dat", "latch_cut.dat"])
def test_script_fails_on_a_bad_file(tmp_path, case):
    (tmp_path / "latch.dat").write_text((CASES / case).read_text())
    result = run(tmp_path)
    assert result.returncode == 1
    assert result.stderr.startswith("error:")
    assert result.stdout == ""
