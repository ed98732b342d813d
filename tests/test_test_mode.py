"""Tests of the test_mode bench: its timing, its deck and the reading of the search from the waveforms."""

from pathlib import Path

import numpy as np
import pytest

import test_mode

CASES = Path(__file__).parent / "cases"
VDD = 1.2


def table(name):
    return test_mode.read_table(CASES / f"test_mode_{name}.dat")


def found(name):
    return test_mode.found_code(*test_mode.read_search(table(name), VDD))


# timing

def test_read_edges_known_answer():
    # EN at 0.1 us and 2 us of wake-up: CLK from 2.0 us, run after edge 5, reads every ninth edge from 14
    assert test_mode.CLOCK_START == pytest.approx(2.0e-6)
    assert test_mode.run_time() == pytest.approx(2.0e-6 + 5 * 20e-9 + 5e-9)
    edges = test_mode.read_edges()
    assert len(edges) == 6
    assert edges[0] == pytest.approx(2.0e-6 + 9 * 20e-9)
    assert edges[0] - 2 * 20e-9 > test_mode.EN_TIME + test_mode.WAKE_TIME
    assert np.diff(edges) == pytest.approx([80e-9] * 5)
    assert test_mode.duration() > edges[-1] + test_mode.SETTLE_AFTER


# deck

def test_deck_raises_test_and_drives_the_pins_from_the_tester(tmp_path):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt cmp_preamp a b\n.ends\n")
    text = test_mode.deck("header.spice", netlist, "cells.spice")
    lines = text.splitlines()
    assert lines.index(".param test_pin=1") > lines.index(".param test_pin=0")
    assert "Vvin vin_drive 0 0.3" in lines
    assert not any(line.startswith("Rt0 t0 0") for line in lines)
    assert "Rt5 t5_drive t5 1k" in lines
    assert sum(line.startswith("Atester") for line in lines) == 1
    assert not any(line.startswith("Actrl") for line in lines)
    assert not any("cmp_preamp.spice" in line for line in lines)
    assert any("cmp_latch.spice" in line for line in lines)


def test_deck_fails_when_macro_inc_changes(tmp_path, monkeypatch):
    changed = tmp_path / "macro.inc"
    changed.write_text(test_mode.MACRO.read_text().replace("Rt3 t3 0 1k\n", ""))
    monkeypatch.setattr(test_mode, "MACRO", changed)
    netlist = tmp_path / "netlist.spice"
    netlist.write_text("")
    with pytest.raises(test_mode.BenchError, match="no longer has"):
        test_mode.deck("header.spice", netlist, "cells.spice")


# reading

def test_early_part_known_answer():
    steps, final = test_mode.read_search(table("early"), VDD)
    assert steps == [(0, 0), (16, 1), (8, 1), (4, 0), (6, 1), (5, 0)]
    assert final == 6 and found("early") == 6


def test_late_part_takes_the_sign_pin():
    # threshold -12.6: setting -12 is the first that reads early, T5 high and magnitude 12
    assert found("late") == 32 + 12


@pytest.mark.parametrize("name, message", [
    ("valid_mid", "VALID at 0.600 V"),
    ("no_valid", "no column valid"),
    ("garbled", "line 21"),
    ("cut", "the run ends"),
])
def test_damaged_waveforms_fail(name, message):
    with pytest.raises(test_mode.BenchError, match=message):
        test_mode.read_search(table(name), VDD)


def test_missing_file_fails(tmp_path):
    with pytest.raises(test_mode.BenchError, match="missing"):
        test_mode.read_table(tmp_path / "test_mode.dat")


def test_pin_between_levels_fails():
    waves = table("early")
    waves["t2"] = np.full_like(waves["t2"], 0.5 * VDD)
    with pytest.raises(test_mode.BenchError, match="T2 at 0.600 V"):
        test_mode.read_search(waves, VDD)


def test_bias_off_fails():
    waves = table("early")
    waves["vstart"] = np.zeros_like(waves["vstart"])
    with pytest.raises(test_mode.BenchError, match="bias did not come up"):
        test_mode.read_search(waves, VDD)


def test_search_not_ended_fails():
    waves = table("early")
    waves["done"] = np.zeros_like(waves["done"])
    with pytest.raises(test_mode.BenchError, match="not ended"):
        test_mode.read_search(waves, VDD)


def test_no_setting_early_fails():
    steps = [(0, 0), (16, 0), (24, 0), (28, 0), (30, 0), (31, 0)]
    with pytest.raises(test_mode.BenchError, match="no setting reads early"):
        test_mode.found_code(steps, 31)


def test_pins_unlike_the_replay_fail():
    steps, _ = test_mode.read_search(table("early"), VDD)
    with pytest.raises(test_mode.BenchError, match="the pins show 5"):
        test_mode.found_code(steps, 5)


def test_steps_out_of_order_fail():
    steps, final = test_mode.read_search(table("early"), VDD)
    steps[1], steps[2] = steps[2], steps[1]
    with pytest.raises(test_mode.BenchError, match="does not replay"):
        test_mode.found_code(steps, final)


def test_short_record_fails():
    steps, final = test_mode.read_search(table("early"), VDD)
    with pytest.raises(test_mode.BenchError, match="does not replay"):
        test_mode.found_code(steps[:-1], final)



@pytest.mark.parametrize("code, cell_code, steps", [(0, 32, 0), (44, 13, -25), (13, 44, 25), (3, 1, 2)])
def test_code_difference_in_steps(code, cell_code, steps):
    assert test_mode.code_difference(code, cell_code) == steps
