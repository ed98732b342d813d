"""Tests of the slope array's linearity figures from its wrdata table."""

from pathlib import Path

import pytest

import slope_steps

CASES = Path(__file__).parent / "cases"
# slope_line.dat: I = (47 + code) * 12.5 nA, VSTART 0.1045 V
UNIT = 12.5e-9


def rows():
    return (CASES / "slope_line.dat").read_text().splitlines()


def current(line):
    return float(line.split()[1])


def with_currents(change):
    """slope_line.dat's text with change(code, current) in place of each current."""
    lines = rows()
    for code in range(64):
        code_field, current_field, vstart_field = lines[1 + code].split()
        lines[1 + code] = f" {code_field}  {change(code, float(current_field)):.10e}  {vstart_field} "
    return "\n".join(lines) + "\n"


def write(tmp_path, text):
    path = tmp_path / "slope_steps.dat"
    path.write_text(text)
    return path


def moved(shifts):
    """Codes moved off the line by shifts[code] units."""
    return lambda code, value: value + shifts.get(code, 0.0) * UNIT


# known answers

def test_perfect_line_has_no_deviation():
    found = slope_steps.figures(CASES / "slope_line.dat")
    assert found["dev_max_step"] == pytest.approx(0, abs=1e-9)
    assert found["step_min"] == pytest.approx(1, rel=1e-9)
    assert found["step_na"] == pytest.approx(12.5, rel=1e-9)


def test_design_code_and_ratios():
    found = slope_steps.figures(CASES / "slope_line.dat")
    assert found["i0_na"] == pytest.approx(587.5, rel=1e-9)
    assert found["i58_na"] == pytest.approx(1312.5, rel=1e-9)
    assert found["i63_na"] == pytest.approx(1375, rel=1e-9)
    assert found["ratio_0_58"] == pytest.approx(47 / 105, rel=1e-9)
    assert found["ratio_63_58"] == pytest.approx(110 / 105, rel=1e-9)


@pytest.mark.parametrize("shift", [0.7, -0.7])
def test_one_code_moved(tmp_path, shift):
    found = slope_steps.figures(write(tmp_path, with_currents(moved({20: shift}))))
    assert found["dev_max_step"] == pytest.approx(0.7, rel=1e-6)
    # the step into code 20 or the one out of it shrinks by 0.7
    assert found["step_min"] == pytest.approx(0.3, rel=1e-6)


@pytest.mark.parametrize("shifts", [{10: 0.3, 40: -0.6}, {10: -0.6, 40: 0.3}, {10: 0.6, 40: -0.3}])
def test_worst_deviation_in_either_order(tmp_path, shifts):
    found = slope_steps.figures(write(tmp_path, with_currents(moved(shifts))))
    assert found["dev_max_step"] == pytest.approx(0.6, rel=1e-6)


@pytest.mark.parametrize("shifts", [{10: -0.2, 41: -0.7}, {10: -0.7, 41: -0.2}])
def test_smallest_step_in_either_order(tmp_path, shifts):
    found = slope_steps.figures(write(tmp_path, with_currents(moved(shifts))))
    assert found["step_min"] == pytest.approx(0.3, rel=1e-6)


def test_swapped_pair_is_not_monotonic(tmp_path):
    # codes 31 and 32 trade currents: 30 to 31 rises 2 steps, 31 to 32 falls 1
    def swapped(code, value):
        return {31: value + UNIT, 32: value - UNIT}.get(code, value)

    found = slope_steps.figures(write(tmp_path, with_currents(swapped)))
    assert found["step_min"] == pytest.approx(-1, rel=1e-6)
    assert found["dev_max_step"] == pytest.approx(1, rel=1e-6)


def test_missing_unit_of_bit_2():
    # the planted fault's case: bit 2 carries 3 units, so code 59 stands 0.952 step off the line
    currents = [(47 + code - (code >> 2 & 1)) * UNIT for code in range(64)]
    found = slope_steps.step_figures(currents)
    assert found["dev_max_step"] == pytest.approx(59 / 62, rel=1e-9)
    assert found["step_min"] == pytest.approx(0, abs=1e-9)


def test_gain_error_does_not_count():
    # a unit 10% heavy everywhere moves the step, not the linearity
    found = slope_steps.step_figures([(47 + code) * UNIT * 1.1 for code in range(64)])
    assert found["dev_max_step"] == pytest.approx(0, abs=1e-9)
    assert found["step_na"] == pytest.approx(13.75, rel=1e-9)


def test_rows_in_any_order(tmp_path):
    lines = rows()
    shuffled = [lines[0]] + list(reversed(lines[1:]))
    found = slope_steps.figures(write(tmp_path, "\n".join(shuffled) + "\n"))
    assert found["dev_max_step"] == pytest.approx(0, abs=1e-9)
    assert found["i0_na"] == pytest.approx(587.5, rel=1e-9)


# refused tables

def test_falling_array_is_refused(tmp_path):
    text = with_currents(lambda code, value: (110 - code) * UNIT)
    with pytest.raises(slope_steps.SlopeError, match="rises with the code"):
        slope_steps.figures(write(tmp_path, text))


def test_bias_off_is_refused(tmp_path):
    lines = rows()
    lines[1 + 40] = lines[1 + 40].replace("1.0450000000e-01", "2.0000000000e-03")
    with pytest.raises(slope_steps.SlopeError, match="code 40.*did not come up"):
        slope_steps.figures(write(tmp_path, "\n".join(lines) + "\n"))


def test_missing_code_is_refused(tmp_path):
    lines = rows()
    del lines[1 + 17]
    with pytest.raises(slope_steps.SlopeError, match="63 rows"):
        slope_steps.figures(write(tmp_path, "\n".join(lines) + "\n"))


def test_repeated_code_is_refused(tmp_path):
    lines = rows()
    lines[1 + 13] = lines[1 + 12]
    with pytest.raises(slope_steps.SlopeError, match="each of the 64 codes once"):
        slope_steps.figures(write(tmp_path, "\n".join(lines) + "\n"))


def test_extra_code_is_refused(tmp_path):
    text = (CASES / "slope_line.dat").read_text()
    text += " 6.4000000000e+01  1.3875000000e-06  1.0450000000e-01 \n"
    with pytest.raises(slope_steps.SlopeError, match="65 rows"):
        slope_steps.figures(write(tmp_path, text))


def test_fractional_code_is_refused(tmp_path):
    text = (CASES / "slope_line.dat").read_text().replace("5.0000000000e+00", "5.5000000000e+00", 1)
    with pytest.raises(slope_steps.SlopeError, match="whole numbers"):
        slope_steps.figures(write(tmp_path, text))


def test_wrong_count_of_currents_is_refused():
    with pytest.raises(slope_steps.SlopeError, match="expected 64"):
        slope_steps.step_figures([(47 + code) * UNIT for code in range(32)])


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(slope_steps.SlopeError, match="missing"):
        slope_steps.figures(tmp_path / "slope_steps.dat")


def test_garbled_value_is_refused():
    with pytest.raises(slope_steps.SlopeError, match="line 36"):
        slope_steps.figures(CASES / "slope_garbled.dat")


def test_cut_file_is_refused():
    with pytest.raises(slope_steps.SlopeError, match="fields"):
        slope_steps.figures(CASES / "slope_cut.dat")


def test_nan_is_refused(tmp_path):
    text = (CASES / "slope_line.dat").read_text().replace("1.0125000000e-06", "nan", 1)
    with pytest.raises(slope_steps.SlopeError, match="finite"):
        slope_steps.figures(write(tmp_path, text))


def test_swapped_columns_are_refused(tmp_path):
    text = (CASES / "slope_line.dat").read_text().replace("i_ramp            v_start", "v_start            i_ramp")
    with pytest.raises(slope_steps.SlopeError, match="columns"):
        slope_steps.figures(write(tmp_path, text))


# the script as signoff runs it

def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write(tmp_path, (CASES / "slope_line.dat").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert slope_steps.main(["slope_steps.py"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["dev_max_step"]) == pytest.approx(0, abs=1e-9)
    assert float(printed["i58_na"]) == pytest.approx(1312.5, rel=1e-6)
    assert float(printed["ratio_63_58"]) == pytest.approx(1.04762, rel=1e-6)


def test_main_fails_without_a_table(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert slope_steps.main(["slope_steps.py"]) == 1
    assert "error: missing slope_steps.dat" in capsys.readouterr().err
