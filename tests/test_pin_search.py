import re
import subprocess
from pathlib import Path

import pytest

import pin_search
from pin_search import SearchError, first_passing, replay, trim_pins, trim_setting

ROOT = Path(__file__).resolve().parents[1]


def record(threshold, low=pin_search.TRIM_LOW, high=pin_search.TRIM_HIGH):
    """The (setting, decision) pairs of a search on a part that reads early from threshold on."""
    steps = []

    def test(setting):
        steps.append((setting, 1 if setting >= threshold else 0))
        return setting >= threshold

    return first_passing(test, low, high), steps


@pytest.mark.parametrize("threshold, expected", [(-40, -31), (-31, -31), (-30, -30), (0, 0), (1, 1),
                                                 (18, 18), (31, 31), (32, 32), (50, 32)])
def test_first_passing_known_answers(threshold, expected):
    assert record(threshold)[0] == expected


def test_search_takes_six_decisions():
    for threshold in range(-31, 33):
        assert len(record(threshold)[1]) == 6


def test_first_passing_ends_on_the_early_side():
    # a part between two settings takes the higher, the first that reads early
    result, _ = record(17.3)
    assert result == 18


def test_first_passing_rounds_the_middle_down_below_zero():
    tried = []
    first_passing(lambda setting: tried.append(setting) or False, -31, 32)
    assert tried[0] == 0 and tried[1] == 16
    tried.clear()
    first_passing(lambda setting: tried.append(setting) or True, -31, 32)
    assert tried[:3] == [0, -16, -24]


def test_first_passing_empty_range_fails():
    with pytest.raises(SearchError):
        first_passing(lambda setting: True, 3, 2)


@pytest.mark.parametrize("setting, code", [(0, 0), (5, 5), (31, 31), (-1, 33), (-31, 63)])
def test_trim_pins_and_back(setting, code):
    assert trim_pins(setting) == code
    assert trim_setting(code) == setting


def test_code_32_is_zero():
    assert trim_setting(32) == 0


@pytest.mark.parametrize("setting", [-32, 32])
def test_trim_pins_out_of_range_fails(setting):
    with pytest.raises(SearchError):
        trim_pins(setting)


@pytest.mark.parametrize("code", [-1, 64])
def test_trim_setting_out_of_range_fails(code):
    with pytest.raises(SearchError):
        trim_setting(code)


def test_replay_gives_the_search_result():
    result, steps = record(-7)
    assert replay(steps) == result == -7


def test_replay_of_a_part_that_never_reads_early():
    result, steps = record(40)
    assert replay(steps) == 32


@pytest.mark.parametrize("damage", ["swapped", "cut", "extra", "garbled", "wrong_setting"])
def test_replay_rejects_a_damaged_record(damage):
    _, steps = record(9)
    if damage == "swapped":
        # one decision turned over sends the search to another setting than the record's next
        steps[0] = (steps[0][0], 1 - steps[0][1])
    elif damage == "cut":
        steps = steps[:-1]
    elif damage == "extra":
        steps = steps + [(9, 1)]
    elif damage == "garbled":
        steps[2] = (steps[2][0], None)
    elif damage == "wrong_setting":
        steps[3] = (steps[3][0] + 1, steps[3][1])
    with pytest.raises(SearchError):
        replay(steps)


def test_tester_module_passes_its_testbench(tmp_path):
    image = tmp_path / "trim_search_tb.vvp"
    sources = [ROOT / "benches" / "lower_bound.sv", ROOT / "benches" / "trim_search.sv", ROOT / "tb" / "trim_search_tb.sv"]
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), *map(str, sources)], check=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True)
    summary = re.search(r"summary: cases (\d+) failures (\d+)", result.stdout)
    assert summary, result.stdout
    assert (int(summary[1]), int(summary[2])) == (11, 0), result.stdout


def test_offset_search_passes_its_testbench(tmp_path):
    image = tmp_path / "offset_search_tb.vvp"
    sources = [ROOT / "benches" / "lower_bound.sv", ROOT / "benches" / "offset_search_cosim.sv",
               ROOT / "tb" / "offset_search_tb.sv"]
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), *map(str, sources)], check=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True)
    summary = re.search(r"summary: cases (\d+) failures (\d+)", result.stdout)
    assert summary, result.stdout
    assert (int(summary[1]), int(summary[2])) == (10, 0), result.stdout
