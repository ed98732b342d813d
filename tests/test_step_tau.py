import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import step_tau  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
RISE, FALL, END = 5e-9, 35e-9, 65e-9


def waveforms(rise_tau, fall_tau, gain=8.0, step=0.2e-9, balance=0.3, half_step=0.5e-3):
    """INP steps up at RISE and down at FALL with 100 ps edges; OUTP - OUTN follows with one pole."""
    edges = [np.arange(edge - 0.2e-9, edge + 0.3e-9, 10e-12) for edge in (RISE, FALL)]
    time = np.unique(np.round(np.concatenate([np.arange(0, END + step / 2, step), *edges]), 15))
    up = np.clip((time - RISE) / 100e-12, 0, 1) - np.clip((time - FALL) / 100e-12, 0, 1)
    inp = balance - half_step + 2 * half_step * up
    low, high = -gain * half_step, gain * half_step
    after_rise = np.clip(time - RISE - 50e-12, 0, None)
    after_fall = np.clip(time - FALL - 50e-12, 0, None)
    out = np.where(time < FALL, low + (high - low) * (1 - np.exp(-after_rise / rise_tau)),
                   high + (low - high) * (1 - np.exp(-after_fall / fall_tau)))
    return time, inp, 0.4 + out / 2, 0.4 - out / 2


def write(path, columns):
    lines = ["time v(inp) v(xcmp.outp) v(outn)"]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


def run(folder, name="preamp"):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "step_tau.py"), name], capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})


# known answers

def test_known_exponential_from_case():
    found = step_tau.figures(step_tau.read_table(CASES / "step_tau_known.dat"))
    assert found["tau_rise_ns"] == pytest.approx(2.0, rel=0.01)
    assert found["tau_fall_ns"] == pytest.approx(3.0, rel=0.01)
    assert found["tau_ns"] == pytest.approx(3.0, rel=0.01)
    assert found["gain"] == pytest.approx(8.0, rel=0.01)


def test_case_matches_its_recipe(tmp_path):
    made = step_tau.figures(step_tau.read_table(write(tmp_path / "preamp.dat", waveforms(2e-9, 3e-9))))
    kept = step_tau.figures(step_tau.read_table(CASES / "step_tau_known.dat"))
    assert made == pytest.approx(kept)


@pytest.mark.parametrize("tau", [1e-9, 2e-9])
def test_factor_two_is_seen(tmp_path, tau):
    found = step_tau.figures(step_tau.read_table(write(tmp_path / "preamp.dat", waveforms(tau, tau))))
    assert found["tau_ns"] == pytest.approx(tau * 1e9, rel=0.03)


@pytest.mark.parametrize("rise, fall", [(2e-9, 3e-9), (3e-9, 2e-9)])
def test_worst_edge_in_either_order(tmp_path, rise, fall):
    found = step_tau.figures(step_tau.read_table(write(tmp_path / "preamp.dat", waveforms(rise, fall))))
    assert found["tau_ns"] == pytest.approx(3.0, rel=0.01)
    assert found["tau_rise_ns"] == pytest.approx(rise * 1e9, rel=0.01)
    assert found["tau_fall_ns"] == pytest.approx(fall * 1e9, rel=0.01)


def test_script_prints_figures(tmp_path):
    write(tmp_path / "preamp.dat", waveforms(2e-9, 3e-9))
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "tau_ns = 3.0" in result.stdout or "tau_ns = 2.99" in result.stdout


# wrong waveforms

def test_swapped_edge_fails(tmp_path):
    time, inp, outp, outn = waveforms(2e-9, 3e-9)
    with pytest.raises(step_tau.BenchError, match="against the rising"):
        step_tau.figures(step_tau.read_table(write(tmp_path / "preamp.dat", (time, inp, outn, outp))))


def test_unsettled_output_fails(tmp_path):
    with pytest.raises(step_tau.BenchError, match="not settled"):
        step_tau.figures(step_tau.read_table(write(tmp_path / "preamp.dat", waveforms(2e-9, 20e-9))))


def test_input_with_one_edge_fails(tmp_path):
    time, inp, outp, outn = waveforms(2e-9, 3e-9)
    keep = time < 30e-9
    with pytest.raises(step_tau.BenchError, match="one rising and one falling"):
        step_tau.figures(step_tau.read_table(write(tmp_path / "preamp.dat", (time[keep], inp[keep], outp[keep], outn[keep]))))


# missing or garbled files

def test_missing_file_fails(tmp_path):
    with pytest.raises(step_tau.BenchError, match="missing"):
        step_tau.read_table(tmp_path / "preamp.dat")
    result = run(tmp_path)
    assert result.returncode == 1
    assert "missing preamp.dat" in result.stderr
    assert "tau_ns" not in result.stdout


def test_garbled_file_fails(tmp_path):
    (tmp_path / "preamp.dat").write_text((CASES / "step_tau_garbled.dat").read_text())
    result = run(tmp_path)
    assert result.returncode == 1
    assert "line 4" in result.stderr
    assert "tau_ns" not in result.stdout


def test_missing_column_fails(tmp_path):
    time, inp, outp, outn = waveforms(2e-9, 3e-9)
    path = tmp_path / "preamp.dat"
    path.write_text("time v(inp) v(outp)\n" + "\n".join(f"{a} {b} {c}" for a, b, c in zip(time, inp, outp)) + "\n")
    with pytest.raises(step_tau.BenchError, match="no column outn"):
        step_tau.read_table(path)
