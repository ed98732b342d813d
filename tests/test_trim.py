"""Tests of the trim search's parsing, bias check, offset extraction and code choice."""

import importlib.util
from pathlib import Path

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
    assert ["XBIAS", "vdd", "0", "eni", "enb", "ota_bias", "cmp_bias", "ramp_bias", "trim_bias", "vstart",
            "cgm_bias"] in lines
    assert ["VICMP", "cmp_load", "cmp_bias", "0"] in lines
    assert ["VITRIM", "trim_load", "trim_bias", "0"] in lines
    preamp = next(words for words in lines if words[0] == "XPRE")
    dac = next(words for words in lines if words[0] == "XDAC")
    assert preamp[7] == "cmp_load" and dac[3] == "trim_load"
    assert any(words[0] == ".nodeset" for words in lines)
    assert ["VT5", "t5", "0", "{vdd}"] in lines and ["VT1", "t1", "0", "0"] in lines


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


def test_main_fails_when_ngspice_writes_nothing(monkeypatch, tmp_path):
    fake_run(monkeypatch, tmp_path, "echo 'trim run done'\nexit 0\n")
    assert trim.main() == 1


@pytest.mark.parametrize("case, message", [("trim_sweep_bias_off.txt", "did not come up"),
                                           ("trim_sweep_bias.txt", "missing tran_0_dc.dat")])
def test_main_checks_bias_in_sweep(monkeypatch, tmp_path, capsys, case, message):
    fake_run(monkeypatch, tmp_path, f"for code in $(seq 0 63); do cp '{CASES / case}' dc_$code.dat; done\n"
                                    "echo 'trim run done'\nexit 0\n")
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
    lines = trim.dc_control([37], 1.2, vin=0.15, prefix="level_150mv").splitlines()
    assert lines[0] == "alter vvin dc = 0.15"
    assert "dc vramp 0.110000 0.190000 5.000000e-04" in lines
    assert lines[-1].startswith("wrdata level_150mv_37.dat ")
    assert trim.dc_control([0], 1.2).splitlines()[0] == "alter vvin dc = 0.3"


def test_deck_sets_the_level_and_holds_the_real_ramp_int():
    text = trim.deck(Path("header.spice"), Path("cells.spice"), Path("stdcell.spice"), 0, 0.39, 0.41, 1e-6, "",
                     vin=0.4)
    lines = [line.split() for line in text.splitlines() if line.strip()]
    assert ["VVIN", "vin", "0", "0.4"] in lines
    assert [".include", str(trim.RAMP_INT)] in lines
    held = next(words for words in lines if words[0] == "XRAMP_HELD")
    assert held[1:] == ["vdd", "0", "vstart", "ota_bias", "ramp_bias", "rst", "enb", "ramp_held", "ramp_int"]
    assert ["VRST", "rst", "0", "{vdd}"] in lines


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

def test_predicted_balance_on_each_side():
    offsets = {0: -1e-3, 31: -17e-3, 63: 15e-3}
    assert trim.predicted_balance(offsets, 5) == pytest.approx(-1e-3 - 16e-3 * 5 / 31)
    assert trim.predicted_balance(offsets, 37) == pytest.approx(-1e-3 + 16e-3 * 5 / 31)
    assert trim.predicted_balance(offsets, 31) == pytest.approx(-17e-3)
    assert trim.predicted_balance({0: 0.0, 31: -15e-3}, 40) is None


def test_dc_control_sweeps_about_a_code_centre():
    lines = trim.dc_control([5, 6], 1.2, span=4e-3, centers={5: -3e-3}).splitlines()
    sweeps = [line for line in lines if line.startswith("dc ")]
    assert sweeps[0] == "dc vramp 0.293000 0.301000 5.000000e-04"
    assert sweeps[1] == "dc vramp 0.296000 0.304000 5.000000e-04"


def no_crossing(path):
    rows = [f"{x:e} {x:e} {x:e} 0.25 {x:e} 0.36 {x:e} 0.1087 {x:e} 5.08e-06 {x:e} 2.09e-06"
            for x in (-2e-3, -1e-3, 0.0, 1e-3)]
    path.write_text("\n".join(rows) + "\n")
    return path


def test_sweep_codes_sweeps_a_missed_code_again_over_the_whole_span(monkeypatch, tmp_path):
    crossing = CASES / "trim_sweep_bias.txt"
    missing = no_crossing(tmp_path / "none.txt")
    script = f"""for code in $(seq 0 63); do cp '{crossing}' dc_$code.dat; done
[ "$2" = sweep_narrow.sp ] && cp '{missing}' dc_5.dat
echo 'trim run done'
exit 0
"""
    fake_run(monkeypatch, tmp_path, script)
    folder = tmp_path / "run"
    folder.mkdir()
    offsets = trim.sweep_codes(folder, "header.spice", "netlist.spice", "cells.spice", 1.2)
    assert sorted(offsets) == trim.all_codes()
    wide = [line for line in (folder / "sweep_wide.sp").read_text().splitlines() if line.startswith("dc ")]
    assert wide == ["dc vramp 0.260000 0.340000 5.000000e-04"]
    narrow = [line for line in (folder / "sweep_narrow.sp").read_text().splitlines() if line.startswith("dc ")]
    assert len(narrow) == 60


def test_sweep_codes_without_untrimmed_balance_fails(monkeypatch, tmp_path):
    missing = no_crossing(tmp_path / "none.txt")
    fake_run(monkeypatch, tmp_path, f"for code in 0 31 63; do cp '{missing}' dc_$code.dat; done\necho 'trim run done'\n")
    folder = tmp_path / "run"
    folder.mkdir()
    with pytest.raises(trim.TrimError, match="untrimmed code"):
        trim.sweep_codes(folder, "header.spice", "netlist.spice", "cells.spice", 1.2)
