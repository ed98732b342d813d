"""Tests of the benches' shared pieces: ngspice runs and logs, the bias check and clocked decisions."""

from pathlib import Path

import pytest

from fake_ngspice import fake_run

import harness
import wrdata

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def test_code_pins_lsb_first():
    assert harness.code_pins(37) == [1, 0, 1, 0, 0, 1]
    assert harness.code_pins(0) == [0] * 6
    assert harness.code_pins(63) == [1] * 6


@pytest.mark.parametrize("code", [-1, 64])
def test_code_pins_out_of_range(code):
    with pytest.raises(ValueError):
        harness.code_pins(code)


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
    with pytest.raises(harness.BenchError):
        harness.table(CASES / name, 3)


def test_check_log_accepts_finished_run():
    harness.check_log((CASES / "trim_log_ok.log").read_text())


@pytest.mark.parametrize("name", ["trim_log_cut.log", "trim_log_step.log"])
def test_check_log_rejects_cut_or_failed_run(name):
    with pytest.raises(harness.BenchError):
        harness.check_log((CASES / name).read_text())


def test_balance_point_from_case_file():
    _, inputs, outp, outn = wrdata.parse((CASES / "trim_sweep.txt").read_text(), 3).columns
    assert harness.balance_point(inputs, outp, outn) == pytest.approx(1.2e-3, abs=1e-6)


@pytest.mark.parametrize("offset", [-3.7e-3, 0.8e-3])
def test_balance_point_sign(offset):
    inputs = [-5e-3 + k * 0.5e-3 for k in range(21)]
    outn = [0.36] * len(inputs)
    outp = [0.36 + 30 * (x - offset) for x in inputs]
    assert harness.balance_point(inputs, outp, outn) == pytest.approx(offset, abs=1e-6)


def test_balance_point_no_crossing_raises():
    inputs = [0.0, 1e-3, 2e-3]
    with pytest.raises(harness.BenchError):
        harness.balance_point(inputs, [0.1, 0.2, 0.3], [0.4, 0.4, 0.4])


RUNNING = {"vstart": [0.1088, 0.1090], "ib_cmp": [5.08e-6, 5.07e-6], "ib_trim": [2.09e-6, 2.10e-6]}


def test_check_bias_accepts_running_bias():
    harness.check_bias(**RUNNING)


@pytest.mark.parametrize("position", [0, 1])
@pytest.mark.parametrize("branch, value", [
    ("vstart", 0.0147), ("vstart", 0.045),
    ("ib_cmp", 0.86e-6), ("ib_cmp", 2.4e-6), ("ib_cmp", -5.08e-6),
    ("ib_trim", 0.35e-6), ("ib_trim", 0.9e-6), ("ib_trim", float("nan")),
])
def test_check_bias_refuses_low_point_in_either_place(branch, value, position):
    values = {name: list(series) for name, series in RUNNING.items()}
    values[branch][position] = value
    with pytest.raises(harness.BiasOff):
        harness.check_bias(**values)


def test_check_bias_accepts_just_above_limits():
    harness.check_bias([0.055], [2.6e-6], [1.1e-6])


@pytest.mark.parametrize("vstart, ib_cmp, ib_trim", [
    ([], [], []),
    ([0.1088], [5.08e-6, 5.07e-6], [2.09e-6]),
])
def test_check_bias_bad_vectors_raise(vstart, ib_cmp, ib_trim):
    with pytest.raises(harness.BenchError):
        harness.check_bias(vstart, ib_cmp, ib_trim)


def test_read_sweep_with_bias_running():
    assert harness.read_sweep(CASES / "trim_sweep_bias.txt") == pytest.approx(1.2e-3, abs=1e-6)


def test_read_sweep_refuses_bias_off():
    with pytest.raises(harness.BiasOff):
        harness.read_sweep(CASES / "trim_sweep_bias_off.txt")


@pytest.mark.parametrize("name", ["trim_sweep.txt", "trim_sweep_cut.txt", "trim_sweep_missing.txt"])
def test_read_sweep_short_or_missing_file_raises(name):
    with pytest.raises(harness.BenchError):
        harness.read_sweep(CASES / name)




def test_standard_cells_need_pdk_root(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(harness.BenchError):
        harness.standard_cells()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(harness.BenchError):
        harness.standard_cells()


def test_interpolate_and_range():
    assert harness.interpolate([0.0, 1.0, 2.0], [0.0, 10.0, 30.0], 1.5) == pytest.approx(20.0)
    with pytest.raises(harness.BenchError):
        harness.interpolate([0.0, 1.0], [0.0, 1.0], 1.5)


def test_decisions_read_after_each_edge():
    vdd = 1.2
    times = [0.0, 25e-9, 26e-9, 45e-9, 46e-9, 80e-9]
    out = [0.0, 0.0, vdd, vdd, 0.0, 0.0]
    edges = [10e-9, 30e-9, 50e-9]
    assert harness.decisions(times, out, edges, vdd, settle=5e-9) == [0, 1, 0]


def test_decisions_mid_level_raises():
    with pytest.raises(harness.BenchError):
        harness.decisions([0.0, 1e-6], [0.6, 0.6], [1e-8], 1.2, settle=5e-9)


def test_flip_offset_midpoint():
    inputs = [-1e-3, -0.5e-3, 0.0, 0.5e-3, 1e-3]
    assert harness.flip_offset(inputs, [0, 0, 0, 1, 1]) == pytest.approx(0.25e-3, abs=1e-9)
    assert harness.flip_offset(inputs, [0, 1, 1, 1, 1]) == pytest.approx(-0.75e-3, abs=1e-9)


def test_flip_offset_takes_last_low_decision():
    inputs = [k * 1e-4 for k in range(6)]
    assert harness.flip_offset(inputs, [0, 1, 0, 0, 1, 1]) == pytest.approx(3.5e-4, abs=1e-9)


def test_flip_offset_window_misses():
    inputs = [0.0, 1e-4, 2e-4]
    with pytest.raises(harness.WindowMiss) as high:
        harness.flip_offset(inputs, [1, 1, 1])
    assert high.value.direction == -1
    with pytest.raises(harness.WindowMiss) as low:
        harness.flip_offset(inputs, [0, 0, 0])
    assert low.value.direction == +1


def test_flip_offset_bad_inputs_raise():
    with pytest.raises(harness.BenchError):
        harness.flip_offset([0.0, 1e-4], [0, 1, 1])
    with pytest.raises(harness.BenchError):
        harness.flip_offset([1e-4, 0.0], [0, 1])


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
    harness.run_ngspice(folder, "tran_0", DECK, [])
    assert (folder / "calls").read_text().strip() == "2"
    lines = (folder / "tran_0.sp").read_text().splitlines()
    assert lines.index(".option reltol=5e-05") == lines.index(".control") - 1
    assert "Timestep too small" in (folder / "tran_0_stalled.log").read_text()
    assert "trim run done" in (folder / "tran_0.log").read_text()


def test_a_run_that_stalls_twice_fails(monkeypatch, tmp_path):
    folder = stalling_run(monkeypatch, tmp_path, 2)
    with pytest.raises(harness.BenchError, match="exited with 1"):
        harness.run_ngspice(folder, "tran_0", DECK, [])
    assert (folder / "calls").read_text().strip() == "2"


def test_another_failure_is_not_rerun(monkeypatch, tmp_path):
    script = "n=$(cat calls 2>/dev/null || echo 0); echo $((n+1)) > calls\necho 'Error: no such model'\nexit 1\n"
    folder = stalling_run(monkeypatch, tmp_path, 0, script)
    with pytest.raises(harness.BenchError):
        harness.run_ngspice(folder, "tran_0", DECK, [])
    assert (folder / "calls").read_text().strip() == "1"


def test_option_goes_ahead_of_end_without_a_control_block():
    assert harness.with_option("title\nR1 a 0 1k\n.end\n", ".option x=1").splitlines() == ["title", "R1 a 0 1k", ".option x=1", ".end"]
    with pytest.raises(harness.BenchError):
        harness.with_option("title\nR1 a 0 1k\n", ".option x=1")


def test_dc_control_sweeps_around_the_level():
    lines = harness.dc_control([37], vin=0.15, prefix="level_150mv").splitlines()
    assert lines[0] == "alter vvin dc = 0.15"
    assert "alter vcode dc = 37" in lines
    assert "dc vramp 0.110000 0.190000 5.000000e-04" in lines
    assert lines[-1].startswith("wrdata level_150mv_37.dat ")
    assert harness.dc_control([0], vin=0.3).splitlines()[0] == "alter vvin dc = 0.3"


