"""Tests of the trim DAC's settling figure from its transient table."""

import math
import re
from pathlib import Path

import numpy as np
import pytest

import dac_settle

CASES = Path(__file__).parent / "cases"
DECK = Path(__file__).resolve().parents[1] / "benches" / "dac_settle.sp"
UNIT = 130e-9
HOLD = 300e-9
ROW = 0.2e-9
# the deck's sequence
CODES = [0, 15, 16, 15, 31, 0, 31, 63, 31, 1, 0, 33, 0, 3, 4, 2, 1, 47, 48, 47, 63, 0]


def table(codes=CODES, tau_up=4e-9, tau_down=4e-9, swap=False):
    """wrdata text of a DAC that settles exponentially, with its own time constant up and down."""
    steps = round(HOLD / ROW)
    lines = [" time              v(code)           i_outl            i_outr"]
    level = 0.0
    for index, code in enumerate(codes):
        target = dac_settle.signed_units(code) * UNIT
        start = level
        tau = tau_up if target > start else tau_down
        # the first row of a code is the pins' change, which still reads the code before
        for row in range(steps):
            t = row * ROW
            value = target + (start - target) * math.exp(-t / tau)
            shown = codes[index - 1] if row == 0 and index else code
            left, right = (0.0, value) if value > 0 else (-value, 0.0)
            if swap:
                left, right = right, left
            lines.append(f" {index * HOLD + t:.10e}  {shown:.10e}  {left:.10e}  {right:.10e}")
        level = target
    return "\n".join(lines) + "\n"


def write(tmp_path, text):
    path = tmp_path / "dac_settle.dat"
    path.write_text(text)
    return path


def expected(units, tau):
    """Time for a step of that many units to come within 0.1 step, first order."""
    return tau * math.log(abs(units) / dac_settle.BAND)


# known answers

def test_first_order_dac(tmp_path):
    found = dac_settle.figures(write(tmp_path, table()))
    # the worst step is across the sign at full scale, 62 units
    assert found["settle_ns"] == pytest.approx(expected(62, 4e-9) * 1e9, abs=0.3)
    assert found["step_na"] == pytest.approx(130, rel=1e-3)
    assert {(found["worst_from"], found["worst_to"])} <= {(31, 63), (63, 31)}


def test_twice_the_time_constant_doubles_the_figure(tmp_path):
    fast = dac_settle.figures(write(tmp_path, table(tau_up=2e-9, tau_down=2e-9)))["settle_ns"]
    slow = dac_settle.figures(write(tmp_path, table(tau_up=4e-9, tau_down=4e-9)))["settle_ns"]
    assert slow / fast == pytest.approx(2, rel=0.03)


def test_small_step_reads_small(tmp_path):
    times, step = dac_settle.settling(*columns(table()))
    by_step = dict(times)
    assert by_step[(2, 1)] * 1e9 == pytest.approx(expected(1, 4e-9) * 1e9, abs=0.3)
    assert by_step[(15, 16)] * 1e9 == pytest.approx(expected(1, 4e-9) * 1e9, abs=0.3)
    assert by_step[(0, 31)] * 1e9 == pytest.approx(expected(31, 4e-9) * 1e9, abs=0.3)
    assert step == pytest.approx(UNIT, rel=1e-3)


def columns(text):
    rows = np.array([[float(field) for field in line.split()] for line in text.splitlines()[1:]])
    return rows[:, 0], rows[:, 1], rows[:, 3] - rows[:, 2]


# edges in both directions, and the worst picked in either order

@pytest.mark.parametrize("tau_up, tau_down, worst", [(6e-9, 3e-9, (31, 63)), (3e-9, 6e-9, (63, 31))])
def test_slow_edge_is_the_worst(tmp_path, tau_up, tau_down, worst):
    found = dac_settle.figures(write(tmp_path, table(tau_up=tau_up, tau_down=tau_down)))
    assert found["settle_ns"] == pytest.approx(expected(62, 6e-9) * 1e9, abs=0.3)
    assert (found["worst_from"], found["worst_to"]) == worst


# inputs that must fail

def test_swapped_sides_fail(tmp_path):
    with pytest.raises(dac_settle.SettleError, match="swapped"):
        dac_settle.figures(write(tmp_path, table(swap=True)))


def test_output_that_still_moves_fails(tmp_path):
    with pytest.raises(dac_settle.SettleError, match="still moves"):
        dac_settle.figures(write(tmp_path, table(tau_up=60e-9)))


def test_missing_transition_fails(tmp_path):
    codes = CODES[:15] + CODES[17:]
    with pytest.raises(dac_settle.SettleError, match=r"lacks the steps \[\(2, 1\)\]"):
        dac_settle.figures(write(tmp_path, table(codes=codes)))


def test_wrong_final_value_fails(tmp_path):
    # bit 4 lost: codes 16 and 48 settle at zero, far from their 16 units
    lines = table().splitlines()
    broken = [lines[0]]
    for line in lines[1:]:
        fields = line.split()
        if round(float(fields[1])) in (16, 48) and float(fields[0]) % HOLD > 10e-9:
            fields[2] = fields[3] = "0.0"
        broken.append(" ".join(fields))
    with pytest.raises(dac_settle.SettleError, match=r"code \d+ settles at -?[\d.]+ steps, not"):
        dac_settle.figures(write(tmp_path, "\n".join(broken) + "\n"))


def test_garbled_table_fails():
    with pytest.raises(dac_settle.SettleError, match="line 4"):
        dac_settle.figures(CASES / "dac_settle_garbled.dat")


def test_missing_table_fails(tmp_path):
    with pytest.raises(dac_settle.SettleError, match="missing"):
        dac_settle.figures(tmp_path / "dac_settle.dat")


def test_main_exits_non_zero_without_a_table(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dac_settle.main(["dac_settle.py"]) == 1
    assert "error" in capsys.readouterr().err


# the deck

def test_deck_holds_the_required_steps():
    text = DECK.read_text()
    source = re.search(r"^VCODE code 0 pwl\((.*?)\)$", text, re.S | re.M).group(1).replace("\n+", " ")
    numbers = source.split()
    points = [(float(numbers[k].rstrip("n")), float(numbers[k + 1])) for k in range(0, len(numbers), 2)]
    held = [points[0][1]] + [value for (_, value) in points[2::2]]
    assert held == CODES
    steps = set(zip(CODES, CODES[1:]))
    assert set(dac_settle.REQUIRED) <= steps
    starts = [time for time, _ in points[1::2]]
    assert all(b - a == pytest.approx(300) for a, b in zip(starts, starts[1:]))
