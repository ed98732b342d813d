"""Tests of the trim bench: search records read from waveforms, offsets, held lags and its decks."""

import re
from pathlib import Path

import pytest

from fake_ngspice import fake_run

import pin_search
import trim
from harness import BenchError

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2
PERIOD = 20e-9
EDGE = 100e-12


# waveforms as the tran run writes them

def clock_wave(duration, delay=10e-9):
    """Times and levels of the CLK pin: rising at delay + k * PERIOD, 100 ps edges."""
    times, levels = [0.0], [0.0]
    start = delay
    while start < duration:
        for time, level in [(start, 0.0), (start + EDGE, VDD), (start + PERIOD / 2, VDD),
                            (start + PERIOD / 2 + EDGE, 0.0)]:
            times.append(time)
            levels.append(level)
        start += PERIOD
    return times, levels


def recorded_search(threshold, low, high, wait, start, value_bits, duration=1.2e-6):
    """Waveforms of a tester that searches a part reading high from threshold on.

    value_bits turns a setting into its pin levels, LSB first. Returns times, clock, word, decision.
    """
    times, clock = clock_wave(duration)
    edges = [trim.harness.CLOCK_DELAY + k * PERIOD + EDGE / 2 for k in range(int(duration / PERIOD))]
    edges = [edge for edge in edges if edge > start]
    settings = []
    state = {"low": low, "high": high, "setting": (low + high) // 2}
    schedule = [(0.0, state["setting"])]
    for count, edge in enumerate(edges, 1):
        if count % wait or state["low"] >= state["high"]:
            continue
        middle = state["setting"]
        settings.append(middle)
        if middle >= threshold:
            state["high"] = middle
        else:
            state["low"] = middle + 1
        state["setting"] = state["low"] if state["low"] >= state["high"] else (state["low"] + state["high"]) // 2
        schedule.append((edge + 0.2e-9, state["setting"]))

    def level_at(time, function):
        current = schedule[0][1]
        for change, setting in schedule:
            if change <= time:
                current = setting
        return function(current)

    word = [[level_at(time, lambda s, bit=bit: VDD * value_bits(s)[bit]) for time in times]
            for bit in range(len(value_bits(0)))]
    decision = [level_at(time, lambda s: VDD if s >= threshold else 0.0) for time in times]
    return times, clock, word, decision


def trim_bits(setting):
    code = pin_search.trim_pins(min(setting, 31))
    return [(code >> bit) & 1 for bit in range(6)]


def offset_bits(setting):
    return [(setting >> bit) & 1 for bit in range(trim.OFFSET_BITS)]


def trim_setting(levels):
    return pin_search.trim_setting(trim.unsigned(levels))


# small readings

def test_rising_edges_known_instants_and_no_falling_ones():
    times, clock = clock_wave(60e-9)
    edges = trim.rising_edges(times, clock, VDD)
    assert edges == pytest.approx([10.05e-9, 30.05e-9, 50.05e-9], abs=1e-12)


def test_logic_levels_read_both_levels_and_refuse_the_middle():
    times = [0.0, 1e-9, 2e-9]
    assert trim.logic_levels(times, [[0.0, 0.0, 0.0], [VDD, VDD, VDD]], 1.5e-9, VDD) == [0, 1]
    with pytest.raises(BenchError, match="not a logic level"):
        trim.logic_levels(times, [[0.0, VDD / 2, VDD / 2]], 1.5e-9, VDD)


@pytest.mark.parametrize("bits, value", [([1, 0, 0], 1), ([0, 0, 1], -4), ([1, 1, 0], 3), ([1, 1, 1], -1)])
def test_signed_known_answers(bits, value):
    assert trim.signed(bits) == value


def test_unsigned_is_lsb_first():
    assert trim.unsigned([0, 0, 0, 0, 0, 1]) == 32 and trim.unsigned([1, 0, 0, 0, 0, 0]) == 1


# search records

@pytest.mark.parametrize("threshold", [-31, -12, 0, 7, 31])
def test_trim_search_record_replays_to_the_threshold(threshold):
    times, clock, word, decision = recorded_search(threshold, -31, 32, trim.SEARCH_WAIT, trim.SEARCH_START, trim_bits)
    steps = trim.search_steps(times, clock, word, decision, VDD, trim_setting, trim.SEARCH_START, trim.SEARCH_WAIT,
                              trim.DECISIONS)
    assert len(steps) == 6
    assert trim.replayed(steps, -31, 32, threshold) == threshold


@pytest.mark.parametrize("threshold", [-100, -3, 0, 45])
def test_offset_search_record_replays_to_the_threshold(threshold):
    times, clock, word, decision = recorded_search(threshold, trim.OFFSET_LOW, trim.OFFSET_HIGH, trim.OFFSET_WAIT,
                                                   trim.SEARCH_START, offset_bits)
    steps = trim.search_steps(times, clock, word, decision, VDD, trim.signed, trim.SEARCH_START, trim.OFFSET_WAIT,
                              trim.OFFSET_DECISIONS)
    assert trim.replayed(steps, trim.OFFSET_LOW, trim.OFFSET_HIGH, threshold) == threshold


def test_a_part_just_late_of_a_code_takes_the_next_code():
    # 0.01 mV late of code 17 at a 0.5 mV step: the search must end on 18, the first that reads early
    threshold = 17 + 0.01e-3 / 0.5e-3
    times, clock, word, decision = recorded_search(threshold, -31, 32, trim.SEARCH_WAIT, trim.SEARCH_START, trim_bits)
    steps = trim.search_steps(times, clock, word, decision, VDD, trim_setting, trim.SEARCH_START, trim.SEARCH_WAIT,
                              trim.DECISIONS)
    assert (17, 0) in steps
    assert trim.replayed(steps, -31, 32, 18) == 18


def test_a_record_read_one_edge_late_fails():
    times, clock, word, decision = recorded_search(9, -31, 32, trim.SEARCH_WAIT, trim.SEARCH_START, trim_bits)
    steps = trim.search_steps(times, clock, word, decision, VDD, trim_setting, trim.SEARCH_START + PERIOD,
                              trim.SEARCH_WAIT, trim.DECISIONS)
    with pytest.raises(BenchError):
        trim.replayed(steps, -31, 32, 9)


def test_a_decision_between_levels_fails():
    times, clock, word, decision = recorded_search(9, -31, 32, trim.SEARCH_WAIT, trim.SEARCH_START, trim_bits)
    decision = [VDD / 2 for _ in decision]
    with pytest.raises(BenchError, match="not a logic level"):
        trim.search_steps(times, clock, word, decision, VDD, trim_setting, trim.SEARCH_START, trim.SEARCH_WAIT,
                          trim.DECISIONS)


def test_a_cut_record_fails():
    times, clock, word, decision = recorded_search(9, -31, 32, trim.SEARCH_WAIT, trim.SEARCH_START, trim_bits,
                                                   duration=200e-9)
    with pytest.raises(BenchError, match="read edges"):
        trim.search_steps(times, clock, word, decision, VDD, trim_setting, trim.SEARCH_START, trim.SEARCH_WAIT,
                          trim.DECISIONS)


def test_a_tester_that_ends_elsewhere_than_its_record_fails():
    times, clock, word, decision = recorded_search(9, -31, 32, trim.SEARCH_WAIT, trim.SEARCH_START, trim_bits)
    steps = trim.search_steps(times, clock, word, decision, VDD, trim_setting, trim.SEARCH_START, trim.SEARCH_WAIT,
                              trim.DECISIONS)
    with pytest.raises(BenchError, match="ended on 10"):
        trim.replayed(steps, -31, 32, 10)


# offsets

def test_flip_lies_half_a_step_below_the_first_high_setting():
    assert trim.flip(0.1e-3, 25e-6, 4) == pytest.approx(0.1e-3 + 3.5 * 25e-6)
    assert trim.flip(0.0, 25e-6, -3) == pytest.approx(-3.5 * 25e-6)


@pytest.mark.parametrize("setting, inside", [(-128, False), (-127, True), (126, True), (127, False)])
def test_inside_refuses_both_ends(setting, inside):
    assert trim.inside(setting) is inside


def scripted(monkeypatch, settings):
    """A Sample whose offset searches return the given settings in turn, recording their windows."""
    sample = trim.Sample(Path("."), Path("h"), Path("n"), Path("c"), VDD)
    calls = []

    def window(name, vin, code, center, step, source, temperature, supply):
        calls.append((name, center, step))
        return settings.pop(0)

    monkeypatch.setattr(sample, "window", window)
    return sample, calls


def test_offset_inside_the_first_window(monkeypatch):
    sample, calls = scripted(monkeypatch, [10])
    assert sample.offset("trimmed", 0.3, 5, 0.2e-3) == pytest.approx(0.2e-3 + 9.5 * 25e-6)
    assert calls == [("trimmed", 0.2e-3, 25e-6)]


@pytest.mark.parametrize("end, wide", [(127, 40), (-128, -40)])
def test_offset_goes_wide_when_the_window_misses(monkeypatch, end, wide):
    sample, calls = scripted(monkeypatch, [end, wide, 3])
    center = (wide - 0.5) * 200e-6
    assert sample.offset("untrimmed", 0.3, 0, 1e-3) == pytest.approx(center + 2.5 * 25e-6)
    assert [call[0] for call in calls] == ["untrimmed", "untrimmed_wide", "untrimmed_again"]
    assert calls[1][1:] == (0.0, 200e-6) and calls[2][1] == pytest.approx(center)


@pytest.mark.parametrize("settings", [[127, 127], [127, 40, -128]])
def test_offset_outside_every_window_fails(monkeypatch, settings):
    sample, _ = scripted(monkeypatch, settings)
    with pytest.raises(BenchError):
        sample.offset("untrimmed", 0.3, 0, 0.0)


# held lags

def test_held_lag_bounds_add_the_offset_over_the_slope():
    bounds = trim.held_lag_bounds({0.15: 0.62e-3, 0.40: -0.31e-3}, 1.24e-3, (0.1, 0.3))
    assert bounds[0.15] == pytest.approx((0.6, 0.8))
    assert bounds[0.40] == pytest.approx((-0.15, 0.05))


@pytest.mark.parametrize("slope, delays", [(0.0, (0.1, 0.3)), (1.24e-3, (0.3, 0.1))])
def test_held_lag_bounds_refuse_bad_inputs(slope, delays):
    with pytest.raises(BenchError):
        trim.held_lag_bounds({0.15: 0.0}, slope, delays)


def test_worst_keeps_the_sign_in_both_orders():
    assert trim.worst([0.2, -0.9, 0.5]) == -0.9
    assert trim.worst([-0.5, 0.9, 0.2]) == 0.9


@pytest.mark.parametrize("values", [[], [0.1, float("nan")]])
def test_worst_refuses_empty_or_nan(values):
    with pytest.raises(BenchError):
        trim.worst(values)


# decks

def deck_lines(**options):
    text = trim.comparator_deck(Path("header.spice"), Path("cells.spice"), Path("stdcell.spice"), "tran 1n 1u", 0.3,
                                **options)
    return [line.split() for line in text.splitlines() if line.strip()]


def instances(lines):
    return [words[0] for words in lines if words[0][0] in "XCR"]


def test_every_deck_holds_the_same_devices_in_the_same_order():
    search = deck_lines(test_mode=True, ramp=(0.3, 0.3, 1e-6))
    offset = deck_lines(code=37)
    ramp = deck_lines(code=37, ramp=(0.29, 0.31, 1e-6), source=trim.COLUMN_SOURCE, temperature=0, supply=1.08)
    assert instances(search) == instances(offset)
    assert [name for name in instances(ramp) if name != "CVIN"] == instances(search)


def test_test_mode_puts_both_inputs_on_vin():
    search = deck_lines(test_mode=True, ramp=(0.3, 0.3, 1e-6))
    assert ["VSEL", "sel", "0", "{vdd}"] in search and ["VSELB", "selb", "0", "0"] in search
    assert ["XMUX", "vdd", "0", "ramp", "vin", "sel", "selb", "inp", "cmp_inmux"] in search
    assert ["XPRE", "vdd", "0", "inp", "vin", "outp", "outn", "cmp_load", "enb", "cmp_preamp"] in search
    normal = deck_lines(code=3)
    assert ["VSEL", "sel", "0", "0"] in normal and ["VSELB", "selb", "0", "{vdd}"] in normal


def test_the_trim_tester_drives_the_pins_only_without_a_code():
    search = deck_lines(test_mode=True, ramp=(0.3, 0.3, 1e-6))
    assert any(words[0] == "Atrim" for words in search)
    assert not any(words[0].startswith("BT") or words[0] == "Aoffset" for words in search)
    offset = deck_lines(code=37)
    assert ["VCODE", "code", "0", "37"] in offset
    assert any(words[0] == "Aoffset" for words in offset) and not any(words[0] == "Atrim" for words in offset)


def test_offset_input_weights_the_step_bits():
    offset = deck_lines(code=0, window=(1e-3, 25e-6))
    line = " ".join(next(words for words in offset if words[0] == "BRAMP"))
    assert "V=0.3010000 + 2.5e-05*(1*v(s0) + 2*v(s1)" in line
    assert "128*v(s7) - 256*v(s8))/{vdd}" in line


def test_held_ends_set_temperature_and_supply_after_the_header():
    lines = deck_lines(code=0, temperature=85, supply=1.32)
    header = lines.index([".include", "header.spice"])
    assert lines.index([".temp", "85"]) > header and lines.index([".param", "vdd=1.32"]) > header
    assert not any(words[0] == ".temp" for words in deck_lines(code=0))


def parameter(path, name):
    match = re.search(rf"\.{name}\((-?\d+)\)", path.read_text())
    assert match, f"{name} not found in {path.name}"
    return int(match[1])


def test_tester_images_match_the_bench():
    search = ROOT / "benches" / "trim_search_cosim.sv"
    offset = ROOT / "benches" / "offset_search_cosim.sv"
    assert parameter(search, "WAIT") == trim.SEARCH_WAIT
    assert parameter(offset, "WAIT") == trim.OFFSET_WAIT
    assert (parameter(offset, "LOW"), parameter(offset, "HIGH")) == (trim.OFFSET_LOW, trim.OFFSET_HIGH)
    assert parameter(offset, "WIDTH") == trim.OFFSET_BITS
    assert 2 ** trim.OFFSET_DECISIONS == trim.OFFSET_HIGH - trim.OFFSET_LOW + 1


# whole script without a simulator

def test_main_fails_without_environment(monkeypatch):
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]:
        monkeypatch.delenv(name, raising=False)
    assert trim.main() != 0


def test_main_fails_when_ngspice_fails(monkeypatch, tmp_path):
    fake_run(monkeypatch, tmp_path, "echo 'Error: no such model'\nexit 1\n")
    assert trim.main() == 1


def test_main_fails_when_ngspice_writes_nothing(monkeypatch, tmp_path, capsys):
    fake_run(monkeypatch, tmp_path, "echo 'trim run done'\nexit 0\n")
    for name in ("SEARCH_IMAGE", "OFFSET_IMAGE"):
        image = tmp_path / f"{name.lower()}.vvp"
        image.write_text("")
        monkeypatch.setattr(trim, name, image)
    assert trim.main() == 1
    assert "search.dat" in capsys.readouterr().err


def test_main_fails_without_the_tester_image(monkeypatch, tmp_path, capsys):
    fake_run(monkeypatch, tmp_path, "echo 'trim run done'\nexit 0\n")
    monkeypatch.setattr(trim, "SEARCH_IMAGE", tmp_path / "missing.vvp")
    assert trim.main() == 1
    assert "missing.vvp" in capsys.readouterr().err


def test_delay_bounds_are_the_held_delay_rows():
    import tomllib
    rows = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "ssadc8.toml").read_text())["spec"]}
    for end, (low, high) in trim.DELAY_BOUNDS.items():
        assert rows[f"held_delay_{end}"]["max"] == high
        assert rows[f"held_delay_{end}_low"]["min"] == low


def test_held_delay_fails_without_environment(monkeypatch):
    import held_delay
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]:
        monkeypatch.delenv(name, raising=False)
    assert held_delay.main() != 0
