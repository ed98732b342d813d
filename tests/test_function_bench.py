"""Tests of the function bench's two runs and its worst code error."""

import pytest

import fake_ngspice
import function as bench
import test_crossing

VDD = 1.2


def write_runs(tmp_path, single, restart):
    single_path = tmp_path / "single.dat"
    restart_path = tmp_path / "restart.dat"
    test_crossing.write(single_path, test_crossing.waveforms(single))
    test_crossing.write(restart_path, test_crossing.waveforms(restart))
    return f"""case "$2" in
  function_single.sp) cp '{single_path}' function_single.dat ;;
  function_restart.sp) cp '{restart_path}' function_restart.dat ;;
esac
echo '{bench.MARKER}'
exit 0
"""


def fake_run(monkeypatch, tmp_path, script):
    fake_ngspice.fake_run(monkeypatch, tmp_path, script)
    (tmp_path / "netlist.spice").write_text(".subckt cgm_bias A B\n.ends cgm_bias\n")
    monkeypatch.setattr(bench.macro_run, "LOGIC_IMAGE", tmp_path / "ssadc8_ctrl.vvp")
    (tmp_path / "ssadc8_ctrl.vvp").write_text("image\n")


def printed(capsys):
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_codes_in_the_row_order_and_the_worst_error(monkeypatch, tmp_path, capsys):
    # crossings at (VIN - 0.12) / 1.5 mV + 0.4 counts: 27.07, 187.07, 20.4
    fake_run(monkeypatch, tmp_path, write_runs(tmp_path, [(0.16, 27)], [(0.40, 187), (0.15, 21)]))
    assert bench.main() == 0
    found = printed(capsys)
    assert [found[f"code_{number}"] for number in (1, 2, 3)] == [27, 187, 21]
    assert found["code_err_lsb"] == pytest.approx(0.6, abs=0.02)


@pytest.mark.parametrize("single, restart", [([(0.16, 28)], [(0.40, 187), (0.15, 20)]),
                                             ([(0.16, 27)], [(0.40, 188), (0.15, 20)])])
def test_worst_error_from_either_run(monkeypatch, tmp_path, capsys, single, restart):
    fake_run(monkeypatch, tmp_path, write_runs(tmp_path, single, restart))
    assert bench.main() == 0
    assert printed(capsys)["code_err_lsb"] == pytest.approx(0.93, abs=0.02)


def test_restart_run_with_one_conversion_fails(monkeypatch, tmp_path, capsys):
    fake_run(monkeypatch, tmp_path, write_runs(tmp_path, [(0.16, 27)], [(0.40, 187)]))
    assert bench.main() == 1
    assert "1 conversions, expected 2" in capsys.readouterr().err


@pytest.mark.parametrize("script", ["echo 'Error: no such model'\nexit 1\n",
                                    f"echo '{bench.MARKER}'\nexit 0\n",
                                    "echo 'Timestep too small'\nexit 0\n"])
def test_failed_or_empty_runs_fail(monkeypatch, tmp_path, capsys, script):
    fake_run(monkeypatch, tmp_path, script)
    assert bench.main() == 1
    assert "function:" in capsys.readouterr().err


def test_main_fails_without_environment(monkeypatch):
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]:
        monkeypatch.delenv(name, raising=False)
    assert bench.main() == 2


def test_decks_keep_the_parts_the_bench_adapts(tmp_path):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt cmp_latch A B\n.ends cmp_latch\n")
    for name, _ in bench.RUNS:
        text = bench.macro_run.macro_deck(bench.BENCHES / f"{name}.sp", "header.spice", netlist, "cells.spice",
                                          "ssadc8_ctrl.vvp", bench.MARKER, name)
        assert f"wrdata {name}.dat" in text
        assert "rsource=20k ccolumn=2p" in text
        assert "cmp_latch.spice" not in text
