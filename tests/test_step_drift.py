"""Tests of the trim step drift figures from the drift bench's sweeps."""

import shutil
from pathlib import Path

import numpy as np
import pytest

import step_drift

CASES = Path(__file__).parent / "cases"
HEADER = " ".join(step_drift.NAMES)


def sweep_text(step, offset=0.0, gain=8.0, swap=False, vstart=0.105, points=601):
    """A nested sweep as the deck writes it: code 31 balances at offset - 31 steps, code 63 at offset + 31."""
    lines = [HEADER]
    for sign in (0, 1):
        code_sign = (1 - sign) if swap else sign
        centre = offset + (31 * step if code_sign else -31 * step)
        for x in np.linspace(0.27, 0.33, points):
            difference = x - 0.3
            outp = 0.33 + gain * (difference - centre) / 2
            outn = 0.33 - gain * (difference - centre) / 2
            lines.append(" ".join(f"{value:.10e}" for value in (x, difference, outp, outn, sign, vstart, 2e-6, 5e-6)))
    return "\n".join(lines) + "\n"


def write_all(folder, steps, **options):
    for celsius, value in steps.items():
        (folder / f"step_drift_{celsius}.dat").write_text(sweep_text(value, **options))


# known answers

def test_flat_step_has_no_drift(tmp_path):
    write_all(tmp_path, {0: 0.45e-3, 27: 0.45e-3, 85: 0.45e-3}, offset=0.7e-3)
    found = step_drift.figures(tmp_path)
    assert found["step_27c_mv"] == pytest.approx(0.45, rel=1e-4)
    assert found["drift_pct"] == pytest.approx(0, abs=0.02)


def test_known_drift(tmp_path):
    # 0.440 and 0.468 mV against 0.450: -2.22 % cold, +4.00 % hot
    write_all(tmp_path, {0: 0.440e-3, 27: 0.450e-3, 85: 0.468e-3})
    found = step_drift.figures(tmp_path)
    assert found["step_0c_mv"] == pytest.approx(0.440, rel=1e-4)
    assert found["step_85c_mv"] == pytest.approx(0.468, rel=1e-4)
    assert found["drift_0c_pct"] == pytest.approx(-2.222, abs=0.01)
    assert found["drift_85c_pct"] == pytest.approx(4.0, abs=0.01)
    assert found["drift_pct"] == pytest.approx(4.0, abs=0.01)


def test_worst_end_in_both_orders(tmp_path):
    write_all(tmp_path, {0: 0.441e-3, 27: 0.45e-3, 85: 0.4545e-3})
    assert step_drift.figures(tmp_path)["drift_pct"] == pytest.approx(2.0, abs=0.01)
    write_all(tmp_path, {0: 0.4545e-3, 27: 0.45e-3, 85: 0.441e-3})
    assert step_drift.figures(tmp_path)["drift_pct"] == pytest.approx(2.0, abs=0.01)


def test_drift_of_unequal_ends():
    ends, worst = step_drift.drift({0: 0.97, 27: 1.0, 85: 1.01})
    assert ends == {0: pytest.approx(-3.0), 85: pytest.approx(1.0)}
    assert worst == pytest.approx(3.0)
    ends, worst = step_drift.drift({0: 1.01, 27: 1.0, 85: 0.97})
    assert worst == pytest.approx(3.0)


# refused inputs

def test_swapped_sign_is_refused(tmp_path):
    write_all(tmp_path, {0: 0.45e-3, 27: 0.45e-3, 85: 0.45e-3}, swap=True)
    with pytest.raises(step_drift.DriftError, match="sign is swapped"):
        step_drift.figures(tmp_path)


def test_bias_off_is_refused(tmp_path):
    write_all(tmp_path, {0: 0.45e-3, 27: 0.45e-3, 85: 0.45e-3}, vstart=0.01)
    with pytest.raises(step_drift.DriftError, match="bias did not come up"):
        step_drift.figures(tmp_path)


def test_no_crossing_is_refused(tmp_path):
    write_all(tmp_path, {0: 0.45e-3, 27: 0.45e-3, 85: 0.45e-3}, offset=0.05)
    with pytest.raises(step_drift.DriftError, match="does not cross"):
        step_drift.figures(tmp_path)


def test_missing_file_is_refused(tmp_path):
    write_all(tmp_path, {0: 0.45e-3, 27: 0.45e-3})
    with pytest.raises(step_drift.DriftError, match="missing"):
        step_drift.figures(tmp_path)


def test_garbled_file_is_refused(tmp_path):
    write_all(tmp_path, {0: 0.45e-3, 27: 0.45e-3, 85: 0.45e-3})
    shutil.copy(CASES / "step_drift_garbled.dat", tmp_path / "step_drift_85.dat")
    with pytest.raises(step_drift.DriftError, match="fields"):
        step_drift.figures(tmp_path)


def test_main_fails_without_sweeps(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert step_drift.main(["step_drift.py"]) == 1
    assert "error" in capsys.readouterr().err
