"""Tests of the trim search's parsing, bias check, offset extraction and code choice."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from fake_ngspice import fake_run

import wrdata

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("trim", ROOT / "benches" / "trim.py")
trim = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim)


# pins

def test_code_pins_lsb_first():
    assert trim.code_pins(37) == [1, 0, 1, 0, 0, 1]
    assert trim.code_pins(0) == [0] * 6
    assert trim.code_pins(63) == [1] * 6


@pytest.mark.parametrize("code", [-1, 64])
def test_code_pins_out_of_range(code):
    with pytest.raises(ValueError):
        trim.code_pins(code)


def test_all_codes_skip_negative_zero():
    codes = trim.all_codes()
    assert len(codes) == 63
    assert 32 not in codes and 0 in codes and 63 in codes


# wrdata and logs

def test_parse_wrdata_columns():
    text = " 1.0 2.0 1.0 3.0\n 2.0 4.0 2.0 5.0\n"
    assert wrdata.parse(text, 2).columns == [[1.0, 2.0], [2.0, 4.0], [3.0, 5.0]]


def test_parse_wrdata_cut_file_raises():
    with pytest.raises(wrdata.WrdataError):
        wrdata.parse((CASES / "trim_sweep_cut.txt").read_text(), 3)


@pytest.mark.parametrize("text", [
    "",
    " 1.0 2.0 1.0 3.0\n",
    " 1.0 2.0 1.0 3.0\n 2.0 nonsense 2.0 5.0\n",
    " 1.0 2.0 1.0 3.0\n 2.0 4.0 2.5 5.0\n",
])
def test_parse_wrdata_garbled_raises(text):
    with pytest.raises(wrdata.WrdataError):
        wrdata.parse(text, 2)


@pytest.mark.parametrize("name", ["trim_sweep_cut.txt", "trim_sweep_missing.txt"])
def test_table_faults_are_trim_errors(name):
    with pytest.raises(trim.TrimError):
        trim.table(CASES / name, 3)


def test_check_log_accepts_finished_run():
    trim.check_log((CASES / "trim_log_ok.log").read_text())


@pytest.mark.parametrize("name", ["trim_log_cut.log", "trim_log_step.log"])
def test_check_log_rejects_cut_or_failed_run(name):
    with pytest.raises(trim.TrimError):
        trim.check_log((CASES / name).read_text())


# DC balance

def test_balance_point_from_case_file():
    _, inputs, outp, outn = wrdata.parse((CASES / "trim_sweep.txt").read_text(), 3).columns
    assert trim.balance_point(inputs, outp, outn) == pytest.approx(1.2e-3, abs=1e-6)


@pytest.mark.parametrize("offset", [-3.7e-3, 0.8e-3])
def test_balance_point_sign(offset):
    inputs = [-5e-3 + k * 0.5e-3 for k in range(21)]
    outn = [0.36] * len(inputs)
    outp = [0.36 + 30 * (x - offset) for x in inputs]
    assert trim.balance_point(inputs, outp, outn) == pytest.approx(offset, abs=1e-6)


def test_balance_point_no_crossing_raises():
    inputs = [0.0, 1e-3, 2e-3]
    with pytest.raises(trim.TrimError):
        trim.balance_point(inputs, [0.1, 0.2, 0.3], [0.4, 0.4, 0.4])


# bias check

RUNNING = {"vstart": [0.1088, 0.1090], "ib_cmp": [5.08e-6, 5.07e-6], "ib_trim": [2.09e-6, 2.10e-6]}


def test_check_bias_accepts_running_bias():
    trim.check_bias(**RUNNING)


@pytest.mark.parametrize("position", [0, 1])
@pytest.mark.parametrize("branch, value", [
    ("vstart", 0.0147), ("vstart", 0.045),
    ("ib_cmp", 0.86e-6), ("ib_cmp", 2.4e-6), ("ib_cmp", -5.08e-6),
    ("ib_trim", 0.35e-6), ("ib_trim", 0.9e-6), ("ib_trim", float("nan")),
])
def test_check_bias_refuses_low_point_in_either_place(branch, value, position):
    values = {name: list(series) for name, series in RUNNING.items()}
    values[branch][position] = value
    with pytest.raises(trim.BiasOff):
        trim.check_bias(**values)


def test_check_bias_accepts_just_above_limits():
    trim.check_bias([0.055], [2.6e-6], [1.1e-6])


@pytest.mark.parametrize("vstart, ib_cmp, ib_trim", [
    ([], [], []),
    ([0.1088], [5.08e-6, 5.07e-6], [2.09e-6]),
])
def test_check_bias_bad_vectors_raise(vstart, ib_cmp, ib_trim):
    with pytest.raises(trim.TrimError):
        trim.check_bias(vstart, ib_cmp, ib_trim)


def test_read_sweep_with_bias_running():
    assert trim.read_sweep(CASES / "trim_sweep_bias.txt") == pytest.approx(1.2e-3, abs=1e-6)


def test_read_sweep_refuses_bias_off():
    with pytest.raises(trim.BiasOff):
        trim.read_sweep(CASES / "trim_sweep_bias_off.txt")


@pytest.mark.parametrize("name", ["trim_sweep.txt", "trim_sweep_cut.txt", "trim_sweep_missing.txt"])
def test_read_sweep_short_or_missing_file_raises(name):
    with pytest.raises(trim.TrimError):
        trim.read_sweep(CASES / name)


# decks

def test_deck_biases_comparator_from_cgm_bias():
    text = trim.deck(Path("header.spice"), Path("cells.spice"), Path("stdcell.spice"), 37, 0.29, 0.31, 1e-6, "")
    lines = [line.split() for line in text.splitlines() if line.strip()]
    assert not [words for words in lines if words[0][0].upper() == "I"]
    assert ["XBIAS", "vdd", "0", "eni", "enb", "ota_bias", "cmp_bias", "slope_bias", "trim_bias", "vstart",
            "cgm_bias"] in lines
    assert not [words for words in lines if words[0].upper() == "XSLOPE"]
    # IB_SLOPE must not float: its drain node stalled the transient when it did
    assert ["XSLOPE_DIODE", "slope_bias", "slope_bias", "vdd", "vdd", "sg13_lv_pmos", "w=59.4u", "l=4u",
            "ng=198"] in lines
    assert ["VICMP", "cmp_load", "cmp_bias", "0"] in lines
    assert ["VITRIM", "trim_load", "trim_bias", "0"] in lines
    preamp = next(words for words in lines if words[0] == "XPRE")
    dac = next(words for words in lines if words[0] == "XDAC")
    assert preamp[7] == "cmp_load" and dac[3] == "trim_load"
    assert any(words[0] == ".nodeset" for words in lines)
    assert ["VCODE", "code", "0", "37"] in lines
    pins = {words[0]: words[3] for words in lines if words[0].startswith("BT")}
    assert sorted(pins) == [f"BT{bit}" for bit in range(6)]
    assert all(f"floor(v(code)/{2 ** bit}+0.001)" in pins[f"BT{bit}"] for bit in range(6))


def test_standard_cells_need_pdk_root(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(trim.TrimError):
        trim.standard_cells()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(trim.TrimError):
        trim.standard_cells()


# clocked decisions

def test_interpolate_and_range():
    assert trim.interpolate([0.0, 1.0, 2.0], [0.0, 10.0, 30.0], 1.5) == pytest.approx(20.0)
    with pytest.raises(trim.TrimError):
        trim.interpolate([0.0, 1.0], [0.0, 1.0], 1.5)


def test_clock_edges():
    assert trim.clock_edges(3, delay=10e-9, period=20e-9) == pytest.approx([10e-9, 30e-9, 50e-9])


def test_decisions_read_after_each_edge():
    vdd = 1.2
    times = [0.0, 25e-9, 26e-9, 45e-9, 46e-9, 80e-9]
    out = [0.0, 0.0, vdd, vdd, 0.0, 0.0]
    edges = [10e-9, 30e-9, 50e-9]
    assert trim.decisions(times, out, edges, vdd, settle=5e-9) == [0, 1, 0]


def test_decisions_mid_level_raises():
    with pytest.raises(trim.TrimError):
        trim.decisions([0.0, 1e-6], [0.6, 0.6], [1e-8], 1.2, settle=5e-9)


def test_flip_offset_midpoint():
    inputs = [-1e-3, -0.5e-3, 0.0, 0.5e-3, 1e-3]
    assert trim.flip_offset(inputs, [0, 0, 0, 1, 1]) == pytest.approx(0.25e-3, abs=1e-9)
    assert trim.flip_offset(inputs, [0, 1, 1, 1, 1]) == pytest.approx(-0.75e-3, abs=1e-9)


def test_flip_offset_takes_last_low_decision():
    inputs = [k * 1e-4 for k in range(6)]
    assert trim.flip_offset(inputs, [0, 1, 0, 0, 1, 1]) == pytest.approx(3.5e-4, abs=1e-9)


def test_flip_offset_window_misses():
    inputs = [0.0, 1e-4, 2e-4]
    with pytest.raises(trim.WindowMiss) as high:
        trim.flip_offset(inputs, [1, 1, 1])
    assert high.value.direction == -1
    with pytest.raises(trim.WindowMiss) as low:
        trim.flip_offset(inputs, [0, 0, 0])
    assert low.value.direction == +1


def test_flip_offset_bad_inputs_raise():
    with pytest.raises(trim.TrimError):
        trim.flip_offset([0.0, 1e-4], [0, 1, 1])
    with pytest.raises(trim.TrimError):
        trim.flip_offset([1e-4, 0.0], [0, 1])


# code choice

def test_choose_code_both_orders():
    forward = {0: 2.0e-3, 1: 1.5e-3, 36: 0.1e-3, 37: -0.4e-3}
    backward = dict(reversed(list(forward.items())))
    assert trim.choose_code(forward, 0.0) == 36
    assert trim.choose_code(backward, 0.0) == 36


def test_choose_code_adds_latch_share():
    offsets = {0: 2.0e-3, 4: 0.0, 5: -0.5e-3}
    assert trim.choose_code(offsets, 0.5e-3) == 5
    assert trim.choose_code(offsets, -2.0e-3) == 0


def test_choose_code_tie_prefers_small_magnitude():
    assert trim.choose_code({3: 0.2e-3, 33: -0.2e-3, 1: 0.2e-3}, 0.0) == 1


def test_choose_code_empty_raises():
    with pytest.raises(trim.TrimError):
        trim.choose_code({}, 0.0)


def test_best_measured_both_orders():
    assert trim.best_measured({0: 1.9e-3, 36: -0.1e-3}) == (36, -0.1e-3)
    assert trim.best_measured({36: -0.1e-3, 0: 1.9e-3}) == (36, -0.1e-3)
    assert trim.best_measured({5: 0.3e-3, 6: -0.2e-3}) == (6, -0.2e-3)
    with pytest.raises(trim.TrimError):
        trim.best_measured({})


# whole script without a simulator

def test_main_fails_without_environment(monkeypatch):
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]:
        monkeypatch.delenv(name, raising=False)
    assert trim.main() != 0




def test_main_fails_when_ngspice_fails(monkeypatch, tmp_path):
    fake_run(monkeypatch, tmp_path, "echo 'Error: no such model'\nexit 1\n")
    assert trim.main() == 1


# a run that stalls with a time step too small

STALLING = """n=$(cat calls 2>/dev/null || echo 0); n=$((n+1)); echo $n > calls
if [ $n -le {stalls} ]; then echo 'doAnalyses: TRAN:  Timestep too small; time = 2.3e-07'; exit 1; fi
echo 'trim run done'
exit 0
"""
DECK = "title\n.option reltol=1e-4\nR1 a 0 1k\n.control\ntran 1n 1u\n.endc\n.end\n"


def stalling_run(monkeypatch, tmp_path, stalls, script=STALLING):
    fake_run(monkeypatch, tmp_path, script.format(stalls=stalls))
    folder = tmp_path / "run"
    folder.mkdir()
    return folder


def test_a_stalled_run_is_rerun_once_at_a_tighter_reltol(monkeypatch, tmp_path):
    folder = stalling_run(monkeypatch, tmp_path, 1)
    trim.run_ngspice(folder, "tran_0", DECK, [])
    assert (folder / "calls").read_text().strip() == "2"
    lines = (folder / "tran_0.sp").read_text().splitlines()
    assert lines.index(".option reltol=5e-05") == lines.index(".control") - 1
    assert "Timestep too small" in (folder / "tran_0_stalled.log").read_text()
    assert "trim run done" in (folder / "tran_0.log").read_text()


def test_a_run_that_stalls_twice_fails(monkeypatch, tmp_path):
    folder = stalling_run(monkeypatch, tmp_path, 2)
    with pytest.raises(trim.TrimError, match="exited with 1"):
        trim.run_ngspice(folder, "tran_0", DECK, [])
    assert (folder / "calls").read_text().strip() == "2"


def test_another_failure_is_not_rerun(monkeypatch, tmp_path):
    script = "n=$(cat calls 2>/dev/null || echo 0); echo $((n+1)) > calls\necho 'Error: no such model'\nexit 1\n"
    folder = stalling_run(monkeypatch, tmp_path, 0, script)
    with pytest.raises(trim.TrimError):
        trim.run_ngspice(folder, "tran_0", DECK, [])
    assert (folder / "calls").read_text().strip() == "1"


def test_option_goes_ahead_of_end_without_a_control_block():
    assert trim.with_option("title\nR1 a 0 1k\n.end\n", ".option x=1").splitlines() == ["title", "R1 a 0 1k", ".option x=1", ".end"]
    with pytest.raises(trim.TrimError):
        trim.with_option("title\nR1 a 0 1k\n", ".option x=1")


def test_main_fails_when_ngspice_writes_nothing(monkeypatch, tmp_path):
    fake_run(monkeypatch, tmp_path, "echo 'trim run done'\nexit 0\n")
    assert trim.main() == 1


def nested_sweep(path, balance=lambda code: 1e-3, vstart=0.1088, codes=64, points=161):
    """A nested sweep as wrdata writes it: each code's input sweep, OUTP - OUTN rising 10 V/V through balance(code)."""
    rows = []
    for code in range(codes):
        for x in np.linspace(-trim.DC_SPAN, trim.DC_SPAN, points):
            outp = 0.36 + 10 * (x - balance(code))
            values = [x, outp, 0.36, vstart, 5.08e-6, 2.09e-6]
            rows.append(" ".join(f"{x:e} {value:e}" for value in values))
    path.write_text("\n".join(rows) + "\n")
    return path


@pytest.mark.parametrize("vstart, message", [(0.015, "did not come up"), (0.1088, "missing tran_0_dc.dat")])
def test_main_checks_bias_in_sweep(monkeypatch, tmp_path, capsys, vstart, message):
    sweep = nested_sweep(tmp_path / "nested.dat", vstart=vstart)
    fake_run(monkeypatch, tmp_path, f"cp '{sweep}' sweep.dat\necho 'trim run done'\nexit 0\n")
    assert trim.main() == 1
    assert message in capsys.readouterr().err


# the input range

def test_worst_keeps_sign_in_both_orders():
    assert trim.worst([0.2e-3, -0.9e-3, 0.5e-3]) == -0.9e-3
    assert trim.worst([0.5e-3, -0.9e-3, 0.2e-3]) == -0.9e-3
    assert trim.worst([1.1e-3, -0.3e-3]) == 1.1e-3
    assert trim.worst([-0.3e-3, 1.1e-3]) == 1.1e-3


@pytest.mark.parametrize("offsets", [[], [0.1e-3, float("nan")]])
def test_worst_refuses_empty_or_nan(offsets):
    with pytest.raises(trim.TrimError):
        trim.worst(offsets)


def test_dc_control_sweeps_around_the_level():
    lines = trim.dc_control([37], vin=0.15, prefix="level_150mv").splitlines()
    assert lines[0] == "alter vvin dc = 0.15"
    assert "alter vcode dc = 37" in lines
    assert "dc vramp 0.110000 0.190000 5.000000e-04" in lines
    assert lines[-1].startswith("wrdata level_150mv_37.dat ")
    assert trim.dc_control([0]).splitlines()[0] == "alter vvin dc = 0.3"


def test_deck_sets_the_level_and_loads_the_bias_outputs():
    text = trim.deck(Path("header.spice"), Path("cells.spice"), Path("stdcell.spice"), 0, 0.39, 0.41, 1e-6, "",
                     vin=0.4)
    lines = [line.split() for line in text.splitlines() if line.strip()]
    assert ["VVIN", "vin", "0", "0.4"] in lines
    assert ["XOTA_LOAD", "ota_bias", "ota_bias", "vdd", "vdd", "sg13_lv_pmos", "w=4u", "l=1u", "ng=1"] in lines
    assert not [words for words in lines if words[0].upper() in ("XRAMP_HELD", "XSLOPE")]


@pytest.mark.parametrize("dc_at_vin, fails", [(1.2e-3, False), (1.5e-3, True)])
def test_level_offset_checks_the_draw(monkeypatch, tmp_path, dc_at_vin, fails):
    """The level run's sweep at VIN must repeat the first sweep's balance point (1.2 mV in the case)."""
    fake_run(monkeypatch, tmp_path, f"cp '{CASES / 'trim_sweep_bias.txt'}' check_150mv_5.dat\n"
                                    f"cp '{CASES / 'trim_sweep_bias.txt'}' level_150mv_5.dat\n"
                                    "echo 'trim run done'\nexit 0\n")
    folder = tmp_path / "run"
    folder.mkdir()
    seen = {}

    def search(*args):
        seen["predicted"], seen["expected"], seen["vin"], seen["half_width"] = args[6:10]
        return 0.4e-3

    monkeypatch.setattr(trim, "search_window", search)
    if fails:
        with pytest.raises(trim.TrimError, match="draws differ"):
            trim.level_offset(folder, "h", "n", "c", 1.2, 5, 0.15, dc_at_vin, -0.2e-3)
        return
    assert trim.level_offset(folder, "h", "n", "c", 1.2, 5, 0.15, dc_at_vin, -0.2e-3) == 0.4e-3
    assert seen["vin"] == 0.15
    assert seen["half_width"] == trim.LEVEL_HALF_WIDTH
    assert seen["expected"] == pytest.approx(1.2e-3, abs=1e-6)
    assert seen["predicted"] == pytest.approx(1.0e-3, abs=1e-6)


# the sweep of every code

def test_all_codes_control_nests_the_code_outside_the_input():
    lines = trim.all_codes_control().splitlines()
    assert lines[1] == "dc vramp 0.260000 0.340000 5.000000e-04 vcode 0 63 1"
    assert lines[2].startswith("wrdata sweep.dat ")


def test_split_sweep_gives_each_code_its_balance(tmp_path):
    blocks = trim.split_sweep(nested_sweep(tmp_path / "sweep.dat", balance=lambda code: (code - 20) * 0.5e-3))
    assert sorted(blocks) == list(range(64))
    for code in (0, 20, 63):
        inputs, outp, outn, *_ = blocks[code]
        assert trim.balance_point(inputs, outp, outn) == pytest.approx((code - 20) * 0.5e-3, abs=1e-9)


@pytest.mark.parametrize("change", [{"codes": 63}, {"points": 160}])
def test_split_sweep_refuses_a_short_table(tmp_path, change):
    with pytest.raises(trim.TrimError, match="expected 64 sweeps"):
        trim.split_sweep(nested_sweep(tmp_path / "sweep.dat", **change))


def test_split_sweep_refuses_sweeps_that_differ(tmp_path):
    path = nested_sweep(tmp_path / "sweep.dat")
    lines = path.read_text().splitlines()
    fields = lines[161 * 5 + 3].split()
    fields[0] = fields[2] = fields[4] = fields[6] = fields[8] = fields[10] = "1.0e-01"
    lines[161 * 5 + 3] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(trim.TrimError, match="code 5"):
        trim.split_sweep(path)


def test_sweep_codes_leaves_out_a_code_without_crossing(monkeypatch, tmp_path):
    sweep = nested_sweep(tmp_path / "nested.dat", balance=lambda code: 0.1 if code == 9 else 2e-3)
    fake_run(monkeypatch, tmp_path, f"cp '{sweep}' sweep.dat\necho 'trim run done'\n")
    folder = tmp_path / "run"
    folder.mkdir()
    offsets = trim.sweep_codes(folder, "header.spice", "netlist.spice", "cells.spice")
    assert sorted(offsets) == [code for code in trim.all_codes() if code != 9]
    assert offsets[0] == pytest.approx(2e-3, abs=1e-9)


def test_sweep_codes_without_untrimmed_balance_fails(monkeypatch, tmp_path):
    sweep = nested_sweep(tmp_path / "nested.dat", balance=lambda code: 0.1)
    fake_run(monkeypatch, tmp_path, f"cp '{sweep}' sweep.dat\necho 'trim run done'\n")
    folder = tmp_path / "run"
    folder.mkdir()
    with pytest.raises(trim.TrimError, match="untrimmed code"):
        trim.sweep_codes(folder, "header.spice", "netlist.spice", "cells.spice")


# the untrimmed run

def recorded_runs(monkeypatch, flips):
    """clocked_offset stood in by a list of outcomes; each call is recorded as (center, half width, step)."""
    calls = []

    def clocked(folder, header, netlist, cells, vdd, code, center, half_width, step, expected_dc, vin=trim.VIN):
        calls.append((center, half_width, step))
        outcome = flips[len(calls) - 1]
        if isinstance(outcome, Exception):
            raise outcome
        return outcome

    monkeypatch.setattr(trim, "clocked_offset", clocked)
    return calls


def test_located_offset_refines_the_coarse_flip(monkeypatch):
    calls = recorded_runs(monkeypatch, [2.1e-3, 2.05e-3])
    assert trim.located_offset("run", "h", "n", "c", 1.2, 0, -0.4e-3, -0.4e-3) == 2.05e-3
    assert calls == [(-0.4e-3, trim.COARSE_HALF_WIDTH, trim.COARSE_STEP),
                     (2.1e-3, trim.LEVEL_HALF_WIDTH, trim.RAMP_STEP)]


@pytest.mark.parametrize("direction", [+1, -1])
def test_located_offset_goes_wide_when_the_coarse_ramp_misses(monkeypatch, direction):
    miss = trim.WindowMiss("no flip", direction)
    calls = recorded_runs(monkeypatch, [miss, direction * 9e-3, direction * 9.1e-3])
    assert trim.located_offset("run", "h", "n", "c", 1.2, 0, 0.0, 0.0) == direction * 9.1e-3
    assert calls[1] == (direction * (trim.WIDE_HALF_WIDTH + trim.COARSE_HALF_WIDTH), trim.WIDE_HALF_WIDTH,
                        trim.WIDE_STEP)
    assert calls[2] == (direction * 9e-3, 2 * trim.WIDE_STEP, trim.RAMP_STEP)
