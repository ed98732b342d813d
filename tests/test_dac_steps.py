"""Tests of the trim DAC's step figure from its wrdata table."""

import pytest

import dac_steps

UNIT = 143e-9


def table(current, leak=1e-13):
    """wrdata text of the 63 codes; current(code) is the on side's current, T5 high on OUTR."""
    lines = [" code              i_outl            i_outr"]
    for code in dac_steps.CODES:
        on = current(code)
        left, right = (leak, on) if code & 32 else (on, leak)
        lines.append(f" {code:.10e}  {left:.10e}  {right:.10e}")
    return "\n".join(lines) + "\n"


def ideal(code):
    return (code & 31) * UNIT


def write(tmp_path, text):
    path = tmp_path / "dac_steps.dat"
    path.write_text(text)
    return path


# known answers

def test_ideal_dac_has_no_step_error(tmp_path):
    found = dac_steps.figures(write(tmp_path, table(ideal, leak=0.0)))
    assert found["step_dnl_max"] == pytest.approx(0, abs=1e-9)
    assert found["step_mean_na"] == pytest.approx(143, rel=1e-6)


def test_known_bit_error(tmp_path):
    # bit 4 a quarter unit heavy: the span grows by 0.5 unit, and the step from magnitude 15 to 16
    # on each side is 1.25 units where the mean is 62.5 / 62
    def heavy(code):
        return ideal(code) + (0.25 * UNIT if code & 16 else 0.0)

    found = dac_steps.figures(write(tmp_path, table(heavy, leak=0.0)))
    mean = 62.5 / 62
    assert found["step_mean_na"] == pytest.approx(143 * mean, rel=1e-6)
    assert found["step_dnl_max"] == pytest.approx(1.25 / mean - 1, rel=1e-6)


def test_order_runs_from_minus_31_to_plus_31():
    assert [dac_steps.signed_units(code) for code in (31, 1, 0, 33, 63)] == [-31, -1, 0, 1, 31]


def test_rows_in_any_order(tmp_path):
    lines = table(ideal, leak=0.0).splitlines()
    shuffled = [lines[0]] + list(reversed(lines[1:]))
    found = dac_steps.figures(write(tmp_path, "\n".join(shuffled) + "\n"))
    assert found["step_dnl_max"] == pytest.approx(0, abs=1e-6)


def test_leak_at_zero_shows_in_the_step(tmp_path):
    # code 0 leaks 10 nA into OUTL: the step from -1 to 0 shrinks and the one from 0 to +1 grows
    def leaky(code):
        return 10e-9 if code == 0 else ideal(code)

    found = dac_steps.figures(write(tmp_path, table(leaky)))
    assert found["step_dnl_max"] == pytest.approx(10 / 143, rel=1e-3)


# sign and side

def test_swapped_side_is_refused(tmp_path):
    # T5 high drives OUTL and T5 low OUTR: the signed output falls from -31 to +31
    lines = [" code              i_outl            i_outr"]
    for code in dac_steps.CODES:
        on = ideal(code)
        left, right = (on, 0.0) if code & 32 else (0.0, on)
        lines.append(f" {code:.10e}  {left:.10e}  {right:.10e}")
    with pytest.raises(dac_steps.DacError, match="swapped"):
        dac_steps.figures(write(tmp_path, "\n".join(lines) + "\n"))


def test_both_sides_driven_is_refused(tmp_path):
    # the sign switches both on: half the current on each side, the off side carries a lot
    lines = [" code              i_outl            i_outr"]
    for code in dac_steps.CODES:
        on = ideal(code)
        left, right = (0.4 * on, 0.6 * on) if code & 32 else (0.6 * on, 0.4 * on)
        lines.append(f" {code:.10e}  {left:.10e}  {right:.10e}")
    with pytest.raises(dac_steps.DacError, match="off side"):
        dac_steps.figures(write(tmp_path, "\n".join(lines) + "\n"))


def test_swapped_columns_are_refused(tmp_path):
    text = table(ideal).replace("i_outl            i_outr", "i_outr            i_outl")
    with pytest.raises(dac_steps.DacError, match="columns"):
        dac_steps.figures(write(tmp_path, text))


# missing, cut or garbled

def test_missing_file_is_refused(tmp_path):
    with pytest.raises(dac_steps.DacError, match="missing"):
        dac_steps.figures(tmp_path / "dac_steps.dat")


def test_garbled_value_is_refused(tmp_path):
    text = table(ideal).replace("1.4300000000e-07", "1.43x0000000e-07", 1)
    with pytest.raises(dac_steps.DacError):
        dac_steps.figures(write(tmp_path, text))


def test_cut_file_is_refused(tmp_path):
    lines = table(ideal).splitlines()
    with pytest.raises(dac_steps.DacError, match="codes"):
        dac_steps.figures(write(tmp_path, "\n".join(lines[:40]) + "\n"))


def test_cut_line_is_refused(tmp_path):
    text = table(ideal)
    with pytest.raises(dac_steps.DacError, match="fields"):
        dac_steps.figures(write(tmp_path, text[: len(text) - 20]))


def test_repeated_code_is_refused(tmp_path):
    lines = table(ideal).splitlines()
    at = 1 + dac_steps.CODES.index(34)
    lines[at] = lines[at - 1]
    with pytest.raises(dac_steps.DacError, match="codes"):
        dac_steps.figures(write(tmp_path, "\n".join(lines) + "\n"))


def test_nan_is_refused(tmp_path):
    text = table(ideal).replace("1.4300000000e-07", "nan", 1)
    with pytest.raises(dac_steps.DacError, match="finite"):
        dac_steps.figures(write(tmp_path, text))


# the script as signoff runs it

def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write(tmp_path, table(ideal))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dac_steps.main(["dac_steps.py"]) == 0
    out = capsys.readouterr().out
    assert "step_dnl_max = " in out and "step_mean_na = 143" in out


def test_main_fails_without_a_table(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dac_steps.main(["dac_steps.py"]) == 1
    assert "error:" in capsys.readouterr().err
